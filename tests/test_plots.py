import json

import numpy as np
import pytest

import plots

EXTRACTED_CELLS = """* The cells of bench ac
* lna_core, extracted by the project
* lna_core
.subckt lna_core g s x out vdd ibias icas cg_on cg_hi cg_lo enb vss
.ends
* lna_casbias
.subckt lna_casbias vdd vss en range icas cg_on cg_hi cg_lo enb
.ends
"""
SCHEMATIC_CELLS = EXTRACTED_CELLS.replace("* lna_core, extracted by the project\n", "")

# unequal steps in both orders of corner, so a swapped corner or sample shows
STEPS = {"tt": ([11.6, 11.5, 11.7], 11.62), "ff_cold": ([12.3, 12.1, 12.2], 12.21)}


def write_run(root, steps=STEPS, cells=EXTRACTED_CELLS, values=None, logged=None):
    """A signoff run's spec folder: values.csv, report.json and the ac bench's run logs."""
    spec = root / "spec"
    spec.mkdir()
    (root / "report.json").write_text(json.dumps({"name": "lna", "verdict": "OPEN"}))
    lines = ["row,where,value,unit,netlist", "gain_hi,tt,23.8,dB,schematic"]
    for corner, (samples, nominal) in steps.items():
        folder = spec / "ac" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"gain_hi_db = 23.8\nstep_db = {nominal:.10e}\n")
        (folder / "cells.spice").write_text(cells)
        for n, value in enumerate(samples, start=1):
            lines.append(f"step,{corner} sample {n},{value},dB,schematic")
            folder = spec / "ac" / f"{corner}_sample_{n}"
            folder.mkdir()
            shown = logged(corner, n, value) if logged else value
            (folder / "run.log").write_text(f"step_db = {shown:.10e}\n")
            (folder / "cells.spice").write_text(cells)
    text = "\n".join(lines) + "\n"
    (spec / "values.csv").write_text(values(text) if values else text)
    return spec


def test_step_reader(tmp_path):
    step = plots.read_step(write_run(tmp_path))
    assert step["corners"] == ["tt", "ff_cold"]
    assert np.array_equal(step["samples"]["tt"], [11.6, 11.5, 11.7])
    assert np.array_equal(step["samples"]["ff_cold"], [12.3, 12.1, 12.2])
    assert step["nominal"] == {"tt": 11.62, "ff_cold": 12.21}
    assert step["netlist"] == "lna_core extracted, other blocks schematic"
    assert plots.run_report(tmp_path / "spec") == ("lna", "OPEN")


def test_step_reader_schematic(tmp_path):
    assert plots.read_step(write_run(tmp_path, cells=SCHEMATIC_CELLS))["netlist"] == "schematic"


@pytest.mark.parametrize("garble, why", [
    (lambda t: t.replace("row,where,value", "row,corner,value"), "header"),
    (lambda t: t.replace("step,tt sample 2,11.5", "step,tt sample 2,abc"), "not a number"),
    (lambda t: t.replace("step,tt sample 2,11.5", "step,tt sample 2,nan"), "not finite"),
    (lambda t: t.replace("step,tt sample 2,11.5,dB,", "step,tt sample 2,11.5,dB"), "fields"),
    (lambda t: t.replace("tt sample 2,", "tt sample 1,"), "twice"),
    (lambda t: t.replace("ff_cold sample 3,", "ff_cold sample 4,"), "not 1 to 3"),
    (lambda t: t.replace("step,ff_cold sample 3,12.2,dB,schematic\n", ""), "unequal"),
    (lambda t: t.replace("tt sample 2,", "tt sample two,"), "unparsed"),
    (lambda t: t.replace("tt sample 2,11.5,dB", "tt sample 2,11.5,mV"), "not dB"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("step")) + "\n", "no step row"),
])
def test_step_reader_garbled(tmp_path, garble, why):
    with pytest.raises(plots.RecordError, match=why):
        plots.read_step(write_run(tmp_path, values=garble))


def test_step_reader_disagreeing_log(tmp_path):
    run = write_run(tmp_path, logged=lambda c, n, v: 2 * v if (c, n) == ("ff_cold", 2) else v)
    with pytest.raises(plots.RecordError, match="ff_cold_sample_2"):
        plots.read_step(run)


def test_step_reader_missing(tmp_path):
    with pytest.raises(plots.RecordError, match="no run folder"):
        plots.read_step(tmp_path / "nothing")
    run = write_run(tmp_path)
    (run / "ac" / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(plots.RecordError, match="no step_db"):
        plots.read_step(run)


def test_step_reader_mixed_netlists(tmp_path):
    run = write_run(tmp_path)
    (run / "ac" / "ff_cold" / "cells.spice").write_text(SCHEMATIC_CELLS)
    with pytest.raises(plots.RecordError, match="mix netlists"):
        plots.read_step(run)


def compression_text(ranges=("lo", "hi")):
    """Gain flat to -20 dBm (hi) or -10 dBm (lo), then falling 0.5 dB a dB: P1dB at -18 and -8 dBm."""
    lines = ["# test record", "range,pin_dbm,vout_dbv,gain_db"]
    knee = {"hi": (-20.0, 24.0), "lo": (-10.0, 12.0)}
    for rng in ranges:
        start, gain0 = knee[rng]
        for pin in np.arange(-40.0, 1.0, 3.0):
            gain = gain0 - 0.5 * max(0.0, pin - start)
            lines.append(f"{rng},{pin},{pin - 13.0103 + gain:.4f},{gain}")
    return "\n".join(lines) + "\n"


def test_compression_known_answer(tmp_path):
    path = tmp_path / "c.csv"
    path.write_text(compression_text())
    data = plots.read_compression(path)
    for rng, pin_1db, gain0 in (("hi", -18.0, 24.0), ("lo", -8.0, 12.0)):
        p_in, p_out = plots.p1db(*data[rng])
        assert p_in == pytest.approx(pin_1db, abs=1e-9)
        assert p_out == pytest.approx(pin_1db - 13.0103 + gain0 - 1.0, abs=1e-3)


@pytest.mark.parametrize("garble, why", [
    (lambda t: t.replace("# test record\n", ""), "first line"),
    (lambda t: t.replace("gain_db\n", "gain\n"), "header"),
    (lambda t: t.replace("hi,-40.0,", "high,-40.0,"), "unparsed"),
    (lambda t: t.replace("hi,-40.0,", "hi,-40.0.0,"), "unparsed"),
    (lambda t: t.replace("hi,-40.0,", "hi,nan,"), "non-finite"),
    (lambda t: t.replace("hi,-37.0,", "hi,-41.0,"), "does not rise"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("lo")) + "\n", "lo range"),
])
def test_compression_garbled(tmp_path, garble, why):
    path = tmp_path / "c.csv"
    path.write_text(garble(compression_text()))
    with pytest.raises(plots.RecordError, match=why):
        plots.read_compression(path)


def test_compression_missing(tmp_path):
    with pytest.raises(plots.RecordError, match="missing file"):
        plots.read_compression(tmp_path / "none.csv")


def test_p1db_refuses():
    pin = np.arange(-40.0, -20.0, 2.0)
    with pytest.raises(plots.RecordError, match="never falls"):
        plots.p1db(pin, pin + 10, np.full_like(pin, 24.0))
    with pytest.raises(plots.RecordError, match="starts in compression"):
        plots.p1db(pin, pin + 10, 24.0 - 0.5 * (pin + 40))

import pytest

import results_table

LIMITS = """
kind = "models"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12
unit = "dB"

[[spec]]
name = "step"
figure = "ac.step_db"
min = 10
max = 14
unit = "dB"
samples = 20
"""

CONFIG = """
include = "limits.toml"

[[cell]]
name = "core"
extracted = "core.spice"

[[bench]]
name = "ac"
deck = "ac.sp"

[[bench]]
name = "noise"
deck = "noise.sp"

[[bench]]
name = "compress"
deck = "compress.sp"

[[spec]]
name = "nf_stretch"
figure = "noise.nf_db"
max = 4.0
unit = "dB"
stretch = true
"""

VALUES = """row,where,value,unit,netlist
gain,tt,24.96499,dB,schematic
nf_stretch,tt,2.3412,dB,schematic
"""

LOG = """ac tt: gain_hi_db=24.965, step_db=12.135
noise tt: nf_db=2.3412
row gain, met on the schematic: 24.96499 dB (at least 12) at tt
row nf_stretch, met on the schematic: 2.3412 dB (at most 4) at tt
"""


def project(tmp_path, values=VALUES, log=LOG, config=CONFIG):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "lna.toml").write_text(config)
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "sim.log").write_text(log)
    return ["table", "lna.toml", str(tmp_path / "values.csv"), str(tmp_path / "sim.log"), "--root", str(tmp_path)]


def run(argv, capsys):
    rc = results_table.main(argv)
    out, err = capsys.readouterr()
    return rc, out, err


def row_cells(out, name):
    for line in out.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells[0].split(" ")[0] == name:
            return cells
    raise AssertionError(f"no line for {name} in\n{out}")


def test_benches_from_the_rows_and_the_include(tmp_path, capsys):
    # compress has no row, so it is not run; the included rows come first
    project(tmp_path)
    rc, out, _ = run(["benches", "lna.toml", "--root", str(tmp_path)], capsys)
    assert rc == 0
    assert out.split() == ["ac", "noise"]


def test_benches_refuse_a_row_without_its_bench(tmp_path, capsys):
    project(tmp_path, config=CONFIG.replace('"noise.nf_db"', '"noisy.nf_db"'))
    rc, _, err = run(["benches", "lna.toml", "--root", str(tmp_path)], capsys)
    assert rc != 0 and "nf_stretch" in err and "noisy.nf_db" in err


def test_known_values(tmp_path, capsys):
    rc, out, err = run(project(tmp_path), capsys)
    assert rc == 0, err
    gain = row_cells(out, "gain")
    assert gain[1:] == ["ac.gain_db", "24.965", ">= 12", "dB", "schematic", "met on the schematic"]
    nf = row_cells(out, "nf_stretch")
    assert nf[0] == "nf_stretch (stretch)" and nf[2] == "2.3412" and nf[3] == "<= 4"
    # the row with samples is left out of values.csv: its nominal figure from the log
    step = row_cells(out, "step")
    assert step[2] == "12.135 (nominal)" and step[3] == "10 to 14"
    assert "20 mismatch samples" in step[6]
    assert "core is simulated from its extraction" in out


def test_every_row_in_the_configurations_order(tmp_path, capsys):
    rc, out, _ = run(project(tmp_path), capsys)
    names = [line.strip("|").split("|")[0].strip().split(" ")[0] for line in out.splitlines()
             if line.startswith("| ") and not line.startswith("| row")]
    assert names == ["gain", "step", "nf_stretch"]


@pytest.mark.parametrize("drop", ["gain", "nf_stretch"])
def test_missing_row_fails_with_its_name(tmp_path, capsys, drop):
    values = "".join(line + "\n" for line in VALUES.splitlines() if not line.startswith(drop + ","))
    rc, out, err = run(project(tmp_path, values=values), capsys)
    assert rc == 1
    assert f"rows without a value at tt: {drop}" in err
    assert drop in out.splitlines()[-1]


def test_sampled_row_without_its_figure_fails(tmp_path, capsys):
    rc, _, err = run(project(tmp_path, log=LOG.replace(", step_db=12.135", "")), capsys)
    assert rc == 1 and "step" in err


def test_value_without_a_verdict_fails(tmp_path, capsys):
    log = "".join(line + "\n" for line in LOG.splitlines() if not line.startswith("row gain,"))
    rc, _, err = run(project(tmp_path, log=log), capsys)
    assert rc == 2 and "gain" in err and "verdict" in err


@pytest.mark.parametrize("values,why", [
    (VALUES.replace("row,where,value", "row,corner,value"), "header"),
    (VALUES.replace("24.96499", "24.9.6"), "not a number"),
    (VALUES.replace("24.96499", "nan"), "not finite"),
    (VALUES.replace(",dB,schematic\nnf", ",dB\nnf"), "fields"),
    (VALUES + "gain,tt,25.0,dB,schematic\n", "twice"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, capsys, values, why):
    rc, out, err = run(project(tmp_path, values=values), capsys)
    assert rc == 2 and why in err and out == ""


def test_missing_values_file_fails(tmp_path, capsys):
    argv = project(tmp_path)
    (tmp_path / "values.csv").unlink()
    rc, _, err = run(argv, capsys)
    assert rc == 2 and "missing" in err


def test_garbled_log_figure_fails(tmp_path, capsys):
    rc, _, err = run(project(tmp_path, log=LOG.replace("step_db=12.135", "step_db=twelve")), capsys)
    assert rc == 2 and "step_db" in err


def test_garbled_configuration_fails(tmp_path, capsys):
    rc, _, err = run(project(tmp_path, config=CONFIG.replace("[[bench]]", "[[bench]", 1)), capsys)
    assert rc == 2 and "not TOML" in err


def test_runs_of_one_bench_each_merge(tmp_path, capsys):
    # the main job runs each bench apart: the ac run and the noise run together give every row
    argv = project(tmp_path)
    lines = VALUES.splitlines()
    header = lines[0]
    ac = [ln for ln in lines[1:] if not ln.startswith("nf_stretch")]
    noise = [ln for ln in lines[1:] if ln.startswith("nf_stretch")]
    assert ac and noise
    (tmp_path / "ac.csv").write_text("\n".join([header] + ac) + "\n")
    (tmp_path / "noise.csv").write_text("\n".join([header] + noise) + "\n")
    log = tmp_path / "sim.log"
    rc, out, err = run(argv[:2] + [str(tmp_path / "ac.csv"), str(log), str(tmp_path / "noise.csv"), str(log)]
                       + argv[4:], capsys)
    assert rc == 0, err
    assert row_cells(out, "nf_stretch")[2] == "2.3412"
    # the same row from two runs, and a values.csv without its log, fail
    rc, _, err = run(argv[:2] + [str(tmp_path / "ac.csv"), str(log), str(tmp_path / "values.csv"), str(log)]
                     + argv[4:], capsys)
    assert rc != 0 and "in another run too" in err
    rc, _, err = run(argv[:2] + [str(tmp_path / "ac.csv"), str(log), str(tmp_path / "noise.csv")] + argv[4:], capsys)
    assert rc != 0 and "a values.csv and a log for each run" in err

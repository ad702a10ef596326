import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GMID = ROOT / "tools" / "gmid.py"


def run_gmid(*args, tmp):
    return subprocess.run([sys.executable, str(GMID), "--out", str(tmp), *args],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("option,name,message", [
    ("--corner", "nokit", "corner 'nokit'"),
    ("--kit", "nokit", "kit 'nokit' not found"),
    ("--device", "nfet_nokit", "device 'nfet_nokit'"),
])
def test_wrong_name_stops(tmp_path, option, name, message):
    r = run_gmid(option, name, tmp=tmp_path)
    assert r.returncode != 0
    assert message in r.stderr
    assert not list(tmp_path.glob("*.csv"))


def read(path):
    with open(path) as fh:
        head = fh.readline()
        rows = list(csv.DictReader(fh))
    return head, {k: [float(r[k]) for r in rows] for k in rows[0]}


def test_quick_table_gmid_monotonic(tmp_path):
    # nfet_01v8, L = 0.15, 50 mV steps: gm/ID positive and falling from weak to strong
    # inversion (Vgs 0.3 to 1.2 V), near 1/(n UT) in weak inversion, a few /V in strong
    r = run_gmid("--device", "nfet_01v8", "--l", "0.15", "--step", "0.05", tmp=tmp_path)
    assert r.returncode == 0, r.stderr
    out = list(tmp_path.glob("nfet_01v8_L0.15_tt_27C_vds0.4.csv"))
    assert len(out) == 1
    head, t = read(out[0])
    assert "corner=tt" in head and "nf=10" in head
    assert len(t["vgs"]) == 37
    span = [i for i, v in enumerate(t["vgs"]) if 0.3 - 1e-9 <= v <= 1.2 + 1e-9]
    g = [t["gmid"][i] for i in span]
    assert all(x > 0 for x in g)
    assert all(b < a for a, b in zip(g, g[1:])), g
    assert 20 < g[0] < 38.7          # below 1/UT = 38.7 /V at 300 K
    assert g[-1] < 5
    # total gate capacitance holds the overlaps that the op's cgg leaves out
    assert all(a > b > 0 for a, b in zip(t["cgg_w"], t["cggi_w"]))
    # fT of a 0.15 um nfet in strong inversion: tens of GHz
    assert 20e9 < max(t["ft"]) < 200e9


def test_size_without_model_fails(tmp_path):
    # a length that the kit has no bin for
    r = run_gmid("--device", "nfet_01v8", "--l", "0.01", "--step", "0.1", tmp=tmp_path)
    assert r.returncode != 0
    assert "could not find a valid modelname" in r.stderr
    assert not list(tmp_path.glob("*.csv"))

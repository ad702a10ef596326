import os
import re

import pytest

import merge_fingers as mf

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def merged(tmp_path, text=None):
    src = tmp_path / "in.spice"
    src.write_text(text if text is not None else open(os.path.join(CASES, "fingers.spice")).read())
    out = tmp_path / "out.spice"
    assert mf.main([str(src), str(out)]) == 0
    return out.read_text().splitlines()


def params(line):
    return dict(f.split("=", 1) for f in line.split()[6:])


def test_fingers_join_with_junctions_summed(tmp_path):
    # X0..X3 join as X0 with m = mult = 4; X1 and X3 are turned round, so their ad adds to
    # the drain side: ad = (0.29 + 0.29 + 0.29 + 1160) / 4, as = (0.58 + 0.58 + 0.29 + 0.29) / 4
    lines = merged(tmp_path)
    x0 = [l for l in lines if l.startswith("X0 ")]
    assert len(x0) == 1 and not any(l.startswith(("X1 ", "X2 ", "X3 ")) for l in lines)
    p = params(x0[0])
    assert p["m"] == "4" and p["mult"] == "4" and p["w"] == "2" and p["l"] == "0.15"
    assert float(p["ad"]) == pytest.approx((0.29 * 3 + 1160) / 4, rel=1e-5)
    assert float(p["as"]) == pytest.approx((0.58 + 0.58 + 0.29 + 0.29) / 4, rel=1e-5)
    assert float(p["pd"]) == pytest.approx((2.29 * 3 + 4.58) / 4, rel=1e-5)
    assert float(p["ps"]) == pytest.approx((4.58 + 4.58 + 2.29 + 2.29) / 4, rel=1e-5)


def test_other_length_and_lone_devices_stay_apart(tmp_path):
    lines = merged(tmp_path)
    x4 = [l for l in lines if l.startswith("X4 ")]
    assert len(x4) == 1 and params(x4[0])["m"] == "2" and params(x4[0])["l"] == "0.3"
    x6 = [l for l in lines if l.startswith("X6 ")]
    assert len(x6) == 1 and "m" not in params(x6[0])
    assert any(re.match(r"X7 d s b sky130_fd_pr__res_high_po_0p35 l=19.1$", l) for l in lines)
    assert "C0 d s 1.5f" in lines and lines[-1] == ".ends"


@pytest.mark.parametrize("bad,why", [
    ("X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2\n", "no l"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=zero ps=2.29 w=2 l=0.15\n", "not a number"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15 m=4\n", "already"),
    ("C0 d s 1f\n", "no MOS"),
])
def test_refuses_garbled_or_empty(tmp_path, capsys, bad, why):
    src = tmp_path / "in.spice"
    src.write_text(".subckt c d g s b\n" + bad + ".ends\n")
    with pytest.raises(SystemExit) as exc:
        mf.main([str(src), str(tmp_path / "out.spice")])
    assert why in str(exc.value)
    assert not (tmp_path / "out.spice").exists()

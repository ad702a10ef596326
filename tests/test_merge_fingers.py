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


# the kit's resist classes in the order of its ngspice extract style; ndiff is the fifth
KIT_CLASSES = ("4400000 2200000 950000 3050000 120000 197000 114000 191000 120000 197000 114000 191000 "
               "48200 319800 2000000 48200 48200 12800 125 125 47 47 29 5")


def ext_with(area_x=0.62 + 0.66 + 0.62, perim_x=4.62 + 4.66 + 4.62, area_y=0.66, perim_y=4.66):
    # Magic's records of dummy_shared.spice's nets, in its 5 nm unit: x is e1, s1 and s3, y is s2
    def record(kind, name, area, perim):
        pairs = [0] * 48
        pairs[8], pairs[9] = round(area / 2.5e-5), round(perim / 0.005)
        return f'{kind} "{name}" 0 0 0 0 ndif ' + " ".join(map(str, pairs))
    return "\n".join(["tech sky130A", "style ngspice()", "scale 1000 1 500000", "resistclasses " + KIT_CLASSES,
                      record("node", "x", area_x, perim_x), record("node", "y", area_y, perim_y),
                      record("node", "g", 0, 0), record("substrate", "b", 0, 0)]) + "\n"


def merged_drawn(tmp_path, ext_text=None, spice_text=None):
    src = tmp_path / "row.spice"
    src.write_text(spice_text if spice_text is not None else open(os.path.join(CASES, "dummy_shared.spice")).read())
    ext = tmp_path / "row.ext"
    ext.write_text(ext_text if ext_text is not None else ext_with())
    out = tmp_path / "out.spice"
    return src, ext, out


def test_dummy_on_one_net_gets_its_own_strips(tmp_path):
    # x is drawn as 1.9 um^2 and 13.9 um; A and B hold 0.33 + 0.62 of it, so the dummy keeps
    # e1 and half of s1: 0.95 um^2 and 6.95 um, half on either terminal (Magic gave it 2.375)
    src, ext, out = merged_drawn(tmp_path)
    assert mf.main([str(src), str(out), "--drawn", str(ext)]) == 0
    lines = out.read_text().splitlines()
    d = params(next(l for l in lines if l.startswith("XD ")))
    assert float(d["ad"]) == pytest.approx(0.475, rel=1e-5) and float(d["as"]) == pytest.approx(0.475, rel=1e-5)
    assert float(d["pd"]) == pytest.approx(3.475, rel=1e-5) and float(d["ps"]) == pytest.approx(3.475, rel=1e-5)
    a = params(next(l for l in lines if l.startswith("XA ")))
    assert a["m"] == "2" and float(a["as"]) == pytest.approx((0.33 + 0.62) / 2, rel=1e-5)
    # x's junctions over every device equal the drawn diffusion
    x_area = float(d["ad"]) + float(d["as"]) + 2 * float(a["as"])
    assert x_area == pytest.approx(1.9, rel=1e-5)


def test_dummy_without_the_drawn_diffusion_is_refused(tmp_path):
    src, ext, out = merged_drawn(tmp_path)
    with pytest.raises(SystemExit) as exc:
        mf.main([str(src), str(out)])
    assert "--drawn" in str(exc.value) and not out.exists()


@pytest.mark.parametrize("ext_text,why", [
    (ext_with(area_x=0.9), "leave nothing"),
    (ext_with(area_y=0.5), "against"),
    ("scale 1000 1 500000\nresistclasses 1 2 3\n", "no extract style"),
    ("", "no node records"),
])
def test_totals_that_cannot_be_reconciled_fail(tmp_path, ext_text, why):
    src, ext, out = merged_drawn(tmp_path, ext_text=ext_text)
    with pytest.raises(SystemExit) as exc:
        mf.main([str(src), str(out), "--drawn", str(ext)])
    assert why in str(exc.value) and not out.exists()


def test_dummies_of_two_sizes_on_one_net_fail(tmp_path):
    text = open(os.path.join(CASES, "dummy_shared.spice")).read().replace(
        "XA ", "XE x x x b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0 ps=0 w=1 l=0.15\nXA ")
    src, ext, out = merged_drawn(tmp_path, spice_text=text)
    with pytest.raises(SystemExit) as exc:
        mf.main([str(src), str(out), "--drawn", str(ext)])
    assert "different sizes" in str(exc.value)

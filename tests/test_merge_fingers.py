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


TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech")


def drawn_row(path, length=10.0, gap=1.0, contacts=10, tie_inside=False, below=True):
    # a row of diffusion 2 um tall and `length` long with two gates on g, ties `gap` above and
    # below it: p-tap 0.5 um tall along the row with `contacts` licons and mcons over it, li and
    # metal1 as tall, and a via1 at each end of the metal1 labelled vss
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("row")

    def rect(ld, x1, y1, x2, y2):
        top.shapes(layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))

    rect((65, 20), 0, 0, length, 2)
    for x in (length / 3, 2 * length / 3):
        rect((66, 20), x - 0.075, -0.3, x + 0.075, 2.3)
    rect((66, 20), length / 3 - 0.075, 2.3, 2 * length / 3 + 0.075, 2.5)
    rect((66, 44), length / 2 - 0.085, 2.315, length / 2 + 0.085, 2.485)
    rect((67, 20), length / 2 - 0.2, 2.3, length / 2 + 0.2, 2.5)
    rect((67, 44), length / 2 - 0.085, 2.315, length / 2 + 0.085, 2.485)
    rect((68, 20), length / 2 - 0.2, 2.3, length / 2 + 0.2, 2.5)
    top.shapes(layout.layer(68, 5)).insert(db.DText("g", db.DTrans(db.DVector(length / 2, 2.4))))
    ties = [(2 + gap, 2.5 + gap)] + ([(-gap - 0.5, -gap)] if below else [])
    if tie_inside:
        rect((65, 44), length / 2 - 0.25, 0.5, length / 2 + 0.25, 1.5)
    for y1, y2 in ties:
        rect((65, 44), 0, y1, length, y2)
        rect((94, 20), -0.2, y1 - 0.2, length + 0.2, y2 + 0.2)
        for k in range(contacts):
            x = (k + 0.5) * length / contacts
            for ld in ((66, 44), (67, 44)):
                rect(ld, x - 0.085, y1 + 0.165, x + 0.085, y1 + 0.335)
        rect((67, 20), 0, y1, length, y1 + 0.5)
        rect((68, 20), 0, y1, length, y1 + 0.5)
        for x in (0.2, length - 0.2):
            rect((68, 44), x - 0.13, y1 + 0.12, x + 0.13, y1 + 0.38)
        top.shapes(layout.layer(68, 5)).insert(db.DText("vss", db.DTrans(db.DVector(1.0, y1 + 0.25))))
    layout.write(str(path))
    return path


def test_body_resistance_of_a_drawn_row(tmp_path):
    # 10 um row, 2 um tall, ties 1 um away: each side 4400*(1 + 2/6)/10 = 586.7 ohm of
    # p-substrate and 10 contacts of 585 ohm (58.5) and 10 mcons (0.93); the sides in
    # parallel 323.0 ohm, and the metal1 fed at both ends adds about 0.125*10/0.5/12/2 = 0.1
    import drawn_resistance as dr
    kit = dr.kit_values(TECH)
    ohm = dr.body_resistance(dr.Drawing(str(drawn_row(tmp_path / "row.gds"))), kit)
    assert ohm == pytest.approx((4400 * (1 + 2 / 6) / 10 + 58.5 + 0.93) / 2, rel=5e-3)


def test_body_resistance_grows_with_the_gap(tmp_path):
    # 2 um away: each side 4400*(2 + 2/6)/10 = 1026.7 ohm, in parallel with the contacts 543.1
    import drawn_resistance as dr
    kit = dr.kit_values(TECH)
    ohm = dr.body_resistance(dr.Drawing(str(drawn_row(tmp_path / "row.gds", gap=2.0))), kit)
    assert ohm == pytest.approx((4400 * (2 + 2 / 6) / 10 + 58.5 + 0.93) / 2, rel=5e-3)


@pytest.mark.parametrize("kwargs,why", [
    ({"tie_inside": True}, "inside the row"),
    ({"below": False}, "no vss tie below"),
    ({"contacts": 3}, "no contact"),
])
def test_body_resistance_refuses_what_it_cannot_model(tmp_path, kwargs, why):
    import drawn_resistance as dr
    kit = dr.kit_values(TECH)
    with pytest.raises(dr.DrawingError) as exc:
        dr.body_resistance(dr.Drawing(str(drawn_row(tmp_path / "row.gds", **kwargs))), kit)
    assert why in str(exc.value)


def test_merge_puts_the_body_on_its_own_node(tmp_path):
    text = (".subckt c x g s vss\n"
            "X0 x g s vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15\n"
            "X1 s g x vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15\n"
            "X2 x s vss vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15\n"
            ".ends\n")
    src = tmp_path / "in.spice"
    src.write_text(text)
    out = tmp_path / "out.spice"
    gds = drawn_row(tmp_path / "row.gds")
    assert mf.main([str(src), str(out), "--body", str(gds), "--tech", TECH]) == 0
    lines = out.read_text().splitlines()
    m1 = next(l for l in lines if l.startswith("X0 "))
    assert m1.split()[4] == "bm1" and "m=2" in m1
    assert next(l for l in lines if l.startswith("X2 ")).split()[4] == "vss"
    body = [l for l in lines if l.startswith("Rbody ")]
    assert len(body) == 1 and body[0].split()[1:3] == ["bm1", "vss"]
    assert float(body[0].split()[3]) == pytest.approx(323.0, rel=5e-3)
    assert any("4400*(1.00 + 2.00/6)/10.00 = 586.7 ohm" in l for l in lines)


def test_merge_refuses_a_body_with_no_device(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text(".subckt c x g s vss\nX0 x s g vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15\n.ends\n")
    with pytest.raises(SystemExit) as exc:
        mf.main([str(src), str(tmp_path / "out.spice"), "--body", str(drawn_row(tmp_path / "row.gds")), "--tech", TECH])
    assert "no MOS with its gate on g" in str(exc.value)

import os

import pytest

import drawn_resistance as dr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "lna_core.gds")
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech")
RG_LINE = r"Rg gx g "


@pytest.fixture(scope="module")
def kit():
    return dr.kit_values(TECH)


@pytest.fixture(scope="module")
def drawn():
    # make layout draws it (the pytest target depends on it); a missing GDS fails
    assert os.path.isfile(GDS), f"{GDS} is missing: run make layout"
    return dr.Drawing(GDS)


def test_line_fed_at_one_end_is_a_third():
    net = dr.Network()
    net.load("a", "b", 300.0, 1.0)
    net.resistor("a", "ground", 10.0)
    assert net.solve("ground") == pytest.approx(10.0 + 300.0 / 3, rel=1e-9)


def test_line_fed_at_both_ends_is_a_twelfth():
    net = dr.Network()
    net.load("a", "b", 120.0, 1.0)
    net.resistor("a", "ground", 1e-9)
    net.resistor("b", "ground", 1e-9)
    assert net.solve("ground") == pytest.approx(10.0, rel=1e-6)


def test_equal_fingers_share_the_current():
    # four lines of 120 ohm fed at both ends, each behind its own 8 ohm: (120/12 + 8/2)/4
    net = dr.Network()
    for k in range(4):
        net.load(f"a{k}", f"b{k}", 120.0, 0.25)
        net.resistor(f"a{k}", "ground", 8.0)
        net.resistor(f"b{k}", "ground", 8.0)
    assert net.solve("ground") == pytest.approx((10.0 + 4.0) / 4, rel=1e-9)


def test_a_node_without_ground_fails():
    net = dr.Network()
    net.load("a", "b", 10.0, 1.0)
    net.resistor("a", "ground", 1.0)
    net.resistor("c", "d", 1.0)
    with pytest.raises(dr.DrawingError, match="no path to ground"):
        net.solve("ground")


def test_kit_values_from_the_tech(kit):
    assert kit["poly"] == 48.2 and kit["licon"] == 152.0 and kit["mcon"] == 9.3
    assert kit["via1"] == 4.5 and kit["via2"] == kit["via3"] == 3.41
    assert kit["met1"] == 0.125 and kit["met4"] == 0.047
    assert kit["substrate"] == 4400.0 and kit["tapcon"] == 585.0


def test_a_tech_without_the_values_fails(tmp_path):
    tech = tmp_path / "nokit.tech"
    tech.write_text("extract\n style ngspice\nvariants (),(orig)\n resist (allpolynonres)/active 48200\nend\n")
    with pytest.raises(dr.DrawingError, match="no pwell value"):
        dr.kit_values(str(tech))


def test_counts_of_the_drawn_gate(drawn, kit):
    # 176 fingers, each contacted on both bars but the two beside each Mb pair, 86 drain
    # columns feeding the lower bar and 20 bridges to the upper one
    counts = {}
    dr.gate_resistance(drawn, kit, detail=counts)
    assert counts["fingers"] == 176
    assert counts["contacts_top"] == 174 and counts["contacts_bottom"] == 174
    assert counts["feeds"] == 86 and counts["bridges"] == 20 and counts["dead_stacks"] == 0


def test_lna_spice_rg_is_the_drawing(drawn, kit):
    drawn_ohm = dr.gate_resistance(drawn, kit)
    written = dr.netlist_value(os.path.join(ROOT, "cells", "lna.spice"), RG_LINE)
    assert dr.agrees(written, drawn_ohm), f"lna.spice's Rg {written} ohm against {drawn_ohm:.3f} ohm drawn"


def without(tmp_path, layer, boxes):
    # a flattened copy of the GDS with the shapes of a layer inside the boxes removed
    import klayout.db as db
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    top.flatten(True)
    shapes = top.shapes(layout.layer(*dr.LAYERS[layer]))
    gone = 0
    for box in boxes:
        b = db.DBox(*box).to_itype(layout.dbu)
        for shape in list(shapes.each_overlapping(b)):
            if shape.bbox().inside(b):
                shapes.erase(shape)
                gone += 1
    path = tmp_path / f"without_{layer}.gds"
    layout.write(str(path))
    return str(path), gone


# fingers' centres x0 + 0.385 + 0.48 k with x0 = 12, the upper contacts at y 41.275
def finger_box(k, y):
    x = 12.385 + 0.48 * k
    return (x - 0.1, y - 0.15, x + 0.1, y + 0.15)


def test_upper_contact_row_removed_reads_higher_and_fails(tmp_path, kit, drawn):
    # the contacts that the repair added on the upper bar (even fingers; the odd ones keep
    # the generator's): 1.59 ohm, each even finger's top then fed along the poly bar
    path, gone = without(tmp_path, "licon", [finger_box(k, 41.275) for k in range(0, 180, 2)])
    assert gone == 86
    ohm = dr.gate_resistance(dr.Drawing(path), kit)
    assert ohm == pytest.approx(1.59, abs=0.03)
    assert not dr.agrees(dr.gate_resistance(drawn, kit), ohm)


def test_every_upper_contact_removed_reads_the_fingers_fed_from_one_end(tmp_path, kit):
    path, gone = without(tmp_path, "licon", [(11.0, 41.1, 100.0, 41.5)])
    assert gone == 176
    assert dr.gate_resistance(dr.Drawing(path), kit) == pytest.approx(2.88, abs=0.05)


def test_bridges_removed_read_higher_and_fail(tmp_path, kit, drawn):
    path, gone = without(tmp_path, "via3", [(11.0, 41.4, 100.0, 41.9)])
    assert gone == 20
    counts = {}
    ohm = dr.gate_resistance(dr.Drawing(path), kit, detail=counts)
    assert counts["bridges"] == 0 and counts["dead_stacks"] == 20
    assert ohm == pytest.approx(1.69, abs=0.03)
    assert not dr.agrees(dr.gate_resistance(drawn, kit), ohm)


def test_agreement_in_both_orders():
    assert dr.agrees(1.38, 1.377) and dr.agrees(1.31, 1.377)
    assert not dr.agrees(1.29, 1.377) and not dr.agrees(1.45, 1.377)


def test_rg_line_missing_fails(tmp_path):
    spice = tmp_path / "lna.spice"
    spice.write_text("* no gate resistor\nRw_s sw vss 0.34\n")
    with pytest.raises(dr.DrawingError, match="0 lines match"):
        dr.netlist_value(str(spice), RG_LINE)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit):
        dr.main([str(tmp_path / "none.gds"), "--tech", TECH])

import pytest

import stress_levels as sl

ROWS = {"hi": {"vds_a_hi_v": 1.98, "vgd_b_hi_v": 1.98},
        "lo": {"vds_a_lo_v": 1.98, "vgd_b_lo_v": 1.98}}


def fake_sim(edges, calls):
    # peaks rising 0.05 V/dB through 1.98 V at each figure's edge (dBm); calls logs the levels
    def sim(config, corner, pin_hi, pin_lo):
        calls.append((pin_hi, pin_lo))
        level = {"hi": pin_hi, "lo": pin_lo}
        return {name: 1.98 + 0.05 * (level[name.rsplit("_", 2)[-2]] - edge)
                for name, edge in edges.items()}
    return sim


def run_search(monkeypatch, edges):
    calls = []
    monkeypatch.setattr(sl, "sim", fake_sim(edges, calls))
    state, _ = sl.search(None, "tt", ROWS)
    return state, calls


@pytest.mark.parametrize("edges,hi,lo", [
    ({"vds_a_hi_v": -15.3, "vgd_b_hi_v": -12.0, "vds_a_lo_v": -4.4, "vgd_b_lo_v": 1.0}, -15.3, -4.4),
    ({"vds_a_hi_v": -12.0, "vgd_b_hi_v": -15.3, "vds_a_lo_v": 1.0, "vgd_b_lo_v": -4.4}, -15.3, -4.4),
])
def test_bisection_finds_the_first_figure_over(monkeypatch, edges, hi, lo):
    # the least edge of each range sets its largest input, whichever figure it is
    state, calls = run_search(monkeypatch, edges)
    for side, edge in (("hi", hi), ("lo", lo)):
        held, over = state[side]["pass"][0], state[side]["fail"][0]
        assert held <= edge < over and over - held <= sl.RESOLUTION
        name = min((n for n in edges if f"_{side}_" in n), key=lambda n: edges[n])
        assert state[side]["fail"][1] == name
    assert len(calls) <= 9


def test_a_range_over_at_its_rows_level_steps_down(monkeypatch):
    edges = {"vds_a_hi_v": -31.0, "vgd_b_hi_v": -12.0, "vds_a_lo_v": -4.4, "vgd_b_lo_v": 1.0}
    state, _ = run_search(monkeypatch, edges)
    held, over = state["hi"]["pass"][0], state["hi"]["fail"][0]
    assert held <= -31.0 < over and over - held <= sl.RESOLUTION


def test_no_figure_over_up_to_the_top(monkeypatch):
    edges = {"vds_a_hi_v": -15.3, "vgd_b_hi_v": -12.0, "vds_a_lo_v": 20.0, "vgd_b_lo_v": 25.0}
    state, _ = run_search(monkeypatch, edges)
    assert state["lo"]["fail"] is None and state["lo"]["pass"][0] == sl.START["lo"][1]


def test_over_down_to_the_floor_fails(monkeypatch):
    edges = {"vds_a_hi_v": -60.0, "vgd_b_hi_v": -12.0, "vds_a_lo_v": -4.4, "vgd_b_lo_v": 1.0}
    with pytest.raises(sl.RunError, match="down to"):
        run_search(monkeypatch, edges)


def test_missing_figure_fails():
    with pytest.raises(sl.RunError, match="vgd_b_hi_v"):
        sl.worst({"vds_a_hi_v": 1.0}, ROWS["hi"])


@pytest.mark.parametrize("a,b,name,ok", [(1.5, 1.9, "vgd_b_hi_v", True), (1.9, 1.5, "vds_a_hi_v", True),
                                         (2.1, 1.5, "vds_a_hi_v", False)])
def test_worst_is_the_least_margin(a, b, name, ok):
    got = sl.worst({"vds_a_hi_v": a, "vgd_b_hi_v": b}, ROWS["hi"])
    assert got[0] == name and got[2] is ok


def test_rows_of_the_configuration():
    # the 24 stress rows of signoff/lna.toml, twelve a range, each at most 1.98 V
    rows = sl.stress_rows()
    assert len(rows["hi"]) == 12 and len(rows["lo"]) == 12
    assert set(rows["hi"].values()) == {1.98} and "vgd_b_lo_v" in rows["lo"]

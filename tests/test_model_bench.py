import math
import shutil

import numpy as np
import pytest

import model_bench as mb
import rfmeas as rm

F1, F2 = 2.43e9, 2.47e9
FC, FM = 2.448e9, 16e6
NFET = "msky130_fd_pr__nfet_01v8"


# output admittance

def tank(f, g, c, l, r):
    w = 2 * np.pi * f
    return g + 1j * w * c + 1.0 / (r + 1j * w * l)


@pytest.mark.parametrize("loss", [0.3, 1.5, 0.0])
def test_parallel_rlc_known_tank(loss):
    f = np.linspace(2.38e9, 2.52e9, 15)
    want = (1e-3, 4.1e-12, 1.0e-9, loss)
    g, c, l, r = mb.fit_parallel_rlc(f, tank(f, *want))
    assert g == pytest.approx(want[0], rel=0.01)
    assert c == pytest.approx(want[1], rel=0.01)
    assert l == pytest.approx(want[2], rel=0.01)
    assert r == pytest.approx(loss, rel=0.01, abs=1e-3)
    # the refitted tank is the record's
    assert np.max(np.abs(20 * np.log10(np.abs(tank(f, g, c, l, r) / tank(f, *want))))) < 0.01


def test_parallel_rlc_capacitance_and_inductance_of_a_q10_tank():
    # C and L are right even where the loss split is not
    f = np.linspace(2.38e9, 2.52e9, 15)
    _, c, l, _ = mb.fit_parallel_rlc(f, tank(f, 1e-3, 4.1e-12, 1.0e-9, 1.5))
    assert c == pytest.approx(4.1e-12, rel=0.01)
    assert l == pytest.approx(1.0e-9, rel=0.01)


@pytest.mark.parametrize("kind", ["series_rlc", "negative_c"])
def test_parallel_rlc_refuses_falling_susceptance(kind):
    f = np.linspace(2.38e9, 2.52e9, 15)
    w = 2 * np.pi * f
    if kind == "series_rlc":
        y = 1.0 / (10 + 1j * w * 1e-9 + 1.0 / (1j * w * 4.2e-12))
    else:
        y = 1e-3 - 1j * w * 4.1e-12
    with pytest.raises(rm.MeasError, match="not a parallel resonance"):
        mb.fit_parallel_rlc(f, y)


# input network

NET = (300e-15, 38.0, 7e-9, 0.68e-12)


def test_input_network_known_answer():
    f = np.linspace(2.35e9, 2.55e9, 21)
    _, z = mb.input_impedance(f, *NET)
    cp, rin, lin, cin = mb.fit_input(f, z)
    assert cp == pytest.approx(300e-15, abs=2.5e-15)
    assert rin == pytest.approx(38.0, rel=0.02)
    assert lin == pytest.approx(7e-9, rel=0.02)
    assert cin == pytest.approx(0.68e-12, rel=0.02)


def test_input_network_off_grid_shunt():
    # 302 fF lies between grid points: the nearest one, the series part still within 1 %
    f = np.linspace(2.35e9, 2.55e9, 21)
    _, z = mb.input_impedance(f, 302e-15, 38.0, 7e-9, 0.68e-12)
    cp, rin, lin, cin = mb.fit_input(f, z)
    assert cp == pytest.approx(300e-15, abs=2.5e-15)
    assert (rin, lin, cin) == pytest.approx((38.0, 7e-9, 0.68e-12), rel=0.01)


def test_pin_voltage_and_gate_transfer_by_hand():
    # 2.45 GHz: Zs = 38 + j w 7n + 1/(j w 0.68p), Zin = Zs || cp, v(rfin) = Zin/(50 + Zin),
    # gate = v(rfin) / (j w cin Zs)
    w = 2 * math.pi * 2.45e9
    zs = 38.0 + 1j * w * 7e-9 + 1.0 / (1j * w * 0.68e-12)
    zin = 1.0 / (1j * w * 300e-15 + 1.0 / zs)
    vin = zin / (50.0 + zin)
    gate = vin / zs / (1j * w * 0.68e-12)
    assert complex(mb.pin_voltage(2.45e9, *NET)) == pytest.approx(vin, rel=1e-12)
    assert complex(mb.gate_transfer(2.45e9, *NET)) == pytest.approx(gate, rel=1e-12)
    assert abs(gate) == pytest.approx(1.089, abs=0.001)


def test_input_network_refuses_bad_records():
    f = np.linspace(2.35e9, 2.55e9, 21)
    _, z = mb.input_impedance(f, *NET)
    with pytest.raises(rm.MeasError, match="points"):
        mb.fit_input(f[:7], z[:7])
    with pytest.raises(rm.MeasError, match="no shunt C"):
        mb.fit_input(f, 50.0 + 1j * 2 * np.pi * f * 2e-9)


# two tones

def two_tone_currents(g1, g3, a1, a2):
    t = np.arange(0.0, 160e-9 + 0.5e-12, 1e-12)
    v = a1 * np.cos(2 * np.pi * F1 * t + 0.7) + a2 * np.cos(2 * np.pi * F2 * t - 1.9)
    i = 2e-3 + g1 * v + g3 * v ** 3
    return rm.dft_tones(t, i, [2 * F1 - F2, F1, F2], 50e-9, 100e-9, "two-tone", dt=2e-12)


@pytest.mark.parametrize("g3", [-0.5, 0.5])
@pytest.mark.parametrize("a1,a2", [(0.05, 0.02), (0.02, 0.05)])
def test_cubic_from_two_tones(g3, a1, a2):
    cur = two_tone_currents(0.1, g3, a1, a2)
    assert mb.cubic_from_tones(cur, [a1, a2]) == pytest.approx(g3, rel=0.01)


def test_cubic_refuses_empty_record():
    cur = two_tone_currents(0.1, -0.5, 0.05, 0.02)
    with pytest.raises(rm.MeasError, match="no tones"):
        mb.cubic_from_tones([cur[0], 0.0, cur[2]], [0.05, 0.02])
    with pytest.raises(rm.MeasError, match="no tones"):
        mb.cubic_from_tones(cur, [0.05, 0.0])


# supply ripple

def ripple_tones(current):
    t = np.arange(0.0, 120e-9, 1e-12)
    ripple = 5e-3 * np.cos(2 * np.pi * FM * t + 1.1)
    i = current(t, ripple)
    car, usb, lsb = rm.dft_tones(t, i, [FC, FC + FM, FC - FM], 50e-9, 62.5e-9, "ripple", dt=2e-12)
    (rip,) = rm.dft_tones(t, 1.8 + ripple, [FM], 50e-9, 62.5e-9, "ripple", dt=2e-12)
    return car, usb, lsb, rip


@pytest.mark.parametrize("k", [0.04, -0.04])
def test_am_sensitivity_sign_and_size(k):
    tones = ripple_tones(lambda t, r: 3e-3 + 8e-3 * (1 + k * r) * np.cos(2 * np.pi * FC * t + 0.4))
    assert mb.am_sensitivity(*tones) == pytest.approx(k, rel=0.01)


def test_am_sensitivity_ignores_phase_modulation():
    # beta = 0.04 rad/V on the same 5 mV ripple: sidebands 1e-4 of the carrier, k reads 0
    tones = ripple_tones(lambda t, r: 8e-3 * np.cos(2 * np.pi * FC * t + 0.4 + 0.04 * 5e-3
                                                    * np.sin(2 * np.pi * FM * t + 1.1)))
    assert abs(tones[1] / tones[0]) == pytest.approx(1e-4, rel=0.01)
    assert abs(mb.am_sensitivity(*tones)) < 1e-6


def test_am_sensitivity_refuses_no_ripple():
    car, usb, lsb, _ = ripple_tones(lambda t, r: 8e-3 * np.cos(2 * np.pi * FC * t))
    with pytest.raises(rm.MeasError, match="no ripple"):
        mb.am_sensitivity(car, usb, lsb, 0.0)


# saturation

def test_describing_small_level_is_linear_and_cubic():
    # a small cos drive: 1 + 3/4 g3/g1 a^2
    g1, g3, a = 0.05, -0.1, 0.01
    assert mb.describing(a, g1, g3, 10.0, 10.0) == pytest.approx(1 + 0.75 * g3 / g1 * a * a, abs=1e-6)


@pytest.mark.parametrize("g1,g3,vk,isat,amps", [
    (0.0445, -0.105, 0.083, 0.019, (0.2225, 0.4439)),  # near the tt fit
    (0.05, 0.1, 0.15, 0.015, (0.1, 0.3)),              # expansion first
])
def test_saturation_known_answer(g1, g3, vk, isat, amps):
    levels = [(a, mb.describing(a, g1, g3, vk, isat)) for a in amps]
    got_vk, got_isat = mb.fit_saturation(g1, g3, levels)
    assert got_vk == pytest.approx(vk, rel=0.02)
    assert got_isat == pytest.approx(isat, rel=0.02)


def test_past_1db_takes_the_first_level_under_1db():
    # -0.28 dB is short of the 1 dB point, -1.66 dB is past it, and the lower level wins
    levels = [(0.29, 10 ** (-0.28 / 20)), (0.46, 10 ** (-1.66 / 20)), (0.58, 10 ** (-3.2 / 20))]
    assert mb.past_1db(levels) == levels[1]
    assert mb.past_1db([(0.46, 10 ** (-1.01 / 20)), (0.58, 0.5)])[0] == 0.46
    assert mb.past_1db(list(reversed(levels)))[0] == 0.58


def test_past_1db_refuses_levels_that_barely_compress():
    with pytest.raises(rm.MeasError, match="least -0.900 dB"):
        mb.past_1db([(0.29, 10 ** (-0.28 / 20)), (0.46, 10 ** (-0.9 / 20))])


def test_saturation_refuses_an_unreachable_target():
    # a compressing cubic and a gain of 1.2 at both levels: no isat meets it
    with pytest.raises(rm.MeasError):
        mb.fit_saturation(0.0445, -0.105, [(0.22, 1.2), (0.44, 1.3)])


# device paths and dut

FLAT = """* extracted core
.subckt lna_core g s x out vdd ibias icas cg_on cg_hi cg_lo enb vss
Xa3 x cg_on out vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
Xb1 out cg_hi x vss sky130_fd_pr__nfet_01v8 L=0.3 W=88 nf=44
Xm7 x g s vss sky130_fd_pr__nfet_01v8 L=0.15 W=352 nf=176
C1 g vss 10f
.ends
"""


def test_device_paths_flat(tmp_path):
    (tmp_path / "core.spice").write_text(FLAT)
    assert mb.device_paths(tmp_path / "core.spice") == {"a": f"@m.xdut.xcore.xa3.{NFET}",
                                                        "m1": f"@m.xdut.xcore.xm7.{NFET}"}


def test_device_paths_schematic():
    assert mb.device_paths(mb.ROOT / "cells" / "lna_core.spice") == {
        "a": f"@m.xdut.xcore.xcas.xa.{NFET}", "m1": f"@m.xdut.xcore.xin.xm1.{NFET}"}


@pytest.mark.parametrize("text,why", [
    (FLAT.replace("Xm7 x g s", "Xm7 x gx s"), "not found"),
    (FLAT.replace("Xa3 x cg_on out", "Xa3 x cg_hi out"), "not found"),
    (FLAT.replace("lna_core", "lna_other"), "no lna_core"),
])
def test_device_paths_refuses(tmp_path, text, why):
    (tmp_path / "core.spice").write_text(text)
    with pytest.raises(rm.MeasError, match=why):
        mb.device_paths(tmp_path / "core.spice")


def test_write_dut(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    header, netlist = tmp_path / "corner.spice", tmp_path / "core_ext.spice"
    header.write_text("* corner\n")
    netlist.write_text(FLAT)
    mb.write_dut(run, header, netlist)

    cells = mb.ROOT / "cells"
    source = (cells / "lna.spice").read_text().splitlines()
    top = (run / "lna_top.spice").read_text().splitlines()
    assert [x for x in top if x.startswith(".include")] == [
        f".include {cells / 'lumped.spice'}", f".include {netlist}", f".include {cells / 'lna_casbias.spice'}"]
    assert [x for x in top if not x.startswith(".include")] == [x for x in source if not x.startswith(".include")]

    dut = (run / "dut.inc").read_text().splitlines()
    assert dut[:3] == [f".include {header}", ".include lna_top.spice", f".include {cells / 'mixer_gm.spice'}"]
    fixture = (mb.ROOT / "benches" / "dut.inc").read_text().splitlines()
    assert dut[3:] == [x for x in fixture if not x.lower().startswith(".include")]
    assert any(x.startswith("Xdut ") for x in dut)


@pytest.mark.parametrize("change,why", [
    (lambda s: s.replace(".include lna_casbias.spice\n", ""), "lacks includes"),
    (lambda s: s.replace(".include lumped.spice", ".include lumped.spice\n.include extra.spice"), "does not place"),
])
def test_write_dut_refuses_unknown_includes(tmp_path, monkeypatch, change, why):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "lna.spice").write_text(change((mb.ROOT / "cells" / "lna.spice").read_text()))
    monkeypatch.setattr(mb, "ROOT", tmp_path)
    with pytest.raises(rm.MeasError, match=why):
        mb.write_dut(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice")


# the model in ngspice

MODEL = dict(cpin=NET[0], rin=NET[1], lin=NET[2], cin=NET[3], kgate=1.3, g1=0.05, g3=-0.1, vk=0.1,
             isat=15e-3, share=0.6, ksup=0.5, vdd0=1.8, gout=1e-3, cout=4.2e-12, lout=1e-9,
             rlout=1.5, vhead=0.4, gtri=2e-3, vhead2=0.6)
SMALL, LARGE = 2e-3, 0.6


def model_gain(f, p):
    # v(rfout)/v(rfin) from the model's equations: gate = v(rfin)/(j w cin Zs), io =
    # g1 kgate share gate into rfout, v(rfout) = -io/Y
    w = 2 * np.pi * f
    zs = p["rin"] + 1j * w * p["lin"] + 1.0 / (1j * w * p["cin"])
    y = p["gout"] + 1j * w * p["cout"] + 1.0 / (p["rlout"] + 1j * w * p["lout"])
    return -p["g1"] * p["kgate"] * p["share"] / (1j * w * p["cin"] * zs) / y


def model_deck(p):
    wide = dict(p, vhead=10.0, vhead2=10.0)
    lines = ["TULVAG model: gain and swing bound of model/lna.va",
             mb.model_line("lna_t", p), mb.model_line("lna_wide", wide)]
    # a: small signal at vdd0, c: at vdd0 + 0.1 V, b: large level, d: large level, no bound
    for tag, vdd, source, model in (("a", 1.8, f"ac 1 sin(0 {SMALL} 2.45e9)", "lna_t"),
                                    ("c", 1.9, "ac 1", "lna_t"),
                                    ("b", 1.8, f"sin(0 {LARGE} 2.45e9)", "lna_t"),
                                    ("d", 1.8, f"sin(0 {LARGE} 2.45e9)", "lna_wide")):
        lines += [f"Vdd_{tag} vdd_{tag} 0 {vdd}", f"Vs_{tag} src_{tag} 0 dc 0 {source}",
                  f"Rs_{tag} src_{tag} rfin_{tag} 50", f"N{tag} rfin_{tag} rfout_{tag} vdd_{tag} 0 {model}"]
    lines += [".control", "pre_osdi lna.osdi", "set wr_singlescale", "set wr_vecnames", "op",
              "ac lin 9 2.40e9 2.48e9",
              "wrdata model_ac.txt v(rfin_a) v(rfout_a) v(rfin_c) v(rfout_c)",
              "tran 1p 40n 0 1p", "linearize v(rfout_a) v(rfout_b) v(rfout_d)",
              "wrdata model_tran.txt v(rfout_a) v(rfout_b) v(rfout_d)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH: the model can't be compiled"
    assert shutil.which("ngspice"), "ngspice is not on PATH: the model can't be run"
    run = tmp_path_factory.mktemp("model")
    (run / ".spiceinit").write_text(mb.SPICEINIT)
    mb.compile_model(run)
    (run / "model.sp").write_text(model_deck(MODEL))
    mb.ngspice(run, "model.sp")
    return run


def test_model_small_signal_gain(model_run):
    f, (vin, vout, vin_c, vout_c) = mb.read_ac(model_run, "model_ac.txt", "v(rfin_a)", "v(rfout_a)",
                                               "v(rfin_c)", "v(rfout_c)")
    for fx in mb.COMPARE_HZ:
        k = int(np.argmin(np.abs(f - fx)))
        assert abs(f[k] - fx) < 1e3
        got, want = vout[k] / vin[k], model_gain(fx, MODEL)
        assert rm.db20(got) - rm.db20(want) == pytest.approx(0.0, abs=0.01)
        assert abs(np.angle(got / want, deg=True)) < 0.1
        # 0.1 V over vdd0 scales the gain by 1 + ksup 0.1
        assert rm.db20(vout_c[k] / vin_c[k]) - rm.db20(got) == pytest.approx(rm.db20(1.05), abs=0.01)
    # the input network as fit_input's formula sees it
    assert complex(vin[k]) == pytest.approx(complex(mb.pin_voltage(fx, *NET)), rel=1e-4)


def test_model_swing_bound(model_run):
    rec = rm.read_transient(str(model_run), "model_tran.txt")
    tw = 49 / 2.45e9
    late = rec.scale >= 20e-9
    swing = {n: np.max(np.abs(rec.real(f"v(rfout_{n})")[late] - 1.8)) for n in "abd"}
    down = {n: 1.8 - np.min(rec.real(f"v(rfout_{n})")[late]) for n in "bd"}
    up = {n: np.max(rec.real(f"v(rfout_{n})")[late]) - 1.8 for n in "bd"}
    vhead, vhead2 = MODEL["vhead"], MODEL["vhead2"]
    linear = abs(model_gain(2.45e9, MODEL) * mb.pin_voltage(2.45e9, *NET))

    # large level: held under rfout's DC level within about vhead2 and rising further above
    # it, where nothing bounds it, while the same drive without the bounds swings twice as far
    assert 0.95 * vhead2 < down["b"] < 1.25 * vhead2
    assert up["b"] > down["b"]
    assert down["d"] > 2 * vhead2

    # small level: untouched by the bound, at the small-signal gain
    assert swing["a"] < 0.2 * vhead
    (v1,) = rm.dft_tones(rec.scale, rec.real("v(rfout_a)"), [2.45e9], 20e-9, tw, rec.path, dt=1e-12)
    assert rm.db20(v1) - rm.db20(linear * SMALL) == pytest.approx(0.0, abs=0.02)

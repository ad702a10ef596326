import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import make_cases as mc
import post_func
import post_iip3
import post_noise
import post_ripple
import post_sp
import rfmeas as rm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOLS = os.path.join(ROOT, "tools")
K_LOSS = 10 ** (6 / 10)  # power ratio of the 6 dB pad, 3.981


def run_post(mod, argv, capsys):
    # main in-process: (exit code, {figure: value}, stderr)
    rc = mod.main(argv)
    out, err = capsys.readouterr()
    figs = {}
    for line in out.splitlines():
        m = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        assert m, f"unparsed output line {line!r}"
        figs[m.group(1)] = float(m.group(2))
    return rc, figs, err


def ok(mod, argv, capsys):
    rc, figs, err = run_post(mod, argv, capsys)
    assert rc == 0, err
    return figs


def refused(mod, argv, capsys, why):
    rc, figs, err = run_post(mod, argv, capsys)
    assert rc != 0, f"exit 0 with {figs}"
    assert figs == {}, f"printed {figs} on a failure"
    assert re.search(why, err, re.I), err
    return err


def ngspice_run(exe, deck_text, folder, name="deck.cir"):
    path = os.path.join(folder, name)
    with open(path, "w") as fh:
        fh.write(deck_text)
    res = subprocess.run([exe, "-b", name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stdout + res.stderr
    return res.stdout + res.stderr


def deck(name, **subs):
    with open(os.path.join(CASES, name)) as fh:
        text = fh.read()
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    assert "@" not in text.split(".end")[0].replace("@TEMP@", ""), "unfilled placeholder"
    return text


# noise figure

def nf_pad_db(temp_c):
    # matched pad with noiseless source and load: F = 1 + (K^2 - 1) T / 290 K
    return 10 * math.log10(1 + (K_LOSS - 1) * (temp_c + 273.15) / 290.0)


@pytest.mark.parametrize("temp_c,expect_db", [(-40, 5.31), (27, 6.11), (85, 6.70)])
def test_nf_pad_through_ngspice(ngspice, tmp_path, capsys, temp_c, expect_db):
    assert abs(nf_pad_db(temp_c) - expect_db) < 0.005  # the brief's rounded figures
    ngspice_run(ngspice, deck("pad6db_noise.cir", TEMP=temp_c, NOISY=0), str(tmp_path))
    figs = ok(post_noise, ["--dir", str(tmp_path)], capsys)
    assert abs(figs["nf_db"] - nf_pad_db(temp_c)) < 0.05
    # the shares are the pad's three resistors and add up to F - 1
    shares = {k: v for k, v in figs.items() if k.startswith("share_")}
    assert set(shares) == {"share_r1", "share_r2", "share_r3"}
    assert abs(sum(shares.values()) - (figs["noise_factor"] - 1)) < 1e-4 * figs["noise_factor"]


def test_nf_noisy_zero_is_honoured(ngspice, tmp_path, capsys):
    # F = 1 + 3.981 T/290 K with the source resistor noisy, 1 + 2.981 T/290 K with noisy=0,
    # and with noisy=0 the source resistor has no vector of its own
    t = 300.15
    got = {}
    for noisy in (0, 1):
        d = tmp_path / f"n{noisy}"
        d.mkdir()
        ngspice_run(ngspice, deck("pad6db_noise.cir", TEMP=27, NOISY=noisy), str(d))
        got[noisy] = ok(post_noise, ["--dir", str(d)], capsys)
        header = open(d / "noise.txt").readline().split()
        assert any("rsrc" in h for h in header) == bool(noisy)
    assert abs(got[0]["noise_factor"] - (1 + (K_LOSS - 1) * t / 290)) < 1e-3 * got[0]["noise_factor"]
    assert abs(got[1]["noise_factor"] - (1 + K_LOSS * t / 290)) < 1e-3 * got[1]["noise_factor"]


def test_nf_element_names_of_kit_like_vectors(tmp_path, capsys):
    # vector names as ngspice 45 writes them for the kit's devices in subcircuits (a probe run
    # of nfet_01v8, res_high_po_0p35 and a plain resistor inside a subcircuit)
    names = ["inoise_spectrum", "onoise_spectrum",
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8", "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.rg", "onoise_r.xa.rg_est",
             "onoise_r.xa.rg_est_thermal", "onoise_r.xa.rg_est_1overf",
             "onoise_r.xa.xr1.x0.rbody", "onoise_r.xa.xr1.x0.rbody_thermal",
             "onoise_r.xa.xr1.x0.rhead", "onoise_r.xa.xr1.x0.rhead_thermal", "onoise_rb", "onoise_rb_thermal"]
    el = rm.noise_elements(names)
    assert sorted(set(el.values())) == ["rb", "xa.rg_est", "xa.xm1", "xa.xr1"]
    # a record with these columns: each element's share, the rg element printed although small
    contrib = {"onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8": 3e-9, "onoise_r.xa.rg_est": 1e-11,
               "onoise_r.xa.xr1.x0.rbody": 1e-9, "onoise_r.xa.xr1.x0.rhead": 2e-10, "onoise_rb": 2e-9}
    onoise = math.sqrt(sum(v * v for v in contrib.values()))
    gain = 4.0
    cols = {"inoise_spectrum": onoise / gain, "onoise_spectrum": onoise}
    for n in names[2:]:
        cols.setdefault(n, contrib.get(n, 0.0))
    hdr = ["frequency", "frequency"] + list(cols)
    mc.write_wrdata(str(tmp_path / "noise.txt"), hdr, [np.array([2.45e9])] * 2 + [np.array([v]) for v in cols.values()])
    figs = ok(post_noise, ["--dir", str(tmp_path), "--top", "2"], capsys)
    den = gain ** 2 * 4 * rm.K_BOLTZMANN * 290 * 50
    assert set(k for k in figs if k.startswith("share_")) == {"share_xa_xm1", "share_rb", "share_xa_rg_est"}
    assert figs["share_xa_rg_est"] == pytest.approx(1e-22 / den, rel=1e-4)
    assert figs["share_xa_xm1"] == pytest.approx(9e-18 / den, rel=1e-4)


def test_nf_refuses_totals_only(ngspice, tmp_path, capsys):
    # without the points-per-summary argument there are no per-device vectors: refused
    # unless --no-shares
    text = deck("pad6db_noise.cir", TEMP=27, NOISY=0).replace("2.45e9 2.45e9 1", "2.45e9 2.45e9")
    ngspice_run(ngspice, text, str(tmp_path))
    refused(post_noise, ["--dir", str(tmp_path)], capsys, "points-per-summary")
    figs = ok(post_noise, ["--dir", str(tmp_path), "--no-shares"], capsys)
    assert abs(figs["nf_db"] - nf_pad_db(27)) < 0.05 and set(figs) == {"nf_db", "noise_factor"}


# IIP3

@pytest.mark.parametrize("iip3,gain,offset", [(0.0, 1.0, 0.0), (-5.0, 0.5, 0.9), (6.0, 3.0, 1.2)])
def test_iip3_known_cubic(tmp_path, capsys, iip3, gain, offset):
    # y = offset + gain (a1 x + a3 x^3), two tones of -30 dBm each: IIP3 = 10 log10((4/3)|a1/a3|
    # / (2 * 50 ohm) / 1 mW) whatever the gain; the compression term 9/4 a3 A^3 in the
    # fundamental moves the reading by under 0.05 dB at these levels
    a1 = 4.0
    a3 = mc.a3_for_iip3(a1, iip3)
    assert mc.iip3_known_dbm(a1, a3) == pytest.approx(iip3, abs=1e-9)
    amp = mc.two_tone_record(str(tmp_path / "iip3.txt"), a1, a3, -30.0, gain=gain, offset=offset)
    figs = ok(post_iip3, ["--dir", str(tmp_path), "--pin-dbm", "-30", "--t0", "25e-9",
                          "--f1", "2.43e9", "--f2", "2.47e9"], capsys)
    assert abs(figs["iip3_dbm"] - iip3) < 0.1
    assert abs(figs["iip3_lower_dbm"] - figs["iip3_upper_dbm"]) < 0.02  # a memoryless cubic is symmetric
    fund = gain * (a1 * amp + 9 / 4 * a3 * amp ** 3)
    assert figs["fund_out_dbv"] == pytest.approx(20 * math.log10(abs(fund) / math.sqrt(2)), abs=0.01)
    # linear interpolation across the record's uneven 1 to 3 ps steps leaves a floor about 120 dB
    # under the fundamental; at -72 dBc (IIP3 +6 dBm) it moves the IM3 tone by about 0.02 dB
    assert figs["im3_out_dbv"] == pytest.approx(20 * math.log10(gain * 0.75 * abs(a3) * amp ** 3 / math.sqrt(2)), abs=0.05)
    assert figs["fund_in_dbv"] == pytest.approx(20 * math.log10(amp / math.sqrt(2)), abs=0.01)


def test_iip3_cubic_through_ngspice(ngspice, tmp_path, capsys):
    # the same cubic as a B-source in ngspice's own transient (uneven steps up to 2 ps): 0 dBm
    a3 = mc.a3_for_iip3(4.0, 0.0)
    ngspice_run(ngspice, deck("cubic_iip3.cir", A3=repr(a3)), str(tmp_path))
    figs = ok(post_iip3, ["--dir", str(tmp_path), "--pin-dbm", "-30", "--t0", "25e-9"], capsys)
    assert abs(figs["iip3_dbm"] - 0.0) < 0.1
    assert figs["fund_in_dbv"] == pytest.approx(20 * math.log10(0.01 / math.sqrt(2)), abs=0.01)


def test_iip3_linear_record_is_not_a_pass(tmp_path, capsys):
    # a known gain and no third-order term: no IIP3, never a huge pass
    mc.two_tone_record(str(tmp_path / "iip3.txt"), 4.0, 0.0, -30.0, gain=1.0, offset=0.9)
    refused(post_iip3, ["--dir", str(tmp_path), "--pin-dbm", "-30", "--t0", "25e-9"], capsys, "measurement floor")


def test_iip3_input_level_convention():
    # -30 dBm available at a matched port is a 10 mV amplitude (EMF 20 mV): 10 uW = A^2 / 100 ohm
    assert rm.amp_from_dbm(-30) == pytest.approx(0.01, rel=1e-12)
    assert rm.dbm_available(0.01) == pytest.approx(-30, abs=1e-12)



# IIP3 level choice

LEVELS = [-36.0, -33.0, -30.0, -27.0]


def level_records(folder, slopes, linear=()):
    """Records at LEVELS whose IM3 rises slopes[i] dB/dB from LEVELS[i] to LEVELS[i + 1]: the
    cubic term at each level is the 0 dBm one shifted by the sum of (s - 3) (step) dB below it;
    a level in linear has no cubic term. Returns the argv and the known IIP3 at each level."""
    a3 = mc.a3_for_iip3(4.0, 0.0)
    shift, argv, known = 0.0, [], {}
    for i, p in enumerate(LEVELS):
        if i:
            shift += (slopes[i - 1] - 3.0) * (p - LEVELS[i - 1])
        a3p = 0.0 if p in linear else a3 * 10 ** (shift / 20)
        name = f"iip3_{-p:g}.txt"
        mc.two_tone_record(os.path.join(folder, name), 4.0, a3p, p, seed=10 + i)
        argv += ["--level", f"{name}:{p:g}"]
        if a3p:
            known[p] = mc.iip3_known_dbm(4.0, a3p)
    return ["--dir", folder, "--t0", "25e-9"] + argv, known


@pytest.mark.parametrize("slopes,level,pair", [
    ([3.01, 2.98, 2.80], -30.0, -33.0),   # the pair above is 0.2 dB/dB under the cubic law
    ([2.99, 3.15, 2.85], -33.0, -36.0),   # 0.15 too steep and too shallow both refused
    ([2.98, 2.95, 2.88], -30.0, -33.0),   # 0.12 under the cubic law at the top pair
    ([3.00, 3.00, 3.00], -27.0, -30.0),   # a cubic at every level: the highest pair
    ([2.97, 3.03, 3.06], -27.0, -30.0),   # within 0.1 at every level: the highest pair
])
def test_iip3_level_where_im3_rises_three(tmp_path, capsys, slopes, level, pair):
    argv, known = level_records(str(tmp_path), slopes)
    figs = ok(post_iip3, argv, capsys)
    k = LEVELS.index(level)
    assert figs["iip3_level_dbm"] == level and figs["iip3_pair_dbm"] == pair
    assert figs["im3_slope_db_per_db"] == pytest.approx(slopes[k - 1], abs=0.02)
    assert abs(figs["iip3_dbm"] - known[level]) < 0.1
    for i, (a, b) in enumerate(zip(LEVELS, LEVELS[1:])):
        assert figs[f"im3_slope_m{-a:g}_m{-b:g}"] == pytest.approx(slopes[i], abs=0.02)


@pytest.mark.parametrize("slopes", [[2.85, 2.80, 2.75], [2.88, 3.12, 2.85]])
def test_iip3_level_no_pair_qualifies(tmp_path, capsys, slopes):
    argv, _ = level_records(str(tmp_path), slopes)
    refused(post_iip3, argv, capsys, "no pair of levels")


def test_iip3_level_at_the_floor_is_left_out(tmp_path, capsys):
    # the top level has no cubic term: its pair is not measured, the pair below is chosen
    argv, known = level_records(str(tmp_path), [3.0, 3.0, 3.0], linear=(-27.0,))
    figs = ok(post_iip3, argv, capsys)
    assert figs["iip3_level_dbm"] == -30.0
    assert abs(figs["iip3_dbm"] - known[-30.0]) < 0.1
    assert "im3_margin_m27_db" not in figs and "im3_slope_m30_m27" not in figs


def test_iip3_level_every_level_at_the_floor(tmp_path, capsys):
    argv, _ = level_records(str(tmp_path), [3.0, 3.0, 3.0], linear=tuple(LEVELS))
    refused(post_iip3, argv, capsys, "none measurable")


@pytest.mark.parametrize("made,labels,why", [
    ([-33.0, -31.0], [-33.0, -31.0], "apart"),
    ([-36.0, -30.0], [-36.0, -30.0], "apart"),
    ([-36.0, -32.0], [-36.0, -33.0], "labelled levels"),
    ([-33.0], [-33.0], "at least two"),
])
def test_iip3_level_refuses_bad_levels(tmp_path, capsys, made, labels, why):
    a3 = mc.a3_for_iip3(4.0, 0.0)
    argv = ["--dir", str(tmp_path), "--t0", "25e-9"]
    for i, (p, label) in enumerate(zip(made, labels)):
        mc.two_tone_record(str(tmp_path / f"r{i}.txt"), 4.0, a3, p, seed=20 + i)
        argv += ["--level", f"r{i}.txt:{label:g}"]
    refused(post_iip3, argv, capsys, why)


def test_iip3_level_missing_or_mixed(tmp_path, capsys):
    argv, _ = level_records(str(tmp_path), [3.0, 3.0, 3.0])
    refused(post_iip3, argv + ["--pin-dbm", "-30"], capsys, "give no --pin-dbm")
    os.remove(tmp_path / "iip3_33.txt")
    refused(post_iip3, argv, capsys, "missing file")


# ripple sideband

@pytest.mark.parametrize("m,beta", [(0.02, 0.0), (0.004, 0.0), (0.0, 0.01), (0.0, 0.002)])
def test_sideband_am_or_pm(tmp_path, capsys, m, beta):
    # AM index m: both sidebands -20 log10(2/m) dBc; PM index beta: 20 log10(J1(beta)/J0(beta))
    mc.am_pm_record(str(tmp_path / "ripple.txt"), m=m, beta=beta,
                    probes=[("v(x1.g)", 0.75, 0.003), ("v(x1.cg_on)", 1.1, 0.0005)])
    figs = ok(post_ripple, ["--dir", str(tmp_path), "--t0", "30e-9", "--fc", "2.448e9", "--fm", "16e6"], capsys)
    want = -20 * math.log10(2 / m) if m else 20 * math.log10(mc.bessel_j(1, beta) / mc.bessel_j(0, beta))
    assert abs(figs["sideband_dbc"] - want) < 0.1
    assert abs(figs["sideband_lower_dbc"] - figs["sideband_upper_dbc"]) < 0.05
    assert figs["rip16_x1_g_mv"] == pytest.approx(3.0, abs=0.01)
    assert figs["rip16_x1_cg_on_mv"] == pytest.approx(0.5, abs=0.01)


def test_sideband_am_through_ngspice(ngspice, tmp_path, capsys):
    # AM index 0.02 from a B-source in ngspice's own transient: -40.00 dBc, probe g 3 mV
    ngspice_run(ngspice, deck("am_ripple.cir", M=0.02), str(tmp_path))
    figs = ok(post_ripple, ["--dir", str(tmp_path), "--t0", "30e-9"], capsys)
    assert abs(figs["sideband_dbc"] - (-20 * math.log10(2 / 0.02))) < 0.1
    assert figs["rip16_g_mv"] == pytest.approx(3.0, abs=0.01)


def test_sideband_am_and_pm_worse_side(tmp_path, capsys):
    # AM in cos and PM in sin add on the upper side and cancel on the lower: upper (m + beta)/2
    m = beta = 0.01
    mc.am_pm_record(str(tmp_path / "ripple.txt"), m=m, beta=beta)
    figs = ok(post_ripple, ["--dir", str(tmp_path), "--t0", "30e-9"], capsys)
    assert abs(figs["sideband_dbc"] - 20 * math.log10((m + beta) / 2)) < 0.1
    assert figs["sideband_upper_dbc"] == figs["sideband_dbc"]
    assert figs["sideband_lower_dbc"] < -70


@pytest.mark.parametrize("m_hi,m_lo", [(0.002, 0.02), (0.02, 0.002)])
def test_sideband_low_range_record_apart(tmp_path, capsys, m_hi, m_lo):
    # unequal AM in both orders: each sideband comes from its own file, -20 log10(2 / m) dBc
    mc.am_pm_record(str(tmp_path / "ripple.txt"), m=m_hi)
    mc.am_pm_record(str(tmp_path / "ripple_lo.txt"), m=m_lo, seed=5)
    figs = ok(post_ripple, ["--dir", str(tmp_path), "--t0", "30e-9", "--lo-file", "ripple_lo.txt"], capsys)
    assert abs(figs["sideband_dbc"] + 20 * math.log10(2 / m_hi)) < 0.1
    assert abs(figs["sideband_lo_dbc"] + 20 * math.log10(2 / m_lo)) < 0.1


def test_sideband_low_range_record_missing(tmp_path, capsys):
    mc.am_pm_record(str(tmp_path / "ripple.txt"), m=0.02)
    refused(post_ripple, ["--dir", str(tmp_path), "--t0", "30e-9", "--lo-file", "ripple_lo.txt"], capsys, "missing|no such|not found")


# mu, S21, S11

def test_mu_matched_pad(tmp_path, capsys):
    # matched 6 dB pad: mu = K^2 = 3.981 at every frequency, S21 = -6.00 dB
    figs = ok(post_sp, ["--dir", CASES, "--s2p", "pad6db.s2p", "--only", "twoport"], capsys)
    assert figs["mu_min"] == pytest.approx(K_LOSS, rel=1e-5)
    assert figs["s21_db"] == pytest.approx(-6.0, abs=1e-6)
    # S11 = S22 = 0, S21 = S12 = a: Delta = -a^2, K = (1 + a^4) / (2 a^2) = 2.116
    a2 = 1 / K_LOSS
    assert figs["k_min"] == pytest.approx((1 + a2 ** 2) / (2 * a2), rel=1e-5)
    assert figs["delta_max"] == pytest.approx(a2, rel=1e-5)


def test_mu_tee_written_by_ngspice(ngspice, tmp_path, capsys):
    # 50 ohm series, 200 ohm shunt, through ngspice's .sp and wrs2p: mu = 5/3
    ngspice_run(ngspice, deck("tee_sp.cir"), str(tmp_path))
    figs = ok(post_sp, ["--dir", str(tmp_path), "--only", "twoport"], capsys)
    assert figs["mu_min"] == pytest.approx(5 / 3, rel=1e-5)
    assert figs["s21_db"] == pytest.approx(20 * math.log10(4 / 7), abs=1e-4)
    # S11 = 2/7, S22 = 1/7, S21 = S12 = 4/7: Delta = -2/7, K = (48/49) / (32/49) = 1.5
    assert figs["k_min"] == pytest.approx(1.5, rel=1e-5)
    assert figs["delta_max"] == pytest.approx(2 / 7, rel=1e-5)


def test_mu_unilateral(capsys):
    # S12 = 0: mu = 1/|S22|, and |S22| peaks at 0.9 at 3.0 GHz
    figs = ok(post_sp, ["--dir", CASES, "--s2p", "unilateral.s2p", "--only", "twoport"], capsys)
    assert figs["mu_min"] == pytest.approx(1 / 0.9, rel=1e-5)
    assert figs["mu_fmin_ghz"] == pytest.approx(3.0, abs=1e-9)
    assert figs["s21_db"] == pytest.approx(20 * math.log10(4), abs=1e-6)
    assert figs["unilateral"] == 1 and "k_min" not in figs


@pytest.mark.parametrize("rising", [True, False])
def test_k_least_in_either_order(tmp_path, capsys, rising):
    # matched attenuator with a sloping loss: K = (1 + a^4) / (2 a^2) falls as a rises toward 1,
    # so k_min sits at the least loss, whichever end that is
    f = mc.F_SP
    a = np.linspace(0.3, 0.8, len(f)) if rising else np.linspace(0.8, 0.3, len(f))
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = a
    mc.write_s2p(str(tmp_path / "sp.s2p"), f, s, "attenuator with a sloping loss")
    figs = ok(post_sp, ["--dir", str(tmp_path), "--only", "twoport"], capsys)
    assert figs["k_min"] == pytest.approx((1 + 0.8 ** 4) / (2 * 0.8 ** 2), rel=1e-5)
    assert figs["k_fmin_ghz"] == pytest.approx((f[-1] if rising else f[0]) / 1e9, abs=1e-9)
    assert figs["delta_max"] == pytest.approx(0.64, rel=1e-5)


def test_k_to_30ghz_and_mu_to_10ghz(tmp_path, capsys):
    # matched attenuator whose transmission a peaks at 0.9 at 20 GHz and is 0.5 up to 10 GHz:
    # mu = 1 / a^2 = 4 over its band, K = (1 + a^4) / (2 a^2) = 1.0223 and |Delta| = a^2 = 0.81
    # at 20 GHz; read over one band for both, they would give 1.2346 or 2.125
    f = mc.F_SP
    a = 0.5 + 0.4 * np.exp(-(((f - 20e9) / 2e9) ** 2))
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = a
    mc.write_s2p(str(tmp_path / "sp.s2p"), f, s, "attenuator with a transmission peak at 20 GHz")
    figs = ok(post_sp, ["--dir", str(tmp_path), "--only", "twoport"], capsys)
    assert figs["mu_min"] == pytest.approx(4.0, rel=1e-4)
    assert figs["k_min"] == pytest.approx((1 + 0.9 ** 4) / (2 * 0.9 ** 2), rel=1e-5)
    assert figs["k_fmin_ghz"] == pytest.approx(20.0, abs=1e-9)
    assert figs["delta_max"] == pytest.approx(0.81, rel=1e-5)
    assert figs["delta_fmax_ghz"] == pytest.approx(20.0, abs=1e-9)


def test_delta_above_one_with_k_above_one(tmp_path, capsys):
    # matched two-port with S21 = S12 = 1.1 at the 25 GHz point alone (0.5 elsewhere):
    # K = (1 + a^4) / (2 a^2) = 1.0182 passes alone while |Delta| = a^2 = 1.21; both are
    # printed, so the |Delta| row fails on it
    f = mc.F_SP
    a = np.where(np.abs(f - 25e9) < 1e6, 1.1, 0.5)
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = a
    mc.write_s2p(str(tmp_path / "sp.s2p"), f, s, "matched two-port with |S21 S12| = 1.21 at 25 GHz")
    figs = ok(post_sp, ["--dir", str(tmp_path), "--only", "twoport"], capsys)
    assert figs["delta_max"] == pytest.approx(1.21, rel=1e-5)
    assert figs["delta_fmax_ghz"] == pytest.approx(25.0, abs=1e-9)
    assert figs["k_min"] == pytest.approx((1 + 1.1 ** 4) / (2 * 1.1 ** 2), rel=1e-5)
    assert figs["k_min"] > 1


def test_k_refuses_sweep_to_10ghz(tmp_path, capsys):
    f = mc.F_SP[mc.F_SP <= 10e9]
    mc.write_s2p(str(tmp_path / "sp.s2p"), f, mc.pad_s(f), "pad to 10 GHz only")
    refused(post_sp, ["--dir", str(tmp_path), "--only", "twoport"], capsys, "does not cover")


def test_mu_unilateral_unstable_is_printed(capsys):
    # |S22| = 1.25: mu = 0.8 is a figure (the row fails on it), not a crash
    figs = ok(post_sp, ["--dir", CASES, "--s2p", "unilateral_unstable.s2p", "--only", "twoport"], capsys)
    assert figs["mu_min"] == pytest.approx(0.8, rel=1e-5)


def test_mu_refuses_short_sweep(tmp_path, capsys):
    f = mc.F_SP[mc.F_SP >= 1e9]
    mc.write_s2p(str(tmp_path / "sp.s2p"), f, mc.pad_s(f), "pad from 1 GHz only")
    refused(post_sp, ["--dir", str(tmp_path), "--only", "twoport"], capsys, "does not cover")


def test_mu_refuses_no_2p45_point(tmp_path, capsys):
    f = np.linspace(0.1e9, 30e9, 300)  # 0.1 GHz steps from 0.1: 2.45 GHz is not a point
    mc.write_s2p(str(tmp_path / "sp.s2p"), f, mc.pad_s(f), "pad without 2.45 GHz")
    refused(post_sp, ["--dir", str(tmp_path), "--only", "twoport"], capsys, "2.45 GHz")


@pytest.mark.parametrize("load,expect", [
    ("Rload rfin 0 100", -20 * math.log10(3)),          # S11 = 1/3: -9.54 dB
    ("Rload rfin 0 50", None),                            # S11 = 0: at the floor
    ("Rload rfin l 50\nLload l 0 1n", "series_l"),       # worst at the top of the band
])
def test_s11_one_port_through_ngspice(ngspice, tmp_path, capsys, load, expect):
    ngspice_run(ngspice, deck("s11_load.cir", LOAD=load), str(tmp_path))
    figs = ok(post_sp, ["--dir", str(tmp_path), "--only", "oneport"], capsys)
    if expect is None:
        assert figs["s11_db"] < -100
    elif expect == "series_l":
        # Z = 50 + j w L: S11 = j w L / (100 + j w L), growing with f: worst at 2.48 GHz
        x = 2 * math.pi * 2.48e9 * 1e-9
        assert figs["s11_db"] == pytest.approx(20 * math.log10(x / math.hypot(100, x)), abs=1e-3)
        assert figs["s11_fworst_ghz"] == pytest.approx(2.48, abs=1e-9)
    else:
        assert figs["s11_db"] == pytest.approx(expect, abs=1e-4)
        assert figs["s11_db"] == pytest.approx(-9.54, abs=0.005)


def test_s11_refuses_real_vector(tmp_path, capsys):
    f = np.linspace(2.40e9, 2.48e9, 9)
    mc.write_wrdata(str(tmp_path / "s11.txt"), ["frequency", "v(rfin)"], [f, np.full(9, 0.5)])
    refused(post_sp, ["--dir", str(tmp_path), "--only", "oneport"], capsys, "real")


# function bench

FUNC_VECTORS = ["v(rfin)", "v(rfout)", "v(x1.cg_on)"]


def rewrite_func(path, record, replaced):
    columns = [replaced.get(n, record.real(n)) for n in FUNC_VECTORS]
    mc.write_wrdata(path, ["time"] + FUNC_VECTORS, [record.scale] + columns)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: post_func reads gates through a 4-cycle moving mean (the carrier on the "
    "cascode gates held a settled gate outside the 5 mV band); this case's instantaneous 20 mV "
    "dip reads 8.5 mV shallower through it (min 0.7915 V against 0.78 V). Kept as written."))
def test_func_gains_step_settle_min(tmp_path, capsys):
    p = mc.func_record(str(tmp_path / "func.txt"))
    w = p["wins"]
    argv = ["--dir", str(tmp_path), "--freq", "2.45e9"]
    for name, (t0, t1) in w.items():
        argv += ["--win", f"{name}:{t0}:{t1}"]
    argv += ["--edge", f"r1:{p['e1']}:x1.cg_on", "--edge", f"r2:{p['e2']}:v(x1.cg_on)",
             "--min", f"x1.cg_on:{p['e1'] - 10e-9}"]
    figs = ok(post_func, argv, capsys)
    hi, lo = 20 * math.log10(p["g_hi"]), 20 * math.log10(p["g_lo"])
    assert figs["gain_hi1_db"] == pytest.approx(hi, abs=0.01)
    assert figs["gain_hi2_db"] == pytest.approx(hi, abs=0.01)
    assert figs["gain_lo_db"] == pytest.approx(lo, abs=0.01)
    assert figs["gain_hi_db"] == pytest.approx(hi, abs=0.01)
    assert figs["step_db"] == pytest.approx(hi - lo, abs=0.02)   # 20 log10(4) = 12.04
    settle = p["tau"] * math.log(p["dip"] / 5e-3) * 1e9          # 25.4 ns
    assert figs["gate_settle_r1_ns"] == pytest.approx(settle, abs=0.05)
    assert figs["gate_settle_r2_ns"] == pytest.approx(settle, abs=0.05)
    assert figs["min_x1_cg_on_v"] == pytest.approx(p["cg"] - p["dip"], abs=1e-4)


def test_func_cycle_mean_min_and_settle_under_carrier(tmp_path, capsys):
    # a 6 mV carrier on the gate: through the 4-cycle mean the settle time is the carrier-free
    # one, and the least value is the mean of the dip over its first 4 cycles,
    # cg - dip * tau/W * (1 - exp(-W/tau))
    p = mc.func_record(str(tmp_path / "func.txt"))
    rec = rm.read_wrdata(str(tmp_path / "func.txt"))
    cg = rec.real("v(x1.cg_on)") + 3e-3 * np.cos(2 * np.pi * p["freq"] * rec.scale + 0.3)
    rewrite_func(str(tmp_path / "func.txt"), rec, {"v(x1.cg_on)": cg})

    argv = ["--dir", str(tmp_path), "--freq", "2.45e9"]
    argv += [f"--win={n}:{a}:{b}" for n, (a, b) in p["wins"].items()]
    argv += ["--edge", f"r1:{p['e1']}:v(x1.cg_on)", "--min", f"v(x1.cg_on):{p['e1'] - 10e-9}"]
    figs = ok(post_func, argv, capsys)
    w = 4 / 2.45e9
    settle = p["tau"] * math.log(p["dip"] / 5e-3) * 1e9
    assert figs["gate_settle_r1_ns"] == pytest.approx(settle, abs=w * 1e9)
    least = p["cg"] - p["dip"] * p["tau"] / w * (1 - math.exp(-w / p["tau"]))
    assert figs["min_x1_cg_on_v"] == pytest.approx(least, abs=2e-4)


def test_func_step_picks_the_worse_window(tmp_path, capsys):
    # hi2 gain 12 against 10: steps 12.04 and 13.62 dB, and step_db is the one further from 12.04
    p = mc.func_record(str(tmp_path / "func.txt"))

    # rescale the hi2 part of v(rfout) about its DC level
    rec = rm.read_wrdata(str(tmp_path / "func.txt"))
    out = rec.real("v(rfout)").copy()
    sel = rec.scale >= p["e2"]
    out[sel] = 1.2 + (out[sel] - 1.2) * 1.2
    rewrite_func(str(tmp_path / "func.txt"), rec, {"v(rfout)": out})

    argv = ["--dir", str(tmp_path)] + [f"--win={n}:{a}:{b}" for n, (a, b) in p["wins"].items()]
    figs = ok(post_func, argv, capsys)
    assert figs["step_db"] == pytest.approx(20 * math.log10(4 * 1.2), abs=0.02)
    assert figs["gain_hi_db"] == pytest.approx(20 * math.log10(10), abs=0.01)


def _func_settle_expected(p, edge):
    # closed-form gain settle of func_record, ns: the sliding Hann DFT over W = 10 cycles reads
    # the residual r e^(-t/tau) k = sinh(a)/a * pi^2/(pi^2 + a^2) times larger, a = W/(2 tau),
    # against the window's plain mean gain; hi -> lo g = g_lo (1 + 3 e^(-t/tau)) is inside 0.1 dB
    # at ref 10^(0.1/20), lo -> hi g = g_hi (1 - 0.75 e^(-t/tau)) at ref 10^(-0.1/20)
    tau = p["tau"]
    w = 10 / p["freq"]
    a = w / (2 * tau)
    k = math.sinh(a) / a * math.pi ** 2 / (math.pi ** 2 + a ** 2)
    if edge == "hilo":
        (t0, t1), te, r = p["wins"]["lo"], p["e1"], p["g_hi"] / p["g_lo"] - 1
        tw = math.floor((t1 - t0) * p["freq"] * (1 + 1e-12)) / p["freq"]
        ref = 1 + r * tau / tw * (math.exp(-(t0 - te) / tau) - math.exp(-(t0 + tw - te) / tau))
        return 1e9 * tau * math.log(r * k / (ref * 10 ** (0.1 / 20) - 1))
    (t0, t1), te, r = p["wins"]["hi2"], p["e2"], 1 - p["g_lo"] / p["g_hi"]
    tw = math.floor((t1 - t0) * p["freq"] * (1 + 1e-12)) / p["freq"]
    ref = 1 - r * tau / tw * (math.exp(-(t0 - te) / tau) - math.exp(-(t0 + tw - te) / tau))
    return 1e9 * tau * math.log(r * k / (1 - ref * 10 ** (-0.1 / 20)))


def _func_settle_argv(tmp_path, p):
    argv = ["--dir", str(tmp_path)] + [f"--win={n}:{a}:{b}" for n, (a, b) in p["wins"].items()]
    return argv + ["--settle", f"hilo:{p['e1']}:{p['wins']['lo'][1]}:lo",
                   "--settle", f"lohi:{p['e2']}:{p['wins']['hi2'][1]}:hi2"]


@pytest.mark.parametrize("tau", [4e-9, 8e-9])
def test_func_gain_settle_both_edges(tmp_path, capsys, tau):
    # the gain falls 4:1 and rises again with tau: within 0.1 dB after 5.56 tau (hi -> lo) and
    # 4.18 tau (lo -> hi), so a swapped edge, a wrong band or a factor of 2 reads off by several ns
    p = mc.func_record(str(tmp_path / "func.txt"), tau=tau)
    figs = ok(post_func, _func_settle_argv(tmp_path, p), capsys)
    hilo, lohi = _func_settle_expected(p, "hilo"), _func_settle_expected(p, "lohi")
    assert hilo == pytest.approx(5.557 * tau * 1e9, rel=0.01)
    assert lohi == pytest.approx(4.182 * tau * 1e9, rel=0.01)
    assert figs["settle_hilo_ns"] == pytest.approx(hilo, abs=0.05)
    assert figs["settle_lohi_ns"] == pytest.approx(lohi, abs=0.05)


def test_func_gain_settle_ignores_dc_and_harmonic(tmp_path, capsys):
    # a decaying 20 mV DC step on rfout at the edge and a second harmonic leave the envelope alone
    p = mc.func_record(str(tmp_path / "func.txt"))
    rec = rm.read_wrdata(str(tmp_path / "func.txt"))
    t = rec.scale
    out = rec.real("v(rfout)") + 0.02 * (t >= p["e1"]) * np.exp(-np.clip(t - p["e1"], 0, None) / 10e-9)
    out = out + 2e-3 * np.cos(2 * 2 * np.pi * p["freq"] * t + 0.4)
    rewrite_func(str(tmp_path / "func.txt"), rec, {"v(rfout)": out})

    figs = ok(post_func, _func_settle_argv(tmp_path, p), capsys)
    assert figs["settle_hilo_ns"] == pytest.approx(_func_settle_expected(p, "hilo"), abs=0.05)
    assert figs["settle_lohi_ns"] == pytest.approx(_func_settle_expected(p, "lohi"), abs=0.05)


def test_func_gain_unsettled_reads_whole_span(tmp_path, capsys):
    # tau = 60 ns: the low gain is still 0.14 dB high at the end of the lo window (3 e^(-150/60)
    # = 24.6 % against a reference 4 % high), so the settle time is the whole span
    p = mc.func_record(str(tmp_path / "func.txt"), tau=60e-9)
    figs = ok(post_func, _func_settle_argv(tmp_path, p), capsys)
    assert figs["settle_hilo_ns"] == pytest.approx((p["wins"]["lo"][1] - p["e1"]) * 1e9, abs=0.05)


def test_func_delta_without_round_trip(tmp_path, capsys):
    # windows of other names (the toggle bench): --delta only, no step figures
    p = mc.func_record(str(tmp_path / "func.txt"))
    argv = ["--dir", str(tmp_path), "--win", "settled:300e-9:400e-9", "--win", "late:500e-9:600e-9",
            "--delta", "toggle_error:late:settled", "--delta", "back:settled:late"]
    figs = ok(post_func, argv, capsys)
    assert figs["toggle_error_db"] == pytest.approx(20 * math.log10(4), abs=0.02)
    assert figs["back_db"] == pytest.approx(-20 * math.log10(4), abs=0.02)
    assert "gain_hi_db" not in figs and "step_db" not in figs


@pytest.mark.parametrize("argv,why", [
    (["--win", "hi1:100e-9:200e-9", "--win", "lo:300e-9:400e-9"], "go together"),
    (["--win", "a:300e-9:400e-9", "--settle", "s:250e-9:400e-9:b"], "no --win b"),
    (["--win", "a:300e-9:400e-9", "--settle", "s:250e-9:700e-9:a"], "does not cover"),
    (["--win", "a:300e-9:400e-9", "--settle", "s:400e-9:250e-9:a"], "t_end must follow"),
    (["--win", "a:300e-9:400e-9", "--delta", "d:a:c"], "no --win c"),
    (["--settle", "s:250e-9:400e-9:a"], "no --win given"),
])
def test_func_refuses_bad_arguments(tmp_path, capsys, argv, why):
    mc.func_record(str(tmp_path / "func.txt"))
    refused(post_func, ["--dir", str(tmp_path)] + argv, capsys, why)


def test_func_settle_refuses_missing_input_tone(tmp_path, capsys):
    p = mc.func_record(str(tmp_path / "func.txt"))
    rec = rm.read_wrdata(str(tmp_path / "func.txt"))
    t = rec.scale
    vin = np.where((t > 240e-9) & (t < 260e-9), 0.6, rec.real("v(rfin)"))
    rewrite_func(str(tmp_path / "func.txt"), rec, {"v(rfin)": vin})
    refused(post_func, _func_settle_argv(tmp_path, p), capsys, "no input tone")


def _bumped_gate(tmp_path, p, heights):
    # func_record with its gate replaced by a plateau bump of each signed height at e1 and e2
    # and a 3 mV carrier, which the 4-cycle mean removes
    rec = rm.read_wrdata(str(tmp_path / "func.txt"))
    t = rec.scale
    cg = mc.gate_bumps(t, p["cg"], zip((p["e1"], p["e2"]), heights))
    cg = cg + 3e-3 * np.cos(2 * np.pi * p["freq"] * t + 0.3)
    rewrite_func(str(tmp_path / "func.txt"), rec, {"v(x1.cg_on)": cg})


@pytest.mark.parametrize("heights", [(0.040, -0.025), (-0.025, 0.040), (-0.040, 0.025), (0.025, -0.040)])
def test_func_excursion_rise_and_fall(tmp_path, capsys, heights):
    # each edge reads its own bump with its sign, and the worst is the larger one with its sign
    p = mc.func_record(str(tmp_path / "func.txt"))
    _bumped_gate(tmp_path, p, heights)
    argv = ["--dir", str(tmp_path), "--win", "settled:100e-9:200e-9",
            "--excursion", f"v(x1.cg_on):{p['e1'] - 10e-9}:{p['e1']}:{p['e2']}"]
    figs = ok(post_func, argv, capsys)
    assert figs["excursion_x1_cg_on_e1_mv"] == pytest.approx(1e3 * heights[0], abs=0.1)
    assert figs["excursion_x1_cg_on_e2_mv"] == pytest.approx(1e3 * heights[1], abs=0.1)
    assert figs["excursion_x1_cg_on_mv"] == pytest.approx(1e3 * max(heights, key=abs), abs=0.1)


def test_func_excursion_from_the_reference_level(tmp_path, capsys):
    # func_record's own gate: exponential dips of 120 mV, read through the 4-cycle mean as
    # dip * tau/W * (1 - exp(-W/tau)), against the level at t_ref; one edge alone reads to the end
    p = mc.func_record(str(tmp_path / "func.txt"))
    argv = ["--dir", str(tmp_path), "--win", "settled:100e-9:200e-9",
            "--excursion", f"v(x1.cg_on):{p['e1'] - 10e-9}:{p['e2']}"]
    figs = ok(post_func, argv, capsys)
    w = 4 / p["freq"]
    dip = p["dip"] * p["tau"] / w * (1 - math.exp(-w / p["tau"]))
    assert figs["excursion_x1_cg_on_mv"] == pytest.approx(-1e3 * dip, abs=0.3)
    assert set(k for k in figs if k.startswith("excursion")) == {"excursion_x1_cg_on_e1_mv",
                                                                  "excursion_x1_cg_on_mv"}


@pytest.mark.parametrize("spec,why", [
    ("v(x1.cg_on):240e-9", "need node:t_ref:t_edge"),
    ("v(x1.cg_on):240e-9:250e-9:x", "not a number"),
    ("v(x1.cg_on):260e-9:250e-9:450e-9", "before the first edge"),
    ("v(x1.cg_on):240e-9:450e-9:250e-9", "must increase"),
    ("v(x1.cg_on):240e-9:250e-9:700e-9", "not after the last edge"),
    ("v(x1.cg_x):240e-9:250e-9:450e-9", "cg_x"),
])
def test_func_excursion_refuses(tmp_path, capsys, spec, why):
    mc.func_record(str(tmp_path / "func.txt"))
    refused(post_func, ["--dir", str(tmp_path), "--win", "settled:100e-9:200e-9", "--excursion", spec],
            capsys, why)


def test_func_excursion_refuses_a_cut_record(tmp_path, capsys):
    # the record stops at 400 ns, before the second edge of 450 ns
    p = mc.func_record(str(tmp_path / "func.txt"))
    path = tmp_path / "func.txt"
    lines = path.read_text().splitlines()
    keep = [lines[0]] + [ln for ln in lines[1:] if float(ln.split()[0]) < 400e-9]
    path.write_text("\n".join(keep) + "\n")
    refused(post_func, ["--dir", str(tmp_path), "--win", "settled:100e-9:200e-9",
                        "--excursion", f"v(x1.cg_on):240e-9:{p['e1']}:{p['e2']}"], capsys,
            "not after the last edge")


# refusals, every script

def _good_inputs(tmp_path, which):
    # a valid run folder for one script: its module, its file and the argv that reads it
    (tmp_path / which).mkdir()
    d = tmp_path / which
    if which == "noise":   # a noise1 record with one resistor
        mc.write_wrdata(str(d / "noise.txt"), ["frequency", "inoise_spectrum", "onoise_r1", "onoise_spectrum"],
                        [np.array([2.45e9]), np.array([1e-9]), np.array([2e-10]), np.array([2e-10])])
        return post_noise, "noise.txt", []
    if which == "iip3":
        mc.two_tone_record(str(d / "iip3.txt"), 4.0, mc.a3_for_iip3(4.0, 0.0), -30.0)
        return post_iip3, "iip3.txt", ["--pin-dbm", "-30", "--t0", "25e-9"]
    if which == "ripple":
        mc.am_pm_record(str(d / "ripple.txt"), m=0.01)
        return post_ripple, "ripple.txt", ["--t0", "30e-9"]
    if which == "func":
        p = mc.func_record(str(d / "func.txt"))
        return post_func, "func.txt", [f"--win={n}:{a}:{b}" for n, (a, b) in p["wins"].items()]
    f = np.linspace(2.40e9, 2.48e9, 9)
    mc.write_wrdata(str(d / "s11.txt"), ["frequency", "v(rfin)", "v(rfin)"], [f, np.full(9, 0.6), np.full(9, 0.1)])
    return post_sp, "s11.txt", ["--only", "oneport"]


SCRIPTS = ["noise", "iip3", "ripple", "func", "sp"]


@pytest.mark.parametrize("which", SCRIPTS)
def test_refuse_missing_file(tmp_path, capsys, which):
    mod, fname, extra = _good_inputs(tmp_path, which)
    ok(mod, ["--dir", str(tmp_path / which)] + extra, capsys)          # the good folder passes
    os.remove(tmp_path / which / fname)
    refused(mod, ["--dir", str(tmp_path / which)] + extra, capsys, "missing file")


def _unparsed_line(lines, which):
    k = min(len(lines) - 1, 2)
    lines[k] = lines[k].replace("e", "x", 1)
    return lines


def _nan(lines, which):
    tokens = lines[1].split()
    tokens[-1] = "nan"
    lines[1] = " " + " ".join(tokens)
    return lines


def _short_record(lines, which):
    if which == "noise":
        return lines[:1]                          # header and no row
    return lines[: max(2, len(lines) * 2 // 3)]   # the record stops before its window ends


GARBLED = {"unparsed_line": (_unparsed_line, "unparsed|fields"),
           "nan": (_nan, "non-finite"),
           "short_record": (_short_record, "short|data row|does not cover|ends at")}


@pytest.mark.parametrize("which", SCRIPTS)
@pytest.mark.parametrize("garble", list(GARBLED))
def test_refuse_garbled(tmp_path, capsys, garble, which):
    change, why = GARBLED[garble]
    mod, fname, extra = _good_inputs(tmp_path, which)
    path = tmp_path / which / fname
    path.write_text("\n".join(change(path.read_text().splitlines(), which)) + "\n")
    refused(mod, ["--dir", str(tmp_path / which)] + extra, capsys, why)


@pytest.mark.parametrize("script", ["post_noise.py", "post_sp.py", "post_iip3.py", "post_ripple.py", "post_func.py"])
def test_scripts_exit_nonzero_as_processes(tmp_path, script):
    # as the benches run them: no file gives a non-zero exit and no figure
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    args = {"post_iip3.py": ["--pin-dbm", "-30", "--t0", "0"], "post_ripple.py": ["--t0", "0"],
            "post_func.py": ["--win=hi1:0:1e-9", "--win=lo:2e-9:3e-9", "--win=hi2:4e-9:5e-9"]}.get(script, [])
    res = subprocess.run([sys.executable, os.path.join(TOOLS, script)] + args, cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert res.returncode != 0 and res.stdout == "" and "missing file" in res.stderr, res


def test_no_run_folder_is_an_error(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    refused(post_noise, [], capsys, "no run folder")

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import make_cases as mc
import post_blocker
from test_rfmeas import ROOT, TOOLS, ok, refused

FW, FB = 2.45e9, 2.40e9
ON, OFF, T_END = 40e-9, 100e-9, 160e-9
TW = 20e-9                  # 49 cycles of the wanted tone, 48 of the blocker
AW, AB = 632.46e-6, 0.2     # -60 and -10 dBm EMF peaks
G0 = 8.0                    # undisturbed gain, 18.06 dB
C = 10 ** (-2.26 / 20)      # the gain during the blocker falls to C G0
TAU = 4e-9                  # and comes back with TAU after it
ARGS = ["--on", str(ON), "--off", str(OFF), "--tw", str(TW)]


def grid(t_end, seed):
    # a simulator's record ends on its stop time
    t = mc.time_grid(t_end, 0.5e-12, 1.5e-12, seed)
    return np.append(t[t < t_end - 0.1e-12], t_end)


def gain(t, c=C, tau=TAU, ripple=0.3):
    """G0 before the blocker; C G0 with a ripple at twice the blocker during it (products at
    2.35 and 7.25 GHz); G0 (1 - (1 - C) e^(-(t - OFF)/tau)) after it."""
    g = np.full_like(t, G0)
    on = (t >= ON) & (t < OFF)
    g[on] = G0 * c * (1 + ripple * np.cos(2 * np.pi * 2 * FB * t[on]))
    after = t >= OFF
    g[after] = G0 * (1 - (1 - c) * np.exp(-(t[after] - OFF) / tau))
    return g


PROBE = "v(xdut.xcb.vcas)"
SHIFT, TAU_P = 12e-3, 30e-9  # the probed node rises 12 mV under the blocker, falls back with TAU_P


def probe(t, shift=SHIFT, tau=TAU_P):
    v = np.full_like(t, 1.4)
    v[(t >= ON) & (t < OFF)] += shift
    after = t >= OFF
    v[after] += shift * np.exp(-(t[after] - OFF) / tau)
    return v


def write_pair(folder, c=C, tau=TAU, t_end=T_END, blocker_alone=1.0, gain_alone=1.0):
    """blocker.txt with the wanted tone and blocker_alone.txt without it, on two seeded grids.

    rfout = 1.2 + G(t) (wanted + blocker) + 0.05 blocker^3, and a 2 mV spur at the wanted
    frequency during the blocker in both runs, which only the difference removes."""
    peaks = {}
    for name, wanted, seed in (("blocker.txt", AW, 11), ("blocker_alone.txt", 0.0, 12)):
        t = grid(t_end, seed)
        alone = wanted == 0.0
        on = (t >= ON) & (t < OFF)
        w = wanted * np.cos(2 * np.pi * FW * t)
        b = np.where(on, AB * (blocker_alone if alone else 1.0) * np.sin(2 * np.pi * FB * (t - ON)), 0.0)
        g = gain(t, c, tau) * (gain_alone if alone else 1.0)
        out = 1.2 + g * (w + b) + 0.05 * b ** 3 + np.where(on, 2e-3 * np.cos(2 * np.pi * FW * t + 0.4), 0.0)
        mc.write_wrdata(os.path.join(folder, name), ["time", "v(srcw)", "v(src)", "v(rfout)", PROBE],
                        [t, w, w + b, out, probe(t)])
        peaks[name] = float(np.max(out[on]))
    return peaks


def recovery_ns(c=C, tau=TAU, tol_db=0.5):
    # the sliding Hann DFT over W = 10 cycles reads r e^(-t/tau) k times larger,
    # k = sinh(a)/a * pi^2/(pi^2 + a^2), a = W/(2 tau): back within tol once r k e^(-t/tau)
    # is 1 - 10^(-tol/20)
    w = 10 / FW
    a = w / (2 * tau)
    k = math.sinh(a) / a * math.pi ** 2 / (math.pi ** 2 + a ** 2)
    return 1e9 * tau * math.log((1 - c) * k / (1 - 10 ** (-tol_db / 20)))


@pytest.mark.parametrize("tau", [4e-9, 8e-9])
def test_blocker_known_answer(tmp_path, capsys, tau):
    peaks = write_pair(str(tmp_path), tau=tau)
    figs = ok(post_blocker, ["--dir", str(tmp_path)] + ARGS, capsys)
    assert figs["wanted_dbm"] == pytest.approx(-60.0, abs=0.01)
    assert figs["blocker_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert figs["gain_undisturbed_db"] == pytest.approx(20 * math.log10(G0), abs=0.01)
    assert figs["gain_blocked_db"] == pytest.approx(20 * math.log10(G0 * C), abs=0.01)
    assert figs["compression_db"] == pytest.approx(2.26, abs=0.01)
    assert recovery_ns(tau=tau) == pytest.approx(1e9 * tau * (1.4246 if tau == 4e-9 else 1.4138), abs=0.01)
    assert figs["recovery_ns"] == pytest.approx(recovery_ns(tau=tau), abs=0.05)
    assert figs["gain_end_db"] == pytest.approx(20 * math.log10(G0), abs=0.01)
    assert figs["rfout_peak_v"] == pytest.approx(peaks["blocker.txt"], abs=1e-6)
    assert figs["rfout_peak_v"] != pytest.approx(peaks["blocker_alone.txt"], abs=1e-6)
    assert figs["blocker_left_dbc"] < -60


def test_blocker_deeper_compression_reads_longer(tmp_path, capsys):
    # c = 0.5 (6.02 dB): r = 0.5 against 0.23, about tau ln(2.19) = 3.1 ns longer
    write_pair(str(tmp_path), c=0.5)
    figs = ok(post_blocker, ["--dir", str(tmp_path)] + ARGS, capsys)
    assert figs["compression_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figs["recovery_ns"] == pytest.approx(recovery_ns(c=0.5), abs=0.05)


def test_blocker_record_written(tmp_path, capsys):
    write_pair(str(tmp_path))
    md = tmp_path / "blocker.md"
    argv = ["--dir", str(tmp_path), "--md", str(md)] + ARGS
    run = ["--run", "signoff sim signoff/lna.toml blocker --corner tt"]
    refused(post_blocker, argv, capsys, "needs --run and --netlists")
    refused(post_blocker, argv + run, capsys, "needs --run and --netlists")
    assert not md.exists()
    figs = ok(post_blocker, argv + run + ["--netlists", "the extracted core"], capsys)
    text = md.read_text()
    assert "`signoff sim signoff/lna.toml blocker --corner tt`, the extracted core, on" in text
    assert f"| compression of the wanted tone | {figs['compression_db']:.2f} dB |" in text
    assert f"{figs['recovery_ns']:.1f} ns" in text
    assert "-60.0 dBm" in text and "-10.0 dBm" in text


@pytest.mark.parametrize("change,why", [
    (dict(tau=200e-9), "not back"),
    (dict(t_end=OFF + 30e-9), "record ends"),
    (dict(blocker_alone=1.01), "not the main run's"),
    (dict(gain_alone=1.005), "does not cancel"),
    (dict(blocker_alone=0.0), "not the main run's"),
])
def test_blocker_refuses(tmp_path, capsys, change, why):
    write_pair(str(tmp_path), **change)
    refused(post_blocker, ["--dir", str(tmp_path)] + ARGS, capsys, why)


def test_blocker_refuses_swapped_and_missing(tmp_path, capsys):
    write_pair(str(tmp_path))
    argv = ["--dir", str(tmp_path)] + ARGS
    refused(post_blocker, argv + ["--file", "blocker_alone.txt", "--alone", "blocker.txt"], capsys,
            "carries the wanted tone")
    refused(post_blocker, argv + ["--on", "60e-9"], capsys, "blocker is on in the undisturbed window")
    refused(post_blocker, argv + ["--off", "80e-9"], capsys, "blocker is on in the after window")
    os.remove(tmp_path / "blocker_alone.txt")
    refused(post_blocker, argv, capsys, "missing file")


def test_blocker_refuses_no_blocker(tmp_path, capsys):
    # neither run has a blocker: there is nothing to read
    for name, wanted, seed in (("blocker.txt", AW, 11), ("blocker_alone.txt", 0.0, 12)):
        t = grid(T_END, seed)
        w = wanted * np.cos(2 * np.pi * FW * t)
        mc.write_wrdata(str(tmp_path / name), ["time", "v(srcw)", "v(src)", "v(rfout)"],
                        [t, w, w, 1.2 + G0 * w])
    refused(post_blocker, ["--dir", str(tmp_path)] + ARGS, capsys, "no blocker")


def test_blocker_garbled_line(tmp_path, capsys):
    write_pair(str(tmp_path))
    path = tmp_path / "blocker_alone.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(post_blocker, ["--dir", str(tmp_path)] + ARGS, capsys, "unparsed")


def test_blocker_exits_nonzero_as_a_process(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    res = subprocess.run([sys.executable, os.path.join(TOOLS, "post_blocker.py")] + ARGS, cwd=ROOT,
                         env=env, capture_output=True, text=True, timeout=60)
    assert res.returncode != 0 and res.stdout == "" and "missing file" in res.stderr, res


def test_blocker_fine_band_reads_longer(tmp_path, capsys):
    write_pair(str(tmp_path))
    figs = ok(post_blocker, ["--dir", str(tmp_path), "--fine-db", "0.1"] + ARGS, capsys)
    assert figs["recovery_ns"] == pytest.approx(recovery_ns(), abs=0.05)
    assert figs["recovery_fine_ns"] == pytest.approx(recovery_ns(tol_db=0.1), abs=0.05)
    assert figs["recovery_fine_ns"] > figs["recovery_ns"] + 5
    refused(post_blocker, ["--dir", str(tmp_path), "--fine-db", "0.5"] + ARGS, capsys, "under --tol-db")
    refused(post_blocker, ["--dir", str(tmp_path), "--fine-db", "-0.1"] + ARGS, capsys, "must be positive")


def half_ns(shift=SHIFT, tau=TAU_P, span=10e-9):
    # a span's mean of shift e^(-t/tau) from a: shift tau/span e^(-a/tau) (1 - e^(-span/tau));
    # half of shift at a = tau ln(2 tau (1 - e^(-span/tau)) / span); the time is its middle
    a = tau * math.log(2 * tau * (1 - math.exp(-span / tau)) / span)
    return 1e9 * (a + span / 2)


@pytest.mark.parametrize("tau", [10e-9, 30e-9])
def test_blocker_probe_known_answer(tmp_path, capsys, tau):
    write_pair(str(tmp_path))
    # rewrite the main run's probe with this tau
    path = tmp_path / "blocker.txt"
    rows = np.loadtxt(path, skiprows=1)
    rows[:, 4] = probe(rows[:, 0], tau=tau)
    mc.write_wrdata(str(path), ["time", "v(srcw)", "v(src)", "v(rfout)", PROBE], list(rows.T))
    figs = ok(post_blocker, ["--dir", str(tmp_path), "--probe", PROBE] + ARGS, capsys)
    assert figs["shift_xdut_xcb_vcas_mv"] == pytest.approx(12.0, abs=0.01)
    assert figs["half_xdut_xcb_vcas_ns"] == pytest.approx(half_ns(tau=tau), abs=0.2)


def test_blocker_probe_falling_shift_and_refusals(tmp_path, capsys):
    write_pair(str(tmp_path))
    path = tmp_path / "blocker.txt"
    rows = np.loadtxt(path, skiprows=1)
    rows[:, 4] = probe(rows[:, 0], shift=-5e-3)
    mc.write_wrdata(str(path), ["time", "v(srcw)", "v(src)", "v(rfout)", PROBE], list(rows.T))
    figs = ok(post_blocker, ["--dir", str(tmp_path), "--probe", PROBE] + ARGS, capsys)
    assert figs["shift_xdut_xcb_vcas_mv"] == pytest.approx(-5.0, abs=0.01)
    assert figs["half_xdut_xcb_vcas_ns"] == pytest.approx(half_ns(), abs=0.2)
    # a node that never comes back, and one that is not in the record
    rows[:, 4] = probe(rows[:, 0], tau=1e-6)
    mc.write_wrdata(str(path), ["time", "v(srcw)", "v(src)", "v(rfout)", PROBE], list(rows.T))
    figs = ok(post_blocker, ["--dir", str(tmp_path), "--probe", PROBE] + ARGS, capsys)
    assert "half_xdut_xcb_vcas_ns" not in figs
    # the last 10 ns of the record, 50 to 60 ns after the blocker: 12 mV e^(-55 ns/1 us)
    assert figs["end_xdut_xcb_vcas_mv"] == pytest.approx(12 * math.exp(-55e-9 / 1e-6), abs=0.01)
    refused(post_blocker, ["--dir", str(tmp_path), "--probe", "v(nowhere)"] + ARGS, capsys, "nowhere")


def test_blocker_probe_under_floor(tmp_path, capsys):
    # a 50 uV shift that never returns is under the 0.1 mV floor: nothing to time
    write_pair(str(tmp_path))
    path = tmp_path / "blocker.txt"
    rows = np.loadtxt(path, skiprows=1)
    rows[:, 4] = probe(rows[:, 0], shift=50e-6, tau=1e-6)
    mc.write_wrdata(str(path), ["time", "v(srcw)", "v(src)", "v(rfout)", PROBE], list(rows.T))
    figs = ok(post_blocker, ["--dir", str(tmp_path), "--probe", PROBE] + ARGS, capsys)
    assert figs["shift_xdut_xcb_vcas_mv"] == pytest.approx(0.05, abs=0.001)
    assert figs["half_xdut_xcb_vcas_ns"] == 0.0
    figs = ok(post_blocker, ["--dir", str(tmp_path), "--probe", PROBE, "--probe-floor", "20e-6"] + ARGS, capsys)
    assert "half_xdut_xcb_vcas_ns" not in figs

"""Known-answer tests of the receive-path measurement code (meas.rx, meas.burst,
meas.p1db, meas.codesw, meas.codesettle) on synthetic signals."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import burst, codesw, p1db, rx  # noqa: E402
from meas.common import MeasError, write_table  # noqa: E402



# ---------------------------------------------------------------- rx

def test_power_and_emf():
    # 0 dBm into 100 ohm differential: V = sqrt(8 x 100 x 1 mW) = 0.8944 V peak
    assert rx.emf_amplitude(0.0) == pytest.approx(math.sqrt(0.8), rel=1e-12)
    assert rx.emf_amplitude(-10.0) == pytest.approx(math.sqrt(0.08), rel=1e-12)
    assert rx.available_dbm(rx.emf_amplitude(3.7)) == pytest.approx(3.7, abs=1e-12)
    with pytest.raises(MeasError):
        rx.available_dbm(0.0)


def test_phasor_reads_amplitude_on_an_uneven_grid():
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate(([0.0, 20e-9], rng.uniform(0, 20e-9, 20000))))
    v = 0.3 * np.sin(2 * np.pi * 1e9 * t + 0.4) + 0.05 * np.sin(2 * np.pi * 2e9 * t) + 0.7
    a = rx.phasor(t, v, 1e9, 3e-9, 5)
    assert abs(a) == pytest.approx(0.3, rel=2e-3)
    assert abs(rx.phasor(t, v, 2e9, 3e-9, 4)) == pytest.approx(0.05, rel=5e-3)


def test_phasor_window_outside_fails():
    t = np.linspace(0, 5e-9, 1001)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasError):
        rx.phasor(t, v, 1e9, 3e-9, 3)


def test_gain_db_sign_and_factor_of_two():
    t = np.linspace(0, 10e-9, 10001)
    vin = np.sin(2 * np.pi * 1e9 * t)
    assert rx.gain_db(t, vin, 0.5 * vin, 1e9, 1e-9, 4) == pytest.approx(-6.0206, abs=1e-3)
    assert rx.gain_db(t, 0.5 * vin, vin, 1e9, 1e-9, 4) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasError):
        rx.gain_db(t, 0 * vin, vin, 1e9, 1e-9, 4)


def test_p1db_interpolates_and_needs_a_bracket():
    lv = np.array([-4.0, -2.0, 0.0, 2.0, 4.0])
    comp = np.array([0.1, 0.3, 0.6, 1.4, 3.0])      # 1 dB at 1.0 dBm
    assert rx.p1db(lv, 10.0 - comp, 10.0) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(MeasError):
        rx.p1db(lv, 10.0 - comp * 0.3, 10.0)        # never 1 dB
    with pytest.raises(MeasError):
        rx.p1db(lv, 10.0 - comp - 1.0, 10.0)        # already past at the lowest level
    with pytest.raises(MeasError):
        rx.p1db(lv[::-1], 10.0 - comp, 10.0)        # levels must rise


def test_iip3_of_a_cubic():
    # y = a1 x - a3 x^3: IIP3 amplitude a tone sqrt(4 a1 / (3 a3))
    a1, a3 = 2.0, 0.5
    f1, f2 = 1.00e9, 1.02e9
    tw = 50e-9
    t = np.linspace(0, 60e-9, 120001)
    res = {}
    for p in (-20.0, -14.0):
        a = rx.emf_amplitude(p)
        x = a * (np.sin(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t))
        y = a1 * x - a3 * x ** 3
        res[p] = rx.two_tone(t, x, y, f1, f2, 5e-9, tw)
    a_ip3 = math.sqrt(4 * a1 / (3 * a3))
    want = rx.available_dbm(a_ip3)
    assert rx.iip3_dbm(-20.0, res[-20.0]) == pytest.approx(want, abs=0.05)
    assert rx.im3_slope(-20.0, res[-20.0], -14.0, res[-14.0]) == pytest.approx(3.0, abs=0.05)
    with pytest.raises(MeasError):
        rx.two_tone(t, x, y, f1, f2, 5e-9, 49e-9)   # not a common period


def test_glitch_and_settling_of_a_decay():
    t = np.linspace(0, 40e-9, 40001)
    tau = 2e-9
    ts = 10e-9
    v = np.where(t >= ts, 5e-3 * np.exp(-(t - ts) / tau), 0.0)
    g, s, step = rx.glitch_settle(t, v, ts, 38e-9, 0.1e-3)
    assert g == pytest.approx(5e-3, rel=1e-3)
    assert s == pytest.approx(tau * math.log(50), rel=2e-3)
    # a negative glitch reads as large
    g2, s2, _ = rx.glitch_settle(t, -v, ts, 38e-9, 0.1e-3)
    assert g2 == pytest.approx(5e-3, rel=1e-3) and s2 == pytest.approx(s, rel=1e-6)
    with pytest.raises(MeasError):                  # not settled in the window
        rx.glitch_settle(t, v, ts, 15e-9, 0.1e-3)


# ---------------------------------------------------------------- burst

def write_burst(path, g_final_db, dev_db, tau, f=1e9, tend=151e-9, ton=1e-9):
    t = np.arange(0, tend + 1e-13, 2.5e-12)
    a = rx.emf_amplitude(-10)
    on = t >= ton
    vin = np.where(on, a * np.sin(2 * np.pi * f * (t - ton)), 0.0)
    g = 10 ** ((g_final_db - dev_db * np.exp(-np.maximum(t - ton, 0) / tau)) / 20)
    vout = g * vin
    vg = 0.48 - 0.05 * (1 - np.exp(-np.maximum(t - ton, 0) / tau))
    write_table(path, "time", t, [("vsd", vin), ("voutd", vout), ("vg", vg)])


@pytest.mark.parametrize("step,tau", [(0.3, 12e-9), (-0.3, 12e-9), (0.05, 5e-9), (-0.05, 5e-9)])
def test_burst_reads_the_gain_step(tmp_path, post_run, step, tau):
    # a gain step (either sign) decaying with tau
    write_burst(tmp_path / "burst.txt", -17.0, step, tau)
    rc, fig = post_run(burst, tmp_path)
    assert rc == 0
    # the first read period starts 3 ns after the tone: |step| x exp(-3.5 ns / tau), period-averaged
    assert fig["gain_dev_db"] == pytest.approx(abs(step) * math.exp(-3.5e-9 / tau), rel=0.02)
    assert fig["settled_gain_db"] == pytest.approx(-17.0, abs=1e-3)
    assert fig["first_gain_db"] == pytest.approx(-17.0 - step * math.exp(-3.5e-9 / tau), abs=0.01)
    assert fig["vg_step_mv"] == pytest.approx(-50.0, abs=0.5)


def test_burst_not_settled_fails(tmp_path, post_run):
    write_burst(tmp_path / "burst.txt", -17.0, 0.3, 200e-9)
    rc, _ = post_run(burst, tmp_path)
    assert rc != 0


def test_burst_missing_or_short_fails(tmp_path, post_run):
    rc, _ = post_run(burst, tmp_path)
    assert rc != 0
    write_burst(tmp_path / "burst.txt", -17.0, 0.3, 12e-9, tend=100e-9)
    rc, _ = post_run(burst, tmp_path)
    assert rc != 0


# ---------------------------------------------------------------- p1db

def soft_limiter(x, a1=0.25, vsat=0.3):
    return vsat * np.tanh(a1 * x / vsat)


def write_p1db_run(path, p, f, tend, ton=0.5e-9, a1=0.25, vsat=0.3, vsat_early=None, t_loop=12e-9):
    t = np.arange(0, tend + 1e-13, 1.0 / f / 100)
    a = rx.emf_amplitude(p)
    x = np.where(t >= ton, a * np.sin(2 * np.pi * f * (t - ton)), 0.0)
    if vsat_early is None:
        vs = vsat
    else:
        vs = vsat + (vsat_early - vsat) * np.exp(-np.maximum(t - ton, 0) / t_loop)
    y = vs * np.tanh(a1 * x / vs)
    write_table(path, "time", t, [("vsd", x), ("voutd", y), ("pin", np.full_like(t, p)),
                                  ("fghz", np.full_like(t, f / 1e9))])


def p1db_of_tanh(a1, vsat):
    # level at which the fundamental of vsat tanh(a1 x / vsat) is 1 dB below a1 x
    from scipy.optimize import brentq  # noqa: PLC0415
    th = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def comp(p):
        a = rx.emf_amplitude(p)
        y = vsat * np.tanh(a1 * a * np.sin(th) / vsat)
        fund = 2 * np.mean(y * np.sin(th))
        return 20 * np.log10(a1 * a / fund) - 1.0
    return brentq(comp, -30, 20)


def make_p1db(d, f=1e9, vsat=0.3, vsat_early=0.2, settled_levels=range(-1, 6)):
    write_p1db_run(d / "p1db_r0.txt", -20, f, 14.5e-9, vsat=vsat, vsat_early=vsat_early)
    for i, p in enumerate(range(-8, 4)):
        write_p1db_run(d / f"p1db_e{i}.txt", p, f, 2.5e-9, vsat=vsat, vsat_early=vsat_early)
    for i, p in enumerate(settled_levels):
        write_p1db_run(d / f"p1db_s{i}.txt", p, f, 44.5e-9, vsat=vsat, vsat_early=vsat_early)


def test_p1db_settled_and_first_ns(tmp_path, post_run):
    pytest.importorskip("scipy")
    make_p1db(tmp_path)
    rc, fig = post_run(p1db, tmp_path)
    assert rc == 0
    want_s = p1db_of_tanh(0.25, 0.3)
    want_e = p1db_of_tanh(0.25, 0.2 + 0.1 * (1 - math.exp(-1.5 / 12)))   # mid first-ns window
    assert fig["p1db_settled_dbm"] == pytest.approx(want_s, abs=0.1)
    assert fig["p1db_first_dbm"] == pytest.approx(want_e, abs=0.15)
    assert fig["p1db_gap_db"] == pytest.approx(fig["p1db_settled_dbm"] - fig["p1db_first_dbm"])
    assert fig["p1db_gap_db"] > 2.0                  # tanh scale 0.3 against 0.2: about 3.5 dB
    # Sdd21 = 2 x 0.25; the tanh already compresses 0.016 dB at -20 dBm
    assert fig["sdd21_ss_db"] == pytest.approx(20 * math.log10(0.5) - 0.016, abs=0.005)


def test_p1db_unbracketed_or_garbled_fails(tmp_path, post_run):
    make_p1db(tmp_path, vsat=3.0, vsat_early=3.0)   # no compression within the levels
    rc, _ = post_run(p1db, tmp_path)
    assert rc != 0
    d2 = tmp_path / "g"
    d2.mkdir()
    make_p1db(d2)
    (d2 / "p1db_s3.txt").write_text("time vsd\n1 2\n")
    rc, _ = post_run(p1db, d2)
    assert rc != 0


# ---------------------------------------------------------------- codesw

def write_codesw(path, steps, taus, vdd=1.8, skip_pin=None, tail=None):
    """Synthetic codesw.txt: after each toggle a pulse g (x/tau) e exp(-x/tau) on voutd; each
    toggle's pin moves in its direction 0.3 ns after it (skip_pin: that pin never moves). tail: a
    slow ramp added over the last window (not settled)."""
    t = np.arange(0, codesw.T0 + 12 * codesw.TW + 1e-13, 20e-12)
    v = np.zeros_like(t)
    lev = {"c1": 0.0, "c2": 0.0, "c3": 0.0, "c4": 0.0, "g0": vdd, "g1": vdd}
    pins = {k: np.full_like(t, x) for k, x in lev.items()}
    for (name, pin, sign, ts), g, tau in zip(codesw.toggle_times(), steps, taus):
        x = np.clip(t - ts, 0.0, None)
        v = v + g * np.exp(-x / tau) * x / tau * math.e
        if pin != skip_pin:
            pins[pin] = np.where(t >= ts + 0.3e-9, vdd if sign > 0 else 0.0, pins[pin])
    if tail is not None:
        ts = codesw.toggle_times()[-1][3]
        v = v + np.where(t > ts + 20e-9, tail * (t - ts - 20e-9) / 60e-9, 0.0)
    cols = [("voutd", v)] + [(n, pins[n]) for n in ("c1", "c2", "c3", "c4", "g0", "g1")]
    cols.append(("vsup", np.full_like(t, vdd)))
    write_table(path, "time", t, cols)


def settle_of(g, tau, tol=0.1e-3):
    # last time g (x/tau) e exp(-x/tau) = tol, x > tau
    from scipy.optimize import brentq  # noqa: PLC0415
    return brentq(lambda x: g * x / tau * math.e * math.exp(-x / tau) - tol, tau, 30 * tau)


@pytest.mark.parametrize("order", [1, -1])
def test_codesw_step_settle_and_worst(tmp_path, post_run, order):
    pytest.importorskip("scipy")
    st = [5e-3, 2e-3, 1e-3, 3e-3, 0.5e-3, 2.5e-3, 1.5e-3, 0.7e-3, 0.3e-3, 0.4e-3, 0.6e-3, 0.2e-3][::order]
    ta = [1.5e-9, 1e-9, 0.8e-9, 1.2e-9, 0.5e-9, 2e-9, 1.1e-9, 0.9e-9, 0.6e-9, 0.7e-9, 1e-9, 0.4e-9][::order]
    write_codesw(tmp_path / "codesw.txt", st, ta)
    rc, fig = post_run(codesw, tmp_path)
    assert rc == 0
    for (name, _, _), g, tau in zip(codesw.SEQUENCE, st, ta):
        assert fig[f"step_{name}_mv"] == pytest.approx(g * 1e3, rel=2e-3)
        assert fig[f"settle_{name}_ns"] == pytest.approx(settle_of(g, tau) * 1e9, abs=0.03)
    assert fig["step_mv"] == pytest.approx(5.0, rel=2e-3)
    worst = max(settle_of(g, tau) for g, tau in zip(st, ta))
    assert fig["settle_ns"] == pytest.approx(worst * 1e9, abs=0.03)


def test_codesw_dead_pin_missing_or_unsettled_fails(tmp_path, post_run):
    rc, _ = post_run(codesw, tmp_path)
    assert rc != 0
    write_codesw(tmp_path / "codesw.txt", [1e-3] * 12, [1e-9] * 12, skip_pin="g1")
    rc, _ = post_run(codesw, tmp_path)
    assert rc != 0
    write_codesw(tmp_path / "codesw.txt", [1e-3] * 12, [1e-9] * 12, tail=0.5e-3)
    rc, _ = post_run(codesw, tmp_path)
    assert rc != 0


# ---------------------------------------------------------------- codesettle

def write_codesettle(path, dtaus, dgains, settles, vdd=1.8, amp=0.05, never=None, drift=None):
    """Synthetic codesettle.txt: a 1 GHz tone vsd; vod the tone delayed by tau(t) with gain g(t),
    each toggle moving tau by dtau and g by dgain (dB) in a linear ramp over its settle time;
    `never`: that toggle's index changes nothing; `drift`: that toggle's state keeps moving."""
    from meas import codesettle  # noqa: PLC0415
    t = np.arange(0, codesettle.T0 + 12 * codesettle.TW + 1e-13, 5e-12)
    tau = np.full_like(t, 60e-12)
    gdb = np.full_like(t, -8.0)
    lev = {"c1": 0.0, "c2": 0.0, "c3": 0.0, "c4": 0.0, "g0": vdd, "g1": vdd}
    pins = {k: np.full_like(t, x) for k, x in lev.items()}
    for k, ((name, pin, sign, ts), dt, dg, s) in enumerate(
            zip(codesw.toggle_times(codesettle.T0, codesettle.TW), dtaus, dgains, settles)):
        if k == never:
            dt, dg = 0.0, 0.0
        frac = np.clip((t - ts) / s, 0.0, 1.0)
        tau = tau + dt * frac
        gdb = gdb + dg * frac
        if k == drift:
            ramp = np.clip((t - ts) / codesettle.TW, 0.0, 1.0)
            tau = tau + 2e-12 * ramp * (t < ts + codesettle.TW)
        pins[pin] = np.where(t >= ts + 0.3e-9, vdd if sign > 0 else 0.0, pins[pin])
    vsd = amp * np.sin(2 * np.pi * 1e9 * t)
    vod = amp * 10 ** (gdb / 20) * np.sin(2 * np.pi * 1e9 * (t - tau))
    cols = [("vsd", vsd), ("vod", vod)] + [(n, pins[n]) for n in ("c1", "c2", "c3", "c4", "g0", "g1")]
    cols.append(("vsup", np.full_like(t, vdd)))
    write_table(path, "time", t, cols)


def test_codesettle_settle_and_changes(tmp_path, post_run):
    from meas import codesettle  # noqa: PLC0415
    dtaus = [9e-12] * 4 + [-9e-12] * 4 + [0.0] * 4
    dgains = [0.0] * 8 + [-1.0, 1.0, -2.0, 2.0]
    settles = [4e-9, 6e-9, 3e-9, 5e-9, 7e-9, 2e-9, 8e-9, 4e-9, 3e-9, 2e-9, 5e-9, 6e-9]
    write_codesettle(tmp_path / "codesettle.txt", dtaus, dgains, settles)
    rc, fig = post_run(codesettle, tmp_path)
    assert rc == 0
    for (name, _, _), dt, dg, s in zip(codesw.SEQUENCE, dtaus, dgains, settles):
        # a linear ramp of d over s: within tol once (1 - x/s) |d| <= tol; the last failing
        # period ends on the next whole ns
        tol_frac = min(0.5e-12 / abs(dt) if dt else 1.0, 0.1 / abs(dg) if dg else 1.0)
        want = math.ceil(round(s * (1 - tol_frac) * 1e9, 6))
        assert fig[f"settle_{name}_ns"] == pytest.approx(want, abs=1.01)
        assert fig[f"dtau_{name}_ps"] == pytest.approx(dt * 1e12, abs=0.02)
        assert fig[f"dgain_{name}_db"] == pytest.approx(dg, abs=0.005)
    assert fig["settle_ns"] == pytest.approx(max(fig[f"settle_{n}_ns"] for n, _, _ in codesw.SEQUENCE))


def test_codesettle_unchanged_or_drifting_fails(tmp_path, post_run):
    from meas import codesettle  # noqa: PLC0415
    rc, _ = post_run(codesettle, tmp_path)
    assert rc != 0
    dtaus = [9e-12] * 4 + [-9e-12] * 4 + [0.0] * 4
    dgains = [0.0] * 8 + [-1.0, 1.0, -2.0, 2.0]
    write_codesettle(tmp_path / "codesettle.txt", dtaus, dgains, [3e-9] * 12, never=2)
    rc, _ = post_run(codesettle, tmp_path)
    assert rc != 0
    write_codesettle(tmp_path / "codesettle.txt", dtaus, dgains, [3e-9] * 12, drift=5)
    rc, _ = post_run(codesettle, tmp_path)
    assert rc != 0


# ---------------------------------------------------------------- iip3

def write_iip3(path, p, a1=0.3, a3=0.2, a5=0.0, ton=0.5e-9, tend=110.6e-9):
    from meas import iip3  # noqa: PLC0415
    t = np.arange(0, tend + 1e-13, 5e-12)
    a = rx.emf_amplitude(p)
    on = t >= ton
    x = np.where(on, a * (np.sin(2 * np.pi * iip3.F1 * (t - ton)) + np.sin(2 * np.pi * iip3.F2 * (t - ton))), 0)
    y = a1 * x - a3 * x ** 3 + a5 * x ** 5
    write_table(path, "time", t, [("vsd", x), ("voutd", y), ("pin", np.full_like(t, p))])


@pytest.mark.parametrize("order", [1, -1])
def test_iip3_of_a_cubic_channel(tmp_path, post_run, order):
    from meas import iip3  # noqa: PLC0415
    levels = [-14, -8][::order]                      # files in either order of level
    for i, p in enumerate(levels, start=1):
        write_iip3(tmp_path / f"iip3_l{i}.txt", p)
    rc, fig = post_run(iip3, tmp_path)
    assert rc == 0
    # two tones of amplitude A through a1 x - a3 x^3: fundamental a1 A - (9/4) a3 A^3,
    # IM3 (3/4) a3 A^3 (the intercept of the ideal law is sqrt(4 a1 / (3 a3)): 3.98 dBm)
    a = rx.emf_amplitude(-14)
    fund, im3 = 0.3 * a - 2.25 * 0.2 * a ** 3, 0.75 * 0.2 * a ** 3
    want = -14 + 20 * math.log10(fund / im3) / 2
    assert want == pytest.approx(3.77, abs=0.01)
    assert fig["iip3_dbm"] == pytest.approx(want, abs=0.02)
    assert fig["im3_slope"] == pytest.approx(3.0, abs=0.1)
    assert fig["im3_dbc_lo"] == pytest.approx(20 * math.log10(im3 / fund), abs=0.05)


def test_iip3_wrong_slope_or_missing_fails(tmp_path, post_run):
    from meas import iip3  # noqa: PLC0415
    write_iip3(tmp_path / "iip3_l1.txt", -14)
    rc, _ = post_run(iip3, tmp_path)
    assert rc != 0
    # a strong fifth-order term at the higher level: the slope leaves 3 +- 0.3
    write_iip3(tmp_path / "iip3_l2.txt", -2, a5=0.5)
    rc, _ = post_run(iip3, tmp_path)
    assert rc != 0

"""Post script of the wake bench: wake-up from power-down, read from a 1 GHz
tone cycle by cycle against a settled run.

    SIGNOFF_DIR=run/folder python3 -m meas.wake

Reads wake_settled.txt (pd low throughout) and wake.txt (pd high, then falling)
as written by benches/rows/wake.sp: time, vsd (differential source EMF), vod
(differential output), pdv (the pd pin); real.

Over each period T = 1 ns of the tone, the phase and amplitude of the tone in
vsd and in vod come from the integrals (2/T) int v cos(wt) dt and
(2/T) int v sin(wt) dt (trapezoids on the simulator's own time points, the
window's ends interpolated). A cycle's delay is -(phase of vod - phase of vsd)/w,
its gain 20 log10(|vod| / |vsd|). The settled run's cycles from 25 ns on must
agree among themselves within SETTLED_TOL_PS and SETTLED_TOL_DB; their mean is
the reference. In the wake run, the cycles start at the first whole period
after pd falls (half-way crossing of pdv); a cycle fails if its delay is more
than DELAY_TOL_PS or its gain more than GAIN_TOL_DB off the reference.

Figures: wake_us, the end of the last failing cycle less the pd falling edge,
in us (the row); wake_delay_us and wake_gain_us, the same for each criterion
alone (0 is never printed: a criterion that no cycle fails is an error, as the
channel was then never off); settled_delay_ps and settled_gain_db; the worst
delay and gain errors of the cycles that start 1 us or more after the edge.
A run whose last failing cycle ends less than MIN_TAIL before the run ends has
not shown that it settled, and is an error.
"""

import math
import sys

import numpy as np

from .common import MeasError, main_wrapper, read_tran

F0 = 1e9
DELAY_TOL_PS = 0.5
GAIN_TOL_DB = 0.1
SETTLED_FROM = 25e-9        # settled run: cycles from here on (after the pd source's breakpoint
                            # at 20 ns, where the simulator's time grid moves: 0.06 ps, run)
SETTLED_MIN_CYCLES = 10
SETTLED_TOL_PS = 0.1        # spread allowed among the settled run's cycles
SETTLED_TOL_DB = 0.02
MIN_TAIL = 100e-9           # passing cycles needed after the last failing one
LATE = 1e-6                 # residual errors: cycles starting this long after the edge
MIN_AMPLITUDE = 1e-6        # a tone below 1 uV in vsd: no tone


def window_iq(t, v, ta, tb, w):
    """(I, Q) = (2/T) * integral over [ta, tb] of v cos(wt), v sin(wt)."""
    eps = 1e-6 * (tb - ta)              # rounding of k * period
    if ta < t[0] <= ta + eps:
        ta = float(t[0])
    if tb - eps <= t[-1] < tb:
        tb = float(t[-1])
    if not (ta >= t[0] and tb <= t[-1] and tb > ta):
        raise MeasError(f"window {ta:.4g}..{tb:.4g} s outside the run {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > ta) & (t < tb)
    tt = np.concatenate(([ta], t[inside], [tb]))
    vv = np.concatenate(([np.interp(ta, t, v)], v[inside], [np.interp(tb, t, v)]))
    dt = np.diff(tt)
    c = vv * np.cos(w * tt)
    s = vv * np.sin(w * tt)
    scale = 2.0 / (tb - ta)
    i = float(np.sum((c[1:] + c[:-1]) * dt) / 2.0) * scale
    q = float(np.sum((s[1:] + s[:-1]) * dt) / 2.0) * scale
    return i, q


def cycles(t, vin, vout, t_first, f0=F0):
    """Per whole period from t_first to the end of the run: (start times,
    delays in s, gains in dB) of vout against vin."""
    period = 1.0 / f0
    w = 2.0 * math.pi * f0
    n = int(math.floor((t[-1] - t_first) / period + 1e-9))
    if n < 1:
        raise MeasError("no whole period of the tone in the run")
    starts, delays, gains = [], [], []
    for k in range(n):
        ta = t_first + k * period
        tb = ta + period
        ii, qi = window_iq(t, vin, ta, tb, w)
        io, qo = window_iq(t, vout, ta, tb, w)
        ain = math.hypot(ii, qi)
        aout = math.hypot(io, qo)
        if ain < MIN_AMPLITUDE:
            raise MeasError(f"no 1 GHz tone in vsd at {ta * 1e9:.1f} ns")
        if aout <= 0:
            raise MeasError(f"no output at all at {ta * 1e9:.1f} ns")
        dphi = math.atan2(-qo, io) - math.atan2(-qi, ii)
        dphi = (dphi + math.pi) % (2.0 * math.pi) - math.pi      # (-pi, pi]
        starts.append(ta)
        delays.append(-dphi / w)
        gains.append(20.0 * math.log10(aout / ain))
    return np.array(starts), np.array(delays), np.array(gains)


def falling_edge(t, pdv):
    """Time at which pdv first falls through half its initial value."""
    hi = float(pdv[0])
    if hi <= 0.5:
        raise MeasError(f"wake run: pd starts at {hi:.3g} V, not high")
    half = hi / 2.0
    below = np.nonzero(pdv < half)[0]
    if len(below) == 0:
        raise MeasError("wake run: pd never falls")
    k = int(below[0])
    if float(np.max(pdv[k:])) >= half:
        raise MeasError("wake run: pd rises again after falling")
    return float(t[k - 1] + (t[k] - t[k - 1]) * (pdv[k - 1] - half) / (pdv[k - 1] - pdv[k]))


def settle_time(starts, ok, t_edge, t_end, period, what):
    """End of the last failing cycle less t_edge; errors when no cycle fails or
    when too few passing cycles follow the last failing one."""
    bad = np.nonzero(~ok)[0]
    if len(bad) == 0:
        raise MeasError(f"{what}: no cycle after the pd edge is out of tolerance; "
                        "the channel was never off")
    t_ok = float(starts[bad[-1]]) + period
    if t_end - t_ok < MIN_TAIL - 1e-15:
        raise MeasError(f"{what}: still out of tolerance {(t_ok - t_edge) * 1e6:.3f} us after the "
                        f"pd edge, within {MIN_TAIL * 1e9:.0f} ns of the run's end: not settled "
                        "within the run")
    return t_ok - t_edge


def compute(rundir):
    period = 1.0 / F0
    ts, vs = read_tran(rundir / "wake_settled.txt", ["vsd", "vod", "pdv"])
    if float(np.max(vs["pdv"])) > 0.1:
        raise MeasError("settled run: pd is not low throughout")
    s_starts, s_del, s_gain = cycles(ts, vs["vsd"], vs["vod"], SETTLED_FROM)
    if len(s_starts) < SETTLED_MIN_CYCLES:
        raise MeasError(f"settled run: {len(s_starts)} whole periods after "
                        f"{SETTLED_FROM * 1e9:g} ns, at least {SETTLED_MIN_CYCLES} needed")
    if np.ptp(s_del) * 1e12 > SETTLED_TOL_PS or np.ptp(s_gain) > SETTLED_TOL_DB:
        raise MeasError(f"settled run not steady: delay spread {np.ptp(s_del) * 1e12:.3f} ps, "
                        f"gain spread {np.ptp(s_gain):.4f} dB")
    ref_del = float(np.mean(s_del))
    ref_gain = float(np.mean(s_gain))

    tw, vw = read_tran(rundir / "wake.txt", ["vsd", "vod", "pdv"])
    t_edge = falling_edge(tw, vw["pdv"])
    t_first = math.ceil(t_edge / period - 1e-9) * period
    starts, dels, gains = cycles(tw, vw["vsd"], vw["vod"], t_first)
    err_del = (dels - ref_del) * 1e12
    err_gain = gains - ref_gain
    ok_del = np.abs(err_del) <= DELAY_TOL_PS
    ok_gain = np.abs(err_gain) <= GAIN_TOL_DB
    t_end = float(tw[-1])
    wake_del = settle_time(starts, ok_del, t_edge, t_end, period, "delay")
    wake_gain = settle_time(starts, ok_gain, t_edge, t_end, period, "gain")
    wake = settle_time(starts, ok_del & ok_gain, t_edge, t_end, period, "delay and gain")
    late = starts >= t_edge + LATE
    if not np.any(late):
        raise MeasError(f"the wake run ends before {LATE * 1e6:g} us after the pd edge")
    return [
        ("wake_us", wake * 1e6),
        ("wake_delay_us", wake_del * 1e6),
        ("wake_gain_us", wake_gain * 1e6),
        ("settled_delay_ps", ref_del * 1e12),
        ("settled_gain_db", ref_gain),
        ("late_delay_err_ps", float(np.max(np.abs(err_del[late])))),
        ("late_gain_err_db", float(np.max(np.abs(err_gain[late])))),
    ]


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.wake")


if __name__ == "__main__":
    sys.exit(main())

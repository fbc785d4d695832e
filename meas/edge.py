"""Post script of the edge bench: 50% delay of a differential step at coarse
codes 0 and 4, against the AC group delay of the same codes at 1 GHz.

    SIGNOFF_DIR=run/folder python3 -m meas.edge

Reads edge_c0.txt, edge_c4.txt (time, vsd, voutd; real) and edge_ac_c0.txt,
edge_ac_c4.txt (frequency, vsd, vind, voutd; complex).
"""

import sys

import numpy as np

from .common import MeasError, group_delay, index_at, main_wrapper, read_ac, read_tran, sdd21

F0 = 1e9
EDGE_START_MIN = 50e-12     # the input edge starts at least this long after the first sample
TIME_TOL = 0.1e-12
AFTER_EDGE_MIN = 1.5e-9     # the run lasts at least this long after the edge starts
PLATEAU = 300e-12           # plateau: mean over the last 300 ps
START_FRACTION = 0.01       # the input edge has started once it moved 1% of its peak
MIN_OUT_RATIO = 0.05        # |output swing| below 5% of the input swing: no edge


def window_mean(t, v, ta, tb):
    """Time-weighted mean of v over [ta, tb] (trapezoids, ends interpolated)."""
    if not tb > ta:
        raise MeasError("empty averaging window")
    inside = (t > ta) & (t < tb)
    tt = np.concatenate(([ta], t[inside], [tb]))
    vv = np.concatenate(([np.interp(ta, t, v)], v[inside], [np.interp(tb, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2.0 / (tb - ta))


def crossing(t, v, level, i0, sign, what):
    """First time after index i0 at which v reaches level going in the
    direction sign (+1 rising, -1 falling), linearly interpolated."""
    y = sign * (v - level)
    if y[i0] >= 0:
        raise MeasError(f"{what}: already past its 50% level when the input edge starts")
    hits = np.nonzero(y[i0:] >= 0)[0]
    if len(hits) == 0:
        raise MeasError(f"{what}: never crosses its 50% level")
    k = i0 + int(hits[0])
    if t[k] == t[k - 1]:
        return float(t[k])
    return float(t[k - 1] + (t[k] - t[k - 1]) * (-y[k - 1]) / (y[k] - y[k - 1]))


def step_delay(t, vin, vout, what="edge"):
    """Output 50% crossing minus the input's own 50% crossing, in seconds.

    Baseline: time-weighted mean before the input edge starts; plateau: mean
    over the last 300 ps; the output swing must be at least 5% of the input's
    and of its sign.
    """
    dev = vin - vin[0]
    peak = float(np.max(np.abs(dev)))
    if peak == 0:
        raise MeasError(f"{what}: the input vsd has no edge")
    first = int(np.nonzero(np.abs(dev) > START_FRACTION * peak)[0][0])
    i0 = first - 1                       # last sample before the edge moves
    t_start = t[i0]
    if t_start - t[0] < EDGE_START_MIN - TIME_TOL:
        raise MeasError(f"{what}: input edge starts {(t_start - t[0]) * 1e12:.1f} ps after "
                        f"the first sample; at least {EDGE_START_MIN * 1e12:g} ps needed")
    if t[-1] - t_start < AFTER_EDGE_MIN - TIME_TOL:
        raise MeasError(f"{what}: run ends {(t[-1] - t_start) * 1e9:.3f} ns after the input "
                        f"edge; at least {AFTER_EDGE_MIN * 1e9:g} ns needed")
    t_plat = t[-1] - PLATEAU

    in_base = window_mean(t, vin, t[0], t_start)
    in_swing = window_mean(t, vin, t_plat, t[-1]) - in_base
    if abs(in_swing) < 0.5 * peak:
        raise MeasError(f"{what}: the input vsd does not hold its step to the end of the run")
    s = 1.0 if in_swing > 0 else -1.0
    t_in = crossing(t, vin, in_base + in_swing / 2, i0, s, f"{what}: vsd")

    out_base = window_mean(t, vout, t[0], t_start)
    out_swing = window_mean(t, vout, t_plat, t[-1]) - out_base
    if abs(out_swing) < MIN_OUT_RATIO * abs(in_swing):
        raise MeasError(f"{what}: no output edge (voutd swing {out_swing * 1e3:.3g} mV for an "
                        f"input swing of {in_swing * 1e3:.3g} mV)")
    if out_swing * in_swing < 0:
        raise MeasError(f"{what}: output edge inverted (voutd swing {out_swing * 1e3:.3g} mV "
                        f"for an input swing of {in_swing * 1e3:.3g} mV)")
    t_out = crossing(t, vout, out_base + out_swing / 2, i0, s, f"{what}: voutd")
    return t_out - t_in


def tau_1ghz(path):
    f, v = read_ac(path, ["vsd", "vind", "voutd"])
    tau = group_delay(f, sdd21(v["vsd"], v["voutd"], path), path)
    return float(tau[index_at(f, F0, path)])


def compute(rundir):
    t50 = {}
    for c in (0, 4):
        path = rundir / f"edge_c{c}.txt"
        t, v = read_tran(path, ["vsd", "voutd"])
        t50[c] = step_delay(t, v["vsd"], v["voutd"], what=str(path))
    tau = {c: tau_1ghz(rundir / f"edge_ac_c{c}.txt") for c in (0, 4)}
    span = t50[4] - t50[0]
    ac_span = tau[4] - tau[0]
    if not ac_span > 0:
        raise MeasError(f"AC span tau(c4) - tau(c0) = {ac_span * 1e12:.3f} ps is not positive; "
                        "the relative error of the edge span is undefined")
    return [
        ("span_ps", span * 1e12),
        ("ac_span_ps", ac_span * 1e12),
        ("span_err_pct", abs(span - ac_span) / ac_span * 100.0),
        ("t50_c0_ps", t50[0] * 1e12),
        ("t50_c4_ps", t50[4] * 1e12),
    ]


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.edge")


if __name__ == "__main__":
    sys.exit(main())

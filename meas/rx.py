"""Shared code of the receive-path benches (large signal, rejection, switching):
tones from available power, the fundamental of a tone by a DFT over whole
periods, gain against time cycle by cycle, compression and its 1 dB point,
third-order intercept, and the glitch and settling of a code change.

Every check that can't be made raises MeasError (the post scripts then print
no figure and exit non-zero).
"""

import math

import numpy as np

from .common import MeasError

R_DIFF = 100.0          # source and load: 100 ohm differential
PTS_PER_PERIOD = 64     # resampling of one period for the DFT


def emf_amplitude(p_dbm):
    """Peak differential EMF of a source of available power p_dbm into 100 ohm
    differential: P = V^2 / (8 R)."""
    return math.sqrt(8.0 * R_DIFF * 1e-3 * 10.0 ** (p_dbm / 10.0))


def available_dbm(v_emf):
    """Inverse of emf_amplitude."""
    if not v_emf > 0:
        raise MeasError(f"EMF amplitude {v_emf} is not positive")
    return 10.0 * math.log10(v_emf ** 2 / (8.0 * R_DIFF) / 1e-3)


def phasor(t, v, f, t0, nper, what="signal"):
    """Complex amplitude (peak) of the component at f of v over [t0, t0 + nper/f]:
    v resampled at PTS_PER_PERIOD points a period, then one DFT bin. The window
    must lie inside the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (f > 0 and nper >= 1):
        raise MeasError(f"{what}: bad DFT window (f {f}, {nper} periods)")
    t1 = t0 + nper / f
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasError(f"{what}: window {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns lies outside the "
                        f"record {t[0] * 1e9:.3f}..{t[-1] * 1e9:.3f} ns")
    n = int(round(nper * PTS_PER_PERIOD))
    ts = t0 + np.arange(n) / (f * PTS_PER_PERIOD)
    vs = np.interp(ts, t, v)
    return 2.0 / n * np.sum(vs * np.exp(-2j * math.pi * f * (ts - t0)))


def phasor_multi(t, v, freqs, t0, tw, what="signal"):
    """Complex amplitudes at several frequencies over one window of length tw,
    which must hold a whole number of periods of each (a common period)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    for f in freqs:
        k = f * tw
        if abs(k - round(k)) > 1e-6 or round(k) < 1:
            raise MeasError(f"{what}: window {tw * 1e9:g} ns is not a whole number of periods "
                            f"of {f / 1e9:g} GHz")
    if t0 < t[0] - 1e-15 or t0 + tw > t[-1] + 1e-15:
        raise MeasError(f"{what}: window {t0 * 1e9:.3f}..{(t0 + tw) * 1e9:.3f} ns lies outside "
                        f"the record {t[0] * 1e9:.3f}..{t[-1] * 1e9:.3f} ns")
    fmax = max(freqs)
    n = int(math.ceil(tw * fmax * PTS_PER_PERIOD))
    ts = t0 + np.arange(n) * tw / n
    vs = np.interp(ts, t, v)
    return {f: 2.0 / n * np.sum(vs * np.exp(-2j * math.pi * f * (ts - t0))) for f in freqs}


def gain_db(t, vin, vout, f, t0, nper, what="signal"):
    """20 log10 |Vout(f)| / |Vin(f)| over the same whole periods."""
    a = abs(phasor(t, vin, f, t0, nper, what + ": input"))
    b = abs(phasor(t, vout, f, t0, nper, what + ": output"))
    if a == 0:
        raise MeasError(f"{what}: no input tone at {f / 1e9:g} GHz")
    if b == 0:
        raise MeasError(f"{what}: no output tone at {f / 1e9:g} GHz")
    return 20.0 * math.log10(b / a)


def cycle_gains(t, vin, vout, f, t_start, t_end, what="signal"):
    """Gain of each whole period from t_start up to t_end: (period start times, dB)."""
    n = int(math.floor((t_end - t_start) * f + 1e-9))
    if n < 1:
        raise MeasError(f"{what}: no whole period between {t_start * 1e9:g} and {t_end * 1e9:g} ns")
    starts = t_start + np.arange(n) / f
    g = np.array([gain_db(t, vin, vout, f, s, 1, what) for s in starts])
    return starts, g


def first_crossing(x, y, level, what="curve"):
    """x where y first reaches level going up (linear between points); the
    first point must lie below level. x must rise."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasError(f"{what}: fewer than two points, or x does not rise")
    if y[0] >= level:
        raise MeasError(f"{what}: already at {y[0]:.3f} >= {level:g} at the lowest point "
                        f"{x[0]:g}; not bracketed")
    hit = np.nonzero(y >= level)[0]
    if len(hit) == 0:
        raise MeasError(f"{what}: reaches only {np.max(y):.3f} < {level:g} up to {x[-1]:g}; "
                        "not bracketed")
    k = int(hit[0])
    return float(x[k - 1] + (x[k] - x[k - 1]) * (level - y[k - 1]) / (y[k] - y[k - 1]))


def p1db(levels_dbm, gains_db, g_small_db, what="compression"):
    """Input level at which the gain has fallen 1 dB below g_small_db (first
    crossing over the levels, which must bracket it)."""
    comp = g_small_db - np.asarray(gains_db, dtype=float)
    return first_crossing(levels_dbm, comp, 1.0, what)


def two_tone(t, vin, vout, f1, f2, t0, tw, what="two tones"):
    """Output amplitudes of the two tones and of the third-order products at
    2 f1 - f2 and 2 f2 - f1 over one common-period window, and the input tone
    amplitude (their mean). Returns a dict."""
    fl, fh = 2 * f1 - f2, 2 * f2 - f1
    if not fl > 0:
        raise MeasError(f"{what}: 2 f1 - f2 is not positive")
    po = phasor_multi(t, vout, [f1, f2, fl, fh], t0, tw, what + ": output")
    pi_ = phasor_multi(t, vin, [f1, f2], t0, tw, what + ": input")
    a_in = (abs(pi_[f1]) + abs(pi_[f2])) / 2
    if a_in == 0:
        raise MeasError(f"{what}: no input tones")
    return {"in": a_in, "f1": abs(po[f1]), "f2": abs(po[f2]), "im_lo": abs(po[fl]),
            "im_hi": abs(po[fh])}


def iip3_dbm(p_in_dbm, tt):
    """Input-referred third-order intercept (available power a tone) from one
    two-tone read: Pin + (fundamental - IM3)/2 in dB, with the larger IM3 product
    and the smaller fundamental (the worse side)."""
    fund = min(tt["f1"], tt["f2"])
    im3 = max(tt["im_lo"], tt["im_hi"])
    if im3 <= 0 or fund <= 0:
        raise MeasError("two tones: a zero fundamental or third-order product")
    return p_in_dbm + 20.0 * math.log10(fund / im3) / 2.0


def im3_slope(p1, tt1, p2, tt2):
    """Slope of the (larger) third-order product in dB per dB of input level."""
    if p2 == p1:
        raise MeasError("two tones: the two levels are equal; no slope")
    a = max(tt1["im_lo"], tt1["im_hi"])
    b = max(tt2["im_lo"], tt2["im_hi"])
    if a <= 0 or b <= 0:
        raise MeasError("two tones: a zero third-order product")
    return 20.0 * math.log10(b / a) / (p2 - p1)


def glitch_settle(t, v, t_sw, t_end, tol, tail=2e-9, what="toggle"):
    """Glitch and settling of v after a code change at t_sw, read up to t_end:
    the value before (time mean over the 2 ns before t_sw), the value after
    (mean over the last `tail` before t_end); the glitch is the largest |v - before|
    and |v - after|, whichever is larger (peak excursion from either level); the
    settling time is from t_sw to the last time |v - after| exceeds tol. The record
    must end settled: within tol over the tail."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t_sw - 2e-9 < t[0] or t_end > t[-1] + 1e-15 or not t_end - tail > t_sw:
        raise MeasError(f"{what}: window {t_sw * 1e9:g}..{t_end * 1e9:g} ns does not fit the "
                        f"record {t[0] * 1e9:g}..{t[-1] * 1e9:g} ns")
    pre = (t >= t_sw - 2e-9) & (t <= t_sw)
    post = (t >= t_end - tail) & (t <= t_end)
    seg = (t >= t_sw) & (t <= t_end)
    if pre.sum() < 2 or post.sum() < 2 or seg.sum() < 4:
        raise MeasError(f"{what}: too few samples in the windows")
    before = float(np.mean(v[pre]))
    after = float(np.mean(v[post]))
    if np.max(np.abs(v[post] - after)) > tol:
        raise MeasError(f"{what}: not settled within {tol * 1e3:g} mV by {t_end * 1e9:g} ns")
    ts, vs = t[seg], v[seg]
    glitch = float(max(np.max(np.abs(vs - before)), np.max(np.abs(vs - after))))
    out = np.nonzero(np.abs(vs - after) > tol)[0]
    settle = 0.0 if len(out) == 0 else float(ts[min(out[-1] + 1, len(ts) - 1)] - t_sw)
    return glitch, settle, after - before

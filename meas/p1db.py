"""Post script of the p1db bench: input 1 dB compression point, settled and in
the first ns, of one frequency and coarse code.

    SIGNOFF_DIR=run/folder python3 -m meas.p1db

Reads p1db_r0.txt (the small-signal run), p1db_e*.txt (first-ns runs) and
p1db_s*.txt (settled runs); each holds time, vsd, voutd, pin (the level in
dBm, constant) and fghz (the tone's frequency in GHz, constant). TON is the
tone's start. Windows, in whole periods:
  first ns: [TON + 1 ns, TON + 2 ns]
  settled:  [TON + 40 ns, TON + 44 ns], checked against the 4 ns before it
  small signal: the r run over the first-ns window and over [TON + 9, TON + 13] ns;
    the two must agree within REF_TOL (so the first-ns window is past the
    channel's own start of the tone).
Prints p1db_settled_dbm, p1db_first_dbm, their difference p1db_gap_db, and
sdd21_ss_db (small-signal gain, 20 log |2 voutd / vsd|).
"""

import sys

import numpy as np

from .common import MeasError, main_wrapper, read_tran
from .rx import gain_db, p1db

TON = 0.5e-9
FIRST = (1e-9, 1e-9)         # start after TON, length
LATE_REF = (9e-9, 4e-9)
SETTLED = (40e-9, 4e-9)
REF_TOL = 0.05               # dB
SETTLED_TOL = 0.03           # dB between the settled window and the one before it
VECS = ["vsd", "voutd", "pin", "fghz"]


def _const(v, name, path):
    if np.ptp(v) > 1e-6 * max(1.0, np.max(np.abs(v))):
        raise MeasError(f"{path}: column {name} is not constant")
    return float(v[0])


def read_run(path):
    t, v = read_tran(path, VECS)
    return t, v["vsd"], v["voutd"], _const(v["pin"], "pin", path), _const(v["fghz"], "fghz", path) * 1e9


def window_gain(run, start, length, path, check_prev=None):
    t, vin, vout, _, f = run
    nper = int(round(length * f))
    if abs(nper - length * f) > 1e-6:
        raise MeasError(f"{path}: window {length * 1e9:g} ns is not whole periods at {f / 1e9:g} GHz")
    t0 = TON + start
    g = gain_db(t, vin, vout, f, t0, nper, str(path))
    if check_prev is not None:
        gp = gain_db(t, vin, vout, f, t0 - length, nper, str(path))
        if abs(g - gp) > check_prev:
            raise MeasError(f"{path}: gain still moves {g - gp:+.4f} dB between the last two "
                            f"{length * 1e9:g} ns windows; not settled")
    return g


def curve(rundir, kind, start, length, freq, check_prev=None):
    paths = sorted(rundir.glob(f"p1db_{kind}*.txt"), key=lambda p: int(p.stem.split(kind)[-1]))
    if len(paths) < 3:
        raise MeasError(f"{rundir}: {len(paths)} p1db_{kind}*.txt runs, expected at least 3")
    levels, gains = [], []
    for p in paths:
        run = read_run(p)
        if abs(run[4] - freq) > 1e-6 * freq:
            raise MeasError(f"{p}: tone at {run[4] / 1e9:g} GHz, the small-signal run's is "
                            f"{freq / 1e9:g} GHz")
        levels.append(run[3])
        gains.append(window_gain(run, start, length, p, check_prev))
    order = np.argsort(levels)
    return np.asarray(levels)[order], np.asarray(gains)[order]


def compute(rundir):
    ref_path = rundir / "p1db_r0.txt"
    ref = read_run(ref_path)
    f = ref[4]
    g_first_ref = window_gain(ref, *FIRST, ref_path)
    g_late_ref = window_gain(ref, *LATE_REF, ref_path)
    if abs(g_first_ref - g_late_ref) > REF_TOL:
        raise MeasError(f"{ref_path}: small-signal gain {g_first_ref:.3f} dB in the first-ns window "
                        f"against {g_late_ref:.3f} dB later; the window is not past the start")
    g_ss = g_late_ref
    le, ge = curve(rundir, "e", *FIRST, f)
    ls, gs = curve(rundir, "s", *SETTLED, f, check_prev=SETTLED_TOL)
    p_first = p1db(le, ge, g_ss, "first-ns compression")
    p_set = p1db(ls, gs, g_ss, "settled compression")
    return [
        ("p1db_settled_dbm", p_set),
        ("p1db_first_dbm", p_first),
        ("p1db_gap_db", p_set - p_first),
        ("sdd21_ss_db", g_ss + 20.0 * np.log10(2.0)),
    ]


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.p1db")


if __name__ == "__main__":
    sys.exit(main())

"""Post script of the codesettle bench: how long each code toggle takes to reach
its final delay and gain, read from a 1 GHz tone cycle by cycle (design review
L16, L18, P3), as the wake bench reads its wake-up.

    SIGNOFF_DIR=run/folder python3 -m meas.codesettle

Reads codesettle.txt (time, vsd, vod, c1, c2, c3, c4, g0, g1, vsup; real) as
written by benches/rows/codesettle.sp: the toggles of the codesw bench
(meas.codesw.SEQUENCE), one every TW from T0, each on a whole period of the
tone. Each toggle's pin must cross vsup / 2 in its direction within 2 ns.

Per toggle, over each period from the toggle to the next toggle, the tone's
delay and gain (meas.wake.cycles). The final state is the mean of the periods
that start FINAL_FROM or more after the toggle; they must agree among
themselves within FINAL_TOL_PS and FINAL_TOL_DB (else the toggle has not
settled within its window: an error). A period fails if its delay is more than
DELAY_TOL_PS or its gain more than GAIN_TOL_DB off the final state; the
settling time is the end of the last failing period less the toggle. A toggle
whose periods all pass changed nothing it should: an error.

Prints settle_<toggle>_ns, the worst settle_ns (the row), and the delay and
gain change of each coarse and gain toggle (dtau_<toggle>_ps, dgain_<toggle>_db:
final state less the state before the toggle).
"""

import math
import sys

import numpy as np

from .codesw import SEQUENCE, check_pins, toggle_times
from .common import MeasError, main_wrapper, read_tran, worst
from .wake import cycles

F0 = 1e9
T0 = 20e-9
TW = 40e-9
FINAL_FROM = 25e-9
FINAL_TOL_PS = 0.1
FINAL_TOL_DB = 0.02
DELAY_TOL_PS = 0.5
GAIN_TOL_DB = 0.1
VECS = ["vsd", "vod", "c1", "c2", "c3", "c4", "g0", "g1", "vsup"]


def compute(rundir):
    path = rundir / "codesettle.txt"
    t, v = read_tran(path, VECS)
    toggles = toggle_times(T0, TW)
    period = 1.0 / F0
    for _, _, _, ts in toggles:
        if abs(ts / period - round(ts / period)) > 1e-6:
            raise MeasError(f"toggle at {ts * 1e9:g} ns is not on a whole period of the tone")
    check_pins(t, v, toggles, path)
    if t[-1] < toggles[-1][3] + TW - 1e-12:
        raise MeasError(f"{path}: the run ends at {t[-1] * 1e9:.2f} ns, before the last window")
    starts, dels, gains = cycles(t, v["vsd"], v["vod"], period * math.ceil(1e-9 / period))
    settle, out, finals = {}, [], []
    for name, _, _, ts in toggles:
        win = (starts >= ts - 1e-15) & (starts + period <= ts + TW + 1e-15)
        fin = win & (starts >= ts + FINAL_FROM - 1e-15)
        if fin.sum() < 5:
            raise MeasError(f"{name}: {int(fin.sum())} periods in the final window")
        if np.ptp(dels[fin]) * 1e12 > FINAL_TOL_PS or np.ptp(gains[fin]) > FINAL_TOL_DB:
            raise MeasError(f"{name}: not settled within its window (final periods spread "
                            f"{np.ptp(dels[fin]) * 1e12:.3f} ps, {np.ptp(gains[fin]):.4f} dB)")
        ref_d, ref_g = float(np.mean(dels[fin])), float(np.mean(gains[fin]))
        finals.append((ref_d, ref_g))
        ok = (np.abs(dels - ref_d) * 1e12 <= DELAY_TOL_PS) & (np.abs(gains - ref_g) <= GAIN_TOL_DB)
        bad = np.nonzero(win & ~ok)[0]
        if len(bad) == 0:
            raise MeasError(f"{name}: no period after the toggle is off its final state; "
                            "the toggle changed nothing")
        settle[name] = (float(starts[bad[-1]]) + period - ts) * 1e9
        out.append((f"settle_{name}_ns", settle[name]))
    # the state before the first toggle: the periods from FINAL_FROM before it
    pre = (starts >= T0 - (TW - FINAL_FROM) - 1e-15) & (starts + period <= T0 + 1e-15)
    if pre.sum() < 5:
        raise MeasError(f"{int(pre.sum())} periods before the first toggle")
    prev = (float(np.mean(dels[pre])), float(np.mean(gains[pre])))
    for (name, _, _, _), fin in zip(toggles, finals):
        out.append((f"dtau_{name}_ps", (fin[0] - prev[0]) * 1e12))
        out.append((f"dgain_{name}_db", fin[1] - prev[1]))
        prev = fin
    out.append(("settle_ns", worst(settle, True)[1]))
    return out


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.codesettle")


if __name__ == "__main__":
    sys.exit(main())

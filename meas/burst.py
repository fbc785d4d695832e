"""Post script of the burst bench: a 1 GHz tone switched on, gain cycle by
cycle over the first 100 ns against the settled gain.

    SIGNOFF_DIR=run/folder python3 -m meas.burst

Reads burst.txt (time, vsd, voutd, vg; real), a tone switched on at TON. The
settled gain is the gain over the last
SETTLED_WINDOW of the record, which must not differ by more than SETTLED_TOL
from the gain over the window before it; the deviation is the largest
|cycle gain - settled gain| over the whole periods from TON + SKIP to
TON + BURST (SKIP leaves out the channel's own start of a switched-on tone:
its delay and ringing, not the loop). Prints gain_dev_db (the row's figure),
settled_gain_db and first_gain_db (first read period; 20 log |voutd / vsd|),
and vg_step_mv (CG gate node, settled minus its value at TON). A loop much
slower than the record (time constant near 1 us or more with a step under
about 0.1 dB) moves less than SETTLED_TOL over the last windows and is not
caught here.
"""

import sys

import numpy as np

from .common import MeasError, main_wrapper, read_tran
from .rx import cycle_gains, gain_db

F0 = 1e9
TON = 1e-9
SKIP = 3e-9
BURST = 100e-9
SETTLED_WINDOW = 10e-9
SETTLED_TOL = 0.002      # dB between the last two 10 ns windows (a loop of 200 ns with a 0.3 dB step moves 0.0075 dB)


def burst_figures(t, vin, vout, vg, what="burst"):
    t_last = t[-1]
    if t_last < TON + BURST + 2 * SETTLED_WINDOW - 1e-12:
        raise MeasError(f"{what}: record ends at {t_last * 1e9:.2f} ns; the settled gain needs "
                        f"{(TON + BURST + 2 * SETTLED_WINDOW) * 1e9:g} ns")
    nw = int(round(SETTLED_WINDOW * F0))
    # windows on whole periods counted from TON
    k_end = int(np.floor((t_last - TON) * F0 + 1e-6))
    t_a = TON + (k_end - nw) / F0
    t_b = TON + (k_end - 2 * nw) / F0
    g_set = gain_db(t, vin, vout, F0, t_a, nw, what)
    g_prev = gain_db(t, vin, vout, F0, t_b, nw, what)
    if abs(g_set - g_prev) > SETTLED_TOL:
        raise MeasError(f"{what}: gain still moves {g_set - g_prev:+.4f} dB between the last two "
                        f"{SETTLED_WINDOW * 1e9:g} ns windows; not settled")
    starts, g = cycle_gains(t, vin, vout, F0, TON + SKIP, TON + BURST, what)
    dev = g - g_set
    vg_on = float(np.interp(TON, t, vg))
    vg_end = float(np.mean(vg[t >= t_a]))
    return {
        "gain_dev": float(np.max(np.abs(dev))),
        "settled_gain": g_set,
        "first_gain": float(g[0]),
        "vg_step": (vg_end - vg_on) * 1e3,
    }


def compute(rundir):
    path = rundir / "burst.txt"
    t, v = read_tran(path, ["vsd", "voutd", "vg"])
    f = burst_figures(t, v["vsd"], v["voutd"], v["vg"], str(path))
    return [
        ("gain_dev_db", f["gain_dev"]),
        ("settled_gain_db", f["settled_gain"]),
        ("first_gain_db", f["first_gain"]),
        ("vg_step_mv", f["vg_step"]),
    ]


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.burst")


if __name__ == "__main__":
    sys.exit(main())

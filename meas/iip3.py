"""Post script of the iip3 bench: input third-order intercept at 1 GHz from two
tones (1.00 and 1.02 GHz) at two levels.

    SIGNOFF_DIR=run/folder python3 -m meas.iip3

Reads iip3_l1.txt and iip3_l2.txt (time, vsd, voutd, pin: the level a tone in
dBm, constant). Each is read over one common period (50 ns) from TON + 60 ns.
Per level: IIP3 = Pin + (fundamental - IM3)/2 in dB (the larger of the two
third-order products, the smaller fundamental). The third-order product must
rise 3 +- SLOPE_TOL dB a dB between the levels, else the read is not in the
third-order region and the bench fails. Prints iip3_dbm (from the lower level),
iip3_hi_dbm (from the higher), im3_slope, and im3_dbc_lo (IM3 against the
fundamental at the lower level, dB).
"""

import math
import sys

import numpy as np

from .common import MeasError, main_wrapper, read_tran
from .rx import iip3_dbm, im3_slope, two_tone

F1, F2 = 1.00e9, 1.02e9
TON = 0.5e-9
SETTLE = 60e-9
WINDOW = 50e-9
SLOPE_TOL = 0.3


def read_level(path):
    t, v = read_tran(path, ["vsd", "voutd", "pin"])
    p = v["pin"]
    if np.ptp(p) > 1e-9:
        raise MeasError(f"{path}: column pin is not constant")
    return float(p[0]), two_tone(t, v["vsd"], v["voutd"], F1, F2, TON + SETTLE, WINDOW, str(path))


def compute(rundir):
    reads = sorted((read_level(rundir / f"iip3_l{i}.txt") for i in (1, 2)), key=lambda r: r[0])
    (p1, r1), (p2, r2) = reads
    if p2 - p1 < 3:
        raise MeasError(f"levels {p1:g} and {p2:g} dBm are less than 3 dB apart")
    slope = im3_slope(p1, r1, p2, r2)
    if abs(slope - 3.0) > SLOPE_TOL:
        raise MeasError(f"third-order product rises {slope:.2f} dB a dB between {p1:g} and "
                        f"{p2:g} dBm; not in the third-order region")
    dbc = 20 * math.log10(max(r1["im_lo"], r1["im_hi"]) / min(r1["f1"], r1["f2"]))
    return [
        ("iip3_dbm", iip3_dbm(p1, r1)),
        ("iip3_hi_dbm", iip3_dbm(p2, r2)),
        ("im3_slope", slope),
        ("im3_dbc_lo", dbc),
    ]


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.iip3")


if __name__ == "__main__":
    sys.exit(main())

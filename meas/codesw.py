"""Post script of the codesw bench: glitch and settling of the differential
output after each code toggle (coarse bits c1..c4 in turn, then the fine MSB).

    SIGNOFF_DIR=run/folder python3 -m meas.codesw

Reads codesw.txt (time, voutd, c1, c2, c3, c4, f3, vsup; real). Each toggle at
TOGGLES[name] must drive its pin (inside the bench, after its 1 kohm) across
vsup / 2 within PIN_DELAY. Per toggle: the
glitch (largest |voutd - value before|, or |voutd - value after| if larger;
mV) and the settling time to SETTLE_TOL (ns), read up to the next toggle.
Prints glitch_X_mv and settle_X_ns for X in c1 c2 c3 c4 f3, and the worst of
each (glitch_mv, settle_ns).
"""

import sys

import numpy as np

from .common import MeasError, main_wrapper, read_tran, worst
from .rx import glitch_settle

TOGGLES = {"c1": 5e-9, "c2": 35e-9, "c3": 65e-9, "c4": 95e-9, "f3": 125e-9}
WINDOW = 30e-9
PIN_DELAY = 2e-9
SETTLE_TOL = 0.1e-3
VECS = ["voutd", "c1", "c2", "c3", "c4", "f3", "vsup"]


def check_pins(t, v, path):
    half = v["vsup"] / 2
    for name, ts in TOGGLES.items():
        before = np.interp(ts - 0.1e-9, t, v[name] - half)
        after = np.interp(ts + PIN_DELAY, t, v[name] - half)
        if not (before < 0 < after):
            raise MeasError(f"{path}: pin {name} does not cross vdd/2 within "
                            f"{PIN_DELAY * 1e9:g} ns of its toggle at {ts * 1e9:g} ns")


def compute(rundir):
    path = rundir / "codesw.txt"
    t, v = read_tran(path, VECS)
    check_pins(t, v, path)
    glitch, settle, out = {}, {}, []
    for name, ts in TOGGLES.items():
        g, s, _ = glitch_settle(t, v["voutd"], ts, ts + WINDOW, SETTLE_TOL, what=f"{path}: {name}")
        glitch[name], settle[name] = g * 1e3, s * 1e9
        out += [(f"glitch_{name}_mv", glitch[name]), (f"settle_{name}_ns", settle[name])]
    out += [("glitch_mv", worst(glitch, True)[1]), ("settle_ns", worst(settle, True)[1])]
    return out


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.codesw")


if __name__ == "__main__":
    sys.exit(main())

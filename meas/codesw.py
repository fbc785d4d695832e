"""Post script of the codesw bench: the differential output step of each code
toggle with no tone, and its settling (design review L16, L18, P3).

    SIGNOFF_DIR=run/folder python3 -m meas.codesw

Reads codesw.txt (time, voutd, c1, c2, c3, c4, g0, g1, vsup; real) as written
by benches/rows/codesw.sp: twelve toggles, one every TW from T0 (SEQUENCE).
Each toggle must drive its pin (inside the bench, after its 1 kohm) across
vsup / 2, in its direction, within PIN_DELAY. Per toggle, read up to the next
one (meas.rx.glitch_settle): the value before (mean of the 2 ns before it), the
final value (mean of the window's last FINAL_WINDOW, within SETTLE_TOL
throughout, or the toggle is an error: not settled), the step (largest
|voutd - before| or |voutd - final|) and the settling time to SETTLE_TOL of the
final value. Prints step_<toggle>_mv and settle_<toggle>_ns, and the worst of
each, step_mv and settle_ns.
"""

import sys

import numpy as np

from .common import MeasError, main_wrapper, read_tran, worst
from .rx import glitch_settle

T0 = 20e-9
TW = 80e-9
# (name, pin, direction): in the deck's order
SEQUENCE = [("c1_up", "c1", 1), ("c2_up", "c2", 1), ("c3_up", "c3", 1), ("c4_up", "c4", 1),
            ("c4_dn", "c4", -1), ("c3_dn", "c3", -1), ("c2_dn", "c2", -1), ("c1_dn", "c1", -1),
            ("g0_dn", "g0", -1), ("g0_up", "g0", 1), ("g1_dn", "g1", -1), ("g1_up", "g1", 1)]
PIN_DELAY = 2e-9
SETTLE_TOL = 0.1e-3
FINAL_WINDOW = 30e-9
VECS = ["voutd", "c1", "c2", "c3", "c4", "g0", "g1", "vsup"]


def toggle_times(t0=T0, tw=TW):
    return [(name, pin, sign, t0 + k * tw) for k, (name, pin, sign) in enumerate(SEQUENCE)]


def check_pins(t, v, toggles, path):
    """Each pin crosses vsup / 2 in its direction within PIN_DELAY of its toggle."""
    for name, pin, sign, ts in toggles:
        half = v["vsup"] / 2
        before = np.interp(ts - 0.1e-9, t, v[pin] - half)
        after = np.interp(ts + PIN_DELAY, t, v[pin] - half)
        if not (sign * before < 0 < sign * after):
            raise MeasError(f"{path}: pin {pin} does not cross vdd/2 "
                            f"{'upward' if sign > 0 else 'downward'} within "
                            f"{PIN_DELAY * 1e9:g} ns of toggle {name} at {ts * 1e9:g} ns")


def compute(rundir):
    path = rundir / "codesw.txt"
    t, v = read_tran(path, VECS)
    toggles = toggle_times()
    check_pins(t, v, toggles, path)
    step, settle, out = {}, {}, []
    for name, _, _, ts in toggles:
        g, s, _ = glitch_settle(t, v["voutd"], ts, ts + TW, SETTLE_TOL, tail=FINAL_WINDOW,
                                what=f"{path}: {name}")
        step[name], settle[name] = g * 1e3, s * 1e9
        out += [(f"step_{name}_mv", step[name]), (f"settle_{name}_ns", settle[name])]
    out += [("step_mv", worst(step, True)[1]), ("settle_ns", worst(settle, True)[1])]
    return out


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.codesw")


if __name__ == "__main__":
    sys.exit(main())

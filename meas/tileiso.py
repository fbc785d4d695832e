"""Post script of the tileiso bench: isolation between the channels of one
tile (coupling, and how far a neighbour's code or power-down moves a
channel's delay and gain).

    SIGNOFF_DIR=run/folder python3 -m meas.tileiso

Reads, as written by benches/rows/tileiso.sp (frequency, then vsd, vo0, vo1,
vo2, vo3; complex): iso_d0_base.txt (channel 0 driven), iso_d1_base.txt,
iso_d1_a0c0.txt, iso_d1_a0c4.txt and iso_d1_a0pd.txt (channel 1 driven,
channel 0 at coarse 2, 0, 4 and in power-down). The transfer from the driven
source to channel k's output is 2 vo_k / vsd (Sdd21 for the driven channel's
own output, the coupling for every other).
Figures:
  coupling_db     worst 20 log10 |2 vo_k / vsd| over 0.5 to 2.5 GHz, every
                  channel k not driven, every file
  delay_shift_ps  largest minus smallest 1 GHz group delay of channel 1 over
                  its four states (the neighbour's coarse 2, 0, 4, power-down)
  gain_shift_db   largest minus smallest |Sdd21| of channel 1 at 1 GHz, same
  gd_base_ps, gain_base_db  channel 1 in the base state
"""

import sys

import numpy as np

from .common import (MeasError, band_indices, db, group_delay, index_at, main_wrapper, read_ac,
                     sdd21)

F0 = 1e9
BAND = (0.5e9, 2.5e9)
VECS = ["vsd", "vo0", "vo1", "vo2", "vo3"]
DRIVES = {"iso_d0_base.txt": 0, "iso_d1_base.txt": 1, "iso_d1_a0c0.txt": 1,
          "iso_d1_a0c4.txt": 1, "iso_d1_a0pd.txt": 1}
STATES = ["iso_d1_base.txt", "iso_d1_a0c0.txt", "iso_d1_a0c4.txt", "iso_d1_a0pd.txt"]


def coupling_db(f, v, driven, path=""):
    """Worst coupling in dB over the band from the driven source to every
    other channel's output."""
    idx = band_indices(f, *BAND, path=path, centred=False)
    worst = -np.inf
    for k in range(4):
        if k == driven:
            continue
        worst = max(worst, float(np.max(db(sdd21(v["vsd"], v[f"vo{k}"], path)[idx]))))
    return worst


def own(f, v, driven, path=""):
    """(1 GHz group delay in s, |Sdd21| at 1 GHz in dB) of the driven channel."""
    h = sdd21(v["vsd"], v[f"vo{driven}"], path)
    i0 = index_at(f, F0, path)
    tau = float(group_delay(f, h, path)[i0])
    if not tau > 0:
        raise MeasError(f"{path}: group delay at 1 GHz is {tau * 1e12:g} ps, not positive")
    return tau, float(db(h[i0]))


def compute(rundir):
    data = {}
    for name in DRIVES:
        p = rundir / name
        data[name] = (p,) + read_ac(p, VECS)
    cpl = max(coupling_db(f, v, DRIVES[n], p) for n, (p, f, v) in data.items())
    taus, gains = [], []
    for name in STATES:
        p, f, v = data[name]
        tau, g = own(f, v, DRIVES[name], p)
        taus.append(tau)
        gains.append(g)
    return [
        ("coupling_db", cpl),
        ("delay_shift_ps", (max(taus) - min(taus)) * 1e12),
        ("gain_shift_db", max(gains) - min(gains)),
        ("gd_base_ps", taus[0] * 1e12),
        ("gain_base_db", gains[0]),
    ]


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.tileiso")


if __name__ == "__main__":
    sys.exit(main())

"""The trim held over temperature and corner (design bench `trim_hold`, outside
CI): the tiles of a trim search run again with the codes that the search chose at
tt and 27 C, never re-chosen.

    TRIM_CODES=build/.../trim/tt/trim_draws.csv SIGNOFF_DIR=... SIGNOFF_HEADER=... \\
        SIGNOFF_NETLIST=... python3 -m meas.trim_hold

TRIM_CODES is the per-draw table (trim_draws.csv) of a run of the trim bench
(meas.trim). For each of its draws (the same seed, so the same tile) the tile
runs at the corner's header (signoff sim --corner / --at temp=...): at the
reference code (coarse 2, fine 8) at trim 32 (untrimmed), then at the draw's
codes at coarse 0, 2, 4 with fine 0 and 15, through meas.trim's decks (the same
bench surroundings, package leads, solver and retry). Figures: spread_ps (worst
trimmed spread within a tile over draws and codes), spread_rms_ps, untrimmed_ps
(worst spread at mid-code, reference code), draws. TRIM_DRAWS=N keeps the
first N draws of the table.
"""

import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .common import MeasError, main_wrapper
from .trim import CODES, NCH, REF, TRIM_MID, delays, env, run_states, spread


def read_codes(path):
    """[(draw, seed, [code of channel 0..3])] from a trim_draws.csv."""
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: missing (TRIM_CODES: a trim run's trim_draws.csv)")
    draws = {}
    with open(p, newline="") as fh:
        for row in csv.DictReader(fh):
            k = (int(row["draw"]), int(row["seed"]))
            draws.setdefault(k, {})[int(row["channel"])] = int(row["code"])
    out = []
    for (n, seed), ch in sorted(draws.items()):
        if sorted(ch) != list(range(NCH)):
            raise MeasError(f"{p}: draw {n} has channels {sorted(ch)}")
        out.append((n, seed, [ch[k] for k in range(NCH)]))
    if not out:
        raise MeasError(f"{p}: no draw")
    return out


def run_draw(n, seed, codes, d, header, netlist, vdd):
    dd = Path(d) / f"draw{n}"
    dd.mkdir(exist_ok=True)
    states = ([("ref_t32", [(REF[0], REF[1], TRIM_MID)] * NCH)]
              + [(f"trim_c{c}_f{f}", [(c, f, int(t)) for t in codes]) for c, f in CODES])
    run_states(dd, "hold", seed, states, header, netlist, vdd)
    return {"untrimmed": spread(delays(dd / "ref_t32.txt")),
            "trimmed": [spread(delays(dd / f"{s[0]}.txt")) for s in states[1:]]}


def compute(d):
    d = Path(d)
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    draws = read_codes(env("TRIM_CODES"))
    # TRIM_DRAWS: the first N draws only (a shorter record), all of them when unset
    n = os.environ.get("TRIM_DRAWS")
    if n:
        draws = draws[:int(n)]
    with ThreadPoolExecutor(max_workers=len(draws)) as ex:
        futs = [ex.submit(run_draw, n, s, c, d, header, netlist, vdd) for n, s, c in draws]
        recs = [f.result() for f in futs]
    sp = np.array([x for r in recs for x in r["trimmed"]])
    return [("spread_ps", sp.max()), ("spread_rms_ps", math.sqrt(np.mean(sp ** 2))),
            ("untrimmed_ps", max(r["untrimmed"] for r in recs)), ("draws", len(recs))]


def main():
    return main_wrapper(compute, prog="meas.trim_hold")


if __name__ == "__main__":
    sys.exit(main())

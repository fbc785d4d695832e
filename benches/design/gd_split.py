"""Reads the gd_split bench's tables and prints the channel's group delay split by node.

    python3 benches/design/gd_split.py RUN_FOLDER [RUN_FOLDER ...]

RUN_FOLDER is a `signoff sim ... gd_split --out DIR` run folder (DIR/spec/gd_split/CORNER) holding
split_c{C}_f{F}.txt. For each code: the whole channel's delay at 0.5 .. 2.5 GHz and its flatness
(as meas.ac reckons it), then each segment's delay (ratio of successive node voltages), so that one
sees which part's delay moves with frequency. Design aid, not a sign-off figure.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from meas.common import flatness_pct, group_delay, index_at, read_ac  # noqa: E402

NODES = ["vs", "vin", "ve0", "vn4", "ve4", "vg", "vout"]
SEGS = [("match", "vin", "vs"), ("input", "ve0", "vin"), ("line", "vn4", "ve0"),
        ("shaper", "ve4", "vn4"), ("innet", "vg", "ve4"), ("amp", "vout", "vg")]
FREQS = [0.5e9, 1e9, 1.5e9, 2e9, 2.5e9]


def report(folder):
    folder = Path(folder)
    for path in sorted(folder.glob("split_c*_f*.txt")):
        f, v = read_ac(path, NODES)
        idx = [index_at(f, x, path) for x in FREQS]
        tot = group_delay(f, v["vout"] / v["vs"], path)
        flat = flatness_pct(f, tot, 0.5e9, 2.5e9, path=path)
        print(f"{path.stem}: total " + " / ".join(f"{tot[i]*1e12:.1f}" for i in idx)
              + f" ps, flatness {flat:.2f} %")
        for name, num, den in SEGS:
            tau = group_delay(f, v[num] / v[den], path)
            vals = [tau[i] * 1e12 for i in idx]
            print(f"   {name:7s}" + " ".join(f"{x:7.2f}" for x in vals)
                  + f"   (2.5-0.5: {vals[-1]-vals[0]:+6.2f}, 1 GHz {vals[1]:.2f})")


if __name__ == "__main__":
    for d in sys.argv[1:]:
        for sub in sorted(Path(d).glob("**/split_c0_f0.txt")):
            print(f"== {sub.parent}")
            report(sub.parent)

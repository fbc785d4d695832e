"""The long Monte Carlo run (make mc-long): the sigma of the group-delay difference of two channels
at the maximum code over many fixed-seed samples, with its confidence interval, and where along the
channel the difference arises.

    python3 -m meas.mc_long RUNS_FOLDER [--out docs/mc-long.md] [--label TEXT]

RUNS_FOLDER holds one folder a sample (CORNER_sample_N, as `signoff sim ... mc --samples N --out`
leaves them), each with the mc bench's mc.txt and mc_seg.txt. The total difference is meas.mc's own
figure (tau1 - tau2 at 1 GHz). The split: the channel's response V(out)/V(source) is the product of
the ratios of its differential voltages at successive nodes (source EMF, input pins, node e0 after
the input stage, node n4 at the line's far end, output), so its group delay is exactly the sum of
those ratios' group delays. Each segment's share of the difference is its own tau1 - tau2. A
segment's sigma then says where the spread sits; a node's voltage also carries the loading of the
next block, so the split is by node, not strictly by device.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import mc
from .common import MeasError, group_delay, index_at, read_ac

F0 = 1e9
SEGMENTS = [
    # name, numerator column, denominator column (channel index appended), what it holds
    ("match", "vin", "vs", "source to the input pins: the input match"),
    ("input", "ve0", "vin", "input pins to node e0: the common-gate input stage"),
    ("line", "vn4", "ve0", "node e0 to node n4: the near end coil and the four sections"),
    ("output", "vout", "vn4", "node n4 to the output: the far-end half-section (ttd_shaper), input network, coupling and amplifier"),
]
SEG_VECTORS = ["vs1d", "vin1d", "ve01d", "vn41d", "vout1d", "vs2d", "vin2d", "ve02d", "vn42d", "vout2d"]
SUM_TOL_PS = 1e-3       # the segments must add up to meas.mc's total within this
MIN_SAMPLES = 10
Z975 = 1.959963984540054


def segment_diffs(rundir):
    """(total difference, {segment: tau1 - tau2}) at 1 GHz, in ps, for one sample's folder."""
    rundir = Path(rundir)
    total = dict(mc.compute(rundir))["gd_diff_ps"]
    path = rundir / "mc_seg.txt"
    f, v = read_ac(path, SEG_VECTORS)
    i0 = index_at(f, F0, path)
    col = {"vs": "vs{}d", "vin": "vin{}d", "ve0": "ve0{}d", "vn4": "vn4{}d", "vout": "vout{}d"}
    out = {}
    for name, num, den, _ in SEGMENTS:
        taus = []
        for ch in (1, 2):
            d = v[col[den].format(ch)]
            if np.any(np.abs(d) == 0):
                raise MeasError(f"{path}: {col[den].format(ch)} is zero at some frequency")
            taus.append(group_delay(f, v[col[num].format(ch)] / d, path)[i0])
        out[name] = (taus[0] - taus[1]) * 1e12
    ssum = sum(out.values())
    if not abs(ssum - total) <= SUM_TOL_PS:
        raise MeasError(f"{rundir}: segments add up to {ssum:.6f} ps, but the total is "
                        f"{total:.6f} ps (mc.txt and mc_seg.txt disagree)")
    return total, out


def sample_folders(runs):
    runs = Path(runs)
    if not runs.is_dir():
        raise MeasError(f"{runs}: runs folder missing")
    found = []
    for p in runs.rglob("*"):
        m = re.fullmatch(r"(\w+?)_sample_(\d+)", p.name)
        if p.is_dir() and m:
            found.append((int(m.group(2)), p))
    if not found:
        raise MeasError(f"{runs}: no CORNER_sample_N folders")
    found.sort()
    nums = [n for n, _ in found]
    if len(set(nums)) != len(nums):
        raise MeasError(f"{runs}: a sample number appears twice")
    if nums != list(range(1, len(nums) + 1)):
        raise MeasError(f"{runs}: samples are not numbered 1..{len(nums)} without gaps")
    return [p for _, p in found]


def chi2_quantile(p, k):
    """Quantile of the chi-square distribution with k degrees of freedom (Wilson-Hilferty, which is
    within 0.1 % of the exact value for k >= 30)."""
    z = _norm_ppf(p)
    a = 2.0 / (9.0 * k)
    return k * (1.0 - a + z * math.sqrt(a)) ** 3


def _norm_ppf(p):
    if not 0 < p < 1:
        raise MeasError(f"probability {p} outside (0, 1)")
    lo, hi = -10.0, 10.0
    for _ in range(200):
        mid = (lo + hi) / 2
        if 0.5 * math.erfc(-mid / math.sqrt(2)) < p:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def sigma_interval(x, level=0.95):
    """(sigma, low, high): sample standard deviation and its two-sided confidence interval for a
    normal population, sqrt((n-1) s^2 / chi2)."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if n < MIN_SAMPLES:
        raise MeasError(f"{n} samples; at least {MIN_SAMPLES} needed for a sigma and its interval")
    s = float(np.std(x, ddof=1))
    a = (1 - level) / 2
    lo = s * math.sqrt((n - 1) / chi2_quantile(1 - a, n - 1))
    hi = s * math.sqrt((n - 1) / chi2_quantile(a, n - 1))
    return s, lo, hi


def summarise(runs):
    folders = sample_folders(runs)
    totals, segs = [], {name: [] for name, *_ in SEGMENTS}
    for p in folders:
        t, d = segment_diffs(p)
        totals.append(t)
        for k, val in d.items():
            segs[k].append(val)
    s, lo, hi = sigma_interval(totals)
    seg = {}
    tot = np.asarray(totals)
    for name, *_ in SEGMENTS:
        x = np.asarray(segs[name])
        ss = float(np.std(x, ddof=1))
        # share of the total variance: cov(segment, total) / var(total); the shares add up to 1
        share = float(np.cov(x, tot, ddof=1)[0, 1] / np.var(tot, ddof=1)) if s > 0 else float("nan")
        seg[name] = (ss, share, float(np.mean(x)))
    return {"n": len(totals), "mean": float(np.mean(tot)), "sigma": s, "lo": lo, "hi": hi,
            "segments": seg}


def report(res, label):
    lines = [
        "<!-- generated by meas/mc_long.py (make mc-long); do not edit by hand -->",
        "# Long Monte Carlo: group-delay difference of two channels",
        "",
        f"Run: {label}. Two channel instances with separate mismatch draws at the maximum code "
        "(coarse 4, fine 15), 1 GHz, the mc bench (benches/rows/mc.sp), one fixed seed a sample.",
        "",
        f"- samples: {res['n']}",
        f"- mean of tau1 - tau2: {res['mean']:.4f} ps",
        f"- sigma: {res['sigma']:.4f} ps, 95 % confidence interval {res['lo']:.4f} .. "
        f"{res['hi']:.4f} ps (chi-square, normal population assumed); limit 1 ps",
        "",
        "Where the difference arises (by node: each segment's group delay is that of the ratio of "
        "the differential voltages at its two ends, and the segments add up to the total in every "
        "sample; share = cov(segment, total) / var(total), so the shares add up to 1):",
        "",
        "| segment | what it holds | sigma, ps | share of the variance |",
        "|---|---|---|---|",
    ]
    for name, _, _, what in SEGMENTS:
        ss, share, _ = res["segments"][name]
        lines.append(f"| {name} | {what} | {ss:.4f} | {share * 100:.1f} % |")
    big = max(res["segments"], key=lambda k: res["segments"][k][1])
    lines += ["", f"Largest share: {big}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="meas.mc_long", description=__doc__.splitlines()[0])
    ap.add_argument("runs")
    ap.add_argument("--out")
    ap.add_argument("--label", default="unnamed run")
    a = ap.parse_args(argv)
    try:
        res = summarise(a.runs)
        text = report(res, a.label)
    except (MeasError, OSError) as exc:
        print(f"meas.mc_long: error: {exc}", file=sys.stderr)
        return 1
    if a.out:
        Path(a.out).write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Crossings: each block's shortest bench, once, at the crossings that the ranges allow, outside CI.

    python3 scripts/crossings.py [-j N] [--out docs/crossings.md]

The sign-off corners are tt, slow (ss, 1.71 V, -40 C, res and cap high) and fast (ff, 1.89 V, 85 C,
res and cap low). The crossings are the cases between them: slow at 1.89 V, fast at 1.71 V, tt at
-40 and 85 C, and slow and fast with the opposite res and cap corner. The last two need corners that
the sign-off configuration has not, so this script writes scratch configurations in build/crossings/
that include the project's own (signoff/ttd.toml, signoff/ttd_core.toml) and add those two corners.

Every bench runs through `signoff sim`; this script judges nothing itself. It copies what signoff
prints, each bench's figures and its verdict on each row that the bench's figures feed, into a
markdown table, and a bench that fails to run or prints no figure is written down as such.
The table is generated: docs/crossings.md says so in its first line.
"""

import argparse
import concurrent.futures as cf
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = ROOT / "build" / "crossings"

# (label, corner, --at value or None)
CROSSINGS = [
    ("slow at 1.89 V", "slow", "vdd=1.89"),
    ("fast at 1.71 V", "fast", "vdd=1.71"),
    ("tt at -40 C", "tt", "temp=-40"),
    ("tt at 85 C", "tt", "temp=85"),
    ("slow, res and cap low", "slow_rclow", None),
    ("fast, res and cap high", "fast_rchigh", None),
]

EXTRA_CORNERS = """
[[corner]]
name = "slow_rclow"        # slow and cold transistors against low res and cap
process = "ss"
vdd = 1.71
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "fast_rchigh"       # fast and hot transistors against high res and cap
process = "ff"
vdd = 1.89
temp = 85
res = "high"
cap = "high"
"""


# (bench, configuration: "ttd" or "core", what it exercises)
BENCHES = [
    ("input_blk", "ttd", "ttd_input (block run: levels, S11, source current)"),
    ("inbias", "ttd", "ttd_inbias (input gate-bias loop, phase margin)"),
    ("switch", "ttd", "ttd_hbridge (R_on, node capacitance)"),
    ("bankq", "ttd", "ttd_capbank (coarse step and Q, vernier)"),
    ("section", "core", "ttd_section with the drawn core extracted (coarse step)"),
    ("amp_blk", "ttd", "ttd_amp, ttd_cmfb, ttd_bias (gain, Sdd22, current)"),
    ("cmfb", "ttd", "tail common-mode loop (phase margin)"),
    ("startup", "ttd", "start-up of the common-mode and input loops"),
    ("ac", "ttd", "whole channel, every code (AC rows)"),
    ("edge", "ttd", "whole channel, 30 ps edge"),
]


def write_scratch():
    SCRATCH.mkdir(parents=True, exist_ok=True)
    ttd = ['include = "signoff/ttd.toml"', 'name = "ttd_crossings"', EXTRA_CORNERS]
    (SCRATCH / "ttd.toml").write_text("\n".join(ttd))
    core = ['include = "signoff/ttd_core.toml"', 'name = "ttd_core_crossings"', EXTRA_CORNERS]
    (SCRATCH / "core.toml").write_text("\n".join(core))


def run_one(bench, cfg, corner, at):
    cmd = ["signoff", "sim", str((SCRATCH / f"{cfg}.toml").relative_to(ROOT)), bench,
           "--corner", corner, "-j", "1",
           "--out", str((SCRATCH / "runs" / f"{bench}.{corner}.{at or 'nominal'}").relative_to(ROOT))]
    if at:
        cmd += ["--at", at]
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=1800)
        out, code = p.stdout + p.stderr, p.returncode
    except subprocess.TimeoutExpired:
        return " ".join(cmd), "timed out after 30 minutes", [], []
    figures, rows = [], []
    for line in out.splitlines():
        m = re.match(rf"^{re.escape(bench)} \S+( \S+=\S+)?: (.*)$", line)
        if m:
            figures.append(m.group(2))
        elif line.startswith("row "):
            rows.append(line[4:])
    missed = any(", missed" in r for r in rows)
    if not figures or (code != 0 and not missed):
        tail = [ln for ln in out.splitlines() if ln.strip()][-3:]
        status = f"failed (exit {code}): " + " / ".join(tail)
    elif missed:
        status = f"ran; a row is missed (signoff sim exit {code})"
    else:
        status = "ran"
    return " ".join(cmd), status, figures, rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2, help="benches at once (one ngspice thread each)")
    ap.add_argument("--out", default="docs/crossings.md")
    ap.add_argument("--bench", action="append", help="only these benches")
    args = ap.parse_args()
    write_scratch()
    benches = [b for b in BENCHES if not args.bench or b[0] in args.bench]
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=args.j) as ex:
        for bench, cfg, what in benches:
            for label, corner, at in CROSSINGS:
                jobs[(bench, label)] = ex.submit(run_one, bench, cfg, corner, at)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines = [
        "<!-- generated by scripts/crossings.py (make crossings); do not edit by hand -->",
        "# Crossings",
        "",
        f"Each block's shortest bench, run once through `signoff sim` at each crossing, on commit "
        f"{commit}{' with uncommitted changes' if dirty else ''}, {datetime.date.today().isoformat()}. "
        "Netlists are the schematic, except the drawn core (ttd_hbridge, ttd_capbank), which "
        "signoff simulates extracted wherever its layout is built. Figures and row verdicts are "
        "signoff's own lines, copied; 'failed' means the bench did not run to its figures. "
        "Not run here: Monte Carlo at the crossings.",
        "",
        "| crossing | corner | --at |",
        "|---|---|---|",
    ]
    for label, corner, at in CROSSINGS:
        lines.append(f"| {label} | {corner} | {at or ''} |")
    lines.append("")
    nfail = 0
    for bench, cfg, what in benches:
        lines += [f"## {bench}: {what}", "", "| crossing | status | figures | rows |", "|---|---|---|---|"]
        for label, corner, at in CROSSINGS:
            cmd, status, figures, rows = jobs[(bench, label)].result()
            if status != "ran":
                nfail += 1
            fig = "<br>".join(figures).replace("|", "\\|")
            row = "<br>".join(rows).replace("|", "\\|")
            lines.append(f"| {label} | {status.replace('|', '/')} | {fig} | {row} |")
        lines.append("")
    lines.append(f"Cases that failed to run or missed a row: {nfail}.")
    Path(ROOT / args.out).write_text("\n".join(lines) + "\n")
    print(f"crossings: {len(jobs)} runs, {nfail} failed or missed a row; table in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Crossings: each block's shortest bench, once, at the crossings that the ranges allow, outside CI.

    python3 scripts/crossings.py [-j N] [--out docs/crossings.md] [--bench NAME]

The sign-off corners, in the locked limits files, are tt, slow (ss, 1.71 V, -40 C, res and cap
high), fast (ff, 1.89 V, 85 C, res and cap low), fast_rchigh (ff, 1.71 V, 85 C, res and cap high) and
slow_rclow (ss, 1.71 V, -40 C, res and cap low). The crossings are the cases between them: slow at
1.89 V, fast at 1.71 V, tt at -40 C and at 85 C each at 1.71 V and at 1.89 V, and the kit's two
mixed process corners (sf, fs) at 1.8 V and 27 C. The first six are sign-off corners with the
supply and temperature set through `signoff sim --at` (given once for each setting); the mixed
corners are not in the sign-off configuration, so this script writes scratch configurations in
build/crossings/ that include the project's own (signoff/ttd.toml, signoff/ttd_core.toml) and add them.
Slow and fast against the opposite res and cap corner were crossings here once; they are sign-off
corners now (slow_rclow, fast_rchigh in the locked files) and run in every `signoff run`, so they
are left out (and a scratch configuration may not set a corner of a file it includes to other
values: this script's fast_rchigh was at 1.89 V, the locked one is at 1.71 V).
The mixed corners are named in the table by what they do: the design bench mos_idsat runs at tt and
at each mixed corner first, and each device type is called fast or slow by its saturation current
against tt's (the kit's section letters read the other way round from the usual order).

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

# (label, corner, --at settings: one `--at NAME=VALUE` each, none for the corner as it stands)
CROSSINGS = [
    ("slow at 1.89 V", "slow", ("vdd=1.89",)),
    ("fast at 1.71 V", "fast", ("vdd=1.71",)),
    ("tt at -40 C, 1.71 V", "tt", ("temp=-40", "vdd=1.71")),
    ("tt at -40 C, 1.89 V", "tt", ("temp=-40", "vdd=1.89")),
    ("tt at 85 C, 1.71 V", "tt", ("temp=85", "vdd=1.71")),
    ("tt at 85 C, 1.89 V", "tt", ("temp=85", "vdd=1.89")),
    ("mixed sf", "mixed_sf", ()),
    ("mixed fs", "mixed_fs", ()),
]
MIXED = ("mixed_sf", "mixed_fs")

# Only the mixed corners: slow_rclow and fast_rchigh are in the locked limits files now, and signoff
# refuses a corner that an included file already sets to other values.
EXTRA_CORNERS = """
[[corner]]
name = "mixed_sf"          # the kit's sf section at nominal supply and temperature
process = "sf"
vdd = 1.80
temp = 27

[[corner]]
name = "mixed_fs"          # the kit's fs section at nominal supply and temperature
process = "fs"
vdd = 1.80
temp = 27
"""


# (bench, configuration: "ttd" or "core", what it exercises)
BENCHES = [
    ("input_blk", "ttd", "ttd_input (block run: levels, S11, source current)"),
    ("inbias", "ttd", "ttd_inbias (input gate-bias loop, phase margin)"),
    ("switch", "ttd", "ttd_hbridge (R_on, node capacitance)"),
    ("bankq", "ttd", "ttd_capbank (coarse step and Q, vernier)"),
    ("section", "core", "ttd_section with the drawn core extracted (coarse step)"),
    ("amp_blk", "ttd", "ttd_amp, ttd_cmfb, ttd_bias (gain, Sdd22, current)"),
    ("rtref", "ttd", "ttd_rtref (the terminations' servo, phase margin)"),
    ("rterm", "ttd", "whole channel, built near and far R_T at the operating point"),
    ("cmfb", "ttd", "tail common-mode loop (phase margin)"),
    ("startup", "ttd", "start-up of the common-mode and input loops"),
    ("ac", "ttd", "whole channel, every code (AC rows)"),
    ("edge", "ttd", "whole channel, 30 ps edge"),
    ("stab", "ttd", "whole channel, four-port S-parameters to 40 GHz (mu factors)"),
    ("noise", "ttd", "whole channel, noise-figure estimate (.noise)"),
    ("pd", "ttd", "whole channel in power-down (supply and source current)"),
]


def write_scratch():
    SCRATCH.mkdir(parents=True, exist_ok=True)
    ttd = ['include = "benches/design/design.toml"', 'name = "ttd_crossings"', EXTRA_CORNERS]
    (SCRATCH / "ttd.toml").write_text("\n".join(ttd))
    core = ['include = "signoff/ttd_core.toml"', 'name = "ttd_core_crossings"', EXTRA_CORNERS]
    (SCRATCH / "core.toml").write_text("\n".join(core))


def run_one(bench, cfg, corner, at):
    cmd = ["signoff", "sim", str((SCRATCH / f"{cfg}.toml").relative_to(ROOT)), bench,
           "--corner", corner, "-j", "1",
           "--out", str((SCRATCH / "runs" / f"{bench}.{corner}.{'_'.join(at) or 'nominal'}").relative_to(ROOT))]
    for setting in at:
        cmd += ["--at", setting]
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=1800)
        out, code = p.stdout + p.stderr, p.returncode
    except subprocess.TimeoutExpired:
        return " ".join(cmd), "timed out after 30 minutes", [], []
    status, figures, rows = read_output(bench, out, code)
    return " ".join(cmd), status, figures, rows


def read_output(bench, out, code):
    """signoff sim's status, figure lines and row lines for a bench, from its output and exit code.

    A figure line is the bench's name, the corner, each --at setting as NAME=VALUE (none, one or
    more), then a colon: "mos_idsat tt temp=85.0 vdd=1.71: idsat_n_ua=2113.5, idsat_p_ua=874.06".
    """
    figures, rows = [], []
    for line in out.splitlines():
        m = re.match(rf"^{re.escape(bench)} \S+( \S+=\S+)*: (.*)$", line)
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
    return status, figures, rows


def idsat(corner):
    """Saturation currents (n, p) in uA of the mos_idsat bench at a corner; raises if not printed."""
    cmd, status, figures, rows = run_one("mos_idsat", "ttd", corner, ())
    vals = dict(kv.split("=", 1) for f in figures for kv in f.split(", ") if "=" in kv)
    try:
        return float(vals["idsat_n_ua"]), float(vals["idsat_p_ua"])
    except (KeyError, ValueError):
        raise SystemExit(f"crossings: mos_idsat at {corner} printed no currents ({status})")


def name_mixed(ref, cur):
    """'NMOS fast, PMOS slow' style name of a corner from its currents against the reference's."""
    words = []
    for kind, r, c in (("NMOS", ref[0], cur[0]), ("PMOS", ref[1], cur[1])):
        pct = 100.0 * (c / r - 1.0)
        words.append(f"{kind} {'fast' if c > r else 'slow'} ({pct:+.1f} %)")
    return ", ".join(words)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2, help="benches at once (one ngspice thread each)")
    ap.add_argument("--out", default="docs/crossings.md")
    ap.add_argument("--bench", action="append",
                    help="only these benches; one not in the list runs on signoff/ttd.toml")
    args = ap.parse_args()
    write_scratch()
    benches = [b for b in BENCHES if not args.bench or b[0] in args.bench]
    known = {b[0] for b in BENCHES}
    benches += [(b, "ttd", "not a block bench of this script") for b in args.bench or [] if b not in known]
    ref = idsat("tt")
    names = {}
    for label, corner, at in CROSSINGS:
        if corner in MIXED:
            names[label] = f"{label}: {name_mixed(ref, idsat(corner))}, 1.8 V, 27 C"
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
        "Netlists are the schematic, except the drawn core (ttd_hbridge, ttd_capbank, ttd_coarsebank), which "
        "signoff simulates extracted wherever its layout is built. Figures and row verdicts are "
        "signoff's own lines, copied; 'failed' means the bench did not run to its figures. "
        "The crossings are the cases between the five sign-off corners (tt, slow, fast, fast_rchigh, "
        "slow_rclow): slow at 1.89 V, fast at 1.71 V, tt at -40 C and at 85 C each at 1.71 V and at "
        "1.89 V, and the kit's mixed corners sf and fs at 1.8 V, 27 C. Slow and fast against the "
        "opposite res and cap corner are not crossings any more: they are sign-off corners "
        "(slow_rclow, fast_rchigh) and run in every `signoff run`. "
        "Not run here: Monte Carlo at the crossings. A mixed corner's name says what it does to each "
        "device type: the saturation current of a W 5 um device at 1.8 V against tt's (bench mos_idsat).",
        "",
        "| crossing | corner | settings |",
        "|---|---|---|",
    ]
    for label, corner, at in CROSSINGS:
        lines.append(f"| {names.get(label, label)} | {corner} | {' '.join('--at ' + a for a in at)} |")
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
            lines.append(f"| {names.get(label, label)} | {status.replace('|', '/')} | {fig} | {row} |")
        lines.append("")
    lines.append(f"Cases that failed to run or missed a row: {nfail}.")
    Path(ROOT / args.out).write_text("\n".join(lines) + "\n")
    print(f"crossings: {len(jobs)} runs, {nfail} failed or missed a row; table in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

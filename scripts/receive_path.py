#!/usr/bin/env python3
"""Receive path: the large-signal and rejection design benches and the burst bench at tt, slow and fast.

    python3 scripts/receive_path.py [-j 2] [--out docs/receive-path.md] [--bench NAME ...]

Runs, each through `signoff sim benches/design/design.toml` (the design benches; it includes signoff/ttd.toml) with its own --out under build/receive_path/:
  p1db    input P1dB settled and in the first ns, 1 and 2 GHz, coarse 0 and 4 (--at fin, ccode)
  iip3    third-order intercept at 1 GHz, coarse 0
  rej     common mode and supply to differential output, 0.1 / 1 / 2.5 GHz; nominal at each
          corner, and 30 fixed-seed mismatch samples at tt (worst of the samples)
  burst   gain over the first 100 ns of a 1 GHz tone at -10 dBm (the project row's bench), and at
          tt at the settled P1dB (1 GHz, coarse 0, this run's) less 6 dB
and writes a markdown table of the figures that the benches print (each run folder's run.log and
post.log, "name = value" lines; signoff's own output of each command is kept beside the folders as
NAME.out). With --table-only it runs nothing and writes the table from the run folders already
there. This script judges nothing; a bench that fails to run or prints no figure is written down as
such. The table is generated: its first line says so, with the command and the commit.
"""

import argparse
import concurrent.futures as cf
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/design/design.toml"   # the design benches and, through its include, the channel's row benches
RUNS = ROOT / "build" / "receive_path"
CORNERS = ["tt", "slow", "fast"]

P1DB_CASES = [("1e9", "0"), ("1e9", "4"), ("2e9", "0"), ("2e9", "4")]


FIG_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$")


def parse_figures(text):
    """{figure: value} from "name = number" lines; other lines are left alone."""
    vals = {}
    for line in text.splitlines():
        m = FIG_LINE.match(line.strip())
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return vals


def read_runs(out, bench):
    """{run folder name: {figure: value}} of one signoff sim output folder: tt, tt_ccode_0.0_fin_...,
    tt_sample_N; each from its run.log and post.log. A folder with no figure maps to {}."""
    base = Path(out) / "spec" / bench
    runs = {}
    if not base.is_dir():
        return runs
    for d in sorted(base.iterdir()):
        if not d.is_dir():
            continue
        vals = {}
        for name in ("run.log", "post.log"):
            f = d / name
            if f.is_file():
                vals.update(parse_figures(f.read_text(errors="replace")))
        runs[d.name] = vals
    return runs


def job_dir(bench, corner, tag):
    return RUNS / f"{bench}.{corner}.{tag}"


def run(bench, corner, at=(), samples=None, tag="nominal", table_only=False):
    """One signoff sim (unless table_only); returns (command, status, {run folder: {figure: value}})."""
    out = job_dir(bench, corner, tag)
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
           "--out", str(out.relative_to(ROOT))]
    for a in at:
        cmd += ["--at", a]
    if samples is not None:
        cmd += ["--samples", str(samples)]
    code = 0
    if not table_only:
        try:
            p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=3600)
            code = p.returncode
            out.with_suffix(out.suffix + ".out").write_text(p.stdout + p.stderr)
        except subprocess.TimeoutExpired:
            return " ".join(cmd), "timed out after 60 minutes", {}
    runs = read_runs(out, bench)
    empty = [k for k, v in runs.items() if not v]
    if not runs:
        return " ".join(cmd), f"no run folder (exit {code})", {}
    if empty:
        return " ".join(cmd), f"printed no figure in {', '.join(empty)} (exit {code})", runs
    return " ".join(cmd), "ran" if code == 0 else f"ran, exit {code}", runs


def fmt(v, nd=2):
    return "" if v is None else f"{v:.{nd}f}"


def pick(figs, name, want=None):
    """The value of figure `name` from the one run (or the run whose folder name holds all of
    `want`)."""
    for key, vals in figs.items():
        if want and not all(w in key.split("_") for w in want):
            continue
        if name in vals:
            return vals[name]
    return None


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2, help="benches at once (one ngspice thread each)")
    ap.add_argument("--out", default="docs/receive-path.md")
    ap.add_argument("--bench", action="append", help="only these benches")
    ap.add_argument("--table-only", action="store_true",
                    help="run nothing; write the table from the run folders in build/receive_path")
    args = ap.parse_args()
    want = set(args.bench or ["p1db", "iip3", "rej", "burst"])
    # the commit is read before the runs start (the netlists and benches are those of this
    # checkout) and kept in build/receive_path/commit.txt, which --table-only reads back
    RUNS.mkdir(parents=True, exist_ok=True)
    stamp = RUNS / "commit.txt"
    if args.table_only:
        if not stamp.is_file():
            print(f"receive-path: {stamp} missing; no run to write a table from", file=sys.stderr)
            return 1
        src = stamp.read_text().strip()
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        src = f"commit {commit}{' with uncommitted changes' if dirty else ''}"
        stamp.write_text(src + "\n")
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=args.j) as ex:
        for c in CORNERS:
            if "p1db" in want:
                for fin, cc in P1DB_CASES:
                    jobs[("p1db", c, fin, cc)] = ex.submit(
                        run, "p1db", c, (f"fin={fin}", f"ccode={cc}"), tag=f"f{fin}_c{cc}",
                        table_only=args.table_only)
            if "iip3" in want:
                jobs[("iip3", c)] = ex.submit(run, "iip3", c, table_only=args.table_only)
            if "rej" in want:
                jobs[("rej", c)] = ex.submit(run, "rej", c, table_only=args.table_only)
            if "burst" in want:
                jobs[("burst", c)] = ex.submit(run, "burst", c, table_only=args.table_only)
        if "rej" in want:
            jobs[("rej", "mc")] = ex.submit(run, "rej", "tt", samples=30, tag="mc30",
                                           table_only=args.table_only)
        # the burst at the settled P1dB less 6 dB (tt, 1 GHz, coarse 0): after the p1db run
        p6 = None
        if "burst" in want and "p1db" in want:
            _, _, f = jobs[("p1db", "tt", "1e9", "0")].result()
            p = pick(f, "p1db_settled_dbm")
            if p is not None:
                p6 = round(p - 6.0, 1)
                jobs[("burst", "p6")] = ex.submit(run, "burst", "tt", (f"pdbm={p6}",), tag="p1db6",
                                                  table_only=args.table_only)
    res = {k: v.result() for k, v in jobs.items()}

    cmdline = "python3 scripts/receive_path.py " + " ".join(sys.argv[1:])
    made = "the runs of " + src if args.table_only else src
    L = [
        f"<!-- generated by scripts/receive_path.py (make receive-path): `{cmdline.strip()}` on "
        f"{made}; do not edit by hand -->",
        "# Receive path: large signal, rejection and switching",
        "",
        f"Design benches run through `signoff sim {CONFIG}` on {src}, "
        f"{datetime.date.today().isoformat()}; figures as the benches print them (each run's run.log "
        "and post.log). Netlists: the "
        "drawn section core (ttd_hbridge, ttd_capbank, ttd_coarsebank) extracted, every other block schematic. "
        "Corners: tt (1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high), fast (ff, 1.89 V, "
        "85 C, res and cap low). Input power is the available power of the 100 ohm differential "
        "source. Benches: `benches/design/p1db.sp`, `iip3.sp`, `rej.sp`, "
        "`benches/rows/burst.sp` (design notes, \"Receive path: large signal, rejection and "
        "switching\").",
        "",
    ]
    failed = [(k, r[0], r[1]) for k, r in res.items() if not r[1].startswith("ran")]

    def row(label, key_of, name, nd=2):
        cells = []
        for c in CORNERS:
            r = res.get(key_of(c))
            cells.append(fmt(pick(r[2], name), nd) if r else "")
        return f"| {label} | " + " | ".join(cells) + " |"

    head = "| figure | tt | slow | fast |\n|---|---|---|---|"
    if "p1db" in want:
        L += ["## Input 1 dB compression (p1db)", "",
              "Settled: one transient a level, read over [40, 44] ns after the tone starts; first ns: "
              "read over [1, 2] ns, before the input stage's gate-bias loop moves. Small-signal Sdd21 "
              "from the -20 dBm run.", "", head]
        for fin, cc in P1DB_CASES:
            lab = f"{float(fin) / 1e9:g} GHz, coarse {cc}"
            for name, what in (("p1db_settled_dbm", "P1dB settled, dBm"),
                               ("p1db_first_dbm", "P1dB first ns, dBm"),
                               ("p1db_gap_db", "settled - first ns, dB"),
                               ("sdd21_ss_db", "Sdd21 small signal, dB")):
                L.append(row(f"{lab}: {what}", lambda c, fin=fin, cc=cc: ("p1db", c, fin, cc), name))
        L.append("")
    if "iip3" in want:
        L += ["## Third-order intercept (iip3)", "",
              "Two tones 1.00 and 1.02 GHz, coarse 0, read over one common period (50 ns) after 60 ns; "
              "levels -20 and -14 dBm a tone.", "", head]
        for name, what in (("iip3_dbm", "IIP3 from -20 dBm a tone, dBm"),
                           ("iip3_hi_dbm", "IIP3 from -14 dBm a tone, dBm"),
                           ("im3_slope", "IM3 slope, dB/dB")):
            L.append(row(what, lambda c: ("iip3", c), name))
        L.append("")
    if "rej" in want:
        L += ["## Rejection (rej)", "",
              "AC; differential output against a common-mode EMF on both inputs (cm) and against the "
              "supply (sup); PSRR input-referred = differential gain (voutd / vsd) - sup. Nominal "
              "netlist at each corner, and below it the worst of 30 fixed-seed mismatch samples at tt "
              "(`--samples 30`).", "", head]
        for cc in ("0", "4"):
            for fk, fl in (("0p1", "0.1"), ("1", "1"), ("2p5", "2.5")):
                for name, what in (("cm_db", "CM to differential"), ("sup_db", "supply to differential"),
                                   ("psrr_db", "PSRR input-referred")):
                    L.append(row(f"coarse {cc}, {fl} GHz: {what}, dB",
                                 lambda c: ("rej", c), f"{name}_c{cc}_f{fk}", 1))
        L.append("")
        mc = res.get(("rej", "mc"))
        if mc:
            L += ["Mismatch, tt, 30 samples (worst over samples of the worst over codes and "
                  "frequencies):", "", "| figure | worst of the samples | samples read |", "|---|---|---|"]
            for name, what, largest in (("cm_worst_db", "CM to differential, dB", True),
                                        ("sup_worst_db", "supply to differential, dB", True),
                                        ("psrr_worst_db", "PSRR input-referred, dB", False)):
                vals = [v[name] for v in mc[2].values() if name in v]
                w = (max(vals) if largest else min(vals)) if vals else None
                L.append(f"| {what} | {fmt(w, 1)} | {len(vals)} |")
            L.append("")
    if "burst" in want:
        L += ["## Burst (burst; project row burst_gain_dev at tt, at most 0.1 dB)", "",
              "A 1 GHz tone switched on, coarse 0; gain of each period from 3 to 100 ns after the "
              "start against the gain settled at 140 to 150 ns.", "", head]
        for name, what in (("gain_dev_db", "-10 dBm: largest gain deviation, dB"),
                           ("settled_gain_db", "-10 dBm: settled gain voutd/vsd, dB"),
                           ("vg_step_mv", "-10 dBm: CG gate step, mV")):
            L.append(row(what, lambda c: ("burst", c), name, 3 if "dev" in name else 2))
        b6 = res.get(("burst", "p6"))
        if b6:
            L += ["", f"At the settled P1dB less 6 dB ({p6} dBm, tt): largest gain deviation "
                  f"{fmt(pick(b6[2], 'gain_dev_db'), 3)} dB, CG gate step "
                  f"{fmt(pick(b6[2], 'vg_step_mv'), 1)} mV."]
        L.append("")
    L.append(f"Runs that failed: {len(failed)}.")
    for k, cmd, st in failed:
        L.append(f"- `{cmd}`: {st}")
    Path(ROOT / args.out).write_text("\n".join(L) + "\n")
    print(f"receive-path: {len(res)} runs, {len(failed)} failed; table in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Receive path: the large-signal, rejection and switching design benches at tt, slow and fast.

    python3 scripts/receive_path.py [-j 2] [--out docs/receive-path.md] [--bench NAME ...]

Runs, each through `signoff sim signoff/ttd.toml` with its own --out under build/receive_path/:
  p1db    input P1dB settled and in the first ns, 1 and 2 GHz, coarse 0 and 4 (--at fin, ccode)
  iip3    third-order intercept at 1 GHz, coarse 0
  rej     common mode and supply to differential output, 0.1 / 1 / 2.5 GHz; nominal at each
          corner, and 30 fixed-seed mismatch samples at tt (worst of the samples)
  codesw  glitch and settling of each coarse bit and the fine MSB
  burst   gain over the first 100 ns of a 1 GHz tone at -10 dBm (the project row's bench), and at
          tt at the settled P1dB (1 GHz, coarse 0, this run's) less 6 dB
and writes a markdown table of what signoff prints. This script judges nothing; a bench that fails
to run or prints no figure is written down as such. The table is generated: its first line says so,
with the command and the commit.
"""

import argparse
import concurrent.futures as cf
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ttd.toml"
RUNS = ROOT / "build" / "receive_path"
CORNERS = ["tt", "slow", "fast"]

P1DB_CASES = [("1e9", "0"), ("1e9", "4"), ("2e9", "0"), ("2e9", "4")]


def run(bench, corner, at=(), samples=None, tag="nominal"):
    """One signoff sim; returns (command, status, {(at label): {figure: value}})."""
    out = RUNS / f"{bench}.{corner}.{tag}"
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
           "--out", str(out.relative_to(ROOT))]
    for a in at:
        cmd += ["--at", a]
    if samples is not None:
        cmd += ["--samples", str(samples)]
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=3600)
        text, code = p.stdout + p.stderr, p.returncode
    except subprocess.TimeoutExpired:
        return " ".join(cmd), "timed out after 60 minutes", {}
    figs = {}
    for line in text.splitlines():
        m = re.match(rf"^{re.escape(bench)} (\S+)((?: \S+=\S+)*): (.*)$", line)
        if not m:
            continue
        key = (m.group(1) + m.group(2)).strip()
        vals = {}
        for item in m.group(3).split(", "):
            if "=" in item:
                k, v = item.split("=", 1)
                # a mismatch run prints "least..greatest(sigma s)" over its samples
                r = re.match(r"^(\S+?)\.\.(\S+?)\(sigma", v.strip())
                try:
                    vals[k.strip()] = (float(r.group(1)), float(r.group(2))) if r else float(v)
                except ValueError:
                    pass
        figs[key] = vals
    if not figs:
        tail = [ln for ln in text.splitlines() if ln.strip()][-3:]
        return " ".join(cmd), f"failed (exit {code}): " + " / ".join(tail), {}
    status = "ran" if code == 0 else f"ran, exit {code}"
    return " ".join(cmd), status, figs


def fmt(v, nd=2):
    return "" if v is None else f"{v:.{nd}f}"


def pick(figs, name, want=None):
    """The value of figure `name` from the one run (or the run whose key holds all of `want`)."""
    for key, vals in figs.items():
        if want and not all(w in key.split() for w in want):
            continue
        if name in vals:
            return vals[name]
    return None


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=2, help="benches at once (one ngspice thread each)")
    ap.add_argument("--out", default="docs/receive-path.md")
    ap.add_argument("--bench", action="append", help="only these benches")
    args = ap.parse_args()
    want = set(args.bench or ["p1db", "iip3", "rej", "codesw", "burst"])
    # the commit is read before the runs start: the netlists and benches are those of this checkout
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    src = f"commit {commit}{' with uncommitted changes' if dirty else ''}"
    RUNS.mkdir(parents=True, exist_ok=True)
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=args.j) as ex:
        for c in CORNERS:
            if "p1db" in want:
                for fin, cc in P1DB_CASES:
                    jobs[("p1db", c, fin, cc)] = ex.submit(
                        run, "p1db", c, (f"fin={fin}", f"ccode={cc}"), tag=f"f{fin}_c{cc}")
            if "iip3" in want:
                jobs[("iip3", c)] = ex.submit(run, "iip3", c)
            if "rej" in want:
                jobs[("rej", c)] = ex.submit(run, "rej", c)
            if "codesw" in want:
                jobs[("codesw", c)] = ex.submit(run, "codesw", c)
            if "burst" in want:
                jobs[("burst", c)] = ex.submit(run, "burst", c)
        if "rej" in want:
            jobs[("rej", "mc")] = ex.submit(run, "rej", "tt", samples=30, tag="mc30")
        # the burst at the settled P1dB less 6 dB (tt, 1 GHz, coarse 0): after the p1db run
        p6 = None
        if "burst" in want and "p1db" in want:
            _, _, f = jobs[("p1db", "tt", "1e9", "0")].result()
            p = pick(f, "p1db_settled_dbm")
            if p is not None:
                p6 = round(p - 6.0, 1)
                jobs[("burst", "p6")] = ex.submit(run, "burst", "tt", (f"pdbm={p6}",), tag="p1db6")
    res = {k: v.result() for k, v in jobs.items()}

    cmdline = "python3 scripts/receive_path.py " + " ".join(sys.argv[1:])
    L = [
        f"<!-- generated by scripts/receive_path.py (make receive-path): `{cmdline.strip()}` on "
        f"{src}; do not edit by hand -->",
        "# Receive path: large signal, rejection and switching",
        "",
        f"Design benches run through `signoff sim {CONFIG}` on {src}, "
        f"{datetime.date.today().isoformat()}; figures copied from what signoff prints. Netlists: the "
        "drawn section core (ttd_hbridge, ttd_capbank) extracted, every other block schematic. "
        "Corners: tt (1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high), fast (ff, 1.89 V, "
        "85 C, res and cap low). Input power is the available power of the 100 ohm differential "
        "source. Benches: `benches/design/p1db.sp`, `iip3.sp`, `rej.sp`, `codesw.sp`, "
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
              "Settled: one transient a level, read over [60, 64] ns after the tone starts; first ns: "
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
              "levels -14 and -8 dBm a tone.", "", head]
        for name, what in (("iip3_dbm", "IIP3 from -14 dBm a tone, dBm"),
                           ("iip3_hi_dbm", "IIP3 from -8 dBm a tone, dBm"),
                           ("im3_slope", "IM3 slope, dB/dB")):
            L.append(row(what, lambda c: ("iip3", c), name))
        L.append("")
    if "rej" in want:
        L += ["## Rejection (rej)", "",
              "AC; differential output against a common-mode EMF on both inputs (cm) and against the "
              "supply (sup); PSRR input-referred = differential gain (voutd / vsd) - sup. Nominal "
              "netlist at each corner; the last column group is the worst of 30 fixed-seed mismatch "
              "samples at tt (`--samples 30`).", "", head]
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
                  "frequencies):", "", "| figure | worst of 30 samples | from |", "|---|---|---|"]
            for name, what, largest in (("cm_worst_db", "CM to differential, dB", True),
                                        ("sup_worst_db", "supply to differential, dB", True),
                                        ("psrr_worst_db", "PSRR input-referred, dB", False)):
                rng = [v[name] for v in mc[2].values() if isinstance(v.get(name), tuple)]
                w = (rng[0][1] if largest else rng[0][0]) if rng else None
                src = "signoff's least..greatest over the samples" if rng else "not read"
                L.append(f"| {what} | {fmt(w, 1)} | {src} |")
            L.append("")
    if "codesw" in want:
        L += ["## Code switching (codesw)", "",
              "No signal; each bit switched on through its 1 kohm bench resistor with a 100 ps edge, "
              "30 ns apart (coarse 0 -> 1 -> 2 -> 3 -> 4, then fine 0 -> 8 at coarse 4). Glitch: "
              "largest excursion of the differential output; settling: to within 0.1 mV.", "", head]
        for b in ("c1", "c2", "c3", "c4", "f3"):
            L.append(row(f"{b}: glitch, mV", lambda c: ("codesw", c), f"glitch_{b}_mv"))
            L.append(row(f"{b}: settling, ns", lambda c: ("codesw", c), f"settle_{b}_ns", 1))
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

"""The trim search (signoff command bench `trim`): fixed-seed mismatch draws
of the four-channel tile, each channel's trim code chosen to align the four,
and the trimmed tile simulated again (never predicted).

    SIGNOFF_DIR=run/folder SIGNOFF_HEADER=... SIGNOFF_NETLIST=... python3 -m meas.trim

For each draw (a seed of this bench's own, SEEDS) two decks are composed with
signoff's header and netlist (the kit's models at the corner, the cells as
signed off, ttd_tilebias among them) and run by ngspice in $SIGNOFF_DIR/draw<N>/:
  place   the tile at the reference code (coarse 2, fine 8) at trim mid-code 32
          (untrimmed; the place of every channel) and at trim 0 (each channel's
          LSB, (tau(32) - tau(0)) / 32, from the same draw)
  trimmed the tile at trim 32 again (the same seed must give the same tile: the
          repeat is checked), then at the chosen trim codes at coarse 0, 2 and 4
          with fine 0 and 15
So a draw is nine op + AC, ninety for the ten draws, run as twenty ngspice
processes at most JOBS (4, fixed) at once.
Mismatch is on (`.param MC_MM_SWITCH=1` after the header) with the draw's seed
ahead of the header's (ngspice keeps the first `.option seed`): every deck of a
draw holds the same tile. The four channels are driven together (coupling
between them is the tileiso bench's figure) through the bench surroundings of
benches/common/tb_tile.spice, the package leads included (they cost the op
nothing with source stepping). Each state is one op + AC at 0.99, 1.00 and
1.01 GHz (the centred difference of meas.common).
Solver: KLU, and the op by source stepping alone (`.option noopiter
gminsteps=0`): ngspice's default (direct Newton, then dynamic gmin stepping)
took 46 s of analysis for the tile's op with the leads, source stepping 7.6 s,
the same op within 1 uV (helper E's timing runs, tt). KLU is kept out of .noise
only (known trap). Source stepping alone failed in one or two ops of ninety
(draw 6 at coarse 4 fine 15 in both of helper E's runs, draw 8 at coarse 0
fine 0 in the second; ngspice then fell back to a transient op, 0.22 ps off
on draw 6): a state whose
source stepping fails is run again, with the states after it, in a deck of its
own whose first op steps gmin first, and so again where a later state of that
deck fails (the figure `retried` counts them; draw 4 of the CI run of d21e5e7
needed two). A run whose op fell back to a transient op fails.

Choice of codes: each channel's trim moves its delay by its own LSB a code; the
codes are those that bring the four to one delay at the reference code (each
rounded to its nearest code), the common delay chosen on a fine grid for the
largest margin of the codes to 0 and 63, then the smallest rounded spread.
Figures: spread_ps (worst over draws and codes of the trimmed spread within a
tile, largest minus smallest delay), spread_rms_ps (rms of those spreads),
untrimmed_ps (worst spread at mid-code, reference code), code_min, code_max,
margin_lsb (smallest margin of a draw's codes to 0 or 63, in codes), lsb_ps
(mean LSB), repeat_ps (largest change of a channel's mid-code delay between the
two decks of a draw: the seed repeats the draw). trim_draws.csv holds every
channel of every draw. Exits non-zero with no figure when a simulation fails
or a figure is missing.
"""

import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .common import MeasError, format_figures, group_delay, index_at, read_ac, sdd21

ROOT = Path(__file__).resolve().parents[1]
SEEDS = tuple(range(7001, 7011))      # ten tiles, forty channels; fixed, this bench's own
REF = (2, 8)                          # reference code (coarse, fine) where the trim is placed
CODES = ((0, 0), (0, 15), (2, 0), (2, 15), (4, 0), (4, 15))
TRIM_MID, TRIM_MAX = 32, 63
F0 = 1e9
NCH = 4
JOBS = 4                              # ngspice processes at once (CI), fixed
REPEAT_TOL_PS = 1e-3                  # the same seed must give the same tile
VECS = [v for k in range(NCH) for v in (f"vs{k}", f"vo{k}")]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
OPTIONS = ".option klu noopiter gminsteps=0"
UNLISTED = ("ttd_section", "ttd_channel", "ttd_tile")   # levels above the listed cells
LISTED = ("ttd_tilebias", "ttd_trim")                   # leaves the netlist must hold
BAD_LOG = re.compile(r"^\s*(error|fatal)|aborted|timestep too small|transient op|"
                     r"stepping failed|iteration limit", re.IGNORECASE)
_SLOTS = threading.BoundedSemaphore(JOBS)


def env(name):
    val = os.environ.get(name)
    if not val:
        raise MeasError(f"{name} is not set (run through signoff)")
    return val


def bits(word, n):
    return [(word >> j) & 1 for j in range(n)]


def alters(state, vh):
    """alter lines that put every channel at state = [(coarse, fine, trim)] x 4
    (gain step 3, the gain plan's, is tb_tile's default and stays)."""
    out = []
    for k, (c, f, t) in enumerate(state):
        for i in range(1, 5):
            out.append(f"alter v.xt.vc{i}_{k} dc = {vh if c >= i else 0}")
        for j, b in enumerate(bits(f, 4)):
            out.append(f"alter v.xt.vf{j}_{k} dc = {vh if b else 0}")
        for j, b in enumerate(bits(t, 6)):
            out.append(f"alter v.xt.vt{j}_{k} dc = {vh if b else 0}")
    return out


def tile_body(netlist):
    """Includes of the tile's levels above the listed cells (absolute), and
    tb_tile's body without its own includes. The netlist must hold the listed
    leaves (ttd_tilebias, ttd_trim): the bench's cell list names them."""
    listed = Path(netlist).read_text(errors="replace").lower()
    for name in LISTED:
        if f".subckt {name} " not in listed:
            raise MeasError(f"{netlist}: no .subckt {name} (list it in the trim bench's cell)")
    inc = [f".include {ROOT / 'spice' / (name + '.spice')}" for name in UNLISTED]
    body = [ln for ln in (ROOT / "benches/common/tb_tile.spice").read_text().splitlines()
            if not INCLUDE.match(ln)]
    return inc + body


def compose(path, seed, states, header, netlist, vdd, robust_first=False):
    """One deck: the draw's seed, signoff's header, mismatch on, the netlist,
    the tile in its surroundings, then one op + AC for each (name, state).
    robust_first: the first state's op by dynamic gmin stepping then source
    stepping (`option gminsteps=1` for it alone), the fallback of run_states."""
    lines = [f"* trim search: tile draw, seed {seed} (composed by meas/trim.py)",
             f".option seed={seed}", f".include {header}", ".param MC_MM_SWITCH=1", OPTIONS,
             f".include {netlist}"] + tile_body(netlist)
    lines.append(f"Vdd vdd 0 {{vdd}}")
    for k in range(NCH):
        lines += [f"Vsp{k} sp_{k} 0 dc {{0.7*vdd}} ac 0.5", f"Vsn{k} sn_{k} 0 dc {{0.7*vdd}} ac -0.5",
                  f"Vt{k} tdp_{k} tdn_{k} dc 0 ac 0"]
    ports = " ".join(f"sp_{k} sn_{k} tdp_{k} tdn_{k} inp_{k} inn_{k} outp_{k} outn_{k}"
                     for k in range(NCH))
    lines.append(f"XT vdd {ports} tb_tile")
    lines += [".control", "set num_threads=1",
              "save " + " ".join(f"sp_{k} sn_{k} outp_{k} outn_{k}" for k in range(NCH)),
              "set wr_singlescale", "set wr_vecnames"]
    vh = f"{vdd:g}"
    for i, (name, state) in enumerate(states):
        lines += alters(state, vh)
        robust = robust_first and i == 0
        if robust:
            lines.append("option gminsteps=1")
        lines.append("ac lin 3 0.99e9 1.01e9")
        if robust:
            lines.append("option gminsteps=0")
        for k in range(NCH):
            lines += [f"let vs{k} = v(sp_{k}) - v(sn_{k})", f"let vo{k} = v(outp_{k}) - v(outn_{k})"]
        lines.append(f"wrdata {name}.txt " + " ".join(VECS))
    lines += [".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def run_ngspice(deck, expect):
    """ngspice -b DECK in its folder (at most JOBS at once); fails on a
    non-zero exit, an error or fatal line, an aborted analysis, a failed
    stepping or a transient op, or a missing table."""
    deck = Path(deck).resolve()
    log = deck.with_suffix(".log")
    with _SLOTS, open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if BAD_LOG.search(ln)]
    if rc != 0 or bad:
        raise MeasError(f"{deck}: ngspice failed (exit {rc}): {bad[:3]}; see {log}")
    for name in expect:
        if not (deck.parent / name).is_file():
            raise MeasError(f"{deck}: {name} was not written; see {log}")


def failed_stepping(log):
    """Index of the state whose op failed source stepping (each state's AC
    starts one source stepping), or None."""
    starts = 0
    for ln in Path(log).read_text(errors="replace").splitlines():
        if "Starting source stepping" in ln:
            starts += 1
        elif "source stepping failed" in ln.lower():
            return starts - 1 if starts else None
    return None


def run_states(dd, stem, seed, states, header, netlist, vdd):
    """Compose and run one deck of states. Where source stepping fails in a
    state (ngspice then falls back to a transient op, which fails the run), the
    states from that one on are run again in STEM_retry.sp, that state's op by
    gmin then source stepping; where a later state of that deck fails its
    source stepping in turn, the states from it on go to STEM_retry2.sp the same
    way, and so on. A retried state whose own op (gmin then source stepping)
    fails, or any other failure, fails the run. Returns the names of the states
    retried."""
    deck = Path(dd) / f"{stem}.sp"
    compose(deck, seed, states, header, netlist, vdd)
    todo, retried, n = states, [], 0
    while True:
        try:
            run_ngspice(deck, [s[0] + ".txt" for s in todo])
            return retried
        except MeasError:
            idx = failed_stepping(deck.with_suffix(".log"))
            # a retry deck's first state already stepped gmin: its failure is not retried
            if idx is None or not 0 <= idx < len(todo) or (n and idx == 0):
                raise
        todo = todo[idx:]
        for name, _ in todo:               # the failed run's tables of these states are not used
            (Path(dd) / f"{name}.txt").unlink(missing_ok=True)
        n += 1
        deck = Path(dd) / (f"{stem}_retry.sp" if n == 1 else f"{stem}_retry{n}.sp")
        compose(deck, seed, todo, header, netlist, vdd, robust_first=True)
        retried.append(todo[0][0])


def delays(path):
    """[1 GHz group delay of channel k in ps] from one state's table."""
    f, v = read_ac(path, VECS)
    i0 = index_at(f, F0, path)
    out = []
    for k in range(NCH):
        tau = group_delay(f, sdd21(v[f"vs{k}"], v[f"vo{k}"], path), path)[i0] * 1e12
        if not tau > 0:
            raise MeasError(f"{path}: channel {k} group delay {tau:g} ps, not positive")
        out.append(float(tau))
    return np.array(out)


def choose(tau_lo, tau_hi, code_lo=0, code_hi=TRIM_MAX):
    """Trim codes (ints 0..63) that align the channels at the reference code,
    from their delays at trim codes code_lo and code_hi (every channel at the
    same two codes); the codes' span centred in 0..63.
    Returns (codes, lsb_ps per channel)."""
    tau_lo, tau_hi = np.asarray(tau_lo, float), np.asarray(tau_hi, float)
    lsb = (tau_hi - tau_lo) / (code_hi - code_lo)
    if not np.all(lsb > 0):
        raise MeasError(f"trim LSB not positive: {lsb}")
    tau0 = tau_lo - code_lo * lsb          # each channel's line, tau0 + k lsb at code k
    # a common target T puts channel c at (T - tau0) / lsb; T runs from the slowest channel at
    # code 0 to the fastest channel's reach at code 63
    lo, hi = float(tau0.max()), float(np.min(tau0 + TRIM_MAX * lsb))
    if hi < lo:
        raise MeasError(f"the channels need {(lo - tau0.min()) / lsb.mean():.1f} codes of trim, "
                        f"more than {TRIM_MAX}")
    best = None
    for target in np.linspace(lo, hi, 4001):
        c = np.clip(np.rint((target - tau0) / lsb), 0, TRIM_MAX).astype(int)
        placed = tau0 + c * lsb
        key = (min(int(c.min()), TRIM_MAX - int(c.max())), -float(np.ptp(placed)))
        if best is None or key > best[0]:
            best = (key, c)
    codes = best[1]
    return codes, lsb


def spread(tau):
    return float(np.max(tau) - np.min(tau))


def place_states():
    return [(f"ref_t{t}", [(REF[0], REF[1], t)] * NCH) for t in (TRIM_MID, 0)]


def trimmed_states(codes):
    return ([("repeat_t32", [(REF[0], REF[1], TRIM_MID)] * NCH)]
            + [(f"trim_c{c}_f{f}", [(c, f, int(t)) for t in codes]) for c, f in CODES])


def run_draw(n, seed, d, header, netlist, vdd):
    """One draw: place, choose, rerun trimmed. Returns its record."""
    dd = Path(d) / f"draw{n}"
    dd.mkdir(exist_ok=True)
    st = place_states()
    retried = run_states(dd, "place", seed, st, header, netlist, vdd)
    t32, t0 = (delays(dd / f"{s[0]}.txt") for s in st)
    codes, lsb = choose(t0, t32, 0, TRIM_MID)
    st = trimmed_states(codes)
    retried += run_states(dd, "trimmed", seed, st, header, netlist, vdd)
    rep = delays(dd / "repeat_t32.txt")
    trimmed = {s[0]: delays(dd / f"{s[0]}.txt") for s in st[1:]}
    return {"draw": n, "seed": seed, "tau0": t0, "tau32": t32, "tau32_repeat": rep,
            "codes": codes, "lsb": lsb, "trimmed": trimmed, "retried": retried}


def figures(records):
    """Figures from the draws' records (see the module's doc)."""
    if not records:
        raise MeasError("no draw")
    spreads, untrimmed, margins, cmin, cmax = [], [], [], [], []
    for r in records:
        if len(r["trimmed"]) != len(CODES):
            raise MeasError(f"draw {r['draw']}: {len(r['trimmed'])} trimmed states, "
                            f"expected {len(CODES)}")
        spreads += [spread(t) for t in r["trimmed"].values()]
        untrimmed.append(spread(r["tau32"]))
        c = np.asarray(r["codes"])
        cmin.append(int(c.min()))
        cmax.append(int(c.max()))
        margins.append(min(int(c.min()), TRIM_MAX - int(c.max())))
    repeat = max(float(np.max(np.abs(np.asarray(r["tau32_repeat"]) - r["tau32"])))
                 for r in records)
    if not repeat <= REPEAT_TOL_PS:
        raise MeasError(f"a draw's two decks differ by {repeat:g} ps at mid-code: the seed did "
                        f"not repeat the tile")
    firsts = [tuple(np.round(r["tau32"], 6)) for r in records]
    if len(set(firsts)) != len(firsts):
        raise MeasError("two draws gave the same tile: the seeds did not take")
    spreads = np.array(spreads)
    return [("spread_ps", spreads.max()), ("spread_rms_ps", math.sqrt(np.mean(spreads ** 2))),
            ("untrimmed_ps", max(untrimmed)), ("code_min", min(cmin)), ("code_max", max(cmax)),
            ("margin_lsb", min(margins)),
            ("lsb_ps", float(np.mean([np.mean(r["lsb"]) for r in records]))),
            ("repeat_ps", repeat),
            ("retried", sum(len(r.get("retried", [])) for r in records))]


def write_csv(path, records):
    cols = ["draw", "seed", "channel", "tau_t0_ps", "tau_t32_ps", "tau_t32_repeat_ps", "lsb_ps",
            "code"]
    cols += [f"trim_c{c}_f{f}_ps" for c, f in CODES] + ["retried"]
    with open(path, "w") as fh:
        fh.write(",".join(cols) + "\n")
        for r in records:
            for k in range(NCH):
                row = [r["draw"], r["seed"], k, f"{r['tau0'][k]:.4f}", f"{r['tau32'][k]:.4f}",
                       f"{r['tau32_repeat'][k]:.4f}", f"{r['lsb'][k]:.5f}", int(r["codes"][k])]
                row += [f"{r['trimmed'][f'trim_c{c}_f{f}'][k]:.4f}" for c, f in CODES]
                row.append(" ".join(r.get("retried", [])) or "-")
                fh.write(",".join(str(x) for x in row) + "\n")


def compute(d):
    d = Path(d)
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    # one thread a draw; run_ngspice holds one of JOBS slots while its ngspice runs
    with ThreadPoolExecutor(max_workers=len(SEEDS)) as ex:
        futs = [ex.submit(run_draw, n, s, d, header, netlist, vdd) for n, s in enumerate(SEEDS)]
        records = [f.result() for f in futs]
    write_csv(d / "trim_draws.csv", records)
    return figures(records)


def main(rundir=None):
    try:
        d = rundir or os.environ.get("SIGNOFF_DIR")
        if not d:
            raise MeasError("SIGNOFF_DIR is not set")
        text = format_figures(compute(d))
    except (MeasError, OSError, ValueError) as exc:
        print(f"meas.trim: error: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))

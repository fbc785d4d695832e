"""The datasheet's generated part and its curves, from a whole run of both configurations.

    python3 -m meas.datasheet RUN CORE_RUN --doc docs/datasheet.md --png docs/datasheet \\
        --label "signoff run signoff/ttd.toml, commit abc1234" [--noise NOISE_RUN --noise-label TEXT]

RUN is a `signoff run signoff/ttd.toml` folder (build/signoff/ttd): its spec/values.csv and
report.json give every row's figure and signoff's status, its benches' wrdata files (spec/ac/CORNER,
spec/edge/tt) the curves. CORE_RUN is the drawn core's run (build/signoff/ttd_core). The rows,
limits and units come from the configurations (signoff/ttd.toml with its included locked file, and
signoff/ttd_core.toml), in their order; their [[corner]] tables must be the five of CORNER_SET
below, in its order (tt, slow, fast, fast_rchigh, slow_rclow), or nothing is written. The pin table
is checked against the channel's .subckt line (spice/ttd_channel.spice). The drawn cells' areas come
from their GDS bounding boxes (build/layout). NOISE_RUN, if given, is the noise bench's run folder
(noise_c0.txt, noise_c4.txt).

Writes the part of the datasheet between the markers GENERATED_BEGIN and GENERATED_END (the text
around them stays as written) and the PNGs. A row held at a corner whose figure is not in the run
prints "not yet run" there (and its status cell names the corners); a corner the row is not held at
prints "not held". The figures are signoff's, as printed; this module judges nothing: the status
column is signoff's own verdict on the row, read from report.json.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .ac import COARSE, FINE, code_response, find_ac_files
from .common import MeasError, band_indices, db, index_at, read_ac, read_table, read_tran, reflection
from .edge import step_delay, window_mean

GENERATED_BEGIN = "<!-- GENERATED_BEGIN: meas.datasheet writes from here; edit meas/datasheet.py, not this part -->"
GENERATED_END = "<!-- GENERATED_END -->"
# The sign-off corners, in the order of every table, curve and text of the datasheet: (name, the
# conditions as the locked limits files' [[corner]] tables give them, the curves' line style, the
# style's name in the captions). check_corners() holds the configurations to this list.
CORNER_SET = (
    ("tt", {"process": "tt", "vdd": 1.80, "temp": 27}, "-", "solid"),
    ("slow", {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
     "--", "dashed"),
    ("fast", {"process": "ff", "vdd": 1.89, "temp": 85, "res": "low", "cap": "low"},
     ":", "dotted"),
    ("fast_rchigh", {"process": "ff", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high"},
     "-.", "dash-dot"),
    ("slow_rclow", {"process": "ss", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
     (0, (6, 1.5, 1, 1.5, 1, 1.5)), "dash-dot-dot"),
)
CORNERS = tuple(name for name, *_ in CORNER_SET)
CORNER_WHY = ("The corners fast_rchigh and slow_rclow cross the transistors' corner with the opposite "
              "res and cap corner at the low supply: the first three did not bound the band's delay "
              "(design review L15)")
STYLE = {name: style for name, _, style, _ in CORNER_SET}
STYLE_NAME = {name: word for name, _, _, word in CORNER_SET}
# a corner folder of the run outside the five (a --at setting): its line style and the style's name
OTHER_STYLE = ((0, (1, 3)), "sparsely dotted")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_RUN = "not yet run"
NOT_HELD = "not held"
EXTRACTED_MARK = "extracted by Magic"
F0 = 1e9
BAND = (0.5e9, 2.5e9)
GAIN_STEPS = range(4)


# ---------------------------------------------------------------- rows and values

def read_config(config):
    """(the parsed TOML of a configuration, [the paths it includes]); fails on a missing or garbled file."""
    config = Path(config)
    if not config.is_file():
        raise MeasError(f"{config}: configuration missing")
    try:
        data = tomllib.loads(config.read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as exc:
        raise MeasError(f"{config}: not TOML ({exc})") from exc
    inc = data.get("include")
    return data, [Path(p) for p in ([inc] if isinstance(inc, str) else inc or [])]


def load_rows(config, included=False):
    """[row] of a configuration and the files it includes, in order (included files first). Each
    row: name, figure, min, max, unit, about, corners, at, stretch, statistic, samples, and
    project (True for a row of the configuration itself, not of an included, locked file)."""
    data, includes = read_config(config)
    rows = []
    for path in includes:
        rows += load_rows(path, included=True)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise MeasError(f"{config}: a [[spec]] without name or figure")
        if "min" not in spec and "max" not in spec:
            raise MeasError(f"{config}: row {spec['name']} has no limit")
        row = dict(spec)
        row["project"] = not included
        rows.append(row)
    return rows


def load_corners(config):
    """[corner table] of a configuration and the files it includes, in order (included first)."""
    data, includes = read_config(config)
    out = []
    for path in includes:
        out += load_corners(path)
    return out + list(data.get("corner", []))


CORNER_KEYS = ("process", "vdd", "temp", "res", "cap")


def check_corners(config):
    """Fails unless the configuration's corners are CORNER_SET's, in its order and conditions: the
    tables, curves and corner text of the datasheet are written for those five."""
    got = [(c.get("name"), {k: c[k] for k in CORNER_KEYS if k in c}) for c in load_corners(config)]
    want = [(name, cond) for name, cond, *_ in CORNER_SET]
    if got != want:
        raise MeasError(f"{config}: corners {[n for n, _ in got]} (with their conditions) are not "
                        f"the datasheet's {list(CORNERS)}; update CORNER_SET in meas/datasheet.py")


def corner_text(name):
    """'slow (ss, 1.71 V, -40 C, res and cap high)' of a corner of CORNER_SET."""
    cond = dict(next(c for n, c, *_ in CORNER_SET if n == name))
    parts = [cond["process"], f"{cond['vdd']:.2f} V", f"{cond['temp']:g} C"]
    res, cap = cond.get("res"), cond.get("cap")
    if res and res == cap:
        parts.append(f"res and cap {res}")
    else:
        parts += [f"{k} {v}" for k, v in (("res", res), ("cap", cap)) if v]
    return f"{name} ({', '.join(parts)})"


def corners_sentence():
    """The corner list of the text, in CORNER_SET's order, with why the last two are there."""
    texts = [corner_text(c) for c in CORNERS]
    return f"Corners: {', '.join(texts[:-1])} and {texts[-1]}. {CORNER_WHY}."


def read_values(run):
    """{row: [(where, value, unit, netlist)]} from RUN/spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    with open(path, newline="", encoding="utf-8") as fh:
        table = list(csv.reader(fh))
    if not table or table[0] != VALUES_HEADER:
        raise MeasError(f"{path}: header {table[0] if table else '(empty)'}, "
                        f"expected {VALUES_HEADER}")
    out = {}
    for n, rec in enumerate(table[1:], start=2):
        if not rec:
            continue
        if len(rec) != len(VALUES_HEADER):
            raise MeasError(f"{path}:{n}: {len(rec)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = rec
        try:
            v = float(value)
        except ValueError as exc:
            raise MeasError(f"{path}:{n}: value {value!r} is not a number") from exc
        if not math.isfinite(v):
            raise MeasError(f"{path}:{n}: value {value!r} is not finite")
        out.setdefault(row, []).append((where, v, unit, netlist))
    if not out:
        raise MeasError(f"{path}: no values")
    return out


def read_status(run):
    """{row: status} of signoff's spec check, from RUN/report.json."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    try:
        rep = json.loads(path.read_text(encoding="utf-8"))
        items = rep["checks"]["spec"]["items"]
        return {it["name"]: it["status"] for it in items}, rep.get("verdict", "")
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise MeasError(f"{path}: not a signoff report ({exc})") from exc


def bench_extracted(run, bench):
    """True when the bench's netlists in RUN hold a cell extracted from the drawn layout."""
    d = Path(run) / "spec" / bench
    if not d.is_dir():
        return False
    return any(EXTRACTED_MARK in p.read_text(encoding="utf-8", errors="replace")
               for p in d.rglob("cells.spice"))


def netlist_kind(run, figure, netlists):
    """What the figure was measured on: model, RTL simulation, routed block, extracted (a drawn
    block alone), core extracted with the rest schematic, or schematic."""
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL simulation"
    if bench == "flow":
        return "routed block"
    if netlists and all(n == "layout" for n in netlists):
        return "extracted"
    if bench_extracted(run, bench):
        return "core extracted, rest schematic"
    return "schematic"


def fmt(v):
    """Four significant figures, no exponent for the project's ranges."""
    if v == 0:
        return "0"
    mag = math.floor(math.log10(abs(v)))
    digits = max(0, 3 - mag)
    return f"{round(v, digits) + 0.0:.{digits}f}"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts) + (f" {unit}" if unit else "")
    if row.get("statistic"):
        text += f" ({row['statistic']}, {row.get('samples', '?')} samples)"
    return text


def row_cells(row, values):
    """{corner: text} for one row, every corner of CORNERS: its figure where the run holds one,
    NOT_RUN where the row is held and the run holds none, NOT_HELD where the row is not held."""
    wanted = row.get("corners", list(CORNERS))
    got = {}
    for where, v, unit, _ in values.get(row["name"], []):
        m = re.match(r"^(\w+)[, ]*(.*)$", where)
        if not m:
            raise MeasError(f"row {row['name']}: place {where!r} not understood")
        corner, rest = m.group(1), m.group(2).strip()
        text = f"{fmt(v)} {unit}".strip()
        if rest:
            text += f" ({rest})"
        if corner in got:
            raise MeasError(f"row {row['name']}: two values at {corner}")
        got[corner] = text
    cells = {}
    for c in CORNERS:
        if c in got:
            cells[c] = got.pop(c)
        elif c in wanted:
            cells[c] = NOT_RUN
        else:
            cells[c] = NOT_HELD
    if got:
        raise MeasError(f"row {row['name']}: values at {sorted(got)}, not a corner of this table")
    return cells


def rows_table(run, rows, values, status):
    """Markdown: one line a row, a column a corner (CORNERS); the status column is signoff's verdict,
    followed by the corners where the row is held and the run holds no figure."""
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | measured on | signoff |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        cells = row_cells(row, values)
        nets = [n for *_, n in values.get(row["name"], [])]
        if nets:
            kind = netlist_kind(run, row["figure"], nets)
        else:
            kind = netlist_kind(run, row["figure"], []) if row["figure"].split(".")[0] in (
                "model", "logic", "flow") else NOT_RUN
        st = status.get(row["name"])
        if row.get("stretch"):
            st = "stretch: printed, gates nothing"
        elif st is None:
            st = NOT_RUN if not nets else "not in the report"
        missing = [c for c in CORNERS if cells[c] == NOT_RUN]
        if nets and missing:
            st += f"; {NOT_RUN} at {', '.join(missing)}"
        about = row.get("about", row["name"]).replace("|", "\\|")
        name = f"`{row['name']}`" + (" (project row)" if row["project"] else "")
        lines.append(f"| {name}: {about} | {limit_text(row)} | "
                     + " | ".join(cells[c] for c in CORNERS) + f" | {kind} | {st} |")
    return "\n".join(lines)


def row_value(values, name, corner):
    """The figure of row NAME at CORNER (its first place there) as a float, or None."""
    for where, v, _, _ in values.get(name, []):
        if re.match(rf"^{re.escape(corner)}\b", where):
            return v
    return None


# Rows of the summary whose figures come straight from the run: (what, row, unit, format, note).
# A row that the configuration does not hold is left out; one it holds but the run lacks reads
# "not yet run" at each corner it is held at, "not held" at the others.
SUMMARY_ROWS = [
    ("Group-delay flatness, 0.5..2.5 GHz, worst state", "gd_flatness", "%", "{:.2f}", "every one of the 80 states"),
    ("Input return Sdd11, 0.5..2.5 GHz, worst state", "s11", "dB", "{:.1f}", "every one of the 80 states"),
    ("Termination error, near and far R_T, worst of the four", "rterm_error", "%", "{:.2f}",
     "servoed by ttd_rtref against the external 2.10 kohm on rref (exact in the benches)"),
    ("Gain spread over the 80 states, 1 GHz", "gain_spread", "dB", "{:.2f}", "gain step of the gain plan"),
    ("Noise figure at 1 GHz (estimate, .noise)", "nf_1g", "dB", "{:.2f}", "coarse 0 and 4, worse of the two"),
    ("Stability: smallest mu factor, 10 MHz..40 GHz", "stability_mu", "", "{:.2f}", "differential and common mode, worse"),
    ("Supply current", "supply_current", "mA", "{:.2f}", "settled transient, worst gain step"),
    ("Power-down current (supply and source)", "pd_current", "uA", "{:.2f}", "settled transient, pd high"),
    ("Power-down current (supply and source)", "pd_current_fast", "uA", "{:.2f}", "settled transient, pd high"),
    ("Wake-up from pd to delay within 0.5 ps and gain within 0.1 dB", "wake_up", "us", "{:.3f}", "1 GHz tone"),
    ("Gain deviation over a -10 dBm burst, first 100 ns", "burst_gain_dev", "dB", "{:.3f}", "1 GHz tone"),
    ("Channel matching: sigma of two channels' delay difference", "mismatch", "ps", "{:.2f}", "30 fixed-seed samples, coarse 4 fine 15"),
]


def summary_table(rows, values, delays, gains, s22, nf=None):
    """The receive-path summary: frequency range, the delay state map, the row figures a receive-path
    user reads first, gain and output match; every figure from the run, per corner."""
    have = {r["name"] for r in rows}
    maps = {c: state_map(d) for c, d in delays.items()}
    lines = ["| item | " + " | ".join(CORNERS) + " | conditions |",
             "|---|" + "---|" * len(CORNERS) + "---|"]

    def per_corner(fn):
        return " | ".join(fn(c) for c in CORNERS)

    def cell(c, key, f="{:.2f}", unit="ps"):
        return f"{f.format(maps[c][key])} {unit}" if c in maps else NOT_RUN

    lines.append("| Frequency range | " + per_corner(lambda c: "0.5 to 2.5 GHz")
                 + " | the specified band; flatness, Sdd11 and gain rows hold over it |")
    lines.append("| Delay range at 1 GHz, 80 states (least to most) | "
                 + per_corner(lambda c: f"{maps[c]['lo']:.1f} to {maps[c]['hi']:.1f} ps"
                              if c in maps else NOT_RUN)
                 + " | coarse 0..4 (thermometer c1..c4) x fine 0..15 (binary f3..f0) |")
    lines.append("| Coarse step (fit) | " + per_corner(lambda c: cell(c, "t_c")) + " | least-squares "
                 "state map t0 + coarse T_c + fine T_f |")
    lines.append("| Fine step, LSB (fit) | " + per_corner(lambda c: cell(c, "t_f", "{:.3f}"))
                 + " | same fit |")
    lines.append("| Delay error against the state map, peak | " + per_corner(lambda c: cell(c, "peak", "{:.3f}"))
                 + " | 80 states, 1 GHz |")
    lines.append("| Delay error against the state map, rms | " + per_corner(lambda c: cell(c, "rms", "{:.3f}"))
                 + " | 80 states, 1 GHz |")
    lines.append("| Largest gap between neighbouring states | " + per_corner(lambda c: cell(c, "gap"))
                 + " | the 80 delays sorted; above the fine step where the vernier does not bridge "
                 "the coarse step |")
    # the gain step that the ac runs applied at coarse 0 (their tables name it), so that the note
    # says the step of the run it describes
    steps = sorted({gains[c][0][0] for c in gains if 0 in gains[c]})
    if not steps:
        gain_note = "gain step of the gain plan"
    elif steps == [3]:
        gain_note = "gain step 3 (the gain plan); the lower steps lower it by up to about 3 dB"
    elif len(steps) == 1:
        gain_note = f"gain step {steps[0]}; step 3 is the highest gain, about 3 dB above step 0"
    else:
        gain_note = "gain steps " + " / ".join(str(g) for g in steps) + " (the corners' runs differ)"
    lines.append("| Gain Sdd21 at 1 GHz, coarse 0 fine 0 | "
                 + per_corner(lambda c: f"{gains[c][0][1]:.2f} dB" if c in gains and 0 in gains[c] else NOT_RUN)
                 + f" | {gain_note} |")
    lines.append("| Output return Sdd22, 0.5..2.5 GHz, worst | "
                 + per_corner(lambda c: f"{s22[c]:.1f} dB" if c in s22 else NOT_RUN)
                 + " | the four gain steps |")
    if nf:
        lines.append("| Noise figure at 1 GHz, estimate (.noise; no row) | "
                     + per_corner(lambda c: f"{nf[c]:.2f} dB" if c in nf else NOT_RUN)
                     + " | coarse 0 and 4, worse of the two; split by block below |")
    for what, name, unit, f, note in SUMMARY_ROWS:
        if name not in have:
            continue
        row = next(r for r in rows if r["name"] == name)
        wanted = row.get("corners", list(CORNERS))

        def one(c, name=name, f=f, unit=unit, wanted=wanted):
            v = row_value(values, name, c)
            if v is None:
                return NOT_RUN if c in wanted else NOT_HELD
            return f"{f.format(v)} {unit}".strip()
        lines.append(f"| {what} (row `{name}`, {limit_text(row)}) | " + per_corner(one) + f" | {note} |")
    return "\n".join(lines)


# ---------------------------------------------------------------- pins

# The channel's pins in its port order (spice/ttd_channel.spice; check_pins holds the netlist to
# it): (pins, direction, level and load, state in power-down). The power-down states are from the
# power-down operating points and 60 us transients of the channel at tt and fast (design notes,
# "Switching, gain and power-down") and from the review's S-parameters in power-down (design review
# L19: Sdd11 -0.1 dB, Sdd22 -19 to -38 dB).
PINS = (
    (("inp", "inn"), "RF in",
     "100 ohm differential, DC-coupled. The source's DC level is vdd x 0.7 a side, behind 50 ohm a "
     "side (README, \"Input level\"; its supply dependence below the table); every bench holds it "
     "there, and the specification's rows are shown with the source at the level (the one case run "
     "off it: below the table).",
     "an open: about 0.24 pF differential (Sdd11 -0.1 dB); the source's DC current is counted in "
     "`pd_current` (tens of nA at tt)"),
    (("outp", "outn"), "RF out",
     "100 ohm differential. Output common mode held by the tail CMFB to vcmr; the next stage must "
     "draw no DC current (AC-coupled, or gates), as the benches' floating 100 ohm load with 100 fF "
     "a side.",
     "at vdd through the loads, still terminated (Sdd22 -19 to -38 dB)"),
    (("c1", "c2", "c3", "c4"), "in, static",
     "coarse thermometer, CMOS 0 / vdd: coarse code n sets c1..cn (n = 0..4). A change makes before "
     "it breaks (rows `code_step`, `code_settle`).",
     "keep their meaning (CMOS gates on vdd)"),
    (("f0", "f1", "f2", "f3"), "in, static",
     "fine word, binary, CMOS 0 / vdd; one word drives all four sections.",
     "keep their meaning"),
    (("g0", "g1"), "in, static",
     "amplifier gain step, CMOS 0 / vdd: step = 2 g1 + g0; step 3 is the highest gain and the gain "
     "plan's. A change turns the new cascode on before the old one off.",
     "keep their meaning"),
    (("t0", "t1", "t2", "t3", "t4", "t5"), "in, static",
     "delay trim word, binary, CMOS 0 / vdd, t5 the MSB: code k switches k equal units of the MIM "
     "trim (ttd_trim) in at the near end e0 on both lines, adding about k x 0.074 ps at tt (rows "
     "`trim_range`, `trim_lsb`; monotonic: `signoff/ttd_trim.toml`). Mid-code 32 is the benches' "
     "and the tile's reset value.",
     "keep their meaning"),
    (("pd",), "in, static",
     "power-down, CMOS 0 / vdd, high = off: every bias off (bias tree, input stage and its gate-bias "
     "loop, amplifier, CMFB, the terminations' servo ttd_rtref, whose output then holds the R_T gates "
     "at vss), the reference refused. Every node a wake-up starts from is held at a rail by a switch "
     "or a resistor (design review L19); the dummy bridges' open nodes at the line's two ends "
     "(d0o, d0b, d4o, d4b) have no DC path by design, on or off. Codes keep their meaning. Rows "
     "`pd_current`, `pd_current_fast`, `wake_up`.",
     "high"),
    (("iref",), "in",
     "bias reference, 50 uA pushed in (into a diode NMOS behind an lvt switch that opens in "
     "power-down). The rows are shown with exactly 50 uA; no tolerance that holds every row is "
     "shown. One case off it was run: 47.5 uA (5 % low) at ss, 1.89 V, 85 C with res and cap high, "
     "flatness 4.02 % against the 5 % limit (3.74 % at 50 uA; the ac bench with its reference at "
     "47.5 uA, `signoff sim` at the slow corner with vdd 1.89 V and 85 C, circuit of cb8805a).",
     "refused (the switch is open)"),
    (("rref",), "out, to an external resistor",
     "the terminations' reference: an external resistor of 2.10 kohm, 1 %, temperature coefficient "
     "100 ppm/K or less, from rref to the channel's vss at the chip (a return of its own, as the tile's "
     "rrefg pin: a ground lead's drop between the resistor's return and vss enters both R_T at about 1 % "
     "per mV); the channel sources 50 uA into it (about 105 mV). Its "
     "tolerance and temperature coefficient add directly to both terminations' error (below).",
     "no current: at vss through the external resistor"),
    (("vdd", "vss"), "supply", "1.71 to 1.89 V; -40 to 85 C.",
     "rows `pd_current` and `pd_current_fast`"),
)
PIN_ORDER = tuple(pin for pins, _, _, _ in PINS for pin in pins)
CHANNEL_CELL = "ttd_channel"


# The stated input level and its supply dependence (design review L20): operating points of the
# channel at tt with the source behind 50 ohm a side (a helper's runs on the circuit of this issue,
# design notes "Switching, gain and power-down").
INPUT_LEVEL_TEXT = (
    "**Input level and the supply.** The stated DC level at inp and inn is vdd x 0.7 a side: "
    "1.197 V at 1.71 V, 1.26 V at 1.8 V, 1.323 V at 1.89 V. It follows the supply because the "
    "channel's reference divides vdd (the level sits 0.2 to 2.1 mV under vdd x 0.7 over the "
    "corners). A source at the stated level exchanges 0.009 mA a side with the channel at tt (0.004 "
    "to 0.025 mA over the corners); an open input settles at the level. A source off the level sees "
    "about 10 mS a side: +50 / -50 mV draws 0.53 / 0.50 mA a side. A source held at a fixed 1.26 V "
    "sits 63 mV above the level at 1.71 V and 63 mV below it at 1.89 V, outside the +-50 mV the "
    "stage is sized for: it drives 0.67 mA a side into the inputs at 1.71 V and takes 0.63 mA a side "
    "at 1.89 V, and the input devices then carry 2.54 / 1.33 mA instead of about 1.9 mA. A source "
    "at vdd - 0.54 V (1.26 V at 1.8 V) sits 27 mV below the level at 1.71 V and 27 mV above it at "
    "1.89 V, half the +-50 mV budget, and exchanges 0.28 mA a side (out of the inputs at 1.71 V, "
    "into them at 1.89 V). Operating points of the channel at tt, 50 ohm a side. The +-50 mV is the "
    "input devices' current budget, not a range the rows are shown over: the specification's rows "
    "are shown with the source at the level. One case off it was run: the source 50 mV above the "
    "level at ss, 1.89 V, 85 C with res and cap high, flatness 3.89 % against the 5 % limit (3.74 % "
    "at the level; the ac bench with the source's DC moved, `signoff sim` at the slow corner with "
    "vdd 1.89 V and 85 C, circuit of cb8805a); no other row was run off the level.")


def subckt_ports(netlist, cell=CHANNEL_CELL):
    """The ports of CELL's .subckt line in NETLIST (continuation lines joined, parameters dropped)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasError(f"{netlist}: missing")
    lines = netlist.read_text(encoding="utf-8", errors="replace").splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell:
            ports = tok[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [t.lower() for t in ports if "=" not in t and t.lower() != "params:"]
    raise MeasError(f"{netlist}: no .subckt {cell}")


def check_pins(netlist):
    """Fails unless the channel's ports in NETLIST are PIN_ORDER: the pin table is written for them."""
    ports = subckt_ports(netlist)
    if tuple(ports) != PIN_ORDER:
        raise MeasError(f"{netlist}: {CHANNEL_CELL} ports {' '.join(ports)}, the datasheet's pin "
                        f"table {' '.join(PIN_ORDER)}; update PINS in meas/datasheet.py")


def pin_label(pins):
    return f"{pins[0]}..{pins[-1]}" if len(pins) > 2 else ", ".join(pins)


def pin_table():
    """Markdown: the channel's pins in port order."""
    lines = ["| pin | direction | level and load | in power-down |", "|---|---|---|---|"]
    for pins, direction, text, off in PINS:
        lines.append(f"| {pin_label(pins)} | {direction} | {text} | {off} |")
    return "\n".join(lines)


RTERM_ROW = "rterm_error"
RT_LOOP_ROWS = ("rt_phase_margin", "rt_startup")


def rref_text(rows, values):
    """The paragraph on rref and the block behind it: the termination error's row, its limit and the
    run's figures at each corner (NOT_RUN where the run holds none); no figure that the run lacks."""
    byname = {r["name"]: r for r in rows}
    text = ("**rref and the terminations' servo.** Behind rref is ttd_rtref: it servos a replica of "
            "two termination units against the external resistor and drives the triode gates of both "
            "R_T (near in ttd_input, 43.4 ohm a side; far in ttd_amp, 38.6 ohm a side). The "
            "resistor's tolerance and temperature coefficient add directly to both terminations' "
            "error: the benches hold an exact 2.10 kohm, and the specification's rows are judged "
            "with it. ")
    row = byname.get(RTERM_ROW)
    if row is None:
        text += f"No row of this configuration holds the terminations' error (`{RTERM_ROW}` absent)."
    else:
        cells = row_cells(row, values)
        held = [c for c in CORNERS if cells[c] != NOT_HELD]
        over = "the five corners" if len(held) == len(CORNERS) else ", ".join(held)
        bench = row["figure"].split(".")[0]
        if "max" in row and "min" not in row:
            within = f"within {row['max']:g} {row.get('unit', '')}".rstrip()
        else:
            within = f"to {limit_text(row)}"
        text += (f"The servo holds both {within} over {over} "
                 f"({'project ' if row.get('project') else ''}row `{RTERM_ROW}`, bench `{bench}`); "
                 f"this run: " + ", ".join(f"{c} {cells[c]}" for c in held) + ".")
    loops = [n for n in RT_LOOP_ROWS if n in byname]
    if loops:
        text += (" Its loop's phase margin and its start-up: rows "
                 + " and ".join(f"`{n}`" for n in loops) + " (below).")
    return text


# ---------------------------------------------------------------- curves' numbers

def ac_corners(run):
    """{corner name: ac run folder} of RUN, in the order of CORNERS, then the others (a --at
    setting's folders) by name; fails without a tt folder (the tt curves)."""
    d = Path(run) / "spec" / "ac"
    if not d.is_dir():
        raise MeasError(f"{d}: missing")
    found = {p.name: p for p in d.iterdir() if p.is_dir()}
    order = [c for c in CORNERS if c in found] + sorted(c for c in found if c not in CORNERS)
    if not order:
        raise MeasError(f"{d}: no corner folders")
    if "tt" not in found:
        raise MeasError(f"{d}: no tt corner folder")
    return {c: found[c] for c in order}


def delays_1ghz(acdir):
    """{(coarse, fine): group delay at 1 GHz in ps} of every code."""
    out = {}
    for (c, f), (_, path) in find_ac_files(acdir).items():
        fr, tau, _, _ = code_response(path)
        out[(c, f)] = float(tau[index_at(fr, F0, path)] * 1e12)
    return out


def state_map(delays):
    """The 80 states' 1 GHz delays against an ideal state map t0 + coarse x T_c + fine x T_f (a least-
    squares plane over coarse 0..4 and fine 0..15). Returns a dict: lo, hi (ps), coarse step T_c and
    fine step T_f (ps) of the fit, peak and rms of the residual (ps), and the largest gap between two
    neighbouring states sorted by delay (ps; a hole that no state fills when it exceeds T_f)."""
    want = [(c, f) for c in COARSE for f in FINE]
    missing = [k for k in want if k not in delays]
    if missing:
        raise MeasError(f"state map: {len(missing)} of {len(want)} codes missing, first {missing[0]}")
    tau = np.array([float(delays[k]) for k in want])
    if not np.all(np.isfinite(tau)):
        raise MeasError("state map: a delay is not a number")
    a = np.array([[1.0, c, f] for c, f in want])
    coef, *_ = np.linalg.lstsq(a, tau, rcond=None)
    res = tau - a @ coef
    gaps = np.diff(np.sort(tau))
    return {"lo": float(tau.min()), "hi": float(tau.max()), "t_c": float(coef[1]),
            "t_f": float(coef[2]), "peak": float(np.max(np.abs(res))),
            "rms": float(np.sqrt(np.mean(res ** 2))), "gap": float(gaps.max())}


def gain_figures(acdir):
    """({coarse: (gain step, |Sdd21| dB at 1 GHz)} at fine 0, worst Sdd22 dB over 0.5..2.5 GHz and
    the four gain steps)."""
    gains = {}
    for (c, _), (g, path) in find_ac_files(acdir, fine=[0]).items():
        fr, _, s21, _ = code_response(path)
        gains[c] = (g, float(db(s21[index_at(fr, F0, path, centred=False)])))
    s22 = []
    for g in GAIN_STEPS:
        path = Path(acdir) / f"s22_g{g}.txt"
        fr, v = read_ac(path, ["vs2d", "voutd"])
        band = band_indices(fr, *BAND, path, centred=False)
        s22.append(float(np.max(db(reflection(v["vs2d"], v["voutd"], path)[band]))))
    return gains, max(s22)


def noise_figures(noisedir):
    """{coarse: (NF dB at 1 GHz, worst NF dB over 0.5..2.5 GHz, f, nf)} of the noise bench."""
    out = {}
    for c in (0, 4):
        path = Path(noisedir) / f"noise_c{c}.txt"
        f, v = read_table(path, "frequency", ["nf", "inoise_spectrum", "onoise_spectrum"],
                          is_complex=False)
        nf = v["nf"]
        band = band_indices(f, *BAND, path, centred=False)
        out[c] = (float(nf[index_at(f, F0, path, centred=False)]), float(np.max(nf[band])), f, nf)
    return out


def noise_corners(folder):
    """{corner: (nf figures, split)} of the noise bench's corner folders under FOLDER (spec/noise of a
    `signoff sim ... noise --corner tt,slow,fast,fast_rchigh,slow_rclow` run), the corners of
    CORNERS that it holds: nf figures as noise_figures(); split is {name: value} of meas.noise
    (pct_<block>_c<code>) where the run left its raw files, else None. Fails without tt."""
    from . import noise as noise_split
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasError(f"{folder}: missing")
    out = {}
    for c in CORNERS:
        d = folder / c
        if not d.is_dir():
            continue
        split = None
        if all((d / f"noise_split_c{k}.raw").is_file() for k in (0, 4)):
            split = dict(noise_split.compute(d))
        out[c] = (noise_figures(d), split)
    if "tt" not in out:
        raise MeasError(f"{folder}: no tt corner folder")
    return out


SPLIT_BLOCKS = (("input", "input stage"), ("near_rt", "near R_T"), ("line", "line"),
                ("far", "far-end network"), ("pair", "amplifier pair"),
                ("amp_other", "cascodes, tail, code drivers"), ("loads", "loads"), ("cmfb", "CMFB"),
                ("bias", "bias"), ("rtref", "terminations' servo (ttd_rtref and the external rref)"),
                ("source", "source"), ("bench", "bench (code resistors)"))


def noise_table(nc):
    """Markdown: NF at 1 GHz and worst in band, coarse 0 and 4, and the output-noise split at 1 GHz
    by block, a column a corner of CORNERS (NC from noise_corners()); a corner that NC lacks, or a
    block that its split lacks (a run before the block was split out), reads "not yet run"."""
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]

    def nf_cells(k, i):
        return " | ".join(f"{nc[c][0][k][i]:.2f} dB" if c in nc else NOT_RUN for c in CORNERS)

    for k in (0, 4):
        lines.append(f"| NF at 1 GHz, coarse {k} fine 0 | {nf_cells(k, 0)} |")
        lines.append(f"| worst NF 0.5..2.5 GHz, coarse {k} | {nf_cells(k, 1)} |")
    for k in (0, 4):
        for b, what in SPLIT_BLOCKS:
            cells = []
            for c in CORNERS:
                sp = nc[c][1] if c in nc else None
                v = None if sp is None else sp.get(f"pct_{b}_c{k}")
                cells.append(NOT_RUN if v is None else f"{v:.1f} %")
            lines.append(f"| output noise at 1 GHz, coarse {k}: {what} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def receive_path_text(path):
    """The body of the generated receive-path document (docs/receive-path.md, `make receive-path`):
    its label paragraph and sections, headings moved down two levels; fails on a file that is not it."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    text = path.read_text(encoding="utf-8").splitlines()
    if not text or "generated by scripts/receive_path.py" not in text[0]:
        raise MeasError(f"{path}: not the generated receive-path document")
    body = []
    for ln in text[1:]:
        if ln.startswith("# "):
            continue
        body.append("##" + ln if ln.startswith("#") else ln)
    if not any(ln.startswith("#### ") for ln in body):
        raise MeasError(f"{path}: no sections")
    return "\n".join(body).strip("\n")


def gds_area(path):
    """(width um, height um) of the top cell's bounding box of a GDS."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as exc:
        raise MeasError(f"{path}: unreadable GDS ({exc})") from exc
    tops = ly.top_cells()
    if len(tops) != 1:
        raise MeasError(f"{path}: {len(tops)} top cells, expected 1")
    bb = tops[0].dbbox()
    if bb.empty() or bb.width() <= 0 or bb.height() <= 0:
        raise MeasError(f"{path}: empty layout")
    return float(bb.width()), float(bb.height())


# ---------------------------------------------------------------- plots

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(fig, out):
    fig.tight_layout()
    fig.savefig(out)
    _plt().close(fig)
    return Path(out)


def style_words(names):
    """'tt solid, slow dashed, ...' of the corners NAMES, in their order, for a caption."""
    return ", ".join(f"{n} {STYLE_NAME.get(n, OTHER_STYLE[1])}" for n in names)


def curve_caption(names):
    """The line styles of the corner curves, and the corners of CORNERS that the run lacks."""
    text = style_words(names)
    lacking = [c for c in CORNERS if c not in names]
    if lacking:
        text += f" ({', '.join(lacking)}: {NOT_RUN})"
    return text


def plot_gd(corners, out, title):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    names = [n for n in CORNERS if n in corners]
    for name in names:
        files = find_ac_files(corners[name], fine=[0])
        for c in COARSE:
            g, path = files[(c, 0)]
            f, tau, _, _ = code_response(path)
            ok = np.isfinite(tau)
            ax.plot(f[ok] / 1e9, tau[ok] * 1e12, linestyle=STYLE[name], color=colors[c],
                    label=f"coarse {c}" if name == names[0] else None)
    for name in names:
        ax.plot([], [], linestyle=STYLE[name], color="k", label=name)
    ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("group delay of Sdd21 (ps)")
    ax.set_title(title, fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, ncol=2)
    return _save(fig, out)


def plot_fine(delays, out, title):
    """delays: {corner: {(c, f): ps}}; one panel a corner (in the order of CORNERS, up to three a
    line), the delay added by the fine code."""
    plt = _plt()
    names = [c for c in CORNERS if c in delays]
    nrows = 1 if len(names) <= 3 else 2
    ncols = math.ceil(len(names) / nrows)
    fig, axes = plt.subplots(nrows, ncols, figsize=(8, 5), dpi=100, sharey=True, squeeze=False)
    flat = [ax for line in axes for ax in line]
    for ax in flat[len(names):]:
        ax.set_visible(False)
    for ax, name in zip(flat, names):
        d = delays[name]
        for c in COARSE:
            y = [d[(c, f)] - d[(c, 0)] for f in FINE]
            ax.plot(list(FINE), y, "o-", ms=2 if nrows > 1 else 3,
                    label=f"coarse {c} ({d[(c, 0)]:.1f} ps at fine 0)")
        ax.set_title(name, fontsize=8)
        ax.set_xlabel("fine code", fontsize=7 if nrows > 1 else 10)
        if nrows > 1:
            ax.tick_params(labelsize=7)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=5 if nrows > 1 else 6, loc="upper left")
    fig.supylabel("group delay at 1 GHz minus its fine-0 value (ps)", fontsize=8)
    fig.suptitle(title, fontsize=8)
    return _save(fig, out)


def plot_sparams(acdir, out, title):
    """Envelope (lowest and highest over all 80 codes) of |Sdd21| and |Sdd11|, with coarse 0 and 4
    at fine 0."""
    plt = _plt()
    files = find_ac_files(acdir)
    s21s, s11s, f = [], [], None
    picked = {}
    for key, (_, path) in sorted(files.items()):
        fr, _, s21, s11 = code_response(path)
        if f is None:
            f = fr
        elif len(fr) != len(f) or np.any(np.abs(fr - f) > 1e-6 * f):
            raise MeasError(f"{path}: frequency grid differs from the other codes")
        s21s.append(db(s21))
        s11s.append(db(s11))
        if key in ((0, 0), (4, 0)):
            picked[key] = (db(s21), db(s11))
    s21s, s11s = np.array(s21s), np.array(s11s)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    for ax, arr, k, what in ((a1, s21s, 0, "|Sdd21| (dB)"), (a2, s11s, 1, "|Sdd11| (dB)")):
        ax.fill_between(f / 1e9, arr.min(axis=0), arr.max(axis=0), color="C0", alpha=0.3,
                        label="all 80 codes")
        for (c, fi), style in (((0, 0), "C1"), ((4, 0), "C2")):
            ax.plot(f / 1e9, picked[(c, fi)][k], color=style, lw=1, label=f"coarse {c}, fine 0")
        ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)
        ax.set_ylabel(what)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    a2.axhline(-8, color="r", lw=0.8, ls="--")
    a2.set_xlabel("frequency (GHz)")
    a1.set_title(title, fontsize=8)
    return _save(fig, out)


def edge_curves(edgedir):
    """{coarse: (t ps, normalised vsd, normalised voutd, 50% delay ps)} of the edge bench, each
    signal scaled to 0 before the edge and 1 over the last 300 ps (meas.edge's own windows)."""
    out = {}
    for c in (0, 4):
        path = Path(edgedir) / f"edge_c{c}.txt"
        t, v = read_tran(path, ["vsd", "voutd"])
        delay = step_delay(t, v["vsd"], v["voutd"], what=str(path))
        dev = np.abs(v["vsd"] - v["vsd"][0])
        t_start = t[int(np.nonzero(dev > 0.01 * dev.max())[0][0]) - 1]
        norm = []
        for sig in (v["vsd"], v["voutd"]):
            base = window_mean(t, sig, t[0], t_start)
            top = window_mean(t, sig, t[-1] - 300e-12, t[-1])
            norm.append((sig - base) / (top - base))
        out[c] = (t * 1e12, norm[0], norm[1], delay * 1e12)
    return out


def plot_edge(edgedir, out, title):
    plt = _plt()
    curves = edge_curves(edgedir)
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    ax.plot(curves[0][0], curves[0][1], "k", lw=1, label="source EMF (vsd), 30 ps edge")
    for c, col in ((0, "C0"), (4, "C3")):
        t, _, y, d = curves[c]
        ax.plot(t, y, col, label=f"output (voutd), coarse {c}: 50% delay {d:.1f} ps")
    ax.axhline(0.5, color="0.5", lw=0.8, ls="--")
    ax.set_xlim(0, 1000)
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("differential voltage, scaled to its step")
    ax.set_title(title, fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    return _save(fig, out)


def plot_gain(gains, out, title):
    """gains: {corner: {coarse: (step, dB)}}."""
    plt = _plt()
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for i, (name, g) in enumerate(gains.items()):
        ax.plot(list(COARSE), [g[c][1] for c in COARSE], marker="o",
                linestyle=STYLE.get(name, OTHER_STYLE[0]), color=f"C{i}", label=name)
    ax.set_xticks(list(COARSE))
    ax.set_xlabel("coarse code (fine 0, gain step of the gain plan)")
    ax.set_ylabel("|Sdd21| at 1 GHz (dB)")
    ax.set_title(title, fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="center right")
    return _save(fig, out)


def plot_noise(nfs, out, title):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for c, col in ((0, "C0"), (4, "C3")):
        f, nf = nfs[c][2], nfs[c][3]
        ax.plot(f / 1e9, nf, col, label=f"coarse {c}, fine 0")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("noise figure, estimate (dB)")
    ax.set_title(title, fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    return _save(fig, out)


# ---------------------------------------------------------------- the document

def replace_generated(text, block):
    """Text with everything between the two markers replaced by block."""
    if text.count(GENERATED_BEGIN) != 1 or text.count(GENERATED_END) != 1:
        raise MeasError("the datasheet must hold each generated-part marker exactly once")
    head, rest = text.split(GENERATED_BEGIN)
    _, tail = rest.split(GENERATED_END)
    if GENERATED_END in head:
        raise MeasError("the end marker comes before the begin marker")
    return head + GENERATED_BEGIN + "\n" + block.strip("\n") + "\n" + GENERATED_END + tail


def build(args):
    run, core = Path(args.run), Path(args.core_run)
    label = (args.label or "").strip()
    if not label:
        raise MeasError("a label (the run's command and commit) is required")
    doc = Path(args.doc)
    if not doc.is_file():
        raise MeasError(f"{doc}: missing")
    text = doc.read_text(encoding="utf-8")
    replace_generated(text, "")                       # the markers are there, before any work
    png = Path(args.png)
    png.mkdir(parents=True, exist_ok=True)
    rel = Path("datasheet") if png.resolve().parent == doc.resolve().parent else png

    check_corners(args.config)
    check_corners(args.core_config)
    check_pins(args.netlist)
    rows = load_rows(args.config)
    values = read_values(run)
    status, verdict = read_status(run)
    core_rows = load_rows(args.core_config)
    core_values = read_values(core)
    core_status, core_verdict = read_status(core)

    acs = ac_corners(run)
    kind = "core extracted, rest schematic" if bench_extracted(run, "ac") else "schematic"
    tag = f"{label}; {kind}"
    delays = {c: delays_1ghz(d) for c, d in acs.items() if c in CORNERS}
    gains = {}
    s22 = {}
    for c, d in acs.items():
        gains[c], s22[c] = gain_figures(d)
    edge_tt = run / "spec" / "edge" / "tt"

    five = [c for c in CORNERS if c in acs]
    lacking = [c for c in CORNERS if c not in acs]
    lacking_text = f" ({', '.join(lacking)}: {NOT_RUN})" if lacking else ""
    plots = [
        ("gd_coarse.png", "Group delay of the five coarse codes (fine 0) over frequency, a colour a "
         f"coarse code; {curve_caption(five)}; the grey band is the specified 0.5 to 2.5 GHz",
         lambda p: plot_gd(acs, p, f"Group delay, coarse codes, fine 0\n{tag}")),
        ("fine_steps.png", "Delay added by the fine code at 1 GHz, each coarse code, a panel a "
         f"corner: {' / '.join(five)}{lacking_text}",
         lambda p: plot_fine(delays, p, f"Fine code at 1 GHz\n{tag}")),
        ("sparams.png", "|Sdd21| and |Sdd11| over frequency, tt: the envelope of all 80 codes and "
         "coarse 0 and 4 at fine 0 (red dashed: the -8 dB Sdd11 limit)",
         lambda p: plot_sparams(acs["tt"], p, f"Sdd21 and Sdd11, tt, every code\n{tag}")),
        ("edge.png", "The 30 ps differential edge at coarse 0 and 4 (fine 0), tt, each trace scaled "
         "to its own step",
         lambda p: plot_edge(edge_tt, p, f"Edge, tt\n{tag}")),
        ("gain_corners.png", "|Sdd21| at 1 GHz at fine 0 over the coarse codes, at each corner run; "
         f"{curve_caption(list(gains))}",
         lambda p: plot_gain(gains, p, f"Gain at 1 GHz over corners\n{tag}")),
    ]
    nfs = None
    if args.noise:
        nlabel = (args.noise_label or "").strip()
        if not nlabel:
            raise MeasError("--noise needs --noise-label (the noise run's command and commit)")
        nfs = noise_figures(args.noise)
        ntag = f"{nlabel}; {'core extracted, rest schematic' if EXTRACTED_MARK in _cells_text(args.noise) else 'schematic'}"
        plots.append(("noise.png", "Noise figure (estimate from .noise, static codes) over frequency, "
                      "coarse 0 and 4, tt",
                      lambda p: plot_noise(nfs, p, f"Noise figure, estimate\n{ntag}")))
    for name, _, fn in plots:
        fn(png / name)

    out = []
    cmd = ("python3 -m meas.datasheet " + " ".join(str(x) for x in (run, core))
           + f" --doc {doc} --png {png}")
    out.append(f"*Generated by `meas/datasheet.py` (`make datasheet`, `{cmd} --label ...`) from "
               f"`{run}/spec/values.csv`, `{run}/report.json`, the run's wrdata files, "
               f"`{core}/spec/values.csv` and the drawn cells' GDS. Run: {label}. Do not edit this "
               f"part by hand.*")
    out.append("")
    ncs = noise_corners(args.noise_corners) if args.noise_corners else None
    nf = {c: max(v[0][0][0], v[0][4][0]) for c, v in ncs.items()} if ncs else None
    out.append("### Summary for the receive path (the run named above; core extracted, rest schematic)")
    out.append("")
    out.append(summary_table(rows, values, delays, gains, s22, nf))
    out.append("")
    out.append("Input P1dB, IIP3, rejection, code switching and the burst at both levels: the section "
               "\"Large signal, rejection, code switching and burst\" below.")
    out.append("")
    out.append(f"### Pins (`{CHANNEL_CELL}`, in port order, as in `{args.netlist}`)")
    out.append("")
    out.append(pin_table())
    out.append("")
    out.append(INPUT_LEVEL_TEXT)
    out.append("")
    out.append(rref_text(rows, values))
    out.append("")
    out.append(f"### Every row of the channel (`{args.config}`), signoff verdict of the run: {verdict}")
    out.append("")
    out.append(corners_sentence() + f" \"{NOT_RUN}\": the row is held at that corner and the run "
               f"holds no figure for it (its status cell names such corners); \"{NOT_HELD}\": the "
               "configuration does not hold the row at that corner. \"core extracted, rest "
               "schematic\": the drawn section core (ttd_hbridge, ttd_capbank, ttd_coarsebank) extracted "
               "(capacitance) in every section and the drawn trim (ttd_trim) at the near end, every "
               "other block its schematic; signoff labels "
               "such rows \"on the schematic\".")
    out.append("")
    out.append(rows_table(run, rows, values, status))
    out.append("")
    out.append(f"### The drawn core on its own (`{args.core_config}`), signoff verdict: {core_verdict}")
    out.append("")
    out.append(rows_table(core, core_rows, core_values, core_status))
    out.append("")
    out.append("### Gain and output match (ac bench, fine 0, gain step of the gain plan)")
    out.append("")
    out.append("| corner | " + " | ".join(f"Sdd21 coarse {c}" for c in COARSE)
               + " | gain step | worst Sdd22, 0.5..2.5 GHz, every gain step |")
    out.append("|---|" + "---|" * (len(COARSE) + 2))
    for c in list(CORNERS) + [c for c in gains if c not in CORNERS]:
        if c not in gains:
            out.append(f"| {c} | " + " | ".join([NOT_RUN] * (len(COARSE) + 2)) + " |")
            continue
        g = gains[c]
        steps = sorted({g[k][0] for k in COARSE})
        out.append(f"| {c} | " + " | ".join(f"{g[k][1]:.2f} dB" for k in COARSE)
                   + f" | {', '.join(map(str, steps))} | {s22[c]:.1f} dB |")
    out.append("")
    out.append("### Delay at 1 GHz (ac bench, fine 0)")
    out.append("")
    out.append("| corner | " + " | ".join(f"coarse {c}" for c in COARSE) + " | fine span, least over coarse |")
    out.append("|---|" + "---|" * (len(COARSE) + 1))
    for c in CORNERS:
        if c not in delays:
            out.append(f"| {c} | " + " | ".join([NOT_RUN] * (len(COARSE) + 1)) + " |")
            continue
        d = delays[c]
        span = min(d[(k, 15)] - d[(k, 0)] for k in COARSE)
        out.append(f"| {c} | " + " | ".join(f"{d[(k, 0)]:.1f} ps" for k in COARSE)
                   + f" | {span:.2f} ps |")
    out.append("")
    if args.noise_corners:
        if not (args.noise_label or "").strip():
            raise MeasError("--noise-corners needs --noise-label (the noise run's command and commit)")
        out.append(f"### Noise figure, estimate, and its split by block (noise bench; run: {args.noise_label})")
        out.append("")
        out.append(noise_table(ncs))
        out.append("")
    elif nfs:
        out.append(f"### Noise figure, estimate (noise bench, tt; run: {args.noise_label})")
        out.append("")
        out.append("| code | NF at 1 GHz | worst NF, 0.5..2.5 GHz |")
        out.append("|---|---|---|")
        for c in (0, 4):
            out.append(f"| coarse {c}, fine 0 | {nfs[c][0]:.1f} dB | {nfs[c][1]:.1f} dB |")
        out.append("")
    if args.receive_path:
        out.append("### Large signal, rejection, code switching and burst (design benches, `make receive-path`)")
        out.append("")
        out.append(receive_path_text(args.receive_path))
        out.append("")
    out.append("### Area of the drawn cells (GDS bounding boxes, `make layout`)")
    out.append("")
    out.append("| cell | width | height | area |")
    out.append("|---|---|---|---|")
    areas = {}
    for cell in ("ttd_hbridge", "ttd_capbank", "ttd_coarsebank", "ttd_trim"):
        w, h = gds_area(Path(args.gds) / f"{cell}.gds")
        areas[cell] = w * h
        out.append(f"| {cell} | {w:.2f} um | {h:.2f} um | {w * h:.0f} um^2 |")
    sec = areas["ttd_capbank"] + areas["ttd_coarsebank"] + areas["ttd_hbridge"]
    out.append(f"| a section's drawn core (its two half banks, one bridge), sum of boxes | | | {sec:.0f} um^2 |")
    out.append(f"| the channel's drawn cells (four sections, two end bridges, the trim), sum of boxes | | | "
               f"{4 * sec + 2 * areas['ttd_hbridge'] + areas['ttd_trim']:.0f} um^2 |")
    out.append("")
    out.append("### Curves")
    out.append("")
    for name, caption, _ in plots:
        out.append(f"![{caption}]({(rel / name).as_posix()})")
        out.append("")
        out.append(f"*{caption}. Run: {label if name != 'noise.png' else args.noise_label}.*")
        out.append("")
    doc.write_text(replace_generated(text, "\n".join(out)), encoding="utf-8")
    return [png / name for name, _, _ in plots]


def _cells_text(d):
    return "".join(p.read_text(encoding="utf-8", errors="replace")
                   for p in Path(d).rglob("cells.spice"))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m meas.datasheet", description=__doc__.split("\n")[0])
    ap.add_argument("run", help="the channel's whole run (build/signoff/ttd)")
    ap.add_argument("core_run", help="the drawn core's whole run (build/signoff/ttd_core)")
    ap.add_argument("--doc", default="docs/datasheet.md")
    ap.add_argument("--png", default="docs/datasheet")
    ap.add_argument("--label", required=True, help="the run's command and commit")
    ap.add_argument("--config", default="signoff/ttd.toml")
    ap.add_argument("--core-config", default="signoff/ttd_core.toml")
    ap.add_argument("--gds", default="build/layout")
    ap.add_argument("--netlist", default="spice/ttd_channel.spice",
                    help="the channel's netlist, whose .subckt ttd_channel line the pin table must match")
    ap.add_argument("--noise", default=None, help="the noise bench's run folder (tt)")
    ap.add_argument("--noise-label", default=None)
    ap.add_argument("--noise-corners", default=None,
                    help="the noise bench's folder of corner runs (spec/noise: "
                    + ", ".join(CORNERS) + ")")
    ap.add_argument("--receive-path", default=None,
                    help="the generated receive-path document (docs/receive-path.md) to quote")
    args = ap.parse_args(argv)
    try:
        for p in build(args):
            print(f"meas.datasheet: wrote {p}")
        print(f"meas.datasheet: wrote {args.doc}")
    except (MeasError, OSError) as exc:
        print(f"meas.datasheet: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

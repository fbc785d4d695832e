"""The gain plan in one place: the logic bench's GAIN_PLAN (benches/rows/logic.py) against the RTL's
gain_plan case table and reset value, the reset test's G_RESET, the model bench's fit step, and the
gain step that each channel bench applies.

Two kinds of bench are read, each only as far as it is parsed here:
- decks that apply the plan from `set gpN = X` lines in their .control block (N the coarse code):
  the set of N must be the coarse codes the deck runs, each X the plan's step, each gpN used
  (`$gpN`), and the deck must alter both gain sources (Vg0, Vg1);
- decks that tie the gain pins of a tb_channel, ttd_channel or ttd_amp instance to fixed nodes: the
  pins' positions come from the .subckt line, each node's level from the deck's top-level netlist
  (vdd or ground by name; a voltage source to ground at {vdd} or 0; else a resistor to vdd or to
  ground). A node whose level cannot be read this way fails the test.
Not read here: idd.sp (it runs the four steps and keeps the worst), stab.sp (three codes with
their own steps, chosen to span the amplifier's states).
"""
import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import model  # noqa: E402

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "rows" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

PLAN = logic.GAIN_PLAN

# decks with `set gpN = X`: the coarse codes each runs
GP_DECKS = {
    "benches/rows/ac.sp": (0, 1, 2, 3, 4),
    "benches/rows/edge.sp": (0, 4),
    "benches/rows/rterm.sp": (0,),
    "benches/rows/model_channel.sp": (0, 1, 2, 3, 4),
    "benches/rows/model_model.sp": (0, 1, 2, 3, 4),
    "benches/design/sparam.sp": (0, 1, 2, 3, 4),
    "benches/design/noise.sp": (0, 4),
    "benches/design/gd_split.sp": (0, 4),
    "benches/estimators/edge_parts.sp": (0, 4),
}

# decks with the gain pins on fixed nodes: the coarse codes each runs (rtref holds the amplifier
# alone, with no line: it stands for every code)
PIN_DECKS = {
    "benches/rows/mc.sp": (4,),
    "benches/rows/wake.sp": (2,),
    "benches/rows/burst.sp": (0,),
    "benches/rows/rtref.sp": (0, 1, 2, 3, 4),
    "benches/design/p1db.sp": (0, 4),
    "benches/design/iip3.sp": (0, 4),
    "benches/design/rej.sp": (0, 4),
}

# the instances whose gain pins are read, with the file of their .subckt line and the pin names
CELLS = {
    "tb_channel": ("benches/common/tb_channel.spice", ("gs0", "gs1")),
    "ttd_channel": ("spice/ttd_channel.spice", ("g0", "g1")),
    "ttd_amp": ("spice/ttd_amp.spice", ("g0", "g1")),
}


def lines_of(path):
    """Netlist lines with continuations joined and comments dropped."""
    out = []
    for ln in (ROOT / path).read_text().splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def top_level(lines):
    """The lines outside .subckt ... .ends and .control ... .endc."""
    out, depth, control = [], 0, False
    for s in lines:
        low = s.lower()
        if low.startswith(".control"):
            control = True
        elif low.startswith(".endc"):
            control = False
        elif low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        elif not control and depth == 0:
            out.append(s)
    return out


def control(lines):
    """The lines inside .control ... .endc."""
    out, inside = [], False
    for s in lines:
        low = s.lower()
        if low.startswith(".control"):
            inside = True
        elif low.startswith(".endc"):
            inside = False
        elif inside:
            out.append(s)
    return out


def rtl_plan():
    """{coarse 0..4: step} of rtl/ttd_ctrl.sv's gain_plan (default: coarse 4, which the caller
    saturates to), and the argument of gain_plan in the reset branch."""
    text = (ROOT / "rtl" / "ttd_ctrl.sv").read_text()
    m = re.search(r"function\s+automatic\s+logic\s*\[1:0\]\s*gain_plan\b(.*?)endfunction", text, re.S)
    assert m, "rtl/ttd_ctrl.sv: no gain_plan function"
    plan = {}
    for key, val in re.findall(r"^\s*(3'd[0-7]|default)\s*:\s*gain_plan\s*=\s*2'd([0-3])\s*;", m.group(1), re.M):
        code = 4 if key == "default" else int(key[3:])
        assert code not in plan, f"rtl/ttd_ctrl.sv: coarse {code} twice in gain_plan"
        plan[code] = int(val)
    # the reset branches (if (!rst_n) begin ... end): the one that assigns g
    args = [int(g.group(1))
            for r in re.finditer(r"if\s*\(\s*!rst_n\s*\)\s*begin(.*?)\bend\b", text, re.S)
            for g in re.finditer(r"\bg\s*<=\s*gain_plan\(\s*3'd([0-7])\s*\)", r.group(1))]
    assert len(args) == 1, f"rtl/ttd_ctrl.sv: g assigned {len(args)} times under reset"
    return plan, args[0]


def test_rtl_case_table_is_the_plan():
    plan, _ = rtl_plan()
    assert {c: plan.get(c) for c in range(5)} == PLAN


def test_rtl_reset_takes_the_plan_of_coarse_0():
    _, reset_arg = rtl_plan()
    assert reset_arg == 0


def test_reset_test_expects_the_plan_of_coarse_0():
    text = (ROOT / "benches" / "rows" / "logic_reset.sv").read_text()
    m = re.search(r"localparam\s+logic\s*\[1:0\]\s*G_RESET\s*=\s*2'd([0-3])\s*;", text)
    assert m, "benches/rows/logic_reset.sv: no G_RESET"
    assert int(m.group(1)) == PLAN[0]


def test_model_bench_fits_at_the_plan_step():
    # one step for every coarse code: the model bench compares the channel and the model there
    assert set(PLAN.values()) == {model.PLAN_STEP}


@pytest.mark.parametrize("deck", sorted(GP_DECKS))
def test_deck_plan_lines(deck):
    ctl = control(lines_of(deck))
    sets = {}
    for s in ctl:
        m = re.match(r"^set\s+gp(\d)\s*=\s*(\S+)$", s)
        if m:
            n = int(m.group(1))
            assert n not in sets, f"{deck}: gp{n} set twice"
            assert re.fullmatch(r"[0-3]", m.group(2)), f"{deck}: gp{n} = {m.group(2)} is not a step"
            sets[n] = int(m.group(2))
    assert sorted(sets) == sorted(GP_DECKS[deck]), f"{deck}: plan lines for coarse {sorted(sets)}"
    for n, step in sets.items():
        assert step == PLAN[n], f"{deck}: coarse {n} at gain step {step}, the plan says {PLAN[n]}"
        assert any(re.search(rf"\$gp{n}\b", s) for s in ctl), f"{deck}: gp{n} is set but not used"
    for src in ("Vg0", "Vg1"):
        assert any(re.match(rf"^alter\s+{src}\s+dc\s*=", s, re.I) for s in ctl), \
            f"{deck}: {src} is never set"


def pin_index(cell):
    path, pins = CELLS[cell]
    for s in lines_of(path):
        tok = s.split()
        if tok[0].lower() == ".subckt" and tok[1].lower() == cell:
            ports = [t.lower() for t in tok[2:] if "=" not in t]
            return [ports.index(p) for p in pins]
    raise AssertionError(f"{path}: no .subckt {cell}")


def node_level(top, node, deck):
    """1 (vdd) or 0 (ground) of a node of the deck's top-level netlist."""
    if node in ("vdd",):
        return 1
    if node in ("0", "vss", "gnd"):
        return 0
    for s in top:
        tok = s.split()
        if tok[0][0].lower() == "v" and len(tok) >= 4 and tok[1].lower() == node and tok[2] == "0":
            val = [t for t in tok[3:] if t.lower() != "dc"]
            if val and val[0].lower() == "{vdd}":
                return 1
            if val and re.fullmatch(r"0(\.0*)?", val[0]):
                return 0
            raise AssertionError(f"{deck}: node {node}: source {tok[0]} at {' '.join(tok[3:])}, "
                                 "not read as a level")
    ends = set()
    for s in top:
        tok = s.split()
        if tok[0][0].lower() == "r" and len(tok) >= 4:
            a, b = tok[1].lower(), tok[2].lower()
            if node in (a, b):
                other = b if a == node else a
                if other in ("vdd", "0"):
                    ends.add(1 if other == "vdd" else 0)
    assert len(ends) == 1, f"{deck}: node {node}: level not read (resistors to {sorted(ends)})"
    return ends.pop()


@pytest.mark.parametrize("deck", sorted(PIN_DECKS))
def test_deck_gain_pins(deck):
    top = top_level(lines_of(deck))
    found = 0
    for s in top:
        tok = s.split()
        if tok[0][0].lower() != "x":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        cell = pos[-1].lower()
        if cell not in CELLS:
            continue
        nodes = pos[:-1]
        i0, i1 = pin_index(cell)
        g0 = node_level(top, nodes[i0].lower(), deck)
        g1 = node_level(top, nodes[i1].lower(), deck)
        step = 2 * g1 + g0
        for c in PIN_DECKS[deck]:
            assert step == PLAN[c], f"{deck}: {tok[0]} at gain step {step}, the plan says {PLAN[c]} (coarse {c})"
        found += 1
    assert found, f"{deck}: no tb_channel, ttd_channel or ttd_amp instance found"

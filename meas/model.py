"""The model bench (signoff bench `model`): fit the Verilog-A channel model's
parameters from block runs at the bench's corner, then compare the model with
the channel (transistors, drawn core extracted) at 1 GHz over every code.

    SIGNOFF_DIR=run/folder SIGNOFF_HEADER=... SIGNOFF_NETLIST=... python3 -m meas.model

Three decks, each composed with signoff's header and netlist (the kit's models
at the corner, the cells as signed off) and run by ngspice in $SIGNOFF_DIR:
  benches/rows/model_blocks.sp   section, bank, trim bank, dummy bridge, shaper, input
                            stage and amplifier, alone (the fit reads only these);
  benches/rows/model_channel.sp  the channel, 80 codes, 999 / 1000 / 1001 MHz, trim at
                            mid-code 32;
  benches/rows/model_model.sp    the fitted model in the same surroundings.
The fit never reads the channel's result. Figures: gd_err_pct (worst
|model - channel| / channel group delay at 1 GHz over the 80 codes) and the
model's own coarse span and fine figures.

Every element value is per side of the differential line, as the model has
it: an admittance read from a differential drive is Y = (I_p - I_n)/(V_p - V_n).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .common import MeasError, format_figures, group_delay, index_at, read_ac, worst

ROOT = Path(__file__).resolve().parents[1]
F0 = 1e9
W0 = 2 * math.pi * F0
COARSE = range(5)
FINE = range(16)
# The gain plan's step (README "Gain plan"; rtl/ttd_ctrl.sv's gain_plan): step 3 at every coarse code.
# The model has one input network, one pair of poles and one output admittance for its four steps:
# they are read from the amplifier at this step, where the channel and the model are compared.
PLAN_STEP = 3

# Ideal elements of the netlist, the same at every corner (no run reads them better). The end
# coil's inductance is read from the channel's netlist (end_coil() below: XL0P's l=), so that a
# refit of the coil reaches the model; its R follows from the Q that ttd_coil sets.
CHANNEL_NETLIST = ROOT / "spice" / "ttd_channel.spice"
Q_COIL = 10.0                           # ttd_coil: Q = 10 at 2 GHz
C_LEAD = 4e-15                          # ttd_coil's estimated lead capacitance, an end
TRIM_TOP = 63                           # the trim word's top code (ttd_trim, 6 bits)
K_IN = 0.7                              # stated input level, x vdd (ttd_inbias's reference)
# Bench loads of benches/rows/model_blocks.sp, per side
C_LOAD_OUT = 100e-15                    # the amplifier's next stage, a side
R_LOAD_OUT = 50.0                       # 100 ohm differential


# ---------------------------------------------------------------- fitting (pure numpy)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def end_coil(path=CHANNEL_NETLIST):
    """(L, R) of the near-end coil: the l= of ttd_channel's XL0P and XL0N (both must
    agree), R from ttd_coil's Q of 10 at 2 GHz."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    vals = {}
    for ln in path.read_text().splitlines():
        m = re.match(r"^\s*(XL0[PN])\s+\S+\s+\S+\s+ttd_coil\s+l\s*=\s*([0-9.eE+-]+?)([fpnum]?)\s*$",
                     ln, re.IGNORECASE)
        if m:
            vals[m.group(1).upper()] = float(m.group(2)) * SUFFIX[m.group(3).lower()]
    if sorted(vals) != ["XL0N", "XL0P"]:
        raise MeasError(f"{path}: end coils XL0P and XL0N not found as 'ttd_coil l=...' (found {sorted(vals)})")
    if vals["XL0P"] != vals["XL0N"]:
        raise MeasError(f"{path}: XL0P and XL0N differ ({vals['XL0P']:g}, {vals['XL0N']:g})")
    l = vals["XL0P"]
    if not 0 < l < 1e-7:
        raise MeasError(f"{path}: end coil l = {l:g} H")
    return l, 2 * math.pi * 2e9 * l / Q_COIL


def centre(f, path=""):
    """Index of the 1 GHz point, with a neighbour each side."""
    return index_at(f, F0, path)


def two_port(fa, a, fb, b, path=""):
    """Per-side Y matrix (Y11, Y12, Y21, Y22 arrays) from two runs, one driven
    at port a and one at port b, each holding the currents into the ports
    (ia, ib) and the port voltages (va, vb), whatever loads the quiet port:
    [I(a run), I(b run)] = Y [V(a run), V(b run)]."""
    if len(fa) != len(fb) or np.any(np.abs(fa - fb) > 1e-6 * fa):
        raise MeasError(f"{path}: the two drives' frequency grids differ")
    det = a["va"] * b["vb"] - b["va"] * a["vb"]
    if np.any(np.abs(det) < 1e-12 * np.abs(a["va"] * b["vb"])) or np.any(det == 0):
        raise MeasError(f"{path}: the two drives are not independent")
    # inverse of V = [[va_a, va_b], [vb_a, vb_b]]
    i11, i12 = b["vb"] / det, -b["va"] / det
    i21, i22 = -a["vb"] / det, a["va"] / det
    y11 = a["ia"] * i11 + b["ia"] * i21
    y12 = a["ia"] * i12 + b["ia"] * i22
    y21 = a["ib"] * i11 + b["ib"] * i21
    y22 = a["ib"] * i12 + b["ib"] * i22
    return y11, y12, y21, y22


def slope(f, x, path=""):
    """dx/dw at 1 GHz, by the centred difference over its neighbours."""
    i = centre(f, path)
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return float((x[i + 1] - x[i - 1]) / (w[i + 1] - w[i - 1]))


def fit_pi(f, y11, y12, y21, y22, path=""):
    """A pi at 1 GHz: series arm Zs = -1/Y21 (reciprocal: the mean of Y12 and
    Y21), shunt arm at each end Y11 + Y21 (a) and Y22 + Y21 (b). Each reactance
    is taken by its slope, as a group delay sees it: L = d Im(Zs)/dw,
    C = d Im(Y)/dw; the losses by their value at 1 GHz: R = Re(Zs), G = Re(Y).
    (The bridge's straight state has a series inductance that falls with
    frequency, 1.1 nH at 0.5 GHz to 0.6 nH at 2.5 GHz at tt: its value at 1 GHz
    would read 3 ps a section too long; its slope reads the section's delay.)"""
    i = centre(f, path)
    ym = 0.5 * (y12 + y21)
    if np.any(np.abs(ym) == 0):
        raise MeasError(f"{path}: no transfer through the section")
    zs = -1.0 / ym
    ya = y11 + ym
    yb = y22 + ym
    out = {"l": slope(f, zs.imag, path), "r": zs[i].real,
           "ca": slope(f, ya.imag, path), "ga": ya[i].real,
           "cb": slope(f, yb.imag, path), "gb": yb[i].real}
    if not (out["l"] > 0 and out["ca"] > 0 and out["cb"] > 0):
        raise MeasError(f"{path}: the section is not a low-pass pi (L {out['l']:g}, "
                        f"C {out['ca']:g} / {out['cb']:g})")
    return out


def shunt(f, i_d, v_d, path=""):
    """(C, G) of a one-port read from a differential drive: C = d Im(Y)/dw
    and G = Re(Y) at 1 GHz."""
    i = centre(f, path)
    if np.any(np.abs(v_d) == 0):
        raise MeasError(f"{path}: drive is zero")
    y = i_d / v_d
    return slope(f, y.imag, path), float(y[i].real)


def fit_shaper(f, y11, y12, y21, y22, path=""):
    """ttd_shaper: series arm a coil with its R and a capacitance across it,
    1/(R + jwL) + jwC = -Y21, fitted over the sweep by least squares in the
    linear form Ys R + jw Ys L - jw (C R) + w^2 (C L) = 1; shunt arms at 1 GHz."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    ys = -0.5 * (y12 + y21)
    a = np.column_stack([ys, 1j * w * ys, -1j * w, w ** 2 + 0j])
    am = np.vstack([a.real, a.imag])
    bm = np.concatenate([np.ones(len(w)), np.zeros(len(w))])
    scale = np.max(np.abs(am), axis=0)         # columns differ by 1e20: scale them first
    p, *_ = np.linalg.lstsq(am / scale, bm, rcond=None)
    r, l, cr, cl = p / scale
    if not l > 0:
        raise MeasError(f"{path}: shaper coil not found (L {l:g})")
    c = cl / l
    i = int(np.argmin(np.abs(w - W0)))
    if abs(w[i] - W0) > 1e-6 * W0:
        raise MeasError(f"{path}: no point at 1 GHz")
    ya = y11[i] - ys[i]
    yb = y22[i] - ys[i]
    return {"lsh": l, "rsh": r, "csh": c, "csha": ya.imag / W0, "cshb": yb.imag / W0}


def delay_of(f, h, path=""):
    """Group delay at 1 GHz (centred difference over the neighbours)."""
    return float(group_delay(f, h, path)[centre(f, path)])


def one_pole(tau_g, w=W0):
    """Time constant of one real pole with group delay tau_g at w:
    tau_g = t / (1 + w^2 t^2), the smaller root; 0 for tau_g <= 0."""
    if tau_g <= 0:
        return 0.0
    d = 1 - 4 * (w * tau_g) ** 2
    if d < 0:
        raise MeasError(f"group delay {tau_g * 1e12:g} ps is beyond one pole at "
                        f"{w / 2 / math.pi / 1e9:g} GHz")
    return (1 - math.sqrt(d)) / (2 * w ** 2 * tau_g)


def two_equal_poles(tau_g, w=W0):
    """Time constant t of two equal real poles with group delay tau_g at w:
    tau_g = 2 t / (1 + w^2 t^2)."""
    return one_pole(tau_g / 2, w)


def fit_input(f, v, path=""):
    """Input stage (ttd_input with ttd_inbias): input admittance gi + jw ci;
    (each capacitance by its slope, as in fit_pi);
    output admittance at the drains ge0 + jw ce0 (injection run less the
    bench's line load); transconductance into the line: the drains' short-
    circuit current over the input voltage, gmi / (1 + jw taui)."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    i = centre(f, path)
    yl = 1 / (50 + 1 / (1j * w * 1e-9)) + 1 / (42 + 1j * w * 1e-6)
    for k in ("vin", "vl2"):
        if np.any(np.abs(v[k]) == 0):
            raise MeasError(f"{path}: {k} is zero")
    yin = v["iin"] / v["vin"]
    yout = 2 / v["vl2"] - yl
    g = v["vl1"] * (yl + yout) / v["vin"]
    if not g[i].real > 0:
        raise MeasError(f"{path}: the input stage does not pass its current (gm {g[i]:g})")
    taui = one_pole(delay_of(f, g, path))
    return {"gi": yin[i].real, "ci": slope(f, yin.imag, path),
            "ge0": yout[i].real, "ce0": slope(f, yout.imag, path),
            "gmi": abs(g[i]) * math.sqrt(1 + (W0 * taui) ** 2), "taui": taui}


def fit_amp(steps, fo, vo, path=""):
    """Amplifier (ttd_amp with ttd_cmfb, ttd_bias): input admittance at the
    line side gai + jw cai and the two poles, at the gain plan's step
    (PLAN_STEP); output admittance goa + jw coa (the output drive, made at that
    step, less the bench's 100 fF); transconductance = the outputs' short-
    circuit current over the input voltage, gm / (1 + jw t)^2 with two equal
    poles from its group delay; gm at each gain step gives the crossed fractions
    of segments A (g0 = 0) and B (g1 = 0): gm = gm3 (1 - 2 (xa (1-g0) + xb (1-g1)))."""
    w = 2 * math.pi * np.asarray(fo, dtype=float)
    io = centre(fo, path)
    if np.any(np.abs(vo["vao"]) == 0):
        raise MeasError(f"{path}: output drive is zero")
    yo = vo["iao"] / vo["vao"] - 1j * w * C_LOAD_OUT
    out = {"goa": yo[io].real, "coa": slope(fo, yo.imag, path)}
    gms = {}
    for g, (f, v) in steps.items():
        if len(f) != len(fo) or np.any(np.abs(f - fo) > 1e-6 * f):
            raise MeasError(f"{path}: gain step {g} grid differs from the output drive's")
        i = centre(f, path)
        if np.any(np.abs(v["vai"]) == 0):
            raise MeasError(f"{path}: amplifier input is zero at step {g}")
        gt = v["vao"] * (1 / R_LOAD_OUT + 1j * w * C_LOAD_OUT + yo) / v["vai"]
        if not gt[i].real > 0:
            raise MeasError(f"{path}: step {g}: transconductance {gt[i]:g} is not in phase")
        t = two_equal_poles(delay_of(f, gt, path))
        gms[g] = (abs(gt[i]) * (1 + (W0 * t) ** 2), t)
        if g == PLAN_STEP:
            yai = v["iai"] / v["vai"]
            out.update(gai=yai[i].real, cai=slope(f, yai.imag, path), ta1=t, ta2=t)
    if sorted(gms) != [0, 1, 2, 3]:
        raise MeasError(f"{path}: gain steps {sorted(gms)}, expected 0..3")
    gm3 = gms[3][0]
    out["gma"] = gm3
    out["xa"] = (1 - gms[2][0] / gm3) / 2
    out["xb"] = (1 - gms[1][0] / gm3) / 2
    out["gm_steps"] = [gms[g][0] for g in range(4)]
    return out


def fit_all(d):
    """Every model parameter from the block tables in folder d."""
    d = Path(d)

    def rd(name, vecs):
        return read_ac(d / name, vecs)

    p = {}
    pis = {}
    for c in (0, 1):
        fa, a = rd(f"sec_s{c}a_n.txt", ["ia", "ib", "va", "vb"])     # driven at a
        fb, b = rd(f"sec_s{c}b_n.txt", ["ia", "ib", "va", "vb"])     # driven at b
        pis[c] = fit_pi(fa, *two_port(fa, a, fb, b, f"section c{c}"), f"section c{c}")
    for c, tag in ((0, "lo"), (1, "hi")):
        p[f"ls_{tag}"] = pis[c]["l"]
        p[f"rs_{tag}"] = pis[c]["r"]
        p[f"ca_{tag}"] = pis[c]["ca"]
        p[f"ga_{tag}"] = pis[c]["ga"]
        p[f"cb_{tag}"] = pis[c]["cb"]
        p[f"gb_{tag}"] = pis[c]["gb"]
    if not p["ls_hi"] > p["ls_lo"]:
        raise MeasError("section: the long state's inductance is not above the short state's")
    f, k0 = rd("bank_k0_n.txt", ["ik", "vk"])
    c0, g0 = shunt(f, k0["ik"], k0["vk"], "bank k0")
    for b in range(4):
        f, kb = rd(f"bank_kf{b}_n.txt", ["ik", "vk"])
        cb, gb = shunt(f, kb["ik"], kb["vk"], f"bank f{b}")
        p[f"cf{b}"] = cb - c0
        p[f"gf{b}"] = gb - g0
    f, t0 = rd("trim_r0_n.txt", ["itr", "vtr"])
    ct0, _ = shunt(f, t0["itr"], t0["vtr"], "trim code 0")
    f, tt = rd(f"trim_r{TRIM_TOP}_n.txt", ["itr", "vtr"])
    ctt, _ = shunt(f, tt["itr"], tt["vtr"], f"trim code {TRIM_TOP}")
    if not (ct0 > 0 and ctt > ct0):
        raise MeasError(f"trim: code {TRIM_TOP} ({ctt:g} F) is not above code 0 ({ct0:g} F)")
    p["ctr0"] = ct0
    p["ctru"] = (ctt - ct0) / TRIM_TOP
    f, dm = rd("dummy_n.txt", ["idum", "vdum"])
    cd, _ = shunt(f, dm["idum"], dm["vdum"], "dummy bridge")
    p["cdum"] = cd / 2          # on one line only: half of it in the per-side model
    fa, a = rd("shaper_ha_w.txt", ["ia", "ib", "va", "vb"])
    fb, b = rd("shaper_hb_w.txt", ["ia", "ib", "va", "vb"])
    p.update(fit_shaper(fa, *two_port(fa, a, fb, b, "shaper"), "shaper"))
    f, v = rd("input_n.txt", ["iin", "vin", "vl1", "vl2"])
    p.update(fit_input(f, v, "input"))
    steps = {g: rd(f"amp_g{g}_n.txt", ["iai", "vai", "vao"]) for g in range(4)}
    fo, vo = rd("ampout_n.txt", ["iao", "vao"])
    amp = fit_amp(steps, fo, vo, "amplifier")
    amp.pop("gm_steps")
    p.update(amp)
    lc0, rc0 = end_coil()
    p.update(lc0=lc0, rc0=rc0, ccl=C_LEAD, kin0=K_IN)
    for k, val in p.items():
        if not math.isfinite(val):
            raise MeasError(f"fitted {k} is not finite")
    return p


def model_card(p, name="ttd_model"):
    """A .model line of ttd_channel_model with the fitted parameters."""
    body = "\n".join(f"+ {k}={v:.8g}" for k, v in sorted(p.items()))
    return f".model {name} ttd_channel_model\n{body}\n"


# ---------------------------------------------------------------- comparing

def code_delays(d, prefix):
    """{(coarse, fine): group delay at 1 GHz in ps} of the 80 code tables."""
    out = {}
    for c in COARSE:
        for fi in FINE:
            path = Path(d) / f"{prefix}_c{c}_f{fi}.txt"
            f, v = read_ac(path, ["vsd", "voutd"])
            if np.any(np.abs(v["vsd"]) == 0):
                raise MeasError(f"{path}: source is zero")
            tau = delay_of(f, v["voutd"] / v["vsd"], str(path)) * 1e12
            if not tau > 0:
                raise MeasError(f"{path}: group delay {tau:g} ps is not positive")
            out[(c, fi)] = tau
    return out


def code_figures(tau):
    """Coarse span, smallest fine span, largest and smallest fine step (ps)."""
    fine_span = {c: tau[(c, 15)] - tau[(c, 0)] for c in COARSE}
    steps = {(c, fi): tau[(c, fi + 1)] - tau[(c, fi)] for c in COARSE for fi in range(15)}
    return {"coarse_span_ps": tau[(4, 0)] - tau[(0, 0)],
            "fine_span_min_ps": worst(fine_span, False)[1],
            "fine_step_max_ps": worst(steps, True)[1],
            "fine_step_min_ps": worst(steps, False)[1]}


def agreement_pct(model, channel):
    """Worst |model - channel| / channel over the codes, in %."""
    if set(model) != set(channel):
        raise MeasError("model and channel codes differ")
    return max(abs(model[k] - channel[k]) / channel[k] for k in channel) * 100.0


# ---------------------------------------------------------------- running

OSDI = re.compile(r"^\s*pre_osdi\s+(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def compose(deck, out, head_lines):
    """The deck in the run folder: its title, the given lines (header and
    netlist includes), then the bench deck's body. A pre_osdi path, and an
    .include of a project file, relative to the project are made absolute
    (ngspice looks for them in the run folder)."""
    lines = (ROOT / deck).read_text().splitlines()
    if not lines:
        raise MeasError(f"{deck}: empty")
    body = []
    for ln in lines[1:]:
        m = OSDI.match(ln)
        if m and not os.path.isabs(m.group(1)):
            ln = f"pre_osdi {ROOT / m.group(1)}"
        m = INCLUDE.match(ln)
        if m and not os.path.isabs(m.group(1)) and (ROOT / m.group(1)).is_file():
            ln = f".include {ROOT / m.group(1)}"
        body.append(ln)
    Path(out).write_text("\n".join([lines[0]] + head_lines + body) + "\n")


def run_ngspice(deck, d, expect):
    """ngspice -b DECK in d; fails on a non-zero exit, an error line, or a
    missing output table."""
    deck = Path(deck).resolve()
    log = Path(d) / (deck.stem + ".log")
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", str(deck)], cwd=d, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if re.match(r"^\s*(error|fatal)", ln, re.IGNORECASE)]
    if rc != 0 or bad:
        raise MeasError(f"{deck}: ngspice failed (exit {rc}): {bad[:3]}; see {log}")
    for name in expect:
        if not (Path(d) / name).is_file():
            raise MeasError(f"{deck}: {name} was not written; see {log}")


def run_model(d, p, vdd, temp):
    """The model deck in folder d over every code; with p, a model card of
    those parameters is written first (else d's model_card.inc is used).
    Returns {code: group delay at 1 GHz in ps}."""
    d = Path(d)
    if p is not None:
        (d / "model_card.inc").write_text(model_card(p))
    compose("benches/rows/model_model.sp", d / "model_model.sp",
            [f".param vdd={vdd:g}", f".temp {temp:g}"])
    run_ngspice(d / "model_model.sp", d, [f"md_c{COARSE[-1]}_f{FINE[-1]}.txt"])
    return code_delays(d, "md")


def read_card(path):
    """{parameter: value} of a model card written by model_card()."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    p = {}
    for ln in path.read_text().splitlines():
        m = re.match(r"^\+ (\w+)=(\S+)$", ln)
        if m:
            try:
                p[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise MeasError(f"{path}: {ln!r}") from exc
    if not p:
        raise MeasError(f"{path}: no parameter")
    return p


def env(name):
    val = os.environ.get(name)
    if not val:
        raise MeasError(f"{name} is not set (run through signoff)")
    return val


def compute(d):
    d = Path(d)
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    kit = [f".include {header}", f".include {netlist}"]
    codes = [f"{c}_f{fi}.txt" for c in COARSE for fi in FINE]
    # 1: block runs, 2: fit
    compose("benches/rows/model_blocks.sp", d / "model_blocks.sp", kit)
    run_ngspice(d / "model_blocks.sp", d, ["amp_g0_n.txt", "shaper_hb_w.txt", f"trim_r{TRIM_TOP}_n.txt"])
    p = fit_all(d)
    (d / "model_card.inc").write_text(
        f"* fitted by meas/model.py from benches/rows/model_blocks.sp at {os.environ.get('SIGNOFF_CORNER', '?')}\n"
        + model_card(p))
    # 3: the channel, 4: the model
    compose("benches/rows/model_channel.sp", d / "model_channel.sp", kit)
    run_ngspice(d / "model_channel.sp", d, ["ch_c" + codes[-1]])
    md = run_model(d, None, vdd, temp)
    ch = code_delays(d, "ch")
    with open(d / "model_codes.csv", "w") as fh:
        fh.write("coarse,fine,channel_ps,model_ps\n")
        for k in sorted(ch):
            fh.write(f"{k[0]},{k[1]},{ch[k]:.4f},{md[k]:.4f}\n")
    mf = code_figures(md)
    return [("gd_err_pct", agreement_pct(md, ch))] + \
        [(f"model_{k}", v) for k, v in mf.items()]


def main(rundir=None):
    try:
        d = rundir or os.environ.get("SIGNOFF_DIR")
        if not d:
            raise MeasError("SIGNOFF_DIR is not set")
        text = format_figures(compute(d))
    except (MeasError, OSError) as exc:
        print(f"meas.model: error: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))

"""Post script of the noise bench: the channel's output noise at 1 GHz split by block.

    SIGNOFF_DIR=run/folder python3 -m meas.noise

Reads noise_split_c{0,4}.raw: ngspice ASCII raw files of a one-point `.noise` analysis at 1 GHz
with a summary, which hold every noise generator's output density and each device's own total
(onoise_<device>, the root of the sum of its generators' squares) and the whole (onoise_spectrum).
Each device total is put in one block by its path in the channel (XT, the channel, in the bench),
and each block's share of the output noise power is printed in percent:

    pct_input_c{C}    input stage: ttd_input's CG pair and current sources, ttd_inbias
    pct_near_rt_c{C}  ttd_input's near terminations (XRT[PN]1..10, XMT[PN]) with their gate line's
                      MIM and wire load (XCRT, Cwvrt)
    pct_line_c{C}     end coils XL0*, sections XS*, dummy bridges XD*
    pct_far_c{C}      far-end network: ttd_shaper (XF), the coils XLT*, ttd_amp's R_T (XRT[pn]1..10,
                      XMT[pn], their gate line's XCRT and Cwvrt) and any series resistance of the
                      gate arm (XRS*, XMS*)
    pct_pair_c{C}     ttd_amp's input pair, every segment (XM[pn][MAB])
    pct_amp_other_c{C}  ttd_amp's cascodes (XC[pn]*), the cascode-node pole's capacitors (XCX[pn][MAB]),
                      tail (XMT), the power-down clamps of the tail and the segment drains (XCTL,
                      XK[pn][MAB]) with their inverter (XPDI*), gain-code drivers (XI*)
    pct_loads_c{C}    ttd_amp's loads (XRL*)
    pct_cmfb_c{C}     ttd_cmfb (XC)
    pct_bias_c{C}     ttd_bias (XB) and ttd_amp's gate bias (XRB*, XRS, XMR, XRV)
    pct_rtref_c{C}    the terminations' servo: ttd_rtref (XR) and its external reference resistor
                      on the bench side (Rref), whose noise the servo carries to every R_T gate
    pct_source_c{C}   the bench's source resistors (the source's own noise)
    pct_bench_c{C}    every other bench-side device (the code pins' 1 kohm)

A device is placed by its whole path below the bench (the element letter dropped): inside ttd_amp
(XA) and ttd_input (XI) by the name one level down, the instance of a kit device or the element
itself (so a plain element such as Cwvrt is placed too). A device that fits no block, a raw file
without the whole, or blocks that do not add up to the whole within 0.5 % fail the run: nothing is
printed.
"""

import re
import sys
from pathlib import Path

from .common import MeasError, main_wrapper

CODES = (0, 4)
F0 = 1e9
SUM_TOL = 0.005

BLOCKS = ("input", "near_rt", "line", "far", "pair", "amp_other", "loads", "cmfb", "bias",
          "rtref", "source", "bench")

# (block, regular expression on the name one level below the block's instance, lower case; the
# device's element letter is stripped first). The far and near R_T: ten poly units a side
# (xrt[pn]1..10), the triode device (xmt[pn]) and their gate line vrt (MIM xcrt, wire load cwvrt).
AMP_RULES = [
    ("pair", r"xm[pn][mab]"),
    ("far", r"xrt[pn]\d*|xmt[pn]|xcrt|cwvrt|xrs[pn]\d*|xms[pn]"),
    ("loads", r"xrl[pn]\d*"),
    ("amp_other", r"xc[pn]\w*|xcx[pn][mab]|xmt|xctl|xi[np]\w*|xk[pn][mab]|xpdi\w*"),
    ("bias", r"xrb[pn]|xrs|xmr|xrv"),
]
INPUT_RULES = [
    ("near_rt", r"xrt[pn]\d*|xmt[pn]|xcrt|cwvrt"),
    ("input", r"x\w+"),
]
CHANNEL_RULES = [
    ("line", r"xl0[pn]|xs\d|xd\d|xtr"),
    ("far", r"xf|xlt[pn]"),
    ("input", r"xib"),
    ("cmfb", r"xc"),
    ("bias", r"xb"),
    ("rtref", r"xr"),
]
SOURCE_DEVICES = ("rsp", "rsn")
# the external reference resistor of ttd_rtref's pin rref, on the bench side
RTREF_DEVICES = ("rref",)
BENCH_RULE = r"r[cfgt]\d"


def read_raw_point(path):
    """{vector name (lower case): value} of a one-point ASCII raw file (real data)."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasError(f"{path}: unreadable ({exc})") from exc
    head = {}
    i = 0
    while i < len(lines) and lines[i] != "Variables:":
        if ":" in lines[i]:
            k, v = lines[i].split(":", 1)
            head[k.strip()] = v.strip()
        i += 1
    try:
        nvar = int(head["No. Variables"])
        npts = int(head["No. Points"])
    except (KeyError, ValueError) as exc:
        raise MeasError(f"{path}: not an ngspice raw file header") from exc
    if "complex" in head.get("Flags", ""):
        raise MeasError(f"{path}: complex data, a noise analysis expected")
    if npts != 1:
        raise MeasError(f"{path}: {npts} points, one expected")
    names = []
    for k in range(nvar):
        try:
            names.append(lines[i + 1 + k].split()[1].lower())
        except IndexError as exc:
            raise MeasError(f"{path}: variable list cut short") from exc
    try:
        j = lines.index("Values:", i)
    except ValueError as exc:
        raise MeasError(f"{path}: no values") from exc
    vals = []
    for ln in lines[j + 1:]:
        toks = ln.split()
        if toks:
            try:
                vals.append(float(toks[-1]))
            except ValueError as exc:
                raise MeasError(f"{path}: not a number: {ln!r}") from exc
    if len(vals) != nvar:
        raise MeasError(f"{path}: {len(vals)} values for {nvar} variables")
    return dict(zip(names, vals))


def device_totals(vectors):
    """{device name: output density} of each device's own total: the onoise vectors that have
    generators (the same name followed by '.' or '_' and one more word, as ngspice writes them:
    'onoise_rsp' with 'onoise_rsp_thermal'; 'onoise.m.x1.msky130_fd_pr__nfet_01v8' with '....id')."""
    names = {n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum"}
    totals = {}
    for n in names:
        parent = re.sub(r"[._][^._]*$", "", n)
        if parent != n and parent in names:
            totals[parent] = vectors[parent]
    if not totals:
        raise MeasError("no device noise in the file (a summary analysis expected)")
    return totals


def device_path(name):
    """A device's path from the bench down, its element letter dropped:
    'onoise_r.xt.xa.xrsp1.rbody' -> 'xt.xa.xrsp1.rbody',
    'onoise.m.xt.xa.xmpm.msky130_fd_pr__nfet_01v8_lvt' -> 'xt.xa.xmpm.msky130_fd_pr__nfet_01v8_lvt',
    'onoise_r.xt.xltn.r1' -> 'xt.xltn.r1', a plain element of ttd_input 'onoise_c.xt.xi.cwvrt' ->
    'xt.xi.cwvrt'; a device of the bench itself keeps its name: 'onoise_rsp' -> 'rsp'."""
    body = re.sub(r"^onoise[._]", "", name)
    parts = body.split(".")
    if len(parts) == 1:
        return parts[0]
    # the element letter first (m, r, ...)
    return ".".join(parts[1:])


def classify(path):
    """Block of a device path (from the bench down, as device_path gives it), or None. Inside the
    channel (XT) the block is its instance's; inside ttd_amp (XA) and ttd_input (XI) the name one
    level down decides: a kit device's instance (xrtp1, xmtp) or a plain element (cwvrt)."""
    if path in SOURCE_DEVICES:
        return "source"
    if path in RTREF_DEVICES:
        return "rtref"
    if re.fullmatch(BENCH_RULE, path):
        return "bench"
    parts = path.split(".")
    if len(parts) < 2 or parts[0] != "xt":
        return None
    inst = parts[1]
    rules = None
    if inst == "xa":
        rules = AMP_RULES
    elif inst == "xi":
        rules = INPUT_RULES
    if rules is not None:
        if len(parts) < 3:
            return None
        for block, rx in rules:
            if re.fullmatch(rx, parts[2]):
                return block
        return None
    for block, rx in CHANNEL_RULES:
        if re.fullmatch(rx, inst):
            return block
    return None


def split(vectors, path=""):
    """{block: percent of the output noise power}."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise MeasError(f"{path}: no onoise_spectrum or frequency")
    if abs(vectors["frequency"] - F0) > 1e-6 * F0:
        raise MeasError(f"{path}: at {vectors['frequency']:.6g} Hz, not 1 GHz")
    total = vectors["onoise_spectrum"] ** 2
    if not total > 0:
        raise MeasError(f"{path}: no output noise")
    shares = dict.fromkeys(BLOCKS, 0.0)
    for name, dens in device_totals(vectors).items():
        if dens == 0:
            continue
        block = classify(device_path(name))
        if block is None:
            raise MeasError(f"{path}: device {name} fits no block")
        shares[block] += dens ** 2
    s = sum(shares.values())
    if abs(s / total - 1) > SUM_TOL:
        raise MeasError(f"{path}: blocks add up to {100 * s / total:.2f} % of the output noise")
    return {b: 100 * v / total for b, v in shares.items()}


def compute(rundir):
    figures = []
    for c in CODES:
        p = Path(rundir) / f"noise_split_c{c}.raw"
        shares = split(read_raw_point(p), p)
        figures += [(f"pct_{b}_c{c}", shares[b]) for b in BLOCKS]
    return figures


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.noise")


if __name__ == "__main__":
    sys.exit(main())

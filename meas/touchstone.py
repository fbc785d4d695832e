"""Touchstone export of the sparam bench: one single-ended four-port file a code, and a check of one
code's differential figures against the ac bench.

    python3 -m meas.touchstone SPARAM_RUN OUT_DIR --label TEXT [--check-ac AC_RUN] [--check C F]

SPARAM_RUN holds the sparam bench's sp_c{C}_f{F}_g{G}_p{P}.txt (frequency, vsrc, v1..v4; complex):
port P driven by the EMF vsrc behind 50 ohm, the other three ports terminated in 50 ohm. Ports
1 inp, 2 inn, 3 outp, 4 outn. With every port at 50 ohm, S_iP = 2 v_i / vsrc for i != P and
S_PP = 2 v_P / vsrc - 1. Writes OUT_DIR/ttd_c{C}_f{F}.s4p (Touchstone 1.0, Hz, real and imaginary,
50 ohm), whose comment lines carry the label (the run and its commit).

With --check-ac, the file of code (C, F) is read back, the benches' next stage (100 fF a side on
ports 3 and 4) is added as a shunt admittance, the ports are combined into mixed mode (scikit-rf
se2gmm), and its Sdd21 at 1 GHz (dB, group delay) and worst Sdd11 over 0.5 to 2.5 GHz are compared
with the ac bench's own files of that code (meas.ac). Prints the figures of both and fails when they
differ by more than the tolerances below.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from .ac import COARSE, FINE, GAIN_STEPS, code_response, find_ac_files
from .common import MeasError, band_indices, db, group_delay, index_at, read_ac

PORTS = (1, 2, 3, 4)
PORT_NAMES = {1: "inp", 2: "inn", 3: "outp", 4: "outn"}
Z0 = 50.0
C_NEXT = 100e-15          # the benches' next stage, a side on the outputs
F0 = 1e9
BAND = (0.5e9, 2.5e9)
SP_NAME = re.compile(r"^sp_c(\d+)_f(\d+)_g(\d+)_p(\d+)\.txt$")
VECTORS = ["vsrc", "v1", "v2", "v3", "v4"]

# Tolerances of the check. The two benches differ in the output's common-mode termination (the ac
# bench's 100 ohm floating load leaves it open, the four-port terminates each output in 50 ohm) and
# in the frequency step (10 against 20 MHz for the group delay's centred difference). At tt (sparam
# run of f6794d4 against the whole run of 4e77994, coarse 0 and 4, fine 0) they agree within
# 0.001 dB and 0.001 ps; the tolerances leave room for that and catch a wrong port or load.
TOL_SDD21_DB = 0.01
TOL_TAU_PS = 0.05
TOL_SDD11_DB = 0.05


def find_sp_files(rundir):
    """{(C, F): (G, {P: path})}: every code of the ac bench's range, all four ports, one gain step
    a coarse code."""
    rundir = Path(rundir)
    if not rundir.is_dir():
        raise MeasError(f"{rundir}: run folder missing")
    found = {}
    for p in sorted(rundir.iterdir()):
        m = SP_NAME.match(p.name)
        if not m:
            continue
        c, f, g, port = (int(x) for x in m.groups())
        if c not in COARSE or f not in FINE or g not in GAIN_STEPS or port not in PORTS:
            raise MeasError(f"{p}: code or port out of range")
        entry = found.setdefault((c, f), {})
        if port in entry:
            raise MeasError(f"{p}: second file for coarse {c} fine {f} port {port}")
        entry[port] = (g, p)
    out = {}
    for c in COARSE:
        steps = set()
        for f in FINE:
            entry = found.get((c, f), {})
            missing = [port for port in PORTS if port not in entry]
            if missing:
                raise MeasError(f"{rundir}: coarse {c} fine {f}: no file for port(s) "
                                f"{', '.join(map(str, missing))}")
            gs = {g for g, _ in entry.values()}
            if len(gs) != 1:
                raise MeasError(f"{rundir}: coarse {c} fine {f}: ports at gain steps {sorted(gs)}")
            steps |= gs
            out[(c, f)] = (gs.pop(), {port: path for port, (_, path) in entry.items()})
        if len(steps) != 1:
            raise MeasError(f"{rundir}: coarse {c} has files at gain steps {sorted(steps)}; "
                            "one gain step per coarse code expected")
    return out


def s_matrix(port_files):
    """(f, S[nf, 4, 4]) from the four files of one code."""
    freq = None
    s = None
    for port in PORTS:
        path = port_files[port]
        f, v = read_ac(path, VECTORS)
        if freq is None:
            freq = f
            s = np.zeros((len(f), 4, 4), dtype=complex)
        elif len(f) != len(freq) or np.any(np.abs(f - freq) > 1e-6 * freq):
            raise MeasError(f"{path}: frequency grid differs from port 1's file")
        e = v["vsrc"]
        if np.any(np.abs(e) == 0):
            raise MeasError(f"{path}: the driven EMF vsrc is zero at some frequency")
        for i in PORTS:
            s[:, i - 1, port - 1] = 2.0 * v[f"v{i}"] / e - (1.0 if i == port else 0.0)
    return freq, s


def write_s4p(path, f, s, comments):
    """Touchstone 1.0 file of a single-ended four-port (Hz, RI, 50 ohm)."""
    import skrf
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z0)
    net.comments = "\n".join(comments)
    path = Path(path)
    net.write_touchstone(str(path.with_suffix("")), skrf_comment=False, form="ri")
    if not path.is_file():
        raise MeasError(f"{path}: not written")
    return path


def export(rundir, outdir, label):
    if not label or not label.strip():
        raise MeasError("a label (the run and its commit) is required")
    files = find_sp_files(rundir)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for (c, fi), (g, ports) in sorted(files.items()):
        f, s = s_matrix(ports)
        comments = [
            f"hardtruedelay channel, coarse code {c}, fine code {fi}, gain step {g}",
            f"run: {label}",
            "ports: 1 inp, 2 inn, 3 outp, 4 outn; single-ended, 50 ohm each",
            "inputs at the stated level vdd x 0.7; outputs AC-coupled 50 ohm terminations",
            "the next stage (100 fF a side in the benches) is not included",
            f"generated by meas.touchstone from the sparam bench ({Path(rundir).name})",
        ]
        written.append(write_s4p(outdir / f"ttd_c{c}_f{fi}.s4p", f, s, comments))
    return written


def add_shunt_c(f, s, ports, c):
    """S of the four-port with a shunt capacitance c to ground at each of the given ports (1-based)."""
    import skrf
    y = skrf.network.s2y(s, z0=Z0)
    w = 2.0 * math.pi * np.asarray(f)
    for p in ports:
        y[:, p - 1, p - 1] += 1j * w * c
    return skrf.network.y2s(y, z0=Z0)


def mixed_mode(s):
    """Mixed-mode S of the four-port (ports 1 inp, 2 inn, 3 outp, 4 outn): [D1 D2 C1 C2]."""
    import skrf
    # se2gmm pairs ports (0, 1) and (2, 3), as inp-inn and outp-outn are numbered already, and
    # returns the modes in the order d0, d1, c0, c1
    net = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1, len(s) + 1), unit="Hz"),
                       s=s, z0=Z0)
    net.se2gmm(p=2)
    return net.s


def diff_figures(f, sdd21, sdd11, path=""):
    """(|Sdd21| dB at 1 GHz, tau at 1 GHz in ps, worst Sdd11 dB over 0.5..2.5 GHz)."""
    i0 = index_at(f, F0, path)
    tau = group_delay(f, sdd21, path)
    band = band_indices(f, *BAND, path, centred=False)
    return float(db(sdd21[i0])), float(tau[i0] * 1e12), float(np.max(db(sdd11[band])))


def check(s4p, ac_run, c, fi):
    """Figures of code (c, fi) from the .s4p (with the next stage added) and from the ac bench."""
    import skrf
    s4p = Path(s4p)
    if not s4p.is_file():
        raise MeasError(f"{s4p}: missing")
    net = skrf.Network(str(s4p))
    if net.nports != 4:
        raise MeasError(f"{s4p}: {net.nports} ports, expected 4")
    f = net.f
    mm = mixed_mode(add_shunt_c(f, net.s, (3, 4), C_NEXT))
    ts = diff_figures(f, mm[:, 1, 0], mm[:, 0, 0], s4p)
    files = find_ac_files(Path(ac_run), fine=[fi])
    _, ac_path = files[(c, fi)]
    fa, tau_a, s21_a, s11_a = code_response(ac_path)
    ac = diff_figures(fa, s21_a, s11_a, ac_path)
    limits = (TOL_SDD21_DB, TOL_TAU_PS, TOL_SDD11_DB)
    names = ("sdd21_1g_db", "tau_1g_ps", "sdd11_max_db")
    bad = [f"{n}: {a:.4f} (s4p) against {b:.4f} (ac), tolerance {t}"
           for n, a, b, t in zip(names, ts, ac, limits) if not abs(a - b) <= t]
    return names, ts, ac, bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m meas.touchstone",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("rundir", help="the sparam bench's run folder")
    ap.add_argument("outdir", help="where the .s4p files go")
    ap.add_argument("--label", required=True, help="the run and its commit, for the comment lines")
    ap.add_argument("--check-ac", default=None, help="an ac bench run folder of the same corner")
    ap.add_argument("--check", nargs=2, type=int, default=(4, 0), metavar=("C", "F"),
                    help="the code checked against the ac bench (default coarse 4, fine 0)")
    args = ap.parse_args(argv)
    try:
        written = export(args.rundir, args.outdir, args.label)
        print(f"meas.touchstone: {len(written)} files in {args.outdir}")
        if args.check_ac:
            c, fi = args.check
            s4p = Path(args.outdir) / f"ttd_c{c}_f{fi}.s4p"
            names, ts, ac, bad = check(s4p, args.check_ac, c, fi)
            for n, a, b in zip(names, ts, ac):
                print(f"{n}_s4p = {a:.6g}")
                print(f"{n}_ac = {b:.6g}")
            if bad:
                raise MeasError(f"{s4p.name} disagrees with the ac bench: " + "; ".join(bad))
            print(f"meas.touchstone: coarse {c} fine {fi} agrees with the ac bench")
    except (MeasError, OSError, ValueError) as exc:
        print(f"meas.touchstone: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

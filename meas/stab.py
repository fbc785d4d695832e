"""Post script of the stab bench: the smallest Edwards-Sinsky mu factor of the channel's
differential and common-mode two-ports over frequency and codes.

    SIGNOFF_DIR=run/folder python3 -m meas.stab

Reads stab_c{C}_f{F}_g{G}_p{P}.txt (frequency, vsrc, v1..v4; complex), the four files of each code
(port P driven by the EMF vsrc behind 50 ohm, the other ports terminated in 50 ohm; ports 1 inp,
2 inn, 3 outp, 4 outn), builds the single-ended four-port (meas.touchstone.s_matrix), converts it
to mixed mode (scikit-rf se2gmm: differential pair in, differential pair out, each mode referred to
100 ohm differential and 25 ohm common) and takes each mode's two-port: Sdd (D1 D2) and Scc (C1 C2).

    mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|),   Delta = S11 S22 - S12 S21

(Edwards and Sinsky, "A new criterion for linear 2-port stability using geometrically derived
parameters"): the two-port is unconditionally stable at a frequency if and only if mu > 1 there.
A passive two-port has mu >= 1 (a lossless or series-element one exactly 1).

Prints mu_dd_min and mu_cc_min (smallest over every frequency and code), mu_min (the smaller of the
two), the frequency of each (GHz) and each code's own minimum (mu_dd_c{C}_f{F}_g{G} and mu_cc_...).
"""

import re
import sys

import numpy as np

from .common import MeasError, main_wrapper
from .touchstone import PORTS, mixed_mode, s_matrix

STAB_NAME = re.compile(r"^stab_c(\d+)_f(\d+)_g(\d+)_p(\d+)\.txt$")
F_LO = 10e6                # the sweep must cover 10 MHz to 40 GHz (1 ppm of rounding)
F_HI = 40e9
MIN_POINTS_PER_DECADE = 20


def mu_factor(s2):
    """mu of two-port S parameters s2[nf, 2, 2] (load-side Edwards-Sinsky factor)."""
    s2 = np.asarray(s2, dtype=complex)
    if s2.ndim != 3 or s2.shape[1:] != (2, 2):
        raise MeasError(f"two-port S expected, got shape {s2.shape}")
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    den = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(den == 0):
        raise MeasError("mu factor undefined: S22 - conj(S11) Delta and S12 S21 both zero")
    mu = (1.0 - np.abs(s11) ** 2) / den
    if not np.all(np.isfinite(mu)):
        raise MeasError("mu factor not finite")
    return mu


def mode_two_ports(s4):
    """(Sdd, Scc) two-ports [nf, 2, 2] of a single-ended four-port (1 inp, 2 inn, 3 outp, 4 outn)."""
    mm = mixed_mode(s4)                 # order D1 D2 C1 C2
    return mm[:, 0:2, 0:2], mm[:, 2:4, 2:4]


def find_stab_files(rundir):
    """{(C, F, G): {P: path}}: at least one code, all four ports of each."""
    found = {}
    for p in sorted(rundir.iterdir()):
        m = STAB_NAME.match(p.name)
        if not m:
            continue
        c, f, g, port = (int(x) for x in m.groups())
        if port not in PORTS:
            raise MeasError(f"{p}: port {port} out of range 1..4")
        entry = found.setdefault((c, f, g), {})
        entry[port] = p
    if not found:
        raise MeasError(f"{rundir}: no stab_c*_f*_g*_p*.txt files")
    for code, entry in found.items():
        missing = [port for port in PORTS if port not in entry]
        if missing:
            raise MeasError(f"{rundir}: coarse {code[0]} fine {code[1]} gain {code[2]}: no file for "
                            f"port(s) {', '.join(map(str, missing))}")
    return found


def check_grid(f, path=""):
    """The sweep spans 10 MHz to 40 GHz with enough points a decade to see a peak."""
    if f[0] > F_LO * (1 + 1e-6) or f[-1] < F_HI * (1 - 1e-6):
        raise MeasError(f"{path}: sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover "
                        f"{F_LO:.4g} to {F_HI:.4g} Hz")
    decades = np.log10(f[-1] / f[0])
    if (len(f) - 1) / decades < MIN_POINTS_PER_DECADE:
        raise MeasError(f"{path}: {len(f)} points over {decades:.2f} decades; at least "
                        f"{MIN_POINTS_PER_DECADE} a decade needed")


def compute(rundir):
    files = find_stab_files(rundir)
    figures = []
    worst = {"dd": (np.inf, None, None), "cc": (np.inf, None, None)}
    for (c, fi, g), entry in sorted(files.items()):
        f, s4 = s_matrix(entry)
        check_grid(f, entry[1])
        sdd, scc = mode_two_ports(s4)
        for mode, s2 in (("dd", sdd), ("cc", scc)):
            mu = mu_factor(s2)
            i = int(np.argmin(mu))
            figures.append((f"mu_{mode}_c{c}_f{fi}_g{g}", mu[i]))
            if mu[i] < worst[mode][0]:
                worst[mode] = (mu[i], f[i], (c, fi, g))
    mu_dd, f_dd, _ = worst["dd"]
    mu_cc, f_cc, _ = worst["cc"]
    figures += [("mu_dd_min", mu_dd), ("mu_dd_min_f_ghz", f_dd / 1e9),
                ("mu_cc_min", mu_cc), ("mu_cc_min_f_ghz", f_cc / 1e9),
                ("mu_min", min(mu_dd, mu_cc))]
    return figures


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.stab")


if __name__ == "__main__":
    sys.exit(main())

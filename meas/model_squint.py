"""Beam-squint record on the model (make model-squint): the array factor of a
16-element line steered to 30 deg, 0.5 to 2.5 GHz, true-time delay set by the
channel's codes against a phase shifter.

    python3 -m meas.model_squint --work DIR --out docs/model-squint.md \
        --png docs/model-squint.png --label "..."

The array: 16 isotropic elements in a line, spacing d = c / (2 x 2.5 GHz) =
60 mm (half a wavelength at the top of the band, so no grating lobe in it),
steered to theta0 = 30 deg. Element n needs n tau of delay, tau = d sin(theta0)
/ c = 100 ps, so 1.5 ns across the line: more than one channel spans. As in a
real array, element n gets a fixed delay k_n T outside this IP (ideal, in whole
steps of T = 36 ps, the coarse span's limit) and the channel supplies the rest,
r_n = n tau - k_n T in [0, T): the code whose group delay at the centre, 1.5
GHz, above code (0, 0) is nearest r_n. Each element's weight is the model's
transfer function at that code (gain, loss and dispersion included) times the
fixed delay; the phase shifter instead gives element n the constant phase
-2 pi f0 n tau with f0 = 1.5 GHz and the model's transfer at code (0, 0).

Array factor: AF(theta, f) = sum_n w_n(f) exp(+j 2 pi f n d sin(theta) / c),
normalised by sum_n |w_n(f)|, so 0 dB is the steered peak of a perfect array.
The model runs in ngspice with its default parameters (the tt fit); no
transistor is simulated here.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .common import MeasError, read_ac
from .model import COARSE, FINE, compose, run_ngspice

C0 = 299792458.0
N_ELEM = 16
THETA0_DEG = 30.0
F_TOP = 2.5e9
D_M = C0 / (2 * F_TOP)           # 60 mm
TAU_S = D_M * math.sin(math.radians(THETA0_DEG)) / C0   # 100 ps a element
T_FIXED_S = 36e-12               # fixed delay step outside the IP
F_CENTRE = 1.5e9
F_LO, F_HI, N_F = 0.5e9, 2.5e9, 201
AC_1GHZ = "ac lin 3 0.999e9 1.001e9"
AC_BAND = f"ac lin {N_F} {F_LO:.4g} {F_HI:.4g}"
THETA = np.linspace(-90.0, 90.0, 3601)   # 0.05 deg grid


def array_factor(weights, f, theta_deg, d=D_M):
    """|AF| (linear, normalised to sum |w|) over theta for each frequency.
    weights: (n_elem, n_f) complex; returns (n_f, n_theta)."""
    w = np.asarray(weights, dtype=complex)
    f = np.asarray(f, dtype=float)
    if w.ndim != 2 or w.shape[1] != f.size:
        raise MeasError(f"weights {w.shape} do not match {f.size} frequencies")
    n = np.arange(w.shape[0])[:, None, None]
    s = np.sin(np.radians(np.asarray(theta_deg, dtype=float)))[None, None, :]
    steer = np.exp(2j * np.pi * f[None, :, None] * n * d * s / C0)
    af = np.abs(np.sum(w[:, :, None] * steer, axis=0))
    norm = np.sum(np.abs(w), axis=0)[:, None]
    if np.any(norm == 0):
        raise MeasError("an element has zero weight")
    return af / norm


def peak_angles(af, theta_deg):
    """Angle of the largest |AF| at each frequency (deg)."""
    return np.asarray(theta_deg)[np.argmax(af, axis=1)]


def group_delay_at(f, h, f_at):
    """Group delay of transfer h at the grid point nearest f_at (centred)."""
    f = np.asarray(f, dtype=float)
    i = int(np.argmin(np.abs(f - f_at)))
    if i == 0 or i == f.size - 1:
        raise MeasError(f"{f_at:g} Hz is at the edge of the sweep")
    ph = np.unwrap(np.angle(h))
    return -(ph[i + 1] - ph[i - 1]) / (2 * np.pi * (f[i + 1] - f[i - 1]))


def choose_codes(rel_delay, n_elem=N_ELEM, tau=TAU_S, t_fixed=T_FIXED_S):
    """For each element: (fixed steps k, code, wanted remainder, code's delay
    above code (0, 0)). rel_delay: {code: delay above code (0, 0) in s}."""
    if not rel_delay:
        raise MeasError("no code delays")
    top = max(rel_delay.values())
    if top < t_fixed:
        raise MeasError(f"the codes span {top * 1e12:.1f} ps, less than the fixed step "
                        f"{t_fixed * 1e12:.0f} ps")
    out = []
    for n in range(n_elem):
        want = n * tau
        k = int(math.floor(want / t_fixed + 1e-9))
        r = want - k * t_fixed
        code = min(rel_delay, key=lambda c: (abs(rel_delay[c] - r), c))
        out.append((k, code, r, rel_delay[code]))
    return out


def ttd_weights(choice, h, f, t_fixed=T_FIXED_S):
    """Element weights: the model's transfer at the chosen code times the fixed
    delay outside the IP."""
    f = np.asarray(f, dtype=float)
    return np.array([h[code] * np.exp(-2j * np.pi * f * k * t_fixed)
                     for k, code, _, _ in choice])


def phase_weights(h0, f, n_elem=N_ELEM, tau=TAU_S, f0=F_CENTRE):
    """Element weights of the phase shifter: constant phase -2 pi f0 n tau,
    through the channel at code (0, 0)."""
    return np.array([h0 * np.exp(-2j * np.pi * f0 * n * tau) for n in range(n_elem)])


def read_codes(d, prefix="sq"):
    """Frequency and {code: transfer voutd / vsd} of the 80 code tables."""
    h, f_ref = {}, None
    for c in COARSE:
        for fi in FINE:
            path = Path(d) / f"{prefix}_c{c}_f{fi}.txt"
            f, v = read_ac(path, ["vsd", "voutd"])
            if np.any(np.abs(v["vsd"]) == 0):
                raise MeasError(f"{path}: source is zero")
            if f_ref is None:
                f_ref = f
            elif f.size != f_ref.size or np.any(np.abs(f - f_ref) > 1.0):
                raise MeasError(f"{path}: frequencies differ from the other tables")
            h[(c, fi)] = v["voutd"] / v["vsd"]
    return f_ref, h


def run(work, vdd=1.8, temp=27.0):
    """The model deck (benches/rows/model_model.sp) over every code, AC 0.5 to 2.5
    GHz, with the model's default parameters (the tt fit)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "model_card.inc").write_text(".model ttd_model ttd_channel_model\n")
    deck = work / "model_squint.sp"
    compose("benches/rows/model_model.sp", deck, [f".param vdd={vdd:g}", f".temp {temp:g}"])
    text = deck.read_text()
    if text.count(AC_1GHZ) != 1 or text.count("wrdata md_") != 1:
        raise MeasError("benches/rows/model_model.sp: its ac or wrdata line is not the one expected")
    deck.write_text(text.replace(AC_1GHZ, AC_BAND).replace("wrdata md_", "wrdata sq_"))
    run_ngspice(deck, work, [f"sq_c{COARSE[-1]}_f{FINE[-1]}.txt"])
    return read_codes(work)


def summarise(f, h):
    """The element codes, and at each frequency the peak angle and the loss
    toward theta0 for the true-time delay and the phase shifter."""
    rel = {c: group_delay_at(f, h[c], F_CENTRE) - group_delay_at(f, h[(0, 0)], F_CENTRE)
           for c in h}
    choice = choose_codes(rel)
    af_t = array_factor(ttd_weights(choice, h, f), f, THETA)
    af_p = array_factor(phase_weights(h[(0, 0)], f), f, THETA)
    i0 = int(np.argmin(np.abs(THETA - THETA0_DEG)))
    return {
        "choice": choice,
        "peak_ttd": peak_angles(af_t, THETA),
        "peak_ps": peak_angles(af_p, THETA),
        "loss_ttd_db": 20 * np.log10(af_t[:, i0]),
        "loss_ps_db": 20 * np.log10(af_p[:, i0]),
    }


def write_md(out, label, f, s):
    rows = []
    for fx in (0.5e9, 1.0e9, 1.5e9, 2.0e9, 2.5e9):
        i = int(np.argmin(np.abs(f - fx)))
        rows.append(f"| {f[i] / 1e9:.2f} | {s['peak_ttd'][i]:.2f} | {s['peak_ps'][i]:.2f} | "
                    f"{s['loss_ttd_db'][i]:.2f} | {s['loss_ps_db'][i]:.2f} |")
    codes = " ".join(f"{c[0]}/{c[1]}" for _, c, _, _ in s["choice"])
    err = max(abs(got - want) for _, _, want, got in s["choice"]) * 1e12
    text = f"""# Beam squint on the model: true-time delay against a phase shifter

Generated by `make model-squint` (meas/model_squint.py); do not edit. Run: {label}.
From the Verilog-A model with its default parameters (the tt fit of the model bench), in ngspice,
AC 0.5 to 2.5 GHz at every code; no transistor is simulated here.

A line of {N_ELEM} isotropic elements, spacing {D_M * 1e3:.0f} mm (half a wavelength at 2.5 GHz),
steered to {THETA0_DEG:.0f} deg: element n needs n x {TAU_S * 1e12:.0f} ps. Element n gets a fixed
delay outside this IP in whole steps of {T_FIXED_S * 1e12:.0f} ps (ideal) and the channel the rest,
at the code whose group delay at 1.5 GHz above code 0/0 is nearest it. The phase shifter gives element
n the phase of n x {TAU_S * 1e12:.0f} ps at 1.5 GHz, through the channel at code 0/0. The array
factor is normalised to the steered peak of a perfect array (0 dB).

Element codes (coarse/fine, elements 0 to {N_ELEM - 1}): {codes}.
The largest error of a code's delay against its wanted remainder is {err:.2f} ps: a coarse step
(about 11 ps at tt) exceeds the fine span (about 8 ps), so the codes leave gaps of a few ps.

| f (GHz) | peak, true-time delay (deg) | peak, phase shifter (deg) | gain toward 30 deg, TTD (dB) | phase shifter (dB) |
|---|---|---|---|---|
""" + "\n".join(rows) + "\n"
    Path(out).write_text(text)


def plot(png, label, f, s):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    ax[0].plot(f / 1e9, s["peak_ttd"], label="true-time delay (model codes)")
    ax[0].plot(f / 1e9, s["peak_ps"], "--", label="phase shifter (set at 1.5 GHz)")
    ax[0].set_xlabel("frequency (GHz)")
    ax[0].set_ylabel("beam peak (deg)")
    ax[0].legend(fontsize=7)
    ax[0].grid(True, alpha=0.3)
    ax[1].plot(f / 1e9, s["loss_ttd_db"], label="true-time delay")
    ax[1].plot(f / 1e9, s["loss_ps_db"], "--", label="phase shifter")
    ax[1].set_xlabel("frequency (GHz)")
    ax[1].set_ylabel("array gain toward 30 deg (dB)")
    ax[1].legend(fontsize=7)
    ax[1].grid(True, alpha=0.3)
    fig.suptitle(f"16 elements steered to 30 deg; model (tt fit); {label}", fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--png", required=True)
    ap.add_argument("--label", required=True)
    a = ap.parse_args(argv)
    try:
        f, h = run(a.work)
        s = summarise(f, h)
        write_md(a.out, a.label, f, s)
        plot(a.png, a.label, f, s)
    except MeasError as exc:
        print(f"model-squint: {exc}", file=sys.stderr)
        return 1
    print(Path(a.out).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())

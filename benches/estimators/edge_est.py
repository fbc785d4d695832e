"""edge_est: numpy estimate of the edge row from the parts of the channel (design tool, not a
sign-off script; it prints no figure that signoff reads).

The channel is cut at the line's last node n4 (benches/estimators/edge_parts.sp): the line is a Thevenin
source there (open voltage voc, back impedance zb, per code), the amplifier a load za with a
transfer ha from its input. Between them sits the far end:

    new (as built): ttd_shaper = series arm (L1 + R, Q 10 at 2 GHz) || C1, shunt C2 at its output,
                    into ttd_amp, whose input network (R_T + L_T) || (R_S + gate path) is in za, ha
    old:            the plain 1 nH ttd_coil into R_T || gate path (the amplifier before L2/L6),
                    rebuilt from the same tables by taking L_T, R_S and C_X back out of za and ha

    v_out / v_sd = voc * z_in / (zb + z_in) * T * ha

with z_in the far end's input impedance and T its voltage transfer. The edge is the bench's
(+100 mV differential in 30 ps); its 50% delays come from meas.edge.step_delay on the inverse FFT,
the AC span from the same response at 1 GHz. Against the runs the estimate reads the edge error 0.5
to 0.8 points low (runs minus estimate +0.52 tt, +0.54 slow, +0.69 fast, +0.78 fast 1.71 V; design
notes), hence BIAS.

    python3 benches/estimators/edge_est.py DIR_tt DIR_slow DIR_fast [DIR_fastlv]       (folder names end in
        the corner's name; each holds edge_parts.sp's tables)
    python3 benches/estimators/edge_est.py --opt DIR...   re-fit the six far-end values (worst corner's edge
        error, no code's flatness allowed to worsen against the as-built network)

To make the tables at corner C (from the project's root, ROOT; the edge run supplies the kit
header and the cells):

    signoff sim signoff/ttd.toml edge --corner C      (add --at vdd=1.71 for fast 1.71 V)
    cd build/signoff/ttd.sim.edge/spec/edge/C*
    { sed -n '1,/^\.include cells.spice/p' run.sp; cat $ROOT/spice/ttd_section.spice;
      sed -e "s#^\.include benches/#.include $ROOT/benches/#" $ROOT/benches/estimators/edge_parts.sp; } > parts.sp
    printf 'set ngbehavior=hsa\n' > .spiceinit; ngspice -b parts.sp > parts.log

then copy the folder aside under a name that ends in the corner (tt, slow, fast, fastlv).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from meas.common import read_ac  # noqa: E402
from meas.edge import step_delay  # noqa: E402

# MIM corner factors of cap_mim_m3_1 (a kit run at 1 GHz: 267 fF at tt, 303 slow, 234 fast)
KC = {"tt": 1.0, "slow": 1.134, "fast": 0.875, "fastlv": 0.875}
R_T = 42.0            # far R_T at tt (4 x 168 ohm units), scales with the res corner
# as built (ttd_shaper, ttd_amp), a side
BUILT = dict(L1=0.936e-9, C1=399.4e-15, C2=191.6e-15, LT=0.468e-9, RS=83.2, CX=0.0)
FIX_B = 13e-15        # ttd_shaper's fixed load on its output: lead 4 fF + C1's bottom plate 9 fF
FIX_A = 4e-15         # ttd_shaper's lead at n4 (the cut line's tables do not hold it)
CODES = (0, 4, 5)     # coarse 0, coarse 4 (fine 0), coarse 0 fine 15
BIAS = 0.65           # the runs read the signed edge error about this much higher (--opt aims at it)


def w(f):
    return 2j * np.pi * f


def coil(f, L):
    return w(f) * L + 2 * np.pi * 2e9 * L / 10       # Q = 10 at 2 GHz


def cap(f, C):
    return 1 / (w(f) * C)


def par(*z):
    return 1 / sum(1 / x for x in z)


def tau(f, H):
    return -np.gradient(np.unwrap(np.angle(H)), 2 * np.pi * f)


def load(d):
    d = Path(d)
    corner = next(c for c in sorted(KC, key=len, reverse=True) if d.name.endswith(c))
    P = dict(corner=corner, kc=KC[corner])
    for c in CODES:
        f, v = read_ac(d / f"parts_voc_c{c}.txt", ["vsd", "vind", "voc"])
        _, z = read_ac(d / f"parts_zb_c{c}.txt", ["zb", "s11v"])
        P[c] = dict(voc=v["voc"] / v["vsd"], zb=z["zb"])       # zb: a side (+-0.5 A drive)
    f, a = read_ac(d / "parts_amp.txt", ["va", "ia", "vo"])
    P["f"] = f
    P["za"] = a["va"] / (-a["ia"]) / 2                          # a side
    P["ha"] = a["vo"] / a["va"]
    # the amplifier's input network taken apart: R_T at this corner from 10 MHz (the R_S arm
    # is open there), then the gate path behind R_S (zx: C_X, wire, coupling MIM, gate)
    b = BUILT
    P["k"] = (P["za"][0].real - 2 * np.pi * 2e9 * b["LT"] / 10) / R_T
    arm1 = P["k"] * R_T + coil(f, b["LT"])
    zx = 1 / (1 / P["za"] - 1 / arm1) - P["k"] * b["RS"]
    P["zx"] = zx
    P["hx"] = P["ha"] * (P["k"] * b["RS"] + zx) / zx           # vout / v(lx)
    # the gate path alone: less C_X (MIM, corner-scaled) and its 5 fF wire
    P["zg"] = 1 / (1 / zx - w(f) * (P["kc"] * b["CX"] + 5e-15))
    return P


def response(P, c, p=None, old=False):
    """v_out / v_sd at code c; p: far-end values (default as built); old: the 1 nH end coil."""
    f, kc, k = P["f"], P["kc"], P["k"]
    voc, zb = P[c]["voc"], P[c]["zb"]
    if old:
        # old amplifier input: R_T and the gate path (with its 10 fF wire) on one node
        zg = par(P["zg"], cap(f, 10e-15))
        zload = par(k * R_T, zg, cap(f, 4e-15))
        zin = coil(f, 1e-9) + zload
        return voc * zload / (zb + zin) * P["hx"]
    p = p or BUILT
    if p is BUILT:
        za, ha = P["za"], P["ha"]
    else:
        # amplifier input network with other values, on the measured gate path
        zx = par(P["zg"], cap(f, kc * p["CX"] + 5e-15))
        arm2 = k * p["RS"] + zx
        za = par(k * R_T + coil(f, p["LT"]), arm2)
        ha = P["hx"] * zx / arm2
    z1 = par(coil(f, p["L1"]), cap(f, kc * p["C1"]))
    zload = par(za, cap(f, kc * p["C2"] + FIX_B))
    zin = par(z1 + zload, cap(f, FIX_A))
    v_n4 = voc * zin / (zb + zin)
    return v_n4 * zload / (z1 + zload) * ha


def step(f, H, trise=30e-12, t0=0.2e-9, amp=0.1):
    """The bench's edge through H: f a uniform grid from its first step; 1 ps time grid."""
    fs = 1e12
    n = int(round(fs / (f[1] - f[0])))
    t = np.arange(n) / fs
    x = amp * (np.clip((t - t0) / trise, 0, 1) - np.clip((t - 50e-9) / trise, 0, 1))
    Hg = np.zeros(n // 2 + 1, complex)
    Hg[1:len(f) + 1] = H
    Hg[0] = abs(H[0])
    y = np.fft.irfft(np.fft.rfft(x) * Hg, n)
    m = t < 2.2e-9
    return t[m], x[m], y[m]


def figures(P, p=None, old=False):
    f = P["f"]
    H = {c: response(P, c, p, old) for c in CODES}
    i1 = np.argmin(abs(f - 1e9))
    t50 = {c: step_delay(*step(f, H[c])) for c in (0, 4)}
    ac = tau(f, H[4])[i1] - tau(f, H[0])[i1]
    err = (t50[4] - t50[0] - ac) / ac * 100          # signed: the row takes its magnitude
    flat = {}
    for name, hi in (("flat", 2.5e9), ("flat3", 3e9)):
        b = (f >= 0.5e9) & (f <= hi)
        flat[name] = max(np.max(abs(tau(f, H[c])[b] / tau(f, H[c])[i1] - 1)) for c in CODES) * 100
    return dict(err=err, ac_span=ac * 1e12, **flat, gain_db=20 * np.log10(abs(H[0][i1])),
                tau0=tau(f, H[0])[i1] * 1e12)


def show(tag, F):
    print(f"  {tag:6s} edge err {F['err']:+5.2f} %  AC span {F['ac_span']:6.2f} ps  flatness "
          f"{F['flat']:4.2f} % (to 3 GHz {F['flat3']:4.2f} %)  gain {F['gain_db']:6.2f} dB  "
          f"tau c0 {F['tau0']:6.1f} ps")


def fit(Ps):
    from scipy.optimize import minimize
    keys = list(BUILT)
    ref = {P["corner"]: figures(P) for P in Ps}

    def cost(x):
        p = {k: abs(v) * BUILT[k] for k, v in zip(keys, x)}
        worst, pen = 0.0, 0.0
        for P in Ps:
            F = figures(P, p)
            worst = max(worst, abs(F["err"] + BIAS))
            pen += 3 * max(0, F["flat"] - ref[P["corner"]]["flat"])
            pen += max(0, F["flat3"] - min(ref[P["corner"]]["flat3"], 4.5))
        return worst + pen
    r = minimize(cost, np.ones(len(keys)), method="Nelder-Mead",
                 options=dict(maxiter=300, xatol=1e-3, fatol=1e-3))
    p = {k: abs(v) * BUILT[k] for k, v in zip(keys, r.x)}
    print("fit:", {k: float(f"{v:.4g}") for k, v in p.items()})
    for P in Ps:
        print(P["corner"]); show("fit", figures(P, p))


def main(argv):
    opt = "--opt" in argv
    Ps = [load(d) for d in argv if d != "--opt"]
    for P in Ps:
        print(P["corner"])
        show("old", figures(P, old=True))
        show("built", figures(P))
    if opt:
        fit(Ps)


if __name__ == "__main__":
    main(sys.argv[1:])

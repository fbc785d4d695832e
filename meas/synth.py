"""Known-answer tables in the benches' wrdata format, for the tests of the
post scripts: ideal delays (H = g exp(-j w T), optionally with a cubic phase
term whose group delay is known exactly), delayed ramps, reflections.
"""

from pathlib import Path

import numpy as np

from .common import write_table

AC_GRID = np.arange(30, 321) * 1e7          # 0.3 .. 3.2 GHz, 10 MHz steps, exact


def delay_response(f, tau, gain_db=0.0, cubic=0.0):
    """g exp(-j (w tau + cubic w^3)): group delay tau + 3 cubic w^2 exactly;
    the centred difference adds cubic h^2 (h = the omega step)."""
    w = 2 * np.pi * np.asarray(f)
    return 10 ** (gain_db / 20) * np.exp(-1j * (w * tau + cubic * w ** 3))


def write_ac_code(path, tau, gain_db=0.0, s11=0.0, cubic=0.0, f=AC_GRID):
    """One code's table: frequency, vsd, vind, voutd with Sdd21 = the delay
    response and Sdd11 = s11 (a complex number or array)."""
    vsd = np.ones(len(f), dtype=complex)
    vind = vsd * (1 + s11 * np.ones(len(f))) / 2
    voutd = vsd * delay_response(f, tau, gain_db, cubic) / 2
    write_table(path, "frequency", f, [("vsd", vsd), ("vind", vind), ("voutd", voutd)])


def write_s22(path, s22, f=AC_GRID):
    vs2d = np.ones(len(f), dtype=complex)
    voutd = vs2d * (1 + s22 * np.ones(len(f))) / 2
    write_table(path, "frequency", f, [("vs2d", vs2d), ("voutd", voutd)])


def write_ac_set(rundir, tau=None, gain_db=None, step=None, s11=None, cubic=None, s22=None,
                 f=AC_GRID):
    """The ac bench's 80 code files and 4 Sdd22 files. Each argument is a
    function of (coarse, fine) (step: of coarse; s22: of the gain step);
    defaults: tau = 40 ps + 10 ps x coarse + 0.8 ps x fine, 0 dB, gain step
    = coarse // 2, Sdd11 = Sdd22 = 0.1, no cubic term."""
    tau = tau or (lambda c, fi: 40e-12 + 10e-12 * c + 0.8e-12 * fi)
    gain_db = gain_db or (lambda c, fi: 0.0)
    step = step or (lambda c: c // 2)
    s11 = s11 or (lambda c, fi: 0.1)
    cubic = cubic or (lambda c, fi: 0.0)
    s22 = s22 or (lambda g: 0.1)
    for c in range(5):
        for fi in range(16):
            write_ac_code(rundir / f"ac_c{c}_f{fi}_g{step(c)}.txt", tau(c, fi), gain_db(c, fi),
                          s11(c, fi), cubic(c, fi), f)
    for g in range(4):
        write_s22(rundir / f"s22_g{g}.txt", s22(g), f)


def ramp(t, t0, rise, v):
    """0 before t0, a linear edge of length rise, then v."""
    return v * np.clip((np.asarray(t) - t0) / rise, 0.0, 1.0)


def write_edge(path, delay, gain=1.0, t0=100e-12, rise=30e-12, v=0.2, tstop=2e-9, dt=1e-12,
               t=None):
    """time, vsd, voutd: vsd a ramp at t0; voutd = gain x vsd(t - delay) / 2
    (Sdd21 = gain), so the 50% delay is exactly delay."""
    if t is None:
        t = np.arange(0, round(tstop / dt) + 1) * dt
    vsd = ramp(t, t0, rise, v)
    voutd = gain * ramp(t, t0 + delay, rise, v) / 2
    write_table(path, "time", t, [("vsd", vsd), ("voutd", voutd)])


def write_mc(path, tau1, tau2, f=None):
    f = np.arange(90, 111) * 1e7 if f is None else f
    vs = np.ones(len(f), dtype=complex)
    write_table(path, "frequency", f, [("vs1d", vs), ("vout1d", vs * delay_response(f, tau1) / 2),
                                       ("vs2d", vs), ("vout2d", vs * delay_response(f, tau2) / 2)])


def write_mc_seg(path, seg1, seg2, f=None):
    """mc_seg.txt: each channel's source, input pins, e0, n4 and output voltages, where the ratio of
    each node to the one before is a pure delay: seg1 and seg2 give the four segments' delays
    (match, input, line, output) of channels 1 and 2, in seconds."""
    f = np.arange(90, 111) * 1e7 if f is None else f
    cols = []
    for ch, seg in ((1, seg1), (2, seg2)):
        v = np.ones(len(f), dtype=complex)
        vals = [v]
        for tau in seg:
            v = v * delay_response(f, tau) * 0.8
            vals.append(v)
        names = [f"vs{ch}d", f"vin{ch}d", f"ve0{ch}d", f"vn4{ch}d", f"vout{ch}d"]
        cols += list(zip(names, vals))
    write_table(path, "frequency", f, cols)


def write_mc_sample(rundir, seg1, seg2, f=None):
    """One sample folder of the mc bench: mc.txt and mc_seg.txt that agree."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    f = np.arange(90, 111) * 1e7 if f is None else f
    write_mc_seg(rundir / "mc_seg.txt", seg1, seg2, f)
    write_mc(rundir / "mc.txt", sum(seg1), sum(seg2), f)

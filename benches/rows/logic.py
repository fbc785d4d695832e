#!/usr/bin/env python3
"""Self-checking bench of the control logic (signoff command bench `logic`).

Two parts, both counted in `failures`:
1. ngspice runs rtl/ttd_ctrl.sv under Icarus (d_cosim, benches/rows/logic_cosim.sv) and the logic drives
   the channel's Verilog-A model (model/ttd_channel.va, ttd_channel_model). A second instance of the
   model gets its code pins from voltage sources at the levels the written word should give,
   computed here from the word (decode() below), not by the RTL. Both carry the same 1 GHz sine
   from 50 ohm a side into 100 ohm. After each load (and after writes that must not change the
   outputs) the bench compares the two instances: the time of the first rising zero crossing of
   the differential output after settling, and its peak.
2. The reset test (benches/rows/logic_reset.sv) in Icarus: no X or Z output after reset, every output
   at its reset value.

Works in $SIGNOFF_DIR (else build/logic); prints `failures = N`; exits non-zero when a compile or a
simulation fails or a measurement is missing (a check that can't run fails, never reads zero).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
OUT = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()

VDD = 1.8            # code-pin level; no corner bears on an RTL simulation
T_CLK = 10e-9        # clock period, as the flow's constraint (flow/constraint.sdc)
SETTLE = 15e-9       # from the last port edge to the check: the model settles within a few ns
F_SIG = 1e9          # the sine through the channel
# Tolerance on the delay: the model's f0 bit moves the delay by about 0.6 ps, the closest two
# distinct words of the sequence lie 0.27 ps apart (printed as smallest_step_ps), and the channel's
# smallest fine step is 0.12 ps (fast corner, README); two instances of one model on one time grid
# agree to below 1e-6 ps once settled. 0.05 ps lies well below every step and far above the noise.
TOL_PS = 0.05
# Tolerance on the peak: one gain step moves the model's gain by 14 %, a wrong coarse or fine bit
# by under 0.1 %; 0.5 % catches a wrong gain step, and the delay check the rest.
TOL_AMP = 0.005

# Gain plan (README "Gain plan"): gain step for coarse 0..4; every code uses step 3, the highest
# gain, no segment of the amplifier's pair crossed (the lowest noise figure of the four steps).
GAIN_PLAN = {0: 3, 1: 3, 2: 3, 3: 3, 4: 3}


def decode(coarse, fine):
    """Pin levels (0/1) that a word should give: c1..c4 thermometer (code n sets c1..cn, above 4
    saturates), f0..f3 the fine word, g0 g1 the gain plan's step for the saturated code."""
    n = min(coarse, 4)
    step = GAIN_PLAN[n]
    pins = {f"c{k}": int(n >= k) for k in range(1, 5)}
    pins.update({f"f{i}": (fine >> i) & 1 for i in range(4)})
    pins.update({"g0": step & 1, "g1": (step >> 1) & 1})
    return pins


PINS = ["c1", "c2", "c3", "c4", "f0", "f1", "f2", "f3", "g0", "g1"]


def sequence():
    """Operations, one a clock cycle or more: ('reset',), ('write', c, f), ('load',),
    ('write_load', c, f) (write and load on one edge: the outputs take the old shadow),
    ('reset_async',), ('check', label). Every coarse code 0..7, every fine word 0..15, coarse
    up then down."""
    ops = [("check", "after reset")]
    up = [(0, 5), (1, 0), (2, 15), (3, 8), (4, 1), (5, 2), (6, 4), (7, 14)]
    down = [(7, 3), (6, 12), (5, 6), (4, 9), (3, 10), (2, 7), (1, 11), (0, 13)]
    for c, f in up + down:
        ops += [("write", c, f), ("load",), ("check", f"load {c}/{f}")]
    # writes without a load leave the outputs alone
    ops += [("write", 4, 15), ("check", "write 4/15, no load"),
            ("write", 2, 0), ("check", "write 2/0, no load"),
            ("load",), ("check", "load 2/0")]
    # a write and a load on one edge: the load copies the shadow as it was before the edge
    ops += [("write", 3, 3), ("check", "write 3/3, no load"),
            ("write_load", 5, 15), ("check", "write 5/15 with load: 3/3 out"),
            ("load",), ("check", "load 5/15")]
    # a load with nothing new written keeps the word
    ops += [("load",), ("check", "second load 5/15")]
    # reset in mid-run clears both registers
    ops += [("reset_async",), ("check", "reset mid-run"),
            ("load",), ("check", "load after reset")]
    return ops


def schedule(ops):
    """Digital stimulus (rows for d_source), reference pin levels by time, and check times.
    Inputs change on falling clock edges; the logic acts on rising ones (t = k T)."""
    rows = []          # (time, clk, rst_n, wr_en, load, coarse, fine)
    state = {"rst_n": 0, "we": 0, "ld": 0, "c": 0, "f": 0}
    shadow = (0, 0)
    out_word = (0, 0)
    ref = [(0.0, decode(0, 0))]      # (time the outputs change, pin levels)
    checks = []                      # (time, label, expected word)
    garbage = 0
    last_change = 0.0

    def emit(t):
        for clk, tt in ((0, t), (1, t + T_CLK / 2)):
            rows.append((tt, clk, state["rst_n"], state["we"], state["ld"], state["c"], state["f"]))

    t = 0.0
    # two cycles in reset, released at a falling edge
    emit(t); t += T_CLK
    emit(t); t += T_CLK
    state["rst_n"] = 1
    for op in ops:
        kind = op[0]
        if kind == "check":
            # idle cycles until SETTLE after the last edge that could change the outputs, and a
            # sine period more for the measurement window
            state.update(we=0, ld=0)
            tc = last_change + SETTLE
            while t < tc + 2 / F_SIG:
                emit(t); t += T_CLK
            checks.append((tc, op[1], out_word))
            continue
        if kind == "reset_async":
            # reset pulled low in mid-cycle (both registers clear at once), released a cycle later
            state.update(we=0, ld=0, rst_n=0)
            emit(t); t += T_CLK
            shadow, out_word = (0, 0), (0, 0)
            ref.append((t - T_CLK + 1e-9, decode(0, 0)))
            last_change = t - T_CLK
            state["rst_n"] = 1
            continue
        # port data: the word on a write, a changing garbage word otherwise (the shadow must not
        # take it)
        if kind in ("write", "write_load"):
            state.update(we=1, c=op[1], f=op[2])
        else:
            garbage = (garbage + 37) % 128
            state.update(we=0, c=garbage >> 4 & 7, f=garbage & 15)
        state["ld"] = int(kind in ("load", "write_load"))
        emit(t)
        edge = t + T_CLK / 2          # the rising edge inside this cycle's row pair
        if state["ld"]:
            out_word = shadow
            ref.append((edge + 1e-9, decode(*out_word)))
        if state["we"]:
            shadow = (op[1], op[2])
        last_change = edge
        t += T_CLK
    state.update(we=0, ld=0)
    emit(t); t += T_CLK
    return rows, ref, checks, t


def write_stimulus(rows, path):
    with open(path, "w") as fh:
        fh.write("* time clk rst_n wr_en load wc2 wc1 wc0 wf3 wf2 wf1 wf0 (d_source, benches/rows/logic.py)\n")
        for tt, clk, rst, we, ld, c, f in rows:
            bits = [clk, rst, we, ld] + [(c >> i) & 1 for i in (2, 1, 0)] + [(f >> i) & 1 for i in (3, 2, 1, 0)]
            fh.write(f"{tt:.6e} " + " ".join(f"{b}s" for b in bits) + "\n")


def pwl(ref, pin, t_rise=100e-12):
    pts = []
    level = None
    for tt, pins in ref:
        v = VDD * pins[pin]
        if level is None:
            pts.append((0.0, v))
        elif v != level:
            pts += [(tt, level), (tt + t_rise, v)]
        level = v
    return " ".join(f"{a:.6e} {b:g}" for a, b in pts)


def write_deck(ref, t_stop, stim, vvp, osdi, wave, path):
    vin0 = 0.7 * VDD          # the stated input level, vdd x 0.7 a side
    ref_src = "\n".join(f"vr_{p} r_{p} 0 PWL({pwl(ref, p)})" for p in PINS)
    deck = f"""* ttd_ctrl driving the channel model, against a model driven from the word (benches/rows/logic.py)
vdd vdd 0 {VDD}
* 1 GHz differential sine at the stated input level, 50 ohm a side into each instance
vsp sp 0 SIN({vin0} 0.05 {F_SIG:g})
vsn sn 0 SIN({vin0} -0.05 {F_SIG:g})
r_dp sp d_inp 50
r_dn sn d_inn 50
r_rp sp r_inp 50
r_rn sn r_inn 50
* the logic under Icarus: stimulus -> ttd_ctrl -> bridges (XSPICE default delay 1 ns) -> code pins
astim [clk rst_n wr_en load wc2 wc1 wc0 wf3 wf2 wf1 wf0] stim
.model stim d_source input_file="{stim}"
actrl [clk rst_n wr_en load wc2 wc1 wc0 wf3 wf2 wf1 wf0] [q_c4 q_c3 q_c2 q_c1 q_f3 q_f2 q_f1 q_f0 q_g1 q_g0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]
abr [q_c1 q_c2 q_c3 q_c4 q_f0 q_f1 q_f2 q_f3 q_g0 q_g1] [d_c1 d_c2 d_c3 d_c4 d_f0 d_f1 d_f2 d_f3 d_g0 d_g1] pin
.model pin dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=100p t_fall=100p
* the logic-driven channel and the reference channel, each into 100 ohm differential
nd d_inp d_inn d_outp d_outn d_c1 d_c2 d_c3 d_c4 d_f0 d_f1 d_f2 d_f3 d_g0 d_g1 vdd 0 ttdm
nr r_inp r_inn r_outp r_outn r_c1 r_c2 r_c3 r_c4 r_f0 r_f1 r_f2 r_f3 r_g0 r_g1 vdd 0 ttdm
.model ttdm ttd_channel_model
rl_d d_outp d_outn 100
rl_r r_outp r_outn 100
* reference code pins from the word
{ref_src}
.control
pre_osdi {osdi}
set num_threads=1
set numdgt=12
save d_outp d_outn r_outp r_outn
tran 1p {t_stop:.6e} 0 2p
let dd = v(d_outp) - v(d_outn)
let dr = v(r_outp) - v(r_outn)
set wr_singlescale
set wr_vecnames
wrdata {wave} dd dr
echo "logic_bench_done"
.endc
.end
"""
    path.write_text(deck)


def crossing(t, v, t0):
    """First rising zero crossing after t0 (linear between points) and the peak in the sine
    period after t0."""
    i0 = np.searchsorted(t, t0)
    i1 = np.searchsorted(t, t0 + 1 / F_SIG)
    seg = v[i0:i1 + 1]
    idx = np.nonzero((seg[:-1] < 0) & (seg[1:] >= 0))[0]
    if len(idx) == 0:
        return None, None
    j = i0 + idx[0]
    x = t[j] - v[j] * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
    return x, seg.max()


def run(cmd, log, cwd):
    with open(log, "w") as fh:
        r = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT)
    return r.returncode


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    rtl = ROOT / "rtl" / "ttd_ctrl.sv"
    va = ROOT / "model" / "ttd_channel.va"
    osdi = OUT / "ttd_channel.osdi"
    vvp = OUT / "ttd_ctrl_cosim.vvp"
    rst = OUT / "ttd_ctrl_reset"

    steps = [
        (["openvaf", str(va), "-o", str(osdi)], "openvaf.log"),
        (["iverilog", "-g2012", "-o", str(vvp), "-s", "ttd_ctrl_cosim", str(rtl),
          str(ROOT / "benches" / "rows" / "logic_cosim.sv")], "iverilog_cosim.log"),
        (["iverilog", "-g2012", "-o", str(rst), "-s", "ttd_ctrl_reset_tb", str(rtl),
          str(ROOT / "benches" / "rows" / "logic_reset.sv")], "iverilog_reset.log"),
    ]
    for cmd, log in steps:
        if run(cmd, OUT / log, OUT) != 0:
            print((OUT / log).read_text()[-2000:])
            print(f"compile failed: {' '.join(cmd)}")
            return 1

    failures = 0
    # ---- part 2 first (seconds): the reset test
    if run(["vvp", "-n", str(rst)], OUT / "reset.log", OUT) != 0:
        print((OUT / "reset.log").read_text()[-2000:])
        print("reset test failed to run")
        return 1
    text = (OUT / "reset.log").read_text()
    m = re.search(r"^reset_failures = (\d+)", text, re.M)
    if not m:
        print(text[-2000:])
        print("reset test printed no result")
        return 1
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print("reset: " + line)
    print(f"reset_failures = {m.group(1)}")
    failures += int(m.group(1))

    # ---- part 1: the logic in ngspice against the word's reference
    rows, ref, checks, t_stop = schedule(sequence())
    stim = OUT / "logic_stim.txt"
    deck = OUT / "logic_cosim.sp"
    wave = OUT / "logic_out.txt"
    write_stimulus(rows, stim)
    # the deck names the compiled design by its bare file name (ngspice runs in OUT): ngspice lowercases
    # the model line's sim_args, so a full path with capitals (a clone under /tmp/tmp.tXrS8...) could
    # not be opened and the bridge drove nothing
    write_deck(ref, t_stop, stim, Path(vvp.name), osdi, wave, deck)
    rc = run(["ngspice", "-b", str(deck)], OUT / "ngspice.log", OUT)
    text = (OUT / "ngspice.log").read_text(errors="replace")
    if rc != 0 or "logic_bench_done" not in text or re.search(r"^\s*error", text, re.M | re.I):
        print(text[-3000:])
        print("ngspice failed")
        return 1
    # ngspice's meas keeps 7 digits of an absolute time (0.1 ps at 1e-7 s): the crossings are
    # found here from the written outputs, in double precision, on the shared time grid
    try:
        data = np.loadtxt(wave, skiprows=1)
    except (OSError, ValueError) as e:
        print(f"cannot read {wave}: {e}")
        return 1
    wave.unlink()                    # a waveform: not kept
    tt, vd, vr = data[:, 0], data[:, 1], data[:, 2]
    cosim_fail = 0
    t_ref = []
    for k, (tc, label, word) in enumerate(checks):
        xd, ad = crossing(tt, vd, tc)
        xr, ar = crossing(tt, vr, tc)
        if xd is None or xr is None:
            print(f"no rising crossing after {tc:.3e} s at check {k} ({label})")
            return 1
        dt = (xd - xr) * 1e12
        da = ad / ar - 1
        bad_t, bad_a = abs(dt) > TOL_PS, abs(da) > TOL_AMP
        cosim_fail += int(bad_t) + int(bad_a)
        t_ref.append((word, (xr - tc) * 1e12))
        print(f"{'FAIL' if bad_t or bad_a else 'ok  '} check {k:2d} {label:32s} word {word[0]}/{word[1]:<2d} "
              f"crossing {(xr - tc) * 1e12:8.3f} ps, delay error {dt:+.6f} ps, peak error {100 * da:+.4f} %")
    print(f"cosim_failures = {cosim_fail}")
    failures += cosim_fail

    # The bench must see the codes: crossings of distinct words differ by at least a fine step,
    # and coarse 4 against coarse 0 by tens of ps. Reported, and a bench that sees no code fails.
    by_word = {}
    for word, tr in t_ref:
        by_word.setdefault((min(word[0], 4), word[1]), []).append(tr)
    levels = sorted((sum(v) / len(v), w) for w, v in by_word.items())
    # crossing times modulo the period: compare as phases
    period = 1e12 / F_SIG
    steps_ps = []
    for i in range(len(levels)):
        for j in range(i + 1, len(levels)):
            d = abs(levels[i][0] - levels[j][0]) % period
            steps_ps.append(min(d, period - d))
    smallest = min(steps_ps)
    print(f"smallest_step_ps = {smallest:.3f}")
    print(f"distinct_words = {len(levels)}")
    if smallest < 2 * TOL_PS:
        print(f"FAIL two distinct words lie within {2 * TOL_PS} ps: the bench cannot tell them apart")
        failures += 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

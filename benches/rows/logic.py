#!/usr/bin/env python3
"""Self-checking bench of the tile's control logic (signoff command bench `logic`).

Two parts, both counted in `failures`:
1. ngspice runs rtl/ttd_tile_ctrl.sv (the tile's logic: four rtl/ttd_ctrl.sv, address decode, one
   common load) under Icarus (d_cosim, benches/rows/logic_cosim.sv), in four runs, one a channel n:
   each run simulates the whole tile through the whole sequence (the words of all four addresses
   and every load), and d_cosim's output vector carries channel n's 17 outputs, which drive one
   instance of the channel's Verilog-A model (model/ttd_channel.va, ttd_channel_model). A reference
   instance gets its code pins from voltage sources at the levels that channel n's words should
   give, computed here from the words (decode() and schedule() below), not by the RTL. Both carry
   the same 1 GHz sine from 50 ohm a side into 100 ohm. After each load (and after writes that must
   not change the outputs) the bench compares the channel with its reference: the time of the first
   rising zero crossing of the differential output after settling, and its peak; and the channel's
   pd pin (which the model lacks) against its level. (One wide run with all four channels' 68
   outputs on one d_cosim vector hung ngspice inside ivlng at the first clock edge; the narrow
   vector, as wide as one channel, runs.)
   The sequence gives every channel a different word at every load, so that a word landing on
   another address, or a load that misses a channel, changes that channel's delay in its own run;
   its writes run in address order 0..3 and 3..0 on alternate loads, so that a word spilling onto
   any other address is overwritten in neither order. Every ngspice run has a time-out: a hang
   fails the bench.
2. The reset test (benches/rows/logic_reset.sv) in Icarus: no X or Z output after reset, every output
   of every channel at its reset value.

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
NCH = 4              # channels of the tile, addresses 0..3
# Tolerance on the delay: the model's trim LSB moves the delay by about 0.08 ps and its f0 bit by
# about 0.6 ps; two distinct words that the bench must tell apart lie at least 2 x TOL_PS apart
# (checked below, printed as smallest_step_ps); two instances of one model on one time grid agree
# to below 1e-6 ps once settled. 0.02 ps lies under every step and far above the noise.
TOL_PS = 0.02
# Tolerance on the peak: one gain step moves the model's gain by 14 %, a wrong coarse or fine bit
# by under 0.1 %; 0.5 % catches a wrong gain step, and the delay check the rest.
TOL_AMP = 0.005
# Tolerance on the pd pin's level (the bridge drives 0 or VDD)
TOL_PD = 0.1 * VDD
# Time-outs: one channel's ngspice run takes about 13 s here (its d_cosim once hung for good, so a
# run past 10 x that is killed and fails the bench); a compile or the reset test takes seconds.
NGSPICE_TIMEOUT = 150
COMPILE_TIMEOUT = 120

# Gain plan (README "Gain plan"): gain step for coarse 0..4; every code uses step 3, the highest
# gain, no segment of the amplifier's pair crossed (the lowest noise figure of the four steps).
GAIN_PLAN = {0: 3, 1: 3, 2: 3, 3: 3, 4: 3}
# Reset word of every channel (rtl/ttd_ctrl.sv): coarse 0, fine 0, trim mid-code 32, pd low
RESET_WORD = (0, 0, 32, 0)


def decode(coarse, fine, trim, pd):
    """Pin levels (0/1) that a word should give: c1..c4 thermometer (code n sets c1..cn, above 4
    saturates), f0..f3 the fine word, g0 g1 the gain plan's step for the saturated code, t0..t5 the
    trim word, pd."""
    n = min(coarse, 4)
    step = GAIN_PLAN[n]
    pins = {f"c{k}": int(n >= k) for k in range(1, 5)}
    pins.update({f"f{i}": (fine >> i) & 1 for i in range(4)})
    pins.update({"g0": step & 1, "g1": (step >> 1) & 1})
    pins.update({f"t{i}": (trim >> i) & 1 for i in range(6)})
    pins["pd"] = pd & 1
    return pins


# the model's code pins, in its port order, and the pd pin (bridged, read as a level)
MODEL_PINS = ["c1", "c2", "c3", "c4", "f0", "f1", "f2", "f3", "g0", "g1",
              "t0", "t1", "t2", "t3", "t4", "t5"]
PINS = MODEL_PINS + ["pd"]
# one channel's bits in d_cosim's output vector, most significant first (logic_cosim.sv)
COSIM_BITS = ["c4", "c3", "c2", "c1", "f3", "f2", "f1", "f0", "g1", "g0",
              "t5", "t4", "t3", "t2", "t1", "t0", "pd"]

# Words of the four channels at the four main loads (coarse, fine, trim, pd). Over them every
# coarse code 0..7 and every fine word 0..15 appear once in some channel; each channel sees four
# coarse codes, the trim words 0, 21 (010101), 42 (101010) and 63 (each bit both ways, neighbours
# unequal) and pd both ways; the four channels differ at every load.
MAIN_LOADS = [
    [(0, 5, 0, 0), (1, 0, 63, 1), (2, 15, 21, 0), (3, 8, 42, 1)],
    [(4, 1, 42, 1), (5, 2, 21, 0), (6, 4, 63, 1), (7, 14, 0, 0)],
    [(7, 3, 63, 0), (6, 12, 0, 0), (5, 9, 42, 1), (4, 6, 21, 1)],
    [(3, 10, 21, 1), (2, 7, 42, 1), (1, 11, 0, 0), (0, 13, 63, 0)],
]


def sequence():
    """Operations, one a clock cycle or more: ('write', addr, word), ('load',),
    ('write_load', addr, word) (write and load on one edge: the outputs take the old shadows),
    ('reset_async',), ('check', label)."""
    ops = [("check", "after reset")]
    for k, words in enumerate(MAIN_LOADS):
        order = range(NCH) if k % 2 == 0 else reversed(range(NCH))
        for a in order:
            ops.append(("write", a, words[a]))
        ops += [("load",), ("check", f"load {k + 1}")]
    # a write without a load leaves every output alone; the next load takes the one written
    # channel's new word and keeps the other three
    ops += [("write", 2, (4, 15, 5, 1)), ("check", "write 2 alone, no load"),
            ("load",), ("check", "load after write 2 alone")]
    # a write and a load on one edge: the load copies the shadow as it was before the edge
    ops += [("write", 1, (3, 3, 50, 0)), ("check", "write 1, no load"),
            ("write_load", 1, (5, 15, 13, 1)), ("check", "write 1 with load: old shadow out"),
            ("load",), ("check", "load after write with load")]
    # reset in mid-run clears both registers of every channel
    ops += [("reset_async",), ("check", "reset mid-run"),
            ("load",), ("check", "load after reset")]
    return ops


def schedule(ops):
    """Digital stimulus (rows for d_source), reference pin levels by time for each channel, and
    check times with the words expected there. Inputs change on falling clock edges; the logic
    acts on rising ones (t = k T)."""
    rows = []          # (time, clk, rst_n, wr_en, load, addr, (coarse, fine, trim, pd))
    state = {"rst_n": 0, "we": 0, "ld": 0, "a": 0, "w": (0, 0, 0, 0)}
    shadow = [RESET_WORD] * NCH
    out = [RESET_WORD] * NCH
    ref = [[(0.0, decode(*RESET_WORD))] for _ in range(NCH)]   # per channel (time, pin levels)
    checks = []                      # (time, label, expected words of the four channels)
    garbage = 0
    last_change = 0.0

    def emit(t):
        for clk, tt in ((0, t), (1, t + T_CLK / 2)):
            rows.append((tt, clk, state["rst_n"], state["we"], state["ld"], state["a"], state["w"]))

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
            checks.append((tc, op[1], tuple(out)))
            continue
        if kind == "reset_async":
            # reset pulled low in mid-cycle (both registers clear at once), released a cycle later
            state.update(we=0, ld=0, rst_n=0)
            emit(t); t += T_CLK
            shadow, out = [RESET_WORD] * NCH, [RESET_WORD] * NCH
            for n in range(NCH):
                ref[n].append((t - T_CLK + 1e-9, decode(*RESET_WORD)))
            last_change = t - T_CLK
            state["rst_n"] = 1
            continue
        # port data: the word on a write, a changing garbage word and address otherwise (no
        # shadow may take it)
        if kind in ("write", "write_load"):
            state.update(we=1, a=op[1], w=op[2])
        else:
            garbage = (garbage + 0x9E37) % (1 << 16)
            state.update(we=0, a=garbage >> 14 & 3,
                         w=(garbage >> 11 & 7, garbage >> 7 & 15, garbage >> 1 & 63, garbage & 1))
        state["ld"] = int(kind in ("load", "write_load"))
        emit(t)
        edge = t + T_CLK / 2          # the rising edge inside this cycle's row pair
        if state["ld"]:
            out = list(shadow)
            for n in range(NCH):
                ref[n].append((edge + 1e-9, decode(*out[n])))
        if state["we"]:
            shadow[op[1]] = op[2]
        last_change = edge
        t += T_CLK
    state.update(we=0, ld=0)
    emit(t); t += T_CLK
    return rows, ref, checks, t


def write_stimulus(rows, path):
    with open(path, "w") as fh:
        fh.write("* time clk rst_n wr_en load wa1 wa0 wc2..wc0 wf3..wf0 wt5..wt0 wpd "
                 "(d_source, benches/rows/logic.py)\n")
        for tt, clk, rst, we, ld, a, (c, f, tr, p) in rows:
            bits = ([clk, rst, we, ld] + [(a >> i) & 1 for i in (1, 0)]
                    + [(c >> i) & 1 for i in (2, 1, 0)] + [(f >> i) & 1 for i in (3, 2, 1, 0)]
                    + [(tr >> i) & 1 for i in (5, 4, 3, 2, 1, 0)] + [p & 1])
            fh.write(f"{tt:.6e} " + " ".join(f"{b}s" for b in bits) + "\n")


STIM_NODES = (["clk", "rst_n", "wr_en", "load", "wa1", "wa0", "wc2", "wc1", "wc0",
               "wf3", "wf2", "wf1", "wf0"] + [f"wt{i}" for i in (5, 4, 3, 2, 1, 0)] + ["wpd"])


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


def write_deck(ref, t_stop, stim, vvp, osdi, wave, path, n):
    """Deck of channel n's run: the tile's logic (all four channels) with channel n's outputs on
    d_cosim's output vector, one logic-driven model (d) and one reference model (r)."""
    vin0 = 0.7 * VDD          # the stated input level, vdd x 0.7 a side
    q = [f"q_{b}" for b in COSIM_BITS]
    qd = [f"q_{p}" for p in PINS]
    dd = [f"d_{p}" for p in PINS]
    lines = []
    for side in ("d", "r"):
        lines.append(f"r_{side}p sp {side}_inp 50")
        lines.append(f"r_{side}n sn {side}_inn 50")
        pins = " ".join(f"{side}_{p}" for p in MODEL_PINS)
        lines.append(f"n{side} {side}_inp {side}_inn {side}_outp {side}_outn {pins} vdd 0 ttdm")
        lines.append(f"rl_{side} {side}_outp {side}_outn 100")
    for p in MODEL_PINS:
        lines.append(f"vr_{p} r_{p} 0 PWL({pwl(ref, p)})")
    net = "\n".join(lines)
    deck = f"""* ttd_tile_ctrl's channel {n} driving a channel model, against a model driven from the words (benches/rows/logic.py)
vdd vdd 0 {VDD}
* 1 GHz differential sine at the stated input level, 50 ohm a side into each instance
vsp sp 0 SIN({vin0} 0.05 {F_SIG:g})
vsn sn 0 SIN({vin0} -0.05 {F_SIG:g})
* the logic under Icarus: stimulus -> ttd_tile_ctrl (channel {n}'s outputs, logic_cosim.sv) ->
* bridges (XSPICE default delay 1 ns) -> code pins
astim [{" ".join(STIM_NODES)}] stim
.model stim d_source input_file="{stim}"
actrl [{" ".join(STIM_NODES)}] [{" ".join(q)}] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]
abr [{" ".join(qd)}] [{" ".join(dd)}] pin
.model pin dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=100p t_fall=100p
* the logic-driven model (d), the reference model (r) with its code pins from the words, each into
* 100 ohm differential
.model ttdm ttd_channel_model
{net}
.control
pre_osdi {osdi}
set num_threads=1
set numdgt=12
save d_outp d_outn r_outp r_outn d_pd
tran 1p {t_stop:.6e} 0 2p
let dd = v(d_outp) - v(d_outn)
let dr = v(r_outp) - v(r_outn)
set wr_singlescale
set wr_vecnames
wrdata {wave} dd dr v(d_pd)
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


def run(cmd, log, cwd, timeout):
    """Run cmd with its output in log; a run past its time-out is killed and returns None (a hang
    fails the bench, never passes)."""
    with open(log, "w") as fh:
        try:
            r = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            fh.write(f"\n*** killed after its time-out of {timeout} s\n")
            return None
    return r.returncode


def delay_key(word):
    """What the channel's delay sees of a word: the saturated coarse code, fine and trim."""
    return (min(word[0], 4), word[1], word[2])


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    rtl = [ROOT / "rtl" / "ttd_ctrl.sv", ROOT / "rtl" / "ttd_tile_ctrl.sv"]
    va = ROOT / "model" / "ttd_channel.va"
    osdi = OUT / "ttd_channel.osdi"
    vvp = [OUT / f"ttd_tile_ctrl_cosim_ch{n}.vvp" for n in range(NCH)]
    rst = OUT / "ttd_tile_ctrl_reset"

    steps = [(["openvaf", str(va), "-o", str(osdi)], "openvaf.log")]
    # one compiled design a channel: the whole tile, channel n's outputs on d_cosim's vector
    for n in range(NCH):
        steps.append((["iverilog", "-g2012", "-P", f"ttd_tile_ctrl_cosim.CH={n}", "-o", str(vvp[n]),
                       "-s", "ttd_tile_ctrl_cosim", *map(str, rtl),
                       str(ROOT / "benches" / "rows" / "logic_cosim.sv")], f"iverilog_cosim_ch{n}.log"))
    steps.append((["iverilog", "-g2012", "-o", str(rst), "-s", "ttd_tile_ctrl_reset_tb",
                   *map(str, rtl), str(ROOT / "benches" / "rows" / "logic_reset.sv")],
                  "iverilog_reset.log"))
    for cmd, log in steps:
        if run(cmd, OUT / log, OUT, COMPILE_TIMEOUT) != 0:
            print((OUT / log).read_text()[-2000:])
            print(f"compile failed: {' '.join(cmd)}")
            return 1

    failures = 0
    # ---- part 2 first (seconds): the reset test
    if run(["vvp", "-n", str(rst)], OUT / "reset.log", OUT, COMPILE_TIMEOUT) != 0:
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

    # ---- part 1: the logic in ngspice against the words' references, one run a channel. Every run
    # carries the whole sequence (the words of all four addresses and every load), so run n sees
    # any word that lands on channel n from another address, and any of its own words or loads
    # that misses it.
    rows, ref, checks, t_stop = schedule(sequence())
    stim = OUT / "logic_stim.txt"
    write_stimulus(rows, stim)
    cosim_fail = 0
    t_ref = {}                       # (check, channel) -> reference crossing after tc (ps)
    for n in range(NCH):
        deck = OUT / f"logic_cosim_ch{n}.sp"
        wave = OUT / f"logic_out_ch{n}.txt"
        log = OUT / f"ngspice_ch{n}.log"
        # the deck names the compiled design by its bare file name (ngspice runs in OUT): ngspice
        # lowercases the model line's sim_args, so a full path with capitals (a clone under
        # /tmp/tmp.tXrS8...) could not be opened and the bridge drove nothing
        write_deck(ref[n], t_stop, stim.name, Path(vvp[n].name), osdi, wave.name, deck, n)
        rc = run(["ngspice", "-b", str(deck)], log, OUT, NGSPICE_TIMEOUT)
        text = log.read_text(errors="replace")
        if rc is None:
            print(text[-1500:])
            print(f"ngspice (channel {n}) hung: killed after {NGSPICE_TIMEOUT} s")
            return 1
        if rc != 0 or "logic_bench_done" not in text or re.search(r"^\s*error", text, re.M | re.I):
            print(text[-3000:])
            print(f"ngspice (channel {n}) failed")
            return 1
        # ngspice's meas keeps 7 digits of an absolute time (0.1 ps at 1e-7 s): the crossings are
        # found here from the written outputs, in double precision, on the run's time grid
        try:
            data = np.loadtxt(wave, skiprows=1)
        except (OSError, ValueError) as e:
            print(f"cannot read {wave}: {e}")
            return 1
        wave.unlink()                # a waveform: not kept
        if data.ndim != 2 or data.shape[1] != 4:
            print(f"{wave}: {data.shape} columns, expected 4")
            return 1
        tt, vd, vr, vp = data.T
        for k, (tc, label, words) in enumerate(checks):
            xd, ad = crossing(tt, vd, tc)
            xr, ar = crossing(tt, vr, tc)
            if xd is None or xr is None:
                print(f"no rising crossing after {tc:.3e} s at check {k} ({label}), channel {n}")
                return 1
            dt = (xd - xr) * 1e12
            da = ad / ar - 1
            vpd = float(np.interp(tc, tt, vp))
            bad_t, bad_a = abs(dt) > TOL_PS, abs(da) > TOL_AMP
            bad_p = abs(vpd - VDD * words[n][3]) > TOL_PD
            cosim_fail += int(bad_t) + int(bad_a) + int(bad_p)
            t_ref[(k, n)] = (xr - tc) * 1e12
            w = words[n]
            print(f"{'FAIL' if bad_t or bad_a or bad_p else 'ok  '} check {k:2d} {label:34s} ch {n} "
                  f"word {w[0]}/{w[1]:<2d}/{w[2]:<2d}/{w[3]} crossing {t_ref[(k, n)]:8.3f} ps, "
                  f"delay error {dt:+.6f} ps, peak error {100 * da:+.4f} %, pd {vpd:.3f} V")
    print(f"cosim_failures = {cosim_fail}")
    failures += cosim_fail

    # The bench must see the words it means to tell apart: at each check, the four channels'
    # words (an address mix-up shows as one channel carrying another's word) and each channel's
    # word against its word at the check before (a load that misses a channel). Where two such
    # words differ in coarse, fine or trim, their reference crossings must differ by 2 x TOL_PS
    # (as phases); pd alone is read from its pin. The four runs share one sine and one sequence,
    # so their reference crossings compare. Reported, and a bench that cannot tell fails.
    period = 1e12 / F_SIG
    pairs = []
    for k, (_, _, words) in enumerate(checks):
        for n in range(NCH):
            others = [(k, m) for m in range(n + 1, NCH)]
            if k > 0:
                others.append((k - 1, n))
            for kk, m in others:
                if delay_key(checks[kk][2][m]) != delay_key(words[n]):
                    d = abs(t_ref[(k, n)] - t_ref[(kk, m)]) % period
                    pairs.append((min(d, period - d), (k, n), (kk, m)))
    smallest = min(pairs)
    print(f"smallest_step_ps = {smallest[0]:.3f} (check/channel {smallest[1]} against {smallest[2]})")
    print(f"distinct_words = {len({delay_key(w) for _, _, ws in checks for w in ws})}")
    if smallest[0] < 2 * TOL_PS:
        print(f"FAIL two words to be told apart lie within {2 * TOL_PS} ps: the bench cannot see them")
        failures += 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Known answers of the logic bench's own reference (benches/rows/logic.py): the pin levels a word
should give, and the expected words of the four channels at each check of its sequence."""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parent.parent / "benches" / "rows" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


def test_thermometer_and_saturation():
    want = {0: "0000", 1: "1000", 2: "1100", 3: "1110", 4: "1111", 5: "1111", 6: "1111", 7: "1111"}
    for code, therm in want.items():
        pins = logic.decode(code, 0, 32, 0)
        assert "".join(str(pins[f"c{k}"]) for k in range(1, 5)) == therm


def test_fine_trim_pd_bits():
    pins = logic.decode(0, 0b1010, 0b100101, 1)
    assert (pins["f3"], pins["f2"], pins["f1"], pins["f0"]) == (1, 0, 1, 0)
    assert [pins[f"t{i}"] for i in range(6)] == [1, 0, 1, 0, 0, 1]
    assert pins["pd"] == 1


def test_gain_plan_step_three_everywhere():
    for code in range(8):
        pins = logic.decode(code, 15, 0, 0)
        assert (pins["g1"], pins["g0"]) == (1, 1)


def checks_by_label():
    _, _, checks, _ = logic.schedule(logic.sequence())
    return {label: words for _, label, words in checks}


def test_sequence_expectations():
    words = checks_by_label()
    reset = (logic.RESET_WORD,) * 4
    assert logic.RESET_WORD == (0, 0, 32, 0)
    assert words["after reset"] == reset
    for k, loaded in enumerate(logic.MAIN_LOADS):
        assert words[f"load {k + 1}"] == tuple(loaded)
    last = tuple(logic.MAIN_LOADS[-1])
    assert words["write 2 alone, no load"] == last                 # a write alone changes nothing
    assert words["load after write 2 alone"] == last[:2] + ((4, 15, 5, 1),) + last[3:]
    assert words["write 1 with load: old shadow out"][1] == (3, 3, 50, 0)
    assert words["load after write with load"][1] == (5, 15, 13, 1)
    assert words["reset mid-run"] == reset
    assert words["load after reset"] == reset                      # the shadows were cleared too


def test_sequence_covers_every_field_and_address():
    loads = logic.MAIN_LOADS
    assert {w[0] for ws in loads for w in ws} == set(range(8))
    assert {w[1] for ws in loads for w in ws} == set(range(16))
    for n in range(4):
        trims = [ws[n][2] for ws in loads]
        for b in range(6):
            assert {(t >> b) & 1 for t in trims} == {0, 1}, (n, b)
        assert {ws[n][3] for ws in loads} == {0, 1}
    for ws in loads:                         # the four channels differ at every load
        assert len({logic.delay_key(w) for w in ws}) == 4
    for a, b in zip(loads, loads[1:]):       # and every channel changes at every load
        assert all(logic.delay_key(x) != logic.delay_key(y) for x, y in zip(a, b))


def test_write_order_alternates():
    ops = [op for op in logic.sequence() if op[0] == "write"][:16]
    addrs = [op[1] for op in ops]
    assert addrs == [0, 1, 2, 3, 3, 2, 1, 0, 0, 1, 2, 3, 3, 2, 1, 0]


def test_checks_after_settling():
    rows, _, checks, t_stop = logic.schedule(logic.sequence())
    times = [t for t, _, _ in checks]
    assert all(b - a >= logic.SETTLE for a, b in zip(times, times[1:]))
    assert times[-1] + 1 / logic.F_SIG < t_stop


def test_run_past_its_timeout_fails(tmp_path):
    # a hung simulator is killed and reported (None), never read as a pass
    assert logic.run(["sleep", "30"], tmp_path / "log", tmp_path, 0.5) is None
    assert "time-out" in (tmp_path / "log").read_text()
    assert logic.run(["true"], tmp_path / "log", tmp_path, 10) == 0


def test_deck_carries_one_channel(tmp_path):
    # one run a channel: d_cosim's output vector is that channel's 17 bits (a 68-bit vector hung
    # ngspice), one logic-driven and one reference model, the reference from that channel's words
    _, ref, _, t_stop = logic.schedule(logic.sequence())
    deck = tmp_path / "d.sp"
    logic.write_deck(ref[2], t_stop, "stim.txt", Path("ch2.vvp"), "m.osdi", "w.txt", deck, 2)
    text = deck.read_text()
    ctrl = next(line for line in text.splitlines() if line.startswith("actrl"))
    outs = ctrl.split("] [")[1].split("]")[0].split()
    assert len(outs) == len(logic.COSIM_BITS) == 17
    models = [line for line in text.splitlines() if line.endswith(" ttdm")]
    assert len(models) == 2
    assert 'sim_args=["ch2.vvp"]' in text
    assert len(ref) == logic.NCH


def test_cosim_wrapper_selects_channel_by_parameter():
    sv = (Path(__file__).resolve().parent.parent / "benches" / "rows" / "logic_cosim.sv").read_text()
    assert "parameter int CH" in sv
    assert "output logic [16:0] dout" in sv

"""Known answers of the logic bench's own reference (benches/rows/logic.py): the pin levels a word
should give, and the expected word at each check of its sequence."""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parent.parent / "benches" / "rows" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


def test_thermometer_and_saturation():
    want = {0: "0000", 1: "1000", 2: "1100", 3: "1110", 4: "1111", 5: "1111", 6: "1111", 7: "1111"}
    for code, therm in want.items():
        pins = logic.decode(code, 0)
        assert "".join(str(pins[f"c{k}"]) for k in range(1, 5)) == therm


def test_fine_word_bits():
    pins = logic.decode(0, 0b1010)
    assert (pins["f3"], pins["f2"], pins["f1"], pins["f0"]) == (1, 0, 1, 0)


def test_gain_plan_step_three_everywhere():
    for code in range(8):
        pins = logic.decode(code, 15)
        assert (pins["g1"], pins["g0"]) == (1, 1)


def test_sequence_expectations():
    _, _, checks, _ = logic.schedule(logic.sequence())
    words = {label: word for _, label, word in checks}
    assert words["after reset"] == (0, 0)
    assert words["write 4/15, no load"] == (0, 13)           # a write alone changes nothing
    assert words["write 5/15 with load: 3/3 out"] == (3, 3)  # the load takes the old shadow
    assert words["load 5/15"] == (5, 15)
    assert words["reset mid-run"] == (0, 0)
    assert words["load after reset"] == (0, 0)               # the shadow was cleared too
    coarse = {w[0] for w in words.values()}
    fine = {w[1] for w in words.values()}
    assert coarse == set(range(8)) and fine == set(range(16))


def test_checks_after_settling():
    rows, _, checks, t_stop = logic.schedule(logic.sequence())
    times = [t for t, _, _ in checks]
    assert all(b - a >= logic.SETTLE for a, b in zip(times, times[1:]))
    assert times[-1] + 1 / logic.F_SIG < t_stop

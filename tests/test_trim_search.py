"""Known-answer tests of the trim search's measurement code (meas/trim.py):
the choice of trim codes, the figures from draws' records, the delays read
from a state's table, the composed deck and the failures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import synth, trim  # noqa: E402
from meas.common import MeasError, write_table  # noqa: E402

F3 = np.array([0.99e9, 1.0e9, 1.01e9])


def write_state(path, taus_ps, f=F3):
    vecs = []
    for k, tau in enumerate(taus_ps):
        vs = np.ones(len(f), dtype=complex)
        vecs += [(f"vs{k}", vs), (f"vo{k}", synth.delay_response(f, tau * 1e-12) / 2)]
    write_table(path, "frequency", f, vecs)


def test_delays_known_answer(tmp_path):
    write_state(tmp_path / "s.txt", [100.0, 101.5, 99.25, 100.7])
    assert trim.delays(tmp_path / "s.txt") == pytest.approx([100.0, 101.5, 99.25, 100.7],
                                                            abs=1e-4)


def test_delays_missing_channel_fails(tmp_path):
    f = F3
    write_table(tmp_path / "s.txt", "frequency", f,
                [("vs0", np.ones(3, dtype=complex)), ("vo0", np.ones(3, dtype=complex))])
    with pytest.raises(MeasError):
        trim.delays(tmp_path / "s.txt")


def test_choose_aligns_and_centres():
    lsb = np.array([0.10, 0.09, 0.11, 0.10])
    tau0 = np.array([100.0, 101.0, 100.5, 100.2])
    codes, got = trim.choose(tau0, tau0 + 63 * lsb)
    assert got == pytest.approx(lsb)
    placed = tau0 + codes * lsb
    # aligned within one LSB, slowest channel lowest code, centred margins
    assert np.ptp(placed) <= lsb.max() + 1e-9
    assert codes[1] == codes.min()
    assert abs(codes.min() - (63 - codes.max())) <= 2


def test_choose_from_codes_0_and_32():
    lsb = np.array([0.06, 0.065, 0.062, 0.058])
    tau0 = np.array([160.0, 160.6, 160.3, 159.9])
    codes, got = trim.choose(tau0, tau0 + 32 * lsb, 0, 32)
    assert got == pytest.approx(lsb)
    placed = tau0 + codes * lsb
    assert np.ptp(placed) <= lsb.max() + 1e-9
    assert codes[1] == codes.min() and codes[3] == codes.max()
    # the same lines read at codes 32 and 63 give the same codes
    codes2, _ = trim.choose(tau0 + 32 * lsb, tau0 + 63 * lsb, 32, 63)
    assert list(codes2) == list(codes)


def test_choose_out_of_range_fails():
    tau0 = np.array([100.0, 108.0, 100.0, 100.0])     # 8 ps apart, 6.3 ps of range
    with pytest.raises(MeasError):
        trim.choose(tau0, tau0 + 6.3)


def test_choose_negative_lsb_fails():
    tau0 = np.array([100.0, 100.0, 100.0, 100.0])
    with pytest.raises(MeasError):
        trim.choose(tau0, tau0 - 1.0)


def record(n, t32, codes, trimmed_spread):
    tr = {f"trim_c{c}_f{f}": np.array([50.0, 50.0 + trimmed_spread, 50.0, 50.0])
          for c, f in trim.CODES}
    return {"draw": n, "seed": 7001 + n, "tau0": np.zeros(4), "tau32": np.asarray(t32, float),
            "tau32_repeat": np.asarray(t32, float), "codes": np.asarray(codes),
            "lsb": np.full(4, 0.1), "trimmed": tr}


def test_figures_known_answer():
    recs = [record(0, [100, 101, 100.5, 100.2], [20, 10, 15, 18], 0.1),
            record(1, [100, 100.4, 100.1, 100.3], [25, 21, 24, 22], 0.15)]
    fig = dict(trim.figures(recs))
    assert fig["spread_ps"] == pytest.approx(0.15)
    assert fig["spread_rms_ps"] == pytest.approx(np.sqrt((0.1 ** 2 + 0.15 ** 2) / 2))
    assert fig["untrimmed_ps"] == pytest.approx(1.0)
    assert fig["code_min"] == 10 and fig["code_max"] == 25
    assert fig["margin_lsb"] == 10
    assert fig["lsb_ps"] == pytest.approx(0.1)
    assert fig["repeat_ps"] == 0


def test_figures_seed_not_repeated_fails():
    r = record(0, [100, 101, 100.5, 100.2], [20, 10, 15, 18], 0.1)
    r["tau32_repeat"] = r["tau32"] + np.array([0, 0.01, 0, 0])
    with pytest.raises(MeasError):
        trim.figures([r])


def test_figures_same_tile_twice_fails():
    recs = [record(0, [100, 101, 100.5, 100.2], [20, 10, 15, 18], 0.1),
            record(1, [100, 101, 100.5, 100.2], [20, 10, 15, 18], 0.1)]
    with pytest.raises(MeasError):
        trim.figures(recs)


def test_figures_missing_state_fails():
    r = record(0, [100, 101, 100.5, 100.2], [20, 10, 15, 18], 0.1)
    del r["trimmed"]["trim_c4_f15"]
    with pytest.raises(MeasError):
        trim.figures([r])


LEAVES = (".subckt ttd_trim p n t0 t1 t2 t3 t4 t5 vdd vss\n.ends\n"
          ".subckt ttd_tilebias iref o0 o1 o2 o3 pd0 pd1 pd2 pd3 vdd vss\n.ends\n")


def test_compose_seed_ahead_of_header_and_mismatch_on(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAVES)
    deck = tmp_path / "d.sp"
    trim.compose(deck, 7005, trim.place_states(), "/x/header.spice", str(netlist), 1.8)
    lines = deck.read_text().splitlines()
    i_seed = lines.index(".option seed=7005")
    i_head = lines.index(".include /x/header.spice")
    i_mm = lines.index(".param MC_MM_SWITCH=1")
    assert i_seed < i_head < i_mm
    assert ".option klu noopiter gminsteps=0" in lines
    # the listed leaf comes from the netlist, the levels above it are included
    assert "ttd_tilebias.spice" not in deck.read_text()
    assert f".include {ROOT / 'spice' / 'ttd_tile.spice'}" in lines
    # two placing states: mid-code 32 (t5 alone) then 0
    assert sum(ln.startswith("ac lin 3 0.99e9 1.01e9") for ln in lines) == 2
    body = "\n".join(lines)
    first = body.split("ac lin 3")[0]
    assert "alter v.xt.vt5_3 dc = 1.8" in first and "alter v.xt.vt4_3 dc = 0" in first
    assert not any(ln.lstrip().lower().startswith(".include benches") for ln in lines)
    # the package leads and the reference resistors' own return are in the surroundings
    assert any(ln.startswith("Lpg vg 0 1n") for ln in lines)
    assert any(ln.startswith("Rref_2 rref_2 rgb 2.10k") for ln in lines)


def test_compose_netlist_without_tilebias_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ttd_trim p n t0 t1 t2 t3 t4 t5 vdd vss\n.ends\n")
    with pytest.raises(MeasError):
        trim.compose(tmp_path / "d.sp", 7001, trim.place_states(), "/x/h.spice", str(netlist),
                     1.8)


def test_trimmed_states_repeat_mid_code_first():
    st = trim.trimmed_states(np.array([30, 31, 33, 34]))
    assert st[0] == ("repeat_t32", [(2, 8, 32)] * 4)
    assert [s[0] for s in st[1:]] == [f"trim_c{c}_f{f}" for c, f in trim.CODES]
    assert st[1][1] == [(0, 0, 30), (0, 0, 31), (0, 0, 33), (0, 0, 34)]


def test_run_ngspice_transient_op_fails(tmp_path, monkeypatch):
    deck = tmp_path / "d.sp"
    deck.write_text("* x\n")
    (tmp_path / "a.txt").write_text("x\n")

    def fake(cmd, cwd, stdout, stderr):
        stdout.write("Note: Starting source stepping\nNote: Transient op started\n")

        class R:
            returncode = 0
        return R()
    monkeypatch.setattr(trim.subprocess, "run", fake)
    with pytest.raises(MeasError):
        trim.run_ngspice(deck, ["a.txt"])


def test_jobs_fixed():
    assert trim.JOBS == 4 and not hasattr(trim, "MAX_JOBS")
    assert "TRIM_JOBS" not in Path(trim.__file__).read_text()


def test_alters_codes():
    a = trim.alters([(3, 5, 33), (0, 0, 0), (4, 15, 63), (2, 8, 32)], "1.8")
    assert "alter v.xt.vc3_0 dc = 1.8" in a and "alter v.xt.vc4_0 dc = 0" in a
    assert "alter v.xt.vf0_0 dc = 1.8" in a and "alter v.xt.vf1_0 dc = 0" in a
    assert "alter v.xt.vt0_0 dc = 1.8" in a and "alter v.xt.vt5_0 dc = 1.8" in a
    assert "alter v.xt.vt4_0 dc = 0" in a


def test_main_without_signoff_env_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main(str(tmp_path)) != 0
    assert " = " not in capsys.readouterr().out


def test_failed_stepping_names_the_state(tmp_path):
    log = tmp_path / "d.log"
    log.write_text("Note: Starting source stepping\nNote: Source stepping completed\n"
                   "Note: Starting source stepping\nWarning: source stepping failed\n"
                   "Note: Transient op started\n")
    assert trim.failed_stepping(log) == 1
    log.write_text("Note: Starting source stepping\nNote: Source stepping completed\n")
    assert trim.failed_stepping(log) is None


def test_run_states_retries_from_the_failed_state(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAVES)
    states = trim.trimmed_states(np.array([30, 31, 33, 34]))
    runs = []

    def fake(deck, expect):
        runs.append((Path(deck).name, list(expect)))
        if Path(deck).name == "trimmed.sp":
            Path(deck).with_suffix(".log").write_text(
                "Note: Starting source stepping\n" * 3 + "Warning: source stepping failed\n")
            raise MeasError("ngspice failed")
    monkeypatch.setattr(trim, "run_ngspice", fake)
    got = trim.run_states(tmp_path, "trimmed", 7001, states, "/x/h.spice", str(netlist), 1.8)
    assert got == [states[2][0]]
    assert runs[1] == ("trimmed_retry.sp", [s[0] + ".txt" for s in states[2:]])
    lines = (tmp_path / "trimmed_retry.sp").read_text().splitlines()
    # the retried state's op steps gmin first, the states after it as before
    i = lines.index("option gminsteps=1")
    assert lines[i + 1].startswith("ac lin 3") and lines[i + 2] == "option gminsteps=0"
    assert lines.count("option gminsteps=1") == 1


def test_run_states_retries_again_where_the_retry_fails_later(tmp_path, monkeypatch):
    # the retry deck's second state fails its source stepping too: a second retry from it
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAVES)
    states = trim.trimmed_states(np.array([30, 31, 33, 34]))
    runs = []

    def fake(deck, expect):
        name = Path(deck).name
        runs.append((name, list(expect)))
        if name in ("trimmed.sp", "trimmed_retry.sp"):
            Path(deck).with_suffix(".log").write_text(
                "Note: Starting source stepping\n" * 2 + "Warning: source stepping failed\n")
            raise MeasError("ngspice failed")
    monkeypatch.setattr(trim, "run_ngspice", fake)
    got = trim.run_states(tmp_path, "trimmed", 7001, states, "/x/h.spice", str(netlist), 1.8)
    assert got == [states[1][0], states[2][0]]
    assert [r[0] for r in runs] == ["trimmed.sp", "trimmed_retry.sp", "trimmed_retry2.sp"]
    assert runs[2][1] == [s[0] + ".txt" for s in states[2:]]


def test_run_states_retried_state_failing_again_fails(tmp_path, monkeypatch):
    # the retried state's own op (gmin, then source stepping) fails: no further retry
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAVES)
    states = trim.trimmed_states(np.array([30, 31, 33, 34]))
    runs = []

    def fake(deck, expect):
        runs.append(Path(deck).name)
        Path(deck).with_suffix(".log").write_text(
            "Note: Starting source stepping\n" + "Warning: source stepping failed\n")
        raise MeasError("ngspice failed")
    monkeypatch.setattr(trim, "run_ngspice", fake)
    with pytest.raises(MeasError):
        trim.run_states(tmp_path, "trimmed", 7001, states, "/x/h.spice", str(netlist), 1.8)
    assert runs == ["trimmed.sp", "trimmed_retry.sp"]


def test_run_states_other_failure_not_retried(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAVES)

    def fake(deck, expect):
        Path(deck).with_suffix(".log").write_text("Error: no such vector\n")
        raise MeasError("ngspice failed")
    monkeypatch.setattr(trim, "run_ngspice", fake)
    with pytest.raises(MeasError):
        trim.run_states(tmp_path, "place", 7001, trim.place_states(), "/x/h.spice",
                        str(netlist), 1.8)

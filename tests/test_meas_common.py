"""Known-answer tests of meas.common: table reading, group delay, grids,
worst-case picks, figure output."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import common, synth  # noqa: E402
from meas.common import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_reads_ngspice_layout_and_delay_of_example():
    # tests/cases/wrdata_ac_example.txt: ngspice's padded layout, complex
    # vectors twice in the header; neighbours of 1 GHz turned by 40 ps.
    f, v = common.read_ac(CASES / "wrdata_ac_example.txt", ["vsd", "voutd"])
    assert list(f) == [0.99e9, 1.0e9, 1.01e9]
    assert v["voutd"][1] == pytest.approx(-8.98301624e-02 - 2.85938288e-01j, abs=1e-12)
    assert v["vsd"][1] == 1.0 + 0j
    tau = common.group_delay(f, common.sdd21(v["vsd"], v["voutd"]))
    assert tau[common.index_at(f, 1e9)] * 1e12 == pytest.approx(40.0, abs=0.1)


def test_writer_matches_ngspice_format(tmp_path):
    p = tmp_path / "t.txt"
    common.write_table(p, "frequency", np.array([1e9]),
                       [("vsd", np.array([1 + 0j])),
                        ("voutd", np.array([-8.98301624e-02 - 2.85938288e-01j]))])
    lines = p.read_text().splitlines()
    assert lines[0].split() == ["frequency", "vsd", "vsd", "voutd", "voutd"]
    assert lines[1].rstrip() == (" 1.00000000e+09  1.00000000e+00  0.00000000e+00 "
                                 "-8.98301624e-02 -2.85938288e-01")
    assert lines[0] == (CASES / "wrdata_ac_example.txt").read_text().splitlines()[0]


def test_pure_delay_reads_40ps_everywhere_but_the_ends():
    f = synth.AC_GRID
    tau = common.group_delay(f, synth.delay_response(f, 40e-12))
    assert np.isnan(tau[0]) and np.isnan(tau[-1])
    assert np.allclose(tau[1:-1] * 1e12, 40.0, atol=0.1)
    assert tau[common.index_at(f, 1e9)] * 1e12 == pytest.approx(40.0, abs=1e-6)


def test_negative_delay_keeps_its_sign():
    f = synth.AC_GRID
    tau = common.group_delay(f, np.exp(+2j * np.pi * f * 40e-12))
    assert tau[common.index_at(f, 1e9)] * 1e12 == pytest.approx(-40.0, abs=0.1)


def test_gain_does_not_change_delay():
    f = synth.AC_GRID
    tau = common.group_delay(f, synth.delay_response(f, 25e-12, gain_db=-6.0))
    assert tau[common.index_at(f, 1e9)] * 1e12 == pytest.approx(25.0, abs=0.1)


def test_cubic_phase_known_group_delay():
    # phase -(w T + a w^3): the centred difference gives T + a (3 w^2 + h^2)
    f = synth.AC_GRID
    a = 2e-33
    tau = common.group_delay(f, synth.delay_response(f, 40e-12, cubic=a))
    w = 2 * np.pi * f
    h = 2 * np.pi * 1e7
    want = 40e-12 + a * (3 * w ** 2 + h ** 2)
    assert np.allclose(tau[1:-1], want[1:-1], rtol=1e-6, atol=1e-18)


def test_group_delay_agrees_with_scikit_rf():
    import skrf
    f = synth.AC_GRID
    h = synth.delay_response(f, 55e-12, gain_db=-1.0, cubic=1e-33)
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=h.reshape(-1, 1, 1),
                       z0=100)
    ref = net.group_delay[:, 0, 0].real
    tau = common.group_delay(f, h)
    assert np.allclose(tau[1:-1], ref[1:-1], rtol=1e-9, atol=1e-20)


def test_grid_too_coarse_to_unwrap_fails():
    f = np.array([0.5e9, 1.0e9, 1.5e9])
    with pytest.raises(MeasError, match="too coarse"):
        common.group_delay(f, synth.delay_response(f, 1e-9))


def test_index_at_needs_the_point_and_its_neighbours():
    f = np.arange(30, 321) * 1e7
    assert f[common.index_at(f, 1e9)] == 1e9
    with pytest.raises(MeasError, match="no grid point at 1 GHz"):
        common.index_at(f + 5e6, 1e9)
    with pytest.raises(MeasError, match="end of the sweep"):
        common.index_at(np.arange(90, 101) * 1e7, 1e9)


def test_band_must_be_covered_and_centred():
    f = np.arange(30, 321) * 1e7
    idx = common.band_indices(f, 0.5e9, 2.5e9)
    assert f[idx[0]] == 0.5e9 and f[idx[-1]] == 2.5e9 and len(idx) == 201
    with pytest.raises(MeasError, match="does not cover"):
        common.band_indices(np.arange(60, 321) * 1e7, 0.5e9, 2.5e9)
    with pytest.raises(MeasError, match="end of the sweep"):
        common.band_indices(np.arange(50, 251) * 1e7, 0.5e9, 2.5e9)
    assert len(common.band_indices(np.arange(50, 251) * 1e7, 0.5e9, 2.5e9, centred=False)) == 201


def test_flatness_needs_positive_delay():
    f = synth.AC_GRID
    tau = common.group_delay(f, np.exp(+2j * np.pi * f * 40e-12))
    with pytest.raises(MeasError, match="not positive"):
        common.flatness_pct(f, tau, 0.5e9, 2.5e9)


@pytest.mark.parametrize("largest", [True, False])
def test_worst_picks_unequal_values_in_both_orders(largest):
    big_first = {"a": 3.0, "b": 1.0, "c": 2.0}
    big_last = {"a": 1.0, "b": 2.0, "c": 3.0}
    if largest:
        assert common.worst(big_first, True) == ("a", 3.0)
        assert common.worst(big_last, True) == ("c", 3.0)
    else:
        assert common.worst(big_first, False) == ("b", 1.0)
        assert common.worst({"a": -1.0, "b": 2.0, "c": 5.0}, False) == ("a", -1.0)
        assert common.worst({"a": 5.0, "b": 2.0, "c": -1.0}, False) == ("c", -1.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasError):
        common.worst({}, True)


def test_db_of_open_and_zero():
    assert common.db(np.array([1.0]))[0] == pytest.approx(0.0)
    assert common.db(np.array([0.1]))[0] == pytest.approx(-20.0)
    assert common.db(np.array([0.0]))[0] == pytest.approx(-300.0)


def test_format_figures_refuses_nan():
    assert common.format_figures([("x_ps", 40.0)]) == "x_ps = 40\n"
    with pytest.raises(MeasError):
        common.format_figures([("x_ps", 40.0), ("y", float("nan"))])


def _write(tmp_path, text):
    p = tmp_path / "t.txt"
    p.write_text(text)
    return p


GOOD_HEAD = " frequency vsd vsd voutd voutd\n"
GOOD_ROW = " {f:.8e}  1.0 0.0 0.5 0.0\n"


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" frequency\n 1e9\n 2e9\n 3e9\n", "header"),
    (" frequency vsd voutd\n", "header"),
    (" frequency voutd voutd vsd vsd\n", "header"),
    (GOOD_HEAD, "data rows"),
    (GOOD_HEAD + " 1e9 1 0 0.5\n", "columns"),
    (GOOD_HEAD + " 1e9 1 0 0.5 0 7\n", "columns"),
    (GOOD_HEAD + " 1e9 1 0 nan 0\n 2e9 1 0 0.5 0\n 3e9 1 0 0.5 0\n", "NaN"),
    (GOOD_HEAD + " 1e9 1 0 -nan 0\n 2e9 1 0 0.5 0\n 3e9 1 0 0.5 0\n", "NaN"),
    (GOOD_HEAD + " 1e9 1 0 0.5x 0\n 2e9 1 0 0.5 0\n 3e9 1 0 0.5 0\n", "not a number"),
    (GOOD_HEAD + " 2e9 1 0 0.5 0\n 1e9 1 0 0.5 0\n 3e9 1 0 0.5 0\n", "rise"),
    (GOOD_HEAD + " 1e9 1 0 0.5 0\n 1e9 1 0 0.5 0\n 3e9 1 0 0.5 0\n", "rise"),
    (GOOD_HEAD + " 1e9 1 0 0.5 0\n frequency vsd vsd voutd voutd\n 3e9 1 0 0.5 0\n",
     "not a number"),
])
def test_garbled_tables_fail(tmp_path, text, match):
    with pytest.raises(MeasError, match=match):
        common.read_ac(_write(tmp_path, text), ["vsd", "voutd"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        common.read_ac(tmp_path / "nope.txt", ["vsd", "voutd"])


def test_time_may_repeat_a_point_frequency_may_not(tmp_path):
    text = " time vsd\n 0 0\n 1e-12 0\n 1e-12 1\n 2e-12 1\n"
    t, v = common.read_tran(_write(tmp_path, text), ["vsd"])
    assert len(t) == 4 and list(v["vsd"]) == [0, 0, 1, 1]

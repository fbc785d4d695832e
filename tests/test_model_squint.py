"""Known-answer tests of the beam-squint record's array factor and code choice."""
import math

import numpy as np
import pytest

from meas.common import MeasError
from meas import model_squint as sq

F = np.array([0.5e9, 1.0e9, 1.5e9, 2.0e9, 2.5e9])


def ideal_ttd(f=F):
    return np.array([np.exp(-2j * np.pi * f * n * sq.TAU_S) for n in range(sq.N_ELEM)])


def test_true_time_delay_points_at_30_deg_at_every_frequency():
    af = sq.array_factor(ideal_ttd(), F, sq.THETA)
    assert np.allclose(sq.peak_angles(af, sq.THETA), 30.0, atol=0.05)
    i0 = int(np.argmin(np.abs(sq.THETA - 30.0)))
    assert np.allclose(af[:, i0], 1.0, atol=1e-9)      # 0 dB at the steered peak


def test_phase_shifter_squints_as_f0_over_f():
    h0 = np.ones(F.size, dtype=complex)
    af = sq.array_factor(sq.phase_weights(h0, F), F, sq.THETA)
    peaks = sq.peak_angles(af, sq.THETA)
    for f, p in zip(F[1:], peaks[1:]):                 # 0.5 GHz: sin would be 1.5, no beam
        want = math.degrees(math.asin(min(1.0, sq.F_CENTRE / f * 0.5)))
        assert abs(p - want) < 0.1
    assert abs(peaks[2] - 30.0) < 0.06
    # a factor of two in the spacing would move the 2 GHz peak far from 22.0 deg
    assert abs(peaks[3] - 22.02) < 0.1


def test_broadside_weights_point_at_zero():
    w = np.ones((sq.N_ELEM, F.size), dtype=complex)
    assert np.allclose(sq.peak_angles(sq.array_factor(w, F, sq.THETA), sq.THETA), 0.0)


def test_code_choice_nearest_and_fixed_steps():
    rel = {(0, 0): 0.0, (1, 0): 10e-12, (2, 0): 20e-12, (3, 0): 30e-12, (4, 0): 40e-12}
    choice = sq.choose_codes(rel, n_elem=3, tau=47e-12, t_fixed=36e-12)
    # element 1: 47 = 36 + 11 -> code 1/0 (10 ps); element 2: 94 = 72 + 22 -> code 2/0
    assert [(k, c) for k, c, _, _ in choice] == [(0, (0, 0)), (1, (1, 0)), (2, (2, 0))]
    assert choice[2][2] == pytest.approx(22e-12)


def test_code_choice_fails_on_a_short_span():
    with pytest.raises(MeasError):
        sq.choose_codes({(0, 0): 0.0, (4, 0): 20e-12})
    with pytest.raises(MeasError):
        sq.choose_codes({})


def test_group_delay_known_answer():
    f = np.linspace(1.4e9, 1.6e9, 21)
    h = np.exp(-2j * np.pi * f * 123e-12)
    assert sq.group_delay_at(f, h, 1.5e9) == pytest.approx(123e-12, rel=1e-9)
    with pytest.raises(MeasError):
        sq.group_delay_at(f, h, 1.4e9)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasError):
        sq.array_factor(np.ones((4, 3)), F, sq.THETA)
    with pytest.raises(MeasError):
        sq.array_factor(np.zeros((4, F.size)), F, sq.THETA)
    with pytest.raises(MeasError):
        sq.read_codes(tmp_path)

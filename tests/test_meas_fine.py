"""Known-answer tests of meas.fine (the vernier's short bench)."""
import math

import numpy as np
import pytest

from meas import fine
from meas.common import MeasError, write_table

F = np.array([0.99e9, 1.0e9, 1.01e9])


def write_case(d, delays_ps):
    for k, tau in enumerate(delays_ps):
        h = np.exp(-2j * math.pi * F * tau * 1e-12)
        write_table(d / f"fine_f{k}.txt", "frequency", F,
                    [("vsd", np.ones(3, complex)), ("voutd", 0.5 * h)], precision=12)


def figures(d):
    return dict(fine.compute(d))


def test_monotonic(tmp_path):
    write_case(tmp_path, [100 + 0.5 * k for k in range(16)])
    got = figures(tmp_path)
    assert got["step_min_ps"] == pytest.approx(0.5, abs=1e-4)
    assert got["step_max_ps"] == pytest.approx(0.5, abs=1e-4)
    assert got["span_ps"] == pytest.approx(7.5, abs=1e-3)


def test_step_back_reads_negative(tmp_path):
    d = [100 + 0.5 * k for k in range(16)]
    d[2] = d[1] - 0.05          # fine 2 below fine 1, as the planted vernier fault does
    write_case(tmp_path, d)
    assert figures(tmp_path)["step_min_ps"] == pytest.approx(-0.05, abs=1e-4)


def test_missing_code_fails(tmp_path):
    write_case(tmp_path, [100 + 0.5 * k for k in range(16)])
    (tmp_path / "fine_f7.txt").unlink()
    with pytest.raises(MeasError):
        fine.compute(tmp_path)

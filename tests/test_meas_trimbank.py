"""Known-answer tests of the trimbank post script (python3 -m meas.trimbank)."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import common, trimbank  # noqa: E402

F = np.array([0.99e9, 1.00e9, 1.01e9])   # the bench's three-point sweep
GD0 = 6e-12


def write_codes(d, delays):
    """trim_c{K}.txt for K = 0..63: vd / vsd = 0.5 exp(-j w tau_K), a pure delay, so the centred
    difference at 1 GHz reads tau_K exactly."""
    for k, tau in enumerate(delays):
        h = 0.5 * np.exp(-1j * 2 * math.pi * F * tau)
        common.write_table(d / f"trim_c{k}.txt", "frequency", F,
                           [("vsd", np.ones(3, dtype=complex)), ("vd", h)], precision=12)
    return d


def linear(lsb=0.08e-12):
    return GD0 + lsb * np.arange(64)


def test_monotonic_known_answer(tmp_path, post_run):
    # every step 0.08 ps but code 31 -> 32 (the MSB's carry), 0.10 ps
    gd = linear()
    gd[32:] += 0.02e-12
    rc, fig = post_run(trimbank, write_codes(tmp_path, gd))
    assert rc == 0
    assert fig["step_min_ps"] == pytest.approx(0.08, abs=1e-6)
    assert fig["step_max_ps"] == pytest.approx(0.10, abs=1e-6)
    assert fig["range_ps"] == pytest.approx(63 * 0.08 + 0.02, abs=1e-6)
    assert fig["lsb_ps"] == pytest.approx((63 * 0.08 + 0.02) / 63, abs=1e-6)
    assert fig["step_dev_lsb"] == pytest.approx(0.10 / fig["lsb_ps"] - 1, abs=1e-5)
    assert fig["gd0_ps"] == pytest.approx(6.0, abs=1e-6)


def test_one_step_back_reads_negative(tmp_path, post_run):
    # the carry 31 -> 32 steps back by 0.05 ps: the bank is not monotonic, and step_min shows it
    gd = linear()
    gd[32:] -= 0.13e-12
    rc, fig = post_run(trimbank, write_codes(tmp_path, gd))
    assert rc == 0
    assert fig["step_min_ps"] == pytest.approx(-0.05, abs=1e-6)
    assert fig["step_min_ps"] < 0
    assert fig["step_max_ps"] == pytest.approx(0.08, abs=1e-6)


def test_cli_prints_the_figures(tmp_path):
    write_codes(tmp_path, linear())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "meas.trimbank"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    names = [ln.split(" = ")[0] for ln in r.stdout.splitlines()]
    assert names == ["step_min_ps", "step_max_ps", "lsb_ps", "range_ps", "step_dev_lsb", "gd0_ps"]


def test_missing_file_fails(tmp_path, post_run):
    write_codes(tmp_path, linear())
    (tmp_path / "trim_c17.txt").unlink()
    rc, _ = post_run(trimbank, tmp_path)
    assert rc != 0


def test_no_range_fails(tmp_path, post_run):
    # every code the same delay: no LSB to judge steps against
    rc, _ = post_run(trimbank, write_codes(tmp_path, np.full(64, GD0)))
    assert rc != 0

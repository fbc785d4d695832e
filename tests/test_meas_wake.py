"""Known-answer tests of the wake post script (python3 -m meas.wake)."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import common, wake  # noqa: E402

F0 = 1e9
W = 2 * math.pi * F0
STEP = 40e-12
T_EDGE = 20.5e-9
VDD = 1.8
SETTLED_DELAY = 300e-12
SETTLED_GAIN = 10 ** (-11.7 / 20)


def tone_out(t, delay, gain_db):
    """vsd = 0.05 sin(wt); vod = the same, delayed by delay(t), scaled by gain(t)."""
    vsd = 0.05 * np.sin(W * t)
    vod = 0.05 * SETTLED_GAIN * 10 ** (gain_db / 20) * np.sin(W * (t - SETTLED_DELAY - delay))
    return vsd, vod


def write_runs(d, delay_err, gain_err_db, t_end=2.02e-6, settled=None, pd_falls=True):
    """Settled run (50 ns, pd low) and wake run (pd high until T_EDGE) whose
    delay and gain errors are the functions delay_err(x), gain_err_db(x) of the
    time x after the edge (zero before the edge is not needed: the script reads
    only cycles after it)."""
    ts = np.arange(0, 50e-9 + STEP / 2, STEP)
    if settled is None:
        vsd, vod = tone_out(ts, 0.0, 0.0)
    else:
        vsd, vod = settled(ts)
    common.write_table(d / "wake_settled.txt", "time", ts,
                       [("vsd", vsd), ("vod", vod), ("pdv", np.zeros_like(ts))])
    tw = np.arange(0, t_end + STEP / 2, STEP)
    x = np.maximum(tw - T_EDGE, 0.0)
    vsd, vod = tone_out(tw, delay_err(x), gain_err_db(x))
    if pd_falls:
        pdv = np.where(tw < T_EDGE - 0.5e-9, VDD,
                       np.where(tw > T_EDGE + 0.5e-9, 0.0, VDD * (T_EDGE + 0.5e-9 - tw) / 1e-9))
    else:
        pdv = np.full_like(tw, VDD)
    common.write_table(d / "wake.txt", "time", tw,
                       [("vsd", vsd), ("vod", vod), ("pdv", pdv)], precision=10)
    return d




def expo(a, tau):
    return lambda x: a * np.exp(-x / tau)




def test_delay_decay_known_answer(tmp_path, post_run):
    # 10 ps decaying with tau 0.2 us: within 0.5 ps after 0.2 ln 20 = 0.599 us; gain 1 dB, tau 0.1 us:
    # within 0.1 dB after 0.1 ln 10 = 0.230 us
    rc, fig = post_run(wake, write_runs(tmp_path, expo(10e-12, 0.2e-6), expo(1.0, 0.1e-6)))
    assert rc == 0
    assert fig["wake_delay_us"] == pytest.approx(0.2 * math.log(20), abs=0.002)
    assert fig["wake_gain_us"] == pytest.approx(0.1 * math.log(10), abs=0.002)
    assert fig["wake_us"] == pytest.approx(0.2 * math.log(20), abs=0.002)
    assert fig["settled_delay_ps"] == pytest.approx(300.0, abs=0.01)
    assert fig["settled_gain_db"] == pytest.approx(-11.7, abs=0.001)
    assert fig["late_delay_err_ps"] == pytest.approx(10 * math.exp(-(1.0 + 0.5e-3) / 0.2), rel=0.05)


def test_gain_dominates_in_the_other_order(tmp_path, post_run):
    # gain -3 dB decaying with tau 0.3 us: 0.3 ln 30 = 1.020 us; delay -10 ps (a sign the other way)
    # with tau 0.1 us: 0.1 ln 20 = 0.300 us
    rc, fig = post_run(wake, write_runs(tmp_path, expo(-10e-12, 0.1e-6), expo(-3.0, 0.3e-6)))
    assert rc == 0
    assert fig["wake_gain_us"] == pytest.approx(0.3 * math.log(30), abs=0.002)
    assert fig["wake_delay_us"] == pytest.approx(0.1 * math.log(20), abs=0.002)
    assert fig["wake_us"] == pytest.approx(0.3 * math.log(30), abs=0.002)
    assert fig["late_gain_err_db"] == pytest.approx(3 * math.exp(-(1.0 + 0.5e-3) / 0.3), rel=0.05)


def test_twice_the_time_constant_reads_twice_the_time(tmp_path, post_run):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    _, fa = post_run(wake, write_runs(tmp_path / "a", expo(10e-12, 0.15e-6), expo(1.0, 0.05e-6)))
    _, fb = post_run(wake, write_runs(tmp_path / "b", expo(10e-12, 0.30e-6), expo(1.0, 0.05e-6)))
    assert fb["wake_us"] / fa["wake_us"] == pytest.approx(2.0, abs=0.01)


def test_cli_prints_the_figures(tmp_path):
    write_runs(tmp_path, expo(10e-12, 0.2e-6), expo(1.0, 0.1e-6))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "meas.wake"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    names = [ln.split(" = ")[0] for ln in r.stdout.splitlines()]
    assert names == ["wake_us", "wake_delay_us", "wake_gain_us", "settled_delay_ps",
                     "settled_gain_db", "late_delay_err_ps", "late_gain_err_db"]


def test_not_settled_within_the_run_fails(tmp_path, post_run):
    # tau 0.64 us, 10 ps: 0.64 ln 20 = 1.917 us, 82 ns before the run's end (2.02 us, edge at 20.5 ns),
    # where 100 ns of passing cycles are needed
    rc, _ = post_run(wake, write_runs(tmp_path, expo(10e-12, 0.64e-6), expo(1.0, 0.1e-6)))
    assert rc != 0


def test_never_off_fails(tmp_path, post_run):
    rc, _ = post_run(wake, write_runs(tmp_path, lambda x: 0.0 * x, lambda x: 0.0 * x))
    assert rc != 0


def test_pd_that_never_falls_fails(tmp_path, post_run):
    rc, _ = post_run(wake, write_runs(tmp_path, expo(10e-12, 0.2e-6), expo(1.0, 0.1e-6), pd_falls=False))
    assert rc != 0


def test_unsteady_settled_run_fails(tmp_path, post_run):
    def drifting(t):
        vsd = 0.05 * np.sin(W * t)
        return vsd, 0.05 * SETTLED_GAIN * np.sin(W * (t - SETTLED_DELAY - 1e-12 * t / 50e-9))
    rc, _ = post_run(wake, write_runs(tmp_path, expo(10e-12, 0.2e-6), expo(1.0, 0.1e-6), settled=drifting))
    assert rc != 0


def test_missing_file_fails(tmp_path, post_run):
    write_runs(tmp_path, expo(10e-12, 0.2e-6), expo(1.0, 0.1e-6))
    (tmp_path / "wake_settled.txt").unlink()
    rc, _ = post_run(wake, tmp_path)
    assert rc != 0


def test_garbled_header_fails(tmp_path, post_run):
    write_runs(tmp_path, expo(10e-12, 0.2e-6), expo(1.0, 0.1e-6))
    p = tmp_path / "wake.txt"
    text = p.read_text().replace("vod", "vxx", 1)
    p.write_text(text)
    rc, _ = post_run(wake, tmp_path)
    assert rc != 0


def test_no_tone_fails(tmp_path, post_run):
    def silent(t):
        return 0.0 * t, 0.0 * t
    rc, _ = post_run(wake, write_runs(tmp_path, expo(10e-12, 0.2e-6), expo(1.0, 0.1e-6), settled=silent))
    assert rc != 0

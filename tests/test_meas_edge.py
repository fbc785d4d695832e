"""Known-answer tests of the edge post script (python3 -m meas.edge)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import common, edge, synth  # noqa: E402
from meas.common import MeasError  # noqa: E402


def run_in(rundir, capsys):
    rc = edge.main(str(rundir))
    out = capsys.readouterr().out
    if rc != 0:
        assert " = " not in out, "a failed run printed a figure"
        return rc, {}
    fig = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        fig[name] = float(value)
    return rc, fig


def make_run(d, d0=40e-12, d4=80e-12, ac0=40e-12, ac4=80e-12, **kw):
    synth.write_edge(d / "edge_c0.txt", d0, **kw)
    synth.write_edge(d / "edge_c4.txt", d4, **kw)
    synth.write_ac_code(d / "edge_ac_c0.txt", ac0)
    synth.write_ac_code(d / "edge_ac_c4.txt", ac4)
    return d


def test_delayed_ramps_read_their_delays(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(make_run(tmp_path)))
    r = subprocess.run([sys.executable, "-m", "meas.edge"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    fig = dict((k, float(v)) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines()))
    assert list(fig) == ["span_ps", "ac_span_ps", "span_err_pct", "t50_c0_ps", "t50_c4_ps"]
    assert fig["t50_c0_ps"] == pytest.approx(40.0, abs=0.1)
    assert fig["t50_c4_ps"] == pytest.approx(80.0, abs=0.1)
    assert fig["span_ps"] == pytest.approx(40.0, abs=0.1)
    assert fig["ac_span_ps"] == pytest.approx(40.0, abs=0.1)
    assert fig["span_err_pct"] < 0.1


def test_span_error_known_answer(tmp_path, capsys):
    rc, fig = run_in(make_run(tmp_path, ac4=76e-12), capsys)
    assert rc == 0
    assert fig["ac_span_ps"] == pytest.approx(36.0, abs=0.1)
    assert fig["span_err_pct"] == pytest.approx(4.0 / 36.0 * 100, abs=0.1)


def test_factor_of_two_delay_is_seen(tmp_path, capsys):
    rc, fig = run_in(make_run(tmp_path, d0=40e-12, d4=160e-12), capsys)
    assert rc == 0
    assert fig["t50_c4_ps"] == pytest.approx(160.0, abs=0.1)
    assert fig["span_ps"] == pytest.approx(120.0, abs=0.1)
    assert fig["span_err_pct"] == pytest.approx(200.0, abs=0.5)


def test_swapped_codes_give_negative_span(tmp_path, capsys):
    rc, fig = run_in(make_run(tmp_path, d0=80e-12, d4=40e-12), capsys)
    assert rc == 0
    assert fig["span_ps"] == pytest.approx(-40.0, abs=0.1)
    assert fig["span_err_pct"] == pytest.approx(200.0, abs=0.5)


def test_gain_offset_and_late_edge_do_not_move_t50():
    t = np.arange(0, 3001) * 1e-12
    vin = synth.ramp(t, 300e-12, 30e-12, 0.25)
    vout = 0.004 + 0.3 * synth.ramp(t, 355e-12, 30e-12, 0.25)
    assert edge.step_delay(t, vin, vout) * 1e12 == pytest.approx(55.0, abs=0.1)


def test_smooth_edges_on_an_uneven_grid():
    # raised-cosine edges, 50% at their centres (130 ps and 130 ps + d); steps up to 7 ps
    rng = np.random.default_rng(1)
    t = np.unique(np.concatenate([np.arange(0, 2.2e-9, 7e-12),
                                  rng.uniform(100e-12, 260e-12, 400), [0.0, 2.2e-9]]))

    def rc_edge(t0, rise):
        x = np.clip((t - t0) / rise, 0, 1)
        return 0.2 * (1 - np.cos(np.pi * x)) / 2

    d = 63.7e-12
    assert edge.step_delay(t, rc_edge(110e-12, 40e-12), 0.4 * rc_edge(100e-12 + d, 60e-12)) \
        == pytest.approx(d, abs=0.1e-12)


def test_ringing_output_crosses_once_at_its_first_rise():
    t = np.arange(0, 2001) * 1e-12
    vin = synth.ramp(t, 100e-12, 30e-12, 0.2)
    x = np.clip(t - 150e-12, 0, None)
    vout = 0.1 * (1 - np.exp(-x / 20e-12) * np.cos(2 * np.pi * x / 100e-12))
    t_out = 150e-12 + 9.80e-12      # e^(-x/20p) cos(2 pi x/100p) = 0.5 at x = 9.80 ps (bisection)
    want = t_out - 115e-12
    assert edge.step_delay(t, vin, vout) == pytest.approx(want, abs=0.2e-12)


# ---------------------------------------------------------------- inputs that must fail

def _fails(d, capsys):
    rc, fig = run_in(d, capsys)
    assert rc != 0 and fig == {}


def test_inverted_output_fails(tmp_path, capsys):
    make_run(tmp_path)
    synth.write_edge(tmp_path / "edge_c4.txt", 80e-12, gain=-1.0)
    _fails(tmp_path, capsys)


def test_missing_output_edge_fails(tmp_path, capsys):
    make_run(tmp_path)
    synth.write_edge(tmp_path / "edge_c0.txt", 40e-12, gain=0.02)
    _fails(tmp_path, capsys)


def test_output_edge_after_the_run_fails(tmp_path, capsys):
    make_run(tmp_path, d4=2.5e-9)
    _fails(tmp_path, capsys)


def test_edge_too_early_fails(tmp_path, capsys):
    make_run(tmp_path, t0=20e-12)
    _fails(tmp_path, capsys)


def test_run_too_short_after_edge_fails(tmp_path, capsys):
    make_run(tmp_path, tstop=1.2e-9)
    _fails(tmp_path, capsys)


def test_input_without_edge_fails(tmp_path, capsys):
    make_run(tmp_path, v=0.0)
    _fails(tmp_path, capsys)


def test_input_pulse_that_does_not_hold_fails():
    t = np.arange(0, 2001) * 1e-12
    vin = synth.ramp(t, 100e-12, 30e-12, 0.2) - synth.ramp(t, 600e-12, 30e-12, 0.2)
    with pytest.raises(MeasError, match="does not hold"):
        edge.step_delay(t, vin, vin / 2)


def test_ac_span_not_positive_fails(tmp_path, capsys):
    make_run(tmp_path, ac0=80e-12, ac4=40e-12)
    _fails(tmp_path, capsys)


@pytest.mark.parametrize("name", ["edge_c0.txt", "edge_c4.txt", "edge_ac_c0.txt",
                                  "edge_ac_c4.txt"])
def test_missing_file_fails(tmp_path, capsys, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    _fails(tmp_path, capsys)


def test_empty_file_fails(tmp_path, capsys):
    make_run(tmp_path)
    (tmp_path / "edge_c4.txt").write_text("")
    _fails(tmp_path, capsys)


def test_header_without_vectors_fails(tmp_path, capsys):
    make_run(tmp_path)
    p = tmp_path / "edge_c0.txt"
    p.write_text(" time\n" + "\n".join(p.read_text().splitlines()[1:]) + "\n")
    _fails(tmp_path, capsys)


def test_nan_fails(tmp_path, capsys):
    make_run(tmp_path)
    p = tmp_path / "edge_c0.txt"
    lines = p.read_text().splitlines()
    lines[500] = lines[500].split()[0] + " 1.0 nan"
    p.write_text("\n".join(lines) + "\n")
    _fails(tmp_path, capsys)


def test_wrong_column_count_fails(tmp_path, capsys):
    make_run(tmp_path)
    p = tmp_path / "edge_ac_c0.txt"
    lines = p.read_text().splitlines()
    lines[10] += " 0.0"
    p.write_text("\n".join(lines) + "\n")
    _fails(tmp_path, capsys)


def test_complex_transient_columns_fail(tmp_path, capsys):
    make_run(tmp_path)
    p = tmp_path / "edge_c0.txt"
    t = np.arange(0, 2001) * 1e-12
    v = synth.ramp(t, 100e-12, 30e-12, 0.2).astype(complex)
    common.write_table(p, "time", t, [("vsd", v), ("voutd", v / 2)])
    _fails(tmp_path, capsys)


def test_ac_grid_without_1ghz_fails(tmp_path, capsys):
    make_run(tmp_path)
    synth.write_ac_code(tmp_path / "edge_ac_c4.txt", 80e-12, f=np.arange(50, 200) * 1.01e7)
    _fails(tmp_path, capsys)


def test_entry_point_failure_prints_nothing(tmp_path):
    make_run(tmp_path)
    synth.write_edge(tmp_path / "edge_c4.txt", 80e-12, gain=-1.0)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "meas.edge"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and r.stdout == "" and "inverted" in r.stderr

"""Known-answer tests of the ac post script (python3 -m meas.ac)."""

import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import ac, synth  # noqa: E402

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def figures_of(out):
    lines = out.splitlines()
    found = {}
    for line in lines:
        m = FIGURE.match(line)
        assert m, f"not a figure line: {line!r}"
        found[m.group(1)] = float(m.group(2))
    return found


def run_in(rundir, capsys):
    """main() in this process; (exit status, {figure: value})."""
    rc = ac.main(str(rundir))
    out = capsys.readouterr().out
    if rc != 0:
        assert " = " not in out, "a failed run printed a figure"
        return rc, {}
    return rc, figures_of(out)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    """tau = 40 ps + 10 ps x coarse + 0.8 ps x fine, 0 dB, Sdd11 = Sdd22 = 0.1."""
    d = tmp_path_factory.mktemp("ideal")
    synth.write_ac_set(d)
    return d


def copy_of(ideal, tmp_path):
    d = tmp_path / "run"
    shutil.copytree(ideal, d, ignore=shutil.ignore_patterns("ac_summary.csv"))
    return d


def test_entry_point_prints_known_figures(ideal):
    env = dict(os.environ, SIGNOFF_DIR=str(ideal))
    r = subprocess.run([sys.executable, "-m", "meas.ac"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    fig = figures_of(r.stdout)
    assert list(fig) == ["coarse_span_ps", "gd_flat_pct", "gd_flat_3ghz_pct", "fine_span_min_ps",
                         "fine_step_max_ps", "fine_step_min_ps", "s11_max_db", "gain_spread_db",
                         "s22_max_db", "gain_db", "tau_min_ps"]
    assert fig["coarse_span_ps"] == pytest.approx(40.0, abs=0.1)
    assert fig["tau_min_ps"] == pytest.approx(40.0, abs=0.1)
    assert fig["fine_span_min_ps"] == pytest.approx(12.0, abs=0.1)
    assert fig["fine_step_max_ps"] == pytest.approx(0.8, abs=0.01)
    assert fig["fine_step_min_ps"] == pytest.approx(0.8, abs=0.01)
    assert fig["gd_flat_pct"] < 0.01 and fig["gd_flat_3ghz_pct"] < 0.01
    assert fig["s11_max_db"] == pytest.approx(-20.0, abs=0.01)
    assert fig["s22_max_db"] == pytest.approx(-20.0, abs=0.01)
    assert fig["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert fig["gain_spread_db"] == pytest.approx(0.0, abs=0.01)


def test_summary_csv(ideal, capsys):
    assert ac.main(str(ideal)) == 0
    capsys.readouterr()
    with open(ideal / "ac_summary.csv") as fh:
        rows = list(csv.DictReader(fh))
    assert len(rows) == 80
    assert list(rows[0]) == ["coarse", "fine", "gain_step", "tau_1ghz_ps", "sdd21_1ghz_db",
                             "gd_flat_pct", "sdd11_max_db"]
    r = rows[3 * 16 + 5]
    assert (r["coarse"], r["fine"], r["gain_step"]) == ("3", "5", "1")
    assert float(r["tau_1ghz_ps"]) == pytest.approx(74.0, abs=0.01)
    assert float(r["sdd11_max_db"]) == pytest.approx(-20.0, abs=0.01)


def test_swapped_coarse_codes_give_negative_span(tmp_path, capsys):
    synth.write_ac_set(tmp_path, tau=lambda c, fi: 80e-12 - 10e-12 * c + 0.8e-12 * fi)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["coarse_span_ps"] == pytest.approx(-40.0, abs=0.1)
    assert fig["tau_min_ps"] == pytest.approx(80.0, abs=0.1)


def _flat_expect(a, tau0, f_hi):
    # centred difference of -(w T + a w^3): T + a (3 w^2 + h^2)
    h = 2 * np.pi * 1e7

    def t(fr):
        return tau0 + a * (3 * (2 * np.pi * fr) ** 2 + h ** 2)
    return abs(t(f_hi) / t(1e9) - 1) * 100


@pytest.mark.parametrize("worst_code", [(0, 0), (4, 15)])
def test_flatness_known_answer_worst_first_and_last(tmp_path, capsys, worst_code):
    a_worst, a_other = 2e-33, 0.8e-33
    synth.write_ac_set(tmp_path, tau=lambda c, fi: 40e-12,
                       cubic=lambda c, fi: a_worst if (c, fi) == worst_code else a_other)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    want25 = _flat_expect(a_worst, 40e-12, 2.5e9)
    want30 = _flat_expect(a_worst, 40e-12, 3.0e9)
    assert want25 == pytest.approx(3.09, abs=0.01)    # by hand: 1.243 ps / 40.237 ps
    assert fig["gd_flat_pct"] == pytest.approx(want25, rel=1e-3)
    assert fig["gd_flat_3ghz_pct"] == pytest.approx(want30, rel=1e-3)


def test_flatness_counts_falling_delay(tmp_path, capsys):
    synth.write_ac_set(tmp_path, tau=lambda c, fi: 60e-12, cubic=lambda c, fi: -1e-33)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["gd_flat_pct"] == pytest.approx(_flat_expect(-1e-33, 60e-12, 2.5e9), rel=1e-3)


def _tau_with(offsets, fine_ps=0.8):
    return lambda c, fi: 40e-12 + 10e-12 * c + fine_ps * 1e-12 * fi + offsets.get((c, fi), 0.0)


@pytest.mark.parametrize("big, small", [((1, 3), (3, 10)), ((3, 10), (1, 3))])
def test_fine_step_reversal_and_worsts_in_both_orders(tmp_path, capsys, big, small):
    # a dip of 1.2 ps at `big` makes steps -0.4 and +2.0; a dip of 0.9 ps at
    # `small` makes -0.1 and +1.7
    synth.write_ac_set(tmp_path, tau=_tau_with({big: -1.2e-12, small: -0.9e-12}))
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["fine_step_min_ps"] == pytest.approx(-0.4, abs=0.01)
    assert fig["fine_step_max_ps"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("short", [0, 4])
def test_fine_span_min_in_both_orders(tmp_path, capsys, short):
    other = 4 if short == 0 else 0
    synth.write_ac_set(tmp_path, tau=lambda c, fi: 40e-12 + 10e-12 * c + 1e-12 * fi *
                       (0.6 if c == short else 0.7 if c == other else 0.8))
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["fine_span_min_ps"] == pytest.approx(9.0, abs=0.05)


@pytest.mark.parametrize("low", [(0, 0), (4, 15)])
def test_gain_spread_reads_1p5_db(tmp_path, capsys, low):
    synth.write_ac_set(tmp_path, gain_db=lambda c, fi: -1.5 if (c, fi) == low else 0.0)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["gain_spread_db"] == pytest.approx(1.5, abs=0.01)
    assert fig["gain_db"] == pytest.approx(-1.5 if low == (0, 0) else 0.0, abs=0.01)


def test_gain_spread_is_max_minus_min(tmp_path, capsys):
    synth.write_ac_set(tmp_path, gain_db=lambda c, fi: 0.5 if c == 1 else -1.0 if c == 3 else 0)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["gain_spread_db"] == pytest.approx(1.5, abs=0.01)


def test_matched_input_reads_very_low_s11(tmp_path, capsys):
    synth.write_ac_set(tmp_path, s11=lambda c, fi: 0.0, s22=lambda g: 0.0)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["s11_max_db"] < -100
    assert fig["s22_max_db"] < -100


def test_open_input_reads_0_db(tmp_path, capsys):
    synth.write_ac_set(tmp_path, s11=lambda c, fi: 1.0 if (c, fi) == (2, 7) else 0.0,
                       s22=lambda g: 1.0 if g == 2 else 0.0)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["s11_max_db"] == pytest.approx(0.0, abs=1e-6)
    assert fig["s22_max_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bad", [(0, 0), (4, 15)])
def test_s11_worst_in_both_orders(tmp_path, capsys, bad):
    synth.write_ac_set(tmp_path, s11=lambda c, fi: 0.316227766 if (c, fi) == bad else
                       (0.2 if (c, fi) == (2, 2) else 0.1))
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["s11_max_db"] == pytest.approx(-10.0, abs=0.01)


@pytest.mark.parametrize("bad", [0, 3])
def test_s22_worst_in_both_orders(tmp_path, capsys, bad):
    synth.write_ac_set(tmp_path, s22=lambda g: 0.316227766 if g == bad else 0.2 if g == 1 else 0.1)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["s22_max_db"] == pytest.approx(-10.0, abs=0.01)


def test_s11_outside_the_band_does_not_count(tmp_path, capsys):
    f = synth.AC_GRID
    s11 = np.where(f > 2.6e9, 0.9, 0.1)
    synth.write_ac_set(tmp_path, s11=lambda c, fi: s11)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["s11_max_db"] == pytest.approx(-20.0, abs=0.01)


# ---------------------------------------------------------------- inputs that must fail

def _fails(d, capsys):
    rc, fig = run_in(d, capsys)
    assert rc != 0 and fig == {}
    assert not (d / "ac_summary.csv").exists(), "a failed run wrote its summary"


def test_missing_code_file_fails(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    (d / "ac_c2_f9_g1.txt").unlink()
    _fails(d, capsys)


def test_missing_s22_file_fails(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    (d / "s22_g3.txt").unlink()
    _fails(d, capsys)


def test_empty_file_fails(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    (d / "ac_c4_f15_g2.txt").write_text("")
    _fails(d, capsys)


def test_header_without_vectors_fails(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    p = d / "ac_c0_f3_g0.txt"
    rows = p.read_text().splitlines()[1:]
    p.write_text(" frequency\n" + "\n".join(rows) + "\n")
    _fails(d, capsys)
    p.write_text(" frequency vsd vsd vind vind voutd voutd\n")
    _fails(d, capsys)


def test_nan_fails(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    p = d / "ac_c1_f1_g0.txt"
    lines = p.read_text().splitlines()
    parts = lines[100].split()
    parts[5] = "nan"
    lines[100] = " ".join(parts)
    p.write_text("\n".join(lines) + "\n")
    _fails(d, capsys)


def test_wrong_column_count_fails(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    p = d / "s22_g1.txt"
    lines = p.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    p.write_text("\n".join(lines) + "\n")
    _fails(d, capsys)


def test_grid_without_1ghz_fails(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    synth.write_ac_code(d / "ac_c3_f0_g1.txt", 70e-12, f=synth.AC_GRID + 5e6)
    _fails(d, capsys)


def test_grid_short_of_the_band_fails(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    synth.write_ac_code(d / "ac_c3_f0_g1.txt", 70e-12, f=np.arange(30, 281) * 1e7)
    _fails(d, capsys)        # 0.3..2.8 GHz: no 3.0 GHz for gd_flat_3ghz_pct


def test_second_file_for_a_code_fails(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    shutil.copy(d / "ac_c1_f4_g0.txt", d / "ac_c1_f4_g3.txt")
    _fails(d, capsys)


def test_mixed_gain_steps_in_a_coarse_code_fail(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    (d / "ac_c1_f4_g0.txt").rename(d / "ac_c1_f4_g1.txt")
    _fails(d, capsys)


def test_code_out_of_range_fails(ideal, tmp_path, capsys):
    d = copy_of(ideal, tmp_path)
    shutil.copy(d / "ac_c1_f4_g0.txt", d / "ac_c5_f4_g0.txt")
    _fails(d, capsys)


def test_negative_delay_at_1ghz_fails_flatness(tmp_path, capsys):
    synth.write_ac_set(tmp_path, tau=lambda c, fi: -40e-12 if (c, fi) == (2, 2) else 50e-12)
    _fails(tmp_path, capsys)


def test_entry_point_failure_prints_nothing(ideal, tmp_path):
    d = copy_of(ideal, tmp_path)
    (d / "ac_c0_f0_g0.txt").unlink()
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    r = subprocess.run([sys.executable, "-m", "meas.ac"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert r.stdout == ""
    assert "missing" in r.stderr


def test_no_run_folder_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "-m", "meas.ac"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and r.stdout == "" and "SIGNOFF_DIR" in r.stderr
    env["SIGNOFF_DIR"] = str(tmp_path / "absent")
    r = subprocess.run([sys.executable, "-m", "meas.ac"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and r.stdout == ""

"""Known-answer tests of the mc post script (python3 -m meas.mc)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import mc, synth  # noqa: E402


def run_in(rundir, capsys):
    rc = mc.main(str(rundir))
    out = capsys.readouterr().out
    if rc != 0:
        assert " = " not in out, "a failed run printed a figure"
        return rc, {}
    return rc, {k: float(v) for k, v in (ln.split(" = ") for ln in out.splitlines())}


def test_entry_point_signed_difference(tmp_path):
    synth.write_mc(tmp_path / "mc.txt", 50e-12, 48e-12)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "meas.mc"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert [ln.split(" = ")[0] for ln in lines] == ["gd_diff_ps", "gd1_ps", "gd2_ps"]
    fig = {k: float(v) for k, v in (ln.split(" = ") for ln in lines)}
    assert fig["gd_diff_ps"] == pytest.approx(2.0, abs=0.05)
    assert fig["gd1_ps"] == pytest.approx(50.0, abs=0.1)
    assert fig["gd2_ps"] == pytest.approx(48.0, abs=0.1)


def test_swapped_channels_give_negative_difference(tmp_path, capsys):
    synth.write_mc(tmp_path / "mc.txt", 96e-12, 100e-12)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["gd_diff_ps"] == pytest.approx(-4.0, abs=0.05)
    assert fig["gd1_ps"] == pytest.approx(96.0, abs=0.1)


def _fails(d, capsys):
    rc, fig = run_in(d, capsys)
    assert rc != 0 and fig == {}


def test_missing_file_fails(tmp_path, capsys):
    _fails(tmp_path, capsys)


def test_empty_file_fails(tmp_path, capsys):
    (tmp_path / "mc.txt").write_text("")
    _fails(tmp_path, capsys)


def test_header_without_vectors_fails(tmp_path, capsys):
    p = tmp_path / "mc.txt"
    synth.write_mc(p, 50e-12, 48e-12)
    p.write_text(" frequency\n" + "\n".join(p.read_text().splitlines()[1:]) + "\n")
    _fails(tmp_path, capsys)


def test_swapped_column_names_fail(tmp_path, capsys):
    p = tmp_path / "mc.txt"
    synth.write_mc(p, 50e-12, 48e-12)
    lines = p.read_text().splitlines()
    lines[0] = lines[0].replace("vout1d", "vtmp").replace("vout2d", "vout1d").replace("vtmp",
                                                                                      "vout2d")
    p.write_text("\n".join(lines) + "\n")
    _fails(tmp_path, capsys)


def test_nan_fails(tmp_path, capsys):
    p = tmp_path / "mc.txt"
    synth.write_mc(p, 50e-12, 48e-12)
    lines = p.read_text().splitlines()
    parts = lines[11].split()          # the 1 GHz row
    parts[3] = "nan"
    lines[11] = " ".join(parts)
    p.write_text("\n".join(lines) + "\n")
    _fails(tmp_path, capsys)


def test_wrong_column_count_fails(tmp_path, capsys):
    p = tmp_path / "mc.txt"
    synth.write_mc(p, 50e-12, 48e-12)
    lines = p.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:8])
    p.write_text("\n".join(lines) + "\n")
    _fails(tmp_path, capsys)


def test_grid_without_1ghz_fails(tmp_path, capsys):
    synth.write_mc(tmp_path / "mc.txt", 50e-12, 48e-12, f=np.arange(90, 111) * 1e7 + 3e6)
    _fails(tmp_path, capsys)


def test_1ghz_at_the_end_of_the_grid_fails(tmp_path, capsys):
    synth.write_mc(tmp_path / "mc.txt", 50e-12, 48e-12, f=np.arange(90, 101) * 1e7)
    _fails(tmp_path, capsys)

"""Known-answer tests of the tileiso post script (python3 -m meas.tileiso)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import synth, tileiso  # noqa: E402
from meas.common import write_table  # noqa: E402

GRID = np.arange(8, 53) * 5e7            # the bench's sweep: 0.4 .. 2.6 GHz, 50 MHz steps


def write_state(path, driven, tau, gain_db=0.0, coupling=None, f=GRID):
    """One file: vsd = 1, the driven output Sdd21 = delay response / 2,
    every other output 2 vo / vsd = coupling(k, f) (complex array)."""
    vsd = np.ones(len(f), dtype=complex)
    vecs = [("vsd", vsd)]
    for k in range(4):
        if k == driven:
            vo = synth.delay_response(f, tau, gain_db) / 2
        else:
            c = coupling(k, f) if coupling else np.full(len(f), 1e-4, dtype=complex)
            vo = c / 2
        vecs.append((f"vo{k}", vo))
    write_table(path, "frequency", f, vecs)


def write_set(d, taus=(100e-12,) * 4, gains=(0.0,) * 4, coupling=None):
    write_state(d / "iso_d0_base.txt", 0, 90e-12, 0.0, coupling)
    for name, tau, g in zip(tileiso.STATES, taus, gains):
        write_state(d / name, 1, tau, g, coupling)


def run_in(rundir, capsys):
    rc = tileiso.main(str(rundir))
    out = capsys.readouterr().out
    if rc != 0:
        assert " = " not in out, "a failed run printed a figure"
        return rc, {}
    return rc, {k: float(v) for k, v in (ln.split(" = ") for ln in out.splitlines())}


def test_entry_point_figures(tmp_path):
    write_set(tmp_path, taus=(100e-12, 100.03e-12, 99.98e-12, 100.01e-12),
              gains=(-1.0, -0.98, -1.01, -1.0))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "meas.tileiso"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    fig = {k: float(v) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines())}
    assert list(fig) == ["coupling_db", "delay_shift_ps", "gain_shift_db", "gd_base_ps",
                         "gain_base_db"]
    assert fig["coupling_db"] == pytest.approx(-80.0, abs=1e-6)
    assert fig["delay_shift_ps"] == pytest.approx(0.05, abs=1e-4)
    assert fig["gain_shift_db"] == pytest.approx(0.03, abs=1e-4)
    assert fig["gd_base_ps"] == pytest.approx(100.0, abs=1e-3)
    assert fig["gain_base_db"] == pytest.approx(-1.0, abs=1e-6)


def test_worst_coupling_in_band_only(tmp_path, capsys):
    # victim 3 at -45 dB at 2.5 GHz (in band) and -20 dB at 2.6 GHz (out of band)
    def cpl(k, f):
        c = np.full(len(f), 1e-4, dtype=complex)
        if k == 3:
            c[np.isclose(f, 2.5e9)] = 10 ** (-45 / 20) * 1j
            c[np.isclose(f, 2.6e9)] = 0.1
            c[np.isclose(f, 0.4e9)] = 0.1
        return c
    write_set(tmp_path, coupling=cpl)
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0
    assert fig["coupling_db"] == pytest.approx(-45.0, abs=1e-6)


def test_driven_output_is_not_coupling(tmp_path, capsys):
    write_set(tmp_path)          # the driven outputs at 0 dB must not count
    rc, fig = run_in(tmp_path, capsys)
    assert rc == 0 and fig["coupling_db"] < -70


def test_missing_state_fails(tmp_path, capsys):
    write_set(tmp_path)
    (tmp_path / "iso_d1_a0pd.txt").unlink()
    rc, fig = run_in(tmp_path, capsys)
    assert rc != 0 and fig == {}


def test_no_point_at_1ghz_fails(tmp_path, capsys):
    f = np.arange(8, 53) * 5e7 + 1e7
    write_state(tmp_path / "iso_d0_base.txt", 0, 90e-12, f=f)
    for name in tileiso.STATES:
        write_state(tmp_path / name, 1, 100e-12, f=f)
    rc, fig = run_in(tmp_path, capsys)
    assert rc != 0 and fig == {}


def test_garbled_table_fails(tmp_path, capsys):
    write_set(tmp_path)
    p = tmp_path / "iso_d1_base.txt"
    lines = p.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    rc, fig = run_in(tmp_path, capsys)
    assert rc != 0 and fig == {}


def test_negative_delay_fails(tmp_path, capsys):
    write_set(tmp_path, taus=(-5e-12, 100e-12, 100e-12, 100e-12))
    rc, fig = run_in(tmp_path, capsys)
    assert rc != 0 and fig == {}

"""Tests of the Touchstone export (python3 -m meas.touchstone): known four-ports from synthetic
sparam-bench files, the mixed-mode combination, the added next stage, and inputs that must fail."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import synth, touchstone  # noqa: E402
from meas.common import MeasError, write_table  # noqa: E402

F = synth.AC_GRID
TAU = 50e-12
GAIN = 0.3
G11 = 0.1              # input reflection, each input port


def line_s(f, tau=TAU, gain=GAIN, crossed=False):
    """Ideal differential delay: inp -> outp and inn -> outn (or crossed: inp -> outn), outputs
    matched, inputs reflecting G11."""
    t = gain * np.exp(-2j * np.pi * f * tau)
    s = np.zeros((len(f), 4, 4), dtype=complex)
    a, b = (2, 3) if not crossed else (3, 2)
    s[:, a, 0] = s[:, 0, a] = t
    s[:, b, 1] = s[:, 1, b] = t
    s[:, 0, 0] = s[:, 1, 1] = G11
    return s


def write_code(d, c, fi, s, g=0, skip_port=None):
    """The four files of one code, from an S matrix (EMF 1 at the driven port)."""
    for p in (1, 2, 3, 4):
        if p == skip_port:
            continue
        vsrc = np.ones(len(F), dtype=complex)
        cols = [("vsrc", vsrc)]
        for i in (1, 2, 3, 4):
            v = (s[:, i - 1, p - 1] + (1.0 if i == p else 0.0)) / 2
            cols.append((f"v{i}", v))
        write_table(d / f"sp_c{c}_f{fi}_g{g}_p{p}.txt", "frequency", F, cols)


@pytest.fixture(scope="module")
def sp_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("sparam")
    for c in range(5):
        for fi in range(16):
            write_code(d, c, fi, line_s(F, tau=TAU + 10e-12 * c + 1e-12 * fi))
    return d


def test_s_matrix_known_answer(sp_run):
    files = touchstone.find_sp_files(sp_run)
    assert len(files) == 80
    f, s = touchstone.s_matrix(files[(2, 3)][1])
    want = line_s(f, tau=TAU + 20e-12 + 3e-12)
    assert np.allclose(s, want, atol=1e-7)
    assert abs(s[0, 0, 0] - G11) < 1e-7          # the driven port's "- 1": not 2 v / e
    assert abs(s[0, 2, 2]) < 1e-7


def test_mixed_mode_sign_and_delay():
    for crossed, sign in ((False, 1), (True, -1)):
        mm = touchstone.mixed_mode(line_s(F, crossed=crossed))
        sdd21 = mm[:, 1, 0]
        want = sign * GAIN * np.exp(-2j * np.pi * F * TAU)
        assert np.allclose(sdd21, want, atol=1e-9)
        assert np.allclose(mm[:, 0, 0], G11, atol=1e-9)          # Sdd11
        db21, tau, s11 = touchstone.diff_figures(F, sdd21, mm[:, 0, 0])
        assert abs(db21 - 20 * math.log10(GAIN)) < 1e-6
        assert abs(tau - TAU * 1e12) < 1e-3
        assert abs(s11 - 20 * math.log10(G11)) < 1e-6


def test_shunt_c_known_answer():
    s = np.zeros((len(F), 4, 4), dtype=complex)              # four matched, isolated ports
    c = 100e-15
    out = touchstone.add_shunt_c(F, s, (3, 4), c)
    x = 2j * np.pi * F * c * 50
    assert np.allclose(out[:, 2, 2], -x / (2 + x), atol=1e-12)
    assert np.allclose(out[:, 3, 3], -x / (2 + x), atol=1e-12)
    assert np.allclose(out[:, 0, 0], 0, atol=1e-12)


def test_export_and_read_back(sp_run, tmp_path):
    import skrf
    written = touchstone.export(sp_run, tmp_path, "signoff sim test, commit abc1234")
    assert len(written) == 80
    net = skrf.Network(str(tmp_path / "ttd_c4_f15.s4p"))
    assert net.nports == 4
    assert np.allclose(net.s, line_s(net.f, tau=TAU + 40e-12 + 15e-12), atol=1e-7)
    assert np.allclose(net.z0, 50)
    text = (tmp_path / "ttd_c4_f15.s4p").read_text(encoding="latin-1")
    assert "commit abc1234" in text and "1 inp, 2 inn, 3 outp, 4 outn" in text


def write_ac_folder(d, fi, scale=1.0):
    """The ac bench's files at fine fi: the line of sp_run with 100 fF a side at the outputs
    (a matched output port loaded by C: Sdd21 times 2 / (2 + j w C Z0))."""
    for c in range(5):
        tau = TAU + 10e-12 * c + 1e-12 * fi
        x = 2j * np.pi * F * 100e-15 * 50
        sdd21 = scale * GAIN * np.exp(-2j * np.pi * F * tau) * 2 / (2 + x)
        vsd = np.ones(len(F), dtype=complex)
        write_table(d / f"ac_c{c}_f{fi}_g0.txt", "frequency", F,
                    [("vsd", vsd), ("vind", vsd * (1 + G11) / 2), ("voutd", vsd * sdd21 / 2)])


def test_check_against_ac(sp_run, tmp_path):
    out = tmp_path / "ts"
    touchstone.export(sp_run, out, "test run")
    ac = tmp_path / "ac"
    ac.mkdir()
    write_ac_folder(ac, 0)
    names, ts, acv, bad = touchstone.check(out / "ttd_c4_f0.s4p", ac, 4, 0)
    assert bad == []
    assert abs(ts[1] - acv[1]) < 0.01
    # a 0.2 dB gain error in the ac bench's files is caught
    ac2 = tmp_path / "ac2"
    ac2.mkdir()
    write_ac_folder(ac2, 0, scale=10 ** (-0.2 / 20))
    *_, bad = touchstone.check(out / "ttd_c4_f0.s4p", ac2, 4, 0)
    assert len(bad) == 1 and "sdd21_1g_db" in bad[0]


def test_missing_port_fails(tmp_path):
    for c in range(5):
        for fi in range(16):
            write_code(tmp_path, c, fi, line_s(F), skip_port=3 if (c, fi) == (1, 7) else None)
    with pytest.raises(MeasError, match="coarse 1 fine 7: no file for port"):
        touchstone.find_sp_files(tmp_path)


def test_garbled_file_fails(sp_run, tmp_path):
    import shutil
    d = tmp_path / "run"
    shutil.copytree(sp_run, d)
    (d / "sp_c0_f0_g0_p2.txt").write_text(" frequency vsrc vsrc v1\n 1e9 1 0 x\n")
    r = subprocess.run([sys.executable, "-m", "meas.touchstone", str(d), str(tmp_path / "out"),
                        "--label", "x"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and "error" in r.stderr


def test_empty_label_fails(sp_run, tmp_path):
    with pytest.raises(MeasError, match="label"):
        touchstone.export(sp_run, tmp_path, " ")

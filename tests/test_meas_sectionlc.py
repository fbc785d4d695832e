"""Known-answer tests of the sectionlc post script (python3 -m meas.sectionlc)."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import common, sectionlc  # noqa: E402

F = np.linspace(0.5e9, 2.5e9, 21)    # the bench's sweep


def pi_y(f, l, rs, c_end, r_end):
    """Y a side of a pi: series l with rs, each end c_end with r_end across."""
    w = 2 * math.pi * f
    ys = 1.0 / (rs + 1j * w * l)
    ye = 1.0 / r_end + 1j * w * c_end
    y = np.zeros((len(f), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = ys + ye
    y[:, 0, 1] = y[:, 1, 0] = -ys
    return y


def write_state(d, st, y):
    """sectionlc_{st}_d{1,2}.txt of the two-port Y a side between 50 ohm a side, each end driven
    in turn by a differential EMF of 1 (0.5 a side), as the bench writes them."""
    g = np.eye(2) / 50.0
    for drive in (1, 2):
        e = np.zeros(2)
        e[drive - 1] = 0.5
        v = np.array([np.linalg.solve(y[k] + g, g @ e) for k in range(len(F))])
        common.write_table(d / f"sectionlc_{st}_d{drive}.txt", "frequency", F,
                           [("e1d", np.full(len(F), 2 * e[0], dtype=complex)),
                            ("v1d", 2 * v[:, 0]),
                            ("e2d", np.full(len(F), 2 * e[1], dtype=complex)),
                            ("v2d", 2 * v[:, 1])], precision=12)


def short_and_longest(d):
    # short: 0.333 nH with 3 ohm, 150 fF with 5 kohm across at each end; longest: the long pi of
    # lossy_pi with 50 fF more at each end (the vernier's full word)
    write_state(d, "c0", pi_y(F, 0.333e-9, 3.0, 150e-15, 5e3))
    write_state(d, "c1f15", pi_y(F, 1e-9, 10.0, 250e-15, 5e3))


def lossy_pi(d):
    # long: 1 nH with 10 ohm in series, 200 fF with 5 kohm across at each end (the case)
    write_state(d, "c1", pi_y(F, 1e-9, 10.0, 200e-15, 5e3))
    short_and_longest(d)
    return d


def test_lossy_pi_known_answer(tmp_path, post_run):
    rc, fig = post_run(sectionlc, lossy_pi(tmp_path))
    assert rc == 0
    assert fig["l_long_nh"] == pytest.approx(1.000, abs=1e-6)
    assert fig["c_long_ff"] == pytest.approx(400.0, abs=1e-4)
    assert fig["corner_ghz"] == pytest.approx(2 / math.sqrt(1e-9 * 400e-15) / (2 * math.pi) / 1e9,
                                              rel=1e-7)
    assert fig["corner_ghz"] == pytest.approx(15.92, abs=0.005)
    assert fig["l_longest_nh"] == pytest.approx(1.000, abs=1e-6)
    assert fig["c_longest_ff"] == pytest.approx(500.0, abs=1e-4)
    assert fig["corner_longest_ghz"] == pytest.approx(14.24, abs=0.005)
    assert fig["c_vernier_ff"] == pytest.approx(100.0, abs=1e-4)
    assert fig["l_short_nh"] == pytest.approx(0.333, abs=1e-6)
    assert fig["c_short_ff"] == pytest.approx(300.0, abs=1e-4)
    assert fig["lc_dev_pct"] == pytest.approx(0.0, abs=1e-5)


def test_asymmetric_pi_sums_both_ends(tmp_path, post_run):
    # 150 fF at one end, 250 fF at the other: C is their sum a side
    w = 2 * math.pi * F
    y = pi_y(F, 1e-9, 10.0, 0.0, 1e30)
    y[:, 0, 0] += 1j * w * 150e-15
    y[:, 1, 1] += 1j * w * 250e-15
    write_state(tmp_path, "c1", y)
    short_and_longest(tmp_path)
    rc, fig = post_run(sectionlc, tmp_path)
    assert rc == 0
    assert fig["c_long_ff"] == pytest.approx(400.0, abs=1e-4)


def test_cli_prints_the_figures(tmp_path):
    lossy_pi(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "meas.sectionlc"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    names = [ln.split(" = ")[0] for ln in r.stdout.splitlines()]
    assert names == ["l_long_nh", "c_long_ff", "corner_ghz", "l_longest_nh", "c_longest_ff",
                     "corner_longest_ghz", "c_vernier_ff", "l_short_nh", "c_short_ff",
                     "corner_short_ghz", "lc_dev_pct"]


@pytest.mark.parametrize("longest_end_ff", [200.0, 190.0])
def test_vernier_word_not_reaching_the_deck_fails(tmp_path, post_run, longest_end_ff):
    # the fine-15 state reads no more C than fine 0 (the word tied off in the deck): the script
    # must refuse, not print a corner for a state with less delay than the section's longest
    lossy_pi(tmp_path)
    write_state(tmp_path, "c1f15", pi_y(F, 1e-9, 10.0, longest_end_ff * 1e-15, 5e3))
    rc, _ = post_run(sectionlc, tmp_path)
    assert rc != 0


def test_missing_longest_state_fails(tmp_path, post_run):
    lossy_pi(tmp_path)
    (tmp_path / "sectionlc_c1f15_d1.txt").unlink()
    rc, _ = post_run(sectionlc, tmp_path)
    assert rc != 0


def test_missing_file_fails(tmp_path, post_run):
    lossy_pi(tmp_path)
    (tmp_path / "sectionlc_c1_d2.txt").unlink()
    rc, _ = post_run(sectionlc, tmp_path)
    assert rc != 0


def edit_line(path, k, edit):
    """Replace line k of a table by edit(line)."""
    lines = path.read_text().splitlines()
    lines[k] = edit(lines[k])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, k, edit", [
    ("sectionlc_c1_d1.txt", 5, lambda ln: ln.replace("e", "x", 1)),        # not a number
    ("sectionlc_c1_d2.txt", 3, lambda ln: " ".join(ln.split()[:-1])),     # a column short
    ("sectionlc_c0_d1.txt", 0, lambda ln: ln.replace("v2d", "v3d", 1)),   # another vector
])
def test_garbled_table_fails(tmp_path, post_run, name, k, edit):
    lossy_pi(tmp_path)
    edit_line(tmp_path / name, k, edit)
    rc, _ = post_run(sectionlc, tmp_path)
    assert rc != 0


def test_same_drive_twice_fails(tmp_path, post_run):
    # end 1 driven in both files: no two-port can be read
    lossy_pi(tmp_path)
    d1 = (tmp_path / "sectionlc_c1_d1.txt").read_text()
    (tmp_path / "sectionlc_c1_d2.txt").write_text(d1)
    rc, _ = post_run(sectionlc, tmp_path)
    assert rc != 0


def test_non_reciprocal_fails(tmp_path, post_run):
    y = pi_y(F, 1e-9, 10.0, 200e-15, 5e3)
    y[:, 1, 0] *= 1.1
    write_state(tmp_path, "c1", y)
    short_and_longest(tmp_path)
    rc, _ = post_run(sectionlc, tmp_path)
    assert rc != 0


def test_no_point_at_1ghz_fails(tmp_path, post_run):
    global F
    saved = F
    try:
        F = np.linspace(0.45e9, 2.55e9, 20)
        lossy_pi(tmp_path)
    finally:
        F = saved
    rc, _ = post_run(sectionlc, tmp_path)
    assert rc != 0


def test_capacitive_series_arm_fails(tmp_path, post_run):
    # a series capacitor in place of the coil: L reads negative, not an LC section
    w = 2 * math.pi * F
    ys = 1j * w * 1e-12
    y = np.zeros((len(F), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = ys + 1j * w * 200e-15
    y[:, 0, 1] = y[:, 1, 0] = -ys
    write_state(tmp_path, "c1", y)
    short_and_longest(tmp_path)
    rc, _ = post_run(sectionlc, tmp_path)
    assert rc != 0

"""Tests of the stab bench's post script (python3 -m meas.stab): the mu factor of known two-ports,
the mixed-mode split of a known four-port, the worst pick over codes in both orders, and inputs
that must fail."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import stab  # noqa: E402
from meas.common import MeasError, write_table  # noqa: E402

F = np.logspace(7, np.log10(4e10), 145)        # the bench's grid: 10 MHz to 40 GHz, 40 a decade
Z0 = 50.0


def two_port(n, s11, s12, s21, s22):
    s = np.zeros((n, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


def series_z(z):
    """S of a series impedance between two ports of Z0."""
    return z / (z + 2 * Z0), 2 * Z0 / (z + 2 * Z0)


# ---------------------------------------------------------------- mu of known two-ports

def test_mu_matched_pad():
    # a matched attenuator of voltage ratio a: S11 = S22 = 0, S21 = S12 = a, mu = 1 / a^2
    for a in (0.5, 0.25):
        mu = stab.mu_factor(two_port(3, 0, a, a, 0))
        assert np.allclose(mu, 1 / a ** 2, rtol=1e-12)


def test_mu_series_elements():
    # a series resistor: mu = 1 exactly (passive, on the edge); a series -25 ohm (active):
    # S11 = -1/3, S21 = 4/3, mu = (1 - 1/9) / (8/9 + 16/9) = 1/3
    for z, want in ((30.0, 1.0), (-25.0, 1 / 3)):
        r, t = series_z(z)
        mu = stab.mu_factor(two_port(2, r, t, t, r))
        assert np.allclose(mu, want, rtol=1e-12)


def test_mu_unilateral_amplifier_both_orders():
    # S12 = 0, gain 10: mu = 1 / |S22| whatever the gain; unequal S11 and S22 in both orders
    # catch a swapped port order (load-side factor)
    mu = stab.mu_factor(two_port(2, 0.2, 0, 10, 0.6))
    assert np.allclose(mu, 1 / 0.6, rtol=1e-12)
    mu = stab.mu_factor(two_port(2, 0.6, 0, 10, 0.2))
    assert np.allclose(mu, 1 / 0.2, rtol=1e-12)


def test_mu_rejects_bad_shape():
    with pytest.raises(MeasError):
        stab.mu_factor(np.zeros((3, 3, 3)))


# ---------------------------------------------------------------- four-ports and files

def four_port(n, t_same, t_cross, r_in=0.0, r_out=0.0):
    """Ports 1 inp, 2 inn, 3 outp, 4 outn: inp -> outp and inn -> outn with t_same, inp -> outn
    and inn -> outp with t_cross, reciprocal; reflections r_in, r_out. Differential transmission
    t_same - t_cross, common mode t_same + t_cross."""
    s = np.zeros((n, 4, 4), dtype=complex)
    s[:, 2, 0] = s[:, 0, 2] = s[:, 3, 1] = s[:, 1, 3] = t_same
    s[:, 3, 0] = s[:, 0, 3] = s[:, 2, 1] = s[:, 1, 2] = t_cross
    s[:, 0, 0] = s[:, 1, 1] = r_in
    s[:, 2, 2] = s[:, 3, 3] = r_out
    return s


def series_four_port(n, z):
    """A series impedance z on each side (inp - outp, inn - outn)."""
    r, t = series_z(z)
    return four_port(n, t, 0.0, r, r)


def test_modes_known_four_port():
    # differential 0.35 - 0.15 = 0.2 (mu 25), common 0.35 + 0.15 = 0.5 (mu 4): a swap of the
    # modes reads 4 and 25
    sdd, scc = stab.mode_two_ports(four_port(4, 0.35, 0.15))
    assert np.allclose(np.abs(sdd[:, 1, 0]), 0.2, atol=1e-12)
    assert np.allclose(np.abs(scc[:, 1, 0]), 0.5, atol=1e-12)
    assert np.allclose(stab.mu_factor(sdd), 25, rtol=1e-9)
    assert np.allclose(stab.mu_factor(scc), 4, rtol=1e-9)


def test_modes_series_negative_resistance():
    # -25 ohm a side: 2 x (-25) against 100 ohm differential and -12.5 against 25 ohm common
    # keep the single-ended ratios, so mu = 1/3 in both modes
    sdd, scc = stab.mode_two_ports(series_four_port(3, -25.0))
    assert np.allclose(stab.mu_factor(sdd), 1 / 3, rtol=1e-9)
    assert np.allclose(stab.mu_factor(scc), 1 / 3, rtol=1e-9)


def write_code(d, c, fi, g, s, f=F, skip_port=None):
    """The four files of one code from a four-port S (EMF 1 at the driven port)."""
    for p in (1, 2, 3, 4):
        if p == skip_port:
            continue
        cols = [("vsrc", np.ones(len(f), dtype=complex))]
        for i in (1, 2, 3, 4):
            cols.append((f"v{i}", (s[:, i - 1, p - 1] + (1.0 if i == p else 0.0)) / 2))
        write_table(d / f"stab_c{c}_f{fi}_g{g}_p{p}.txt", "frequency", f, cols)


def figures(d):
    return dict(stab.compute(d))


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_compute_picks_worst_code_both_orders(tmp_path, order):
    n = len(F)
    good = four_port(n, 0.35, 0.15)               # mu dd 25, cc 4
    # the weak code: common mode 0.6 + 0.2 = 0.8 (mu 1.5625), differential 0.4 (mu 6.25),
    # and only near 1 GHz; elsewhere as the good code
    weak = four_port(n, 0.35, 0.15)
    k = int(np.argmin(np.abs(F - 1e9)))
    weak[k] = four_port(1, 0.6, 0.2)[0]
    codes = [(0, 0, 0), (4, 15, 3)]
    if order == "worst_first":
        write_code(tmp_path, *codes[0], weak)
        write_code(tmp_path, *codes[1], good)
    else:
        write_code(tmp_path, *codes[0], good)
        write_code(tmp_path, *codes[1], weak)
    fig = figures(tmp_path)
    assert fig["mu_dd_min"] == pytest.approx(6.25, rel=1e-6)
    assert fig["mu_cc_min"] == pytest.approx(1.5625, rel=1e-6)
    assert fig["mu_min"] == pytest.approx(1.5625, rel=1e-6)
    assert fig["mu_cc_min_f_ghz"] == pytest.approx(F[k] / 1e9, rel=1e-6)
    weak_code = codes[0] if order == "worst_first" else codes[1]
    good_code = codes[1] if order == "worst_first" else codes[0]
    assert fig["mu_cc_c%d_f%d_g%d" % weak_code] == pytest.approx(1.5625, rel=1e-6)
    assert fig["mu_cc_c%d_f%d_g%d" % good_code] == pytest.approx(4, rel=1e-6)


def test_compute_unstable_active(tmp_path):
    write_code(tmp_path, 0, 0, 0, four_port(len(F), 0.35, 0.15))
    write_code(tmp_path, 2, 8, 1, series_four_port(len(F), -25.0))
    fig = figures(tmp_path)
    assert fig["mu_dd_min"] == pytest.approx(1 / 3, rel=1e-6)
    assert fig["mu_cc_min"] == pytest.approx(1 / 3, rel=1e-6)
    assert fig["mu_min"] < 1


def test_missing_port_fails(tmp_path):
    write_code(tmp_path, 0, 0, 0, four_port(len(F), 0.35, 0.15), skip_port=3)
    with pytest.raises(MeasError, match="port"):
        figures(tmp_path)


def test_no_files_fails(tmp_path):
    with pytest.raises(MeasError, match="no stab"):
        figures(tmp_path)


def test_short_sweep_fails(tmp_path):
    f = np.logspace(7, 10, 121)                   # stops at 10 GHz
    write_code(tmp_path, 0, 0, 0, four_port(len(f), 0.35, 0.15), f=f)
    with pytest.raises(MeasError, match="does not cover"):
        figures(tmp_path)


def test_sparse_sweep_fails(tmp_path):
    f = np.logspace(7, np.log10(4e10), 30)         # 8 points a decade
    write_code(tmp_path, 0, 0, 0, four_port(len(f), 0.35, 0.15), f=f)
    with pytest.raises(MeasError, match="a decade"):
        figures(tmp_path)


def test_garbled_file_fails_and_prints_nothing(tmp_path):
    write_code(tmp_path, 0, 0, 0, four_port(len(F), 0.35, 0.15))
    p = tmp_path / "stab_c0_f0_g0_p2.txt"
    lines = p.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "nan", 1)
    p.write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "meas.stab"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert r.stdout == ""

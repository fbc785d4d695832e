"""Known-answer tests of the model bench's fit and comparison (meas/model.py).

Synthetic block tables are made from known element values in the layout that
benches/rows/model_blocks.sp writes; the fit must return those values. Each known
answer is tight enough to catch a factor of 2 or a sign."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import model  # noqa: E402
from meas.common import MeasError, write_table  # noqa: E402

FN = np.array([0.999e9, 1.0e9, 1.001e9])
FW = np.linspace(0.5e9, 2.5e9, 21)

# known per-side values (the order of the tt fit's, but distinct from each other)
TRUE = {
    "ls_lo": 0.67e-9, "ls_hi": 1.26e-9, "rs_lo": 3.9, "rs_hi": 1.9,
    "ca_lo": 150e-15, "ca_hi": 245e-15, "cb_lo": 160e-15, "cb_hi": 255e-15,
    "ga_lo": 35e-6, "ga_hi": 50e-6, "gb_lo": 30e-6, "gb_hi": 45e-6,
    "cf0": 5e-15, "cf1": 11e-15, "cf2": 18e-15, "cf3": 39e-15,
    "gf0": 0.7e-6, "gf1": 1.4e-6, "gf2": 2.5e-6, "gf3": 4.9e-6,
    "cdum": 98e-15,
    "ctr0": 51e-15, "ctru": 3.4e-15,
    "lsh": 0.95e-9, "rsh": 1.18, "csh": 400e-15, "csha": 4e-15, "cshb": 205e-15,
    "gi": 22.3e-3, "ci": 465e-15, "gmi": 22.3e-3, "taui": 1.9e-12,
    "ge0": 24.6e-3, "ce0": 83e-15,
    "gai": 23.9e-3, "cai": 126e-15, "gma": 0.053, "xa": 0.05, "xb": 0.10,
    "ta1": 21.8e-12, "ta2": 21.8e-12, "goa": 17.9e-3, "coa": 66e-15,
}
C_BANK0 = 60e-15
G_BANK0 = 20e-6


def w_of(f):
    return 2 * math.pi * f


def pi_y(f, l, r, ca, ga, cb, gb):
    w = w_of(f)
    ys = 1 / (r + 1j * w * l)
    ya = ga + 1j * w * ca
    yb = gb + 1j * w * cb
    return ya + ys, -ys, -ys, yb + ys


def terminated_runs(y, r_term=50.0):
    """Tables of a two-port driven at a and at b, each behind r_term per side,
    the quiet port loaded by r_term: (a run, b run) as dicts of ia ib va vb."""
    y11, y12, y21, y22 = y
    runs = []
    for drive in (0, 1):
        va = np.zeros(len(y11), complex)
        vb = np.zeros(len(y11), complex)
        for i in range(len(y11)):
            m = np.array([[y11[i] + 1 / r_term, y12[i]], [y21[i], y22[i] + 1 / r_term]])
            rhs = np.array([1 / r_term, 0]) if drive == 0 else np.array([0, 1 / r_term])
            va[i], vb[i] = np.linalg.solve(m, rhs)
        runs.append({"ia": y11 * va + y12 * vb, "ib": y21 * va + y22 * vb, "va": va, "vb": vb})
    return runs


def write_blocks(d, p=TRUE, skip=()):
    """Every table of benches/rows/model_blocks.sp from the element values p."""
    d = Path(d)

    def put(name, f, vecs):
        if name not in skip:
            write_table(d / name, "frequency", f, vecs, precision=12)

    for c, tag in ((0, "lo"), (1, "hi")):
        y = pi_y(FN, p[f"ls_{tag}"], p[f"rs_{tag}"], p[f"ca_{tag}"], p[f"ga_{tag}"],
                 p[f"cb_{tag}"], p[f"gb_{tag}"])
        ra, rb = terminated_runs(y)
        for port, run in (("a", ra), ("b", rb)):
            put(f"sec_s{c}{port}_n.txt", FN, [(k, run[k]) for k in ("ia", "ib", "va", "vb")])
    w = w_of(FN)
    vk = np.full(3, 1.0 + 0j)
    put("bank_k0_n.txt", FN, [("ik", (G_BANK0 + 1j * w * C_BANK0) * vk), ("vk", vk)])
    put("bank_k1_n.txt", FN, [("ik", (G_BANK0 + 1j * w * 3 * C_BANK0) * vk), ("vk", vk)])
    for b in range(4):
        y = G_BANK0 + p[f"gf{b}"] + 1j * w * (C_BANK0 + p[f"cf{b}"])
        put(f"bank_kf{b}_n.txt", FN, [("ik", y * vk), ("vk", vk)])
    put("dummy_n.txt", FN, [("idum", 2j * w * p["cdum"] * vk), ("vdum", vk)])
    vt = (0.48 + 0.02j) * np.ones(3)
    for code in (0, 63):
        yt = 2e-6 * code / 63 + 1j * w * (p["ctr0"] + code * p["ctru"])
        put(f"trim_r{code}_n.txt", FN, [("itr", yt * vt), ("vtr", vt)])
    ww = w_of(FW)
    ys = 1 / (p["rsh"] + 1j * ww * p["lsh"]) + 1j * ww * p["csh"]
    y11 = ys + 1j * ww * p["csha"]
    y22 = ys + 1j * ww * p["cshb"]
    z = np.zeros(len(FW), complex)
    one = np.ones(len(FW), complex)
    put("shaper_ha_w.txt", FW, [("ia", y11 * 0.5), ("ib", -ys * 0.5), ("va", one * 0.5), ("vb", z)])
    put("shaper_hb_w.txt", FW, [("ia", -ys * 0.7), ("ib", y22 * 0.7), ("va", z), ("vb", one * 0.7)])
    yl = 1 / (50 + 1 / (1j * w * 1e-9)) + 1 / (42 + 1j * w * 1e-6)
    yin = p["gi"] + 1j * w * p["ci"]
    yout = p["ge0"] + 1j * w * p["ce0"]
    vin = (0.47 - 0.03j) * np.ones(3)
    g = p["gmi"] / (1 + 1j * w * p["taui"])
    put("input_n.txt", FN, [("iin", yin * vin), ("vin", vin), ("vl1", g * vin / (yl + yout)),
                            ("vl2", 2 / (yl + yout))])
    yo = p["goa"] + 1j * w * p["coa"]
    yai = p["gai"] + 1j * w * p["cai"]
    vai = (0.45 - 0.01j) * np.ones(3)
    for step in range(4):
        g0, g1 = step & 1, step >> 1
        gm = p["gma"] * (1 - 2 * (p["xa"] * (1 - g0) + p["xb"] * (1 - g1)))
        gt = gm / (1 + 1j * w * p["ta1"]) / (1 + 1j * w * p["ta2"])
        put(f"amp_g{step}_n.txt", FN, [("iai", yai * vai), ("vai", vai),
                                       ("vao", gt * vai / (1 / 50 + 1j * w * 100e-15 + yo))])
    vao = (0.3 + 0.1j) * np.ones(3)
    put("ampout_n.txt", FN, [("iao", (yo + 1j * w * 100e-15) * vao), ("vao", vao)])


def test_fit_all_returns_the_known_elements(tmp_path):
    write_blocks(tmp_path)
    p = model.fit_all(tmp_path)
    for k, want in TRUE.items():
        assert p[k] == pytest.approx(want, rel=2e-3, abs=1e-18), k
    # the ideal elements of the netlist pass through: the end coil as ttd_channel's XL0P has it
    lc0, rc0 = model.end_coil()
    assert p["lc0"] == lc0 and p["rc0"] == pytest.approx(2 * math.pi * 2e9 * lc0 / 10)
    assert p["kin0"] == 0.7


def test_end_coil_read_from_the_netlist(tmp_path):
    net = tmp_path / "ch.spice"
    net.write_text("XL0P e0p n0p ttd_coil l=0.62n\nXL0N e0n n0n ttd_coil l=0.62n\n")
    assert model.end_coil(net)[0] == pytest.approx(0.62e-9)
    net.write_text("XL0P e0p n0p ttd_coil l=0.62n\nXL0N e0n n0n ttd_coil l=0.5n\n")
    with pytest.raises(MeasError, match="differ"):
        model.end_coil(net)
    net.write_text("XL0P e0p n0p ttd_coil\n")
    with pytest.raises(MeasError, match="not found"):
        model.end_coil(net)


def test_trim_table_missing_fails(tmp_path):
    write_blocks(tmp_path, skip=("trim_r63_n.txt",))
    with pytest.raises(MeasError, match="trim_r63_n.txt"):
        model.fit_all(tmp_path)


def test_dummy_bridge_counts_half_per_side(tmp_path):
    # a single-ended 196 fF on one line is 98 fF in the per-side model, not 196
    write_blocks(tmp_path)
    assert model.fit_all(tmp_path)["cdum"] == pytest.approx(98e-15, rel=1e-3)


def test_pi_takes_the_slope_of_a_falling_inductance():
    # Zs = jw L(w) with L falling 0.3 nH per GHz: the slope d(wL)/dw, not L(1 GHz)
    f = FN
    w = w_of(f)
    lw = 1.0e-9 - 0.3e-9 * (f - 1e9) / 1e9
    zs = 2.0 + 1j * w * lw
    ys = 1 / zs
    ya = 1j * w * 150e-15
    p = model.fit_pi(f, ya + ys, -ys, -ys, ya + ys)
    want = 1.0e-9 - 0.3e-9 * 1e9 / 1e9          # L + w dL/dw = 0.7 nH
    assert p["l"] == pytest.approx(want, rel=1e-3)
    assert p["r"] == pytest.approx(2.0, rel=1e-6)


def test_two_port_recovers_y_from_terminated_runs():
    y = pi_y(FN, 1e-9, 2.0, 200e-15, 1e-5, 220e-15, 2e-5)
    ra, rb = terminated_runs(y, r_term=37.0)
    got = model.two_port(FN, ra, FN, rb)
    for g, want in zip(got, y):
        assert np.allclose(g, want, rtol=1e-9)


def test_two_port_refuses_dependent_drives():
    y = pi_y(FN, 1e-9, 2.0, 200e-15, 1e-5, 220e-15, 2e-5)
    ra, _ = terminated_runs(y)
    with pytest.raises(MeasError):
        model.two_port(FN, ra, FN, ra)


def test_one_pole_round_trip_and_limits():
    t = 5e-12
    tg = t / (1 + (model.W0 * t) ** 2)
    assert model.one_pole(tg) == pytest.approx(t, rel=1e-9)
    assert model.one_pole(-1e-12) == 0.0
    with pytest.raises(MeasError):
        model.one_pole(100e-12)                 # beyond any single pole at 1 GHz
    t2 = 20e-12
    assert model.two_equal_poles(2 * t2 / (1 + (model.W0 * t2) ** 2)) == pytest.approx(t2)


def test_inverted_amplifier_is_refused(tmp_path):
    p = dict(TRUE, gma=-TRUE["gma"])
    write_blocks(tmp_path, p)
    with pytest.raises(MeasError):
        model.fit_all(tmp_path)


def test_missing_table_fails(tmp_path):
    write_blocks(tmp_path, skip=("bank_kf2_n.txt",))
    with pytest.raises(MeasError, match="bank_kf2_n.txt"):
        model.fit_all(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "sec_s1a_n.txt"
    text = path.read_text().splitlines()
    text[2] = text[2].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasError):
        model.fit_all(tmp_path)


def write_codes(d, prefix, tau_ps):
    for (c, fi), tau in tau_ps.items():
        w = w_of(FN)
        vout = 0.3 * np.exp(-1j * w * tau * 1e-12)
        write_table(Path(d) / f"{prefix}_c{c}_f{fi}.txt", "frequency", FN,
                    [("vsd", np.ones(3, complex)), ("voutd", vout)], precision=12)


def code_table(base, coarse_step, fine_step):
    return {(c, fi): base + c * coarse_step + fi * fine_step
            for c in model.COARSE for fi in model.FINE}


def test_code_delays_figures_and_agreement(tmp_path):
    ch = code_table(137.0, 11.0, 0.55)
    md = dict(ch)
    md[(2, 7)] = ch[(2, 7)] * 1.02               # one code 2 % long
    md[(4, 3)] = ch[(4, 3)] * (1 - 0.025)        # one 2.5 % short: the worst
    write_codes(tmp_path, "ch", ch)
    write_codes(tmp_path, "md", md)
    got_ch = model.code_delays(tmp_path, "ch")
    got_md = model.code_delays(tmp_path, "md")
    assert got_ch[(3, 9)] == pytest.approx(ch[(3, 9)], abs=1e-3)
    assert model.agreement_pct(got_md, got_ch) == pytest.approx(2.5, abs=1e-3)
    fig = model.code_figures(got_ch)
    assert fig["coarse_span_ps"] == pytest.approx(44.0, abs=1e-3)
    assert fig["fine_span_min_ps"] == pytest.approx(15 * 0.55, abs=1e-3)
    assert fig["fine_step_max_ps"] == pytest.approx(0.55, abs=1e-3)
    assert fig["fine_step_min_ps"] == pytest.approx(0.55, abs=1e-3)


def test_non_monotonic_fine_step_reads_negative():
    tau = code_table(137.0, 11.0, 0.55)
    tau[(1, 6)] = tau[(1, 5)] - 0.1
    assert model.code_figures(tau)["fine_step_min_ps"] == pytest.approx(-0.1, abs=1e-9)


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path, "ch", code_table(137.0, 11.0, 0.55))
    (tmp_path / "ch_c3_f12.txt").unlink()
    with pytest.raises(MeasError, match="ch_c3_f12"):
        model.code_delays(tmp_path, "ch")


def test_model_card_lists_every_parameter():
    card = model.model_card({"ls_lo": 6.7e-10, "gma": 0.053})
    assert card.splitlines()[0] == ".model ttd_model ttd_channel_model"
    assert "+ gma=0.053" in card and "+ ls_lo=6.7e-10" in card


def test_main_without_signoff_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(str(tmp_path)) == 1
    assert " = " not in capsys.readouterr().out


# ---------------------------------------------------------------- meas.model_temp

def write_codes_csv(path, ch, md):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fh.write("coarse,fine,channel_ps,model_ps\n")
        for k in sorted(ch):
            fh.write(f"{k[0]},{k[1]},{ch[k]:.4f},{md[k]:.4f}\n")


def test_model_temp_table_sorts_temperatures_and_reads_figures(tmp_path):
    from meas import model_temp
    for t, base in ((85.0, 150.0), (-40.0, 130.0), (5.0, 140.0)):
        ch = code_table(base, 11.0, 0.5)
        md = {k: v * 1.01 for k, v in ch.items()}
        write_codes_csv(tmp_path / "spec" / "model" / f"tt_temp_{t}" / "model_codes.csv", ch, md)
    runs = model_temp.collect(tmp_path)
    assert [r[0] for r in runs] == [-40.0, 5.0, 85.0]
    text = model_temp.table(runs, "test")
    rows = [ln for ln in text.splitlines() if ln.startswith("| -40 ")]
    assert len(rows) == 1
    cells = [c.strip() for c in rows[0].strip("|").split("|")]
    assert float(cells[1]) == pytest.approx(130.0 * 1.01, abs=0.01)
    assert float(cells[3]) == pytest.approx(44.0 * 1.01, abs=0.01)
    assert float(cells[7]) == pytest.approx(1.0, abs=0.01)


def test_model_temp_missing_code_fails(tmp_path):
    from meas import model_temp
    ch = code_table(140.0, 11.0, 0.5)
    del ch[(2, 5)]
    write_codes_csv(tmp_path / "spec" / "model" / "tt_temp_27.0" / "model_codes.csv", ch, ch)
    with pytest.raises(MeasError):
        model_temp.collect(tmp_path)
    assert model_temp.main([str(tmp_path), "--out", str(tmp_path / "x.md"), "--label", "t"]) == 1
    assert not (tmp_path / "x.md").exists()


def test_model_plot_refuses_a_missing_run(tmp_path):
    from meas import model_plot
    out = tmp_path / "p.png"
    assert model_plot.main([str(out), "--label", "t", f"tt={tmp_path / 'none'}"]) == 1
    assert not out.exists()


def test_model_plot_draws(tmp_path):
    from meas import model_plot
    ch = code_table(137.0, 11.0, 0.55)
    write_codes_csv(tmp_path / "tt" / "model_codes.csv", ch, {k: v * 0.995 for k, v in ch.items()})
    out = tmp_path / "p.png"
    assert model_plot.main([str(out), "--label", "t", f"tt={tmp_path / 'tt'}"]) == 0
    assert out.stat().st_size > 1000


# ---------------------------------------------------------------- meas.model_tile

def test_tile_known_spread_and_line_share():
    from meas import model_tile
    rng = np.random.default_rng(3)
    n = 400
    names = ["gma", "ls_lo"]                     # one of the rest, one of the line
    dev = np.column_stack([rng.standard_normal(n), rng.standard_normal(n)])
    dev -= dev.mean(axis=0)
    codes = [(0, 0), (4, 15)]
    s = np.array([[0.5, 0.0],                    # code (0, 0): 0.5 ps a unit of gma
                  [0.0, 0.8]])                   # code (4, 15): 0.8 ps a unit of ls_lo
    res = model_tile.tile(codes, s, names, dev, draws=4000)
    assert res["sigma_ch"][0] == pytest.approx(0.5, rel=0.08)
    assert res["sigma_ch"][1] == pytest.approx(0.8 / 2, rel=0.08)     # four sections apart
    assert res["sigma_diff"][0] == pytest.approx(0.5 * math.sqrt(2), rel=0.08)
    # the expected range of four normal draws is 2.059 sigma
    assert res["spread_mean"][0] == pytest.approx(2.059 * 0.5, rel=0.08)


def test_tile_needs_three_cards(tmp_path):
    from meas import model_tile
    d = tmp_path / "spec" / "model" / "tt_sample_1"
    d.mkdir(parents=True)
    (d / "model_card.inc").write_text(model.model_card({"gma": 0.05}))
    with pytest.raises(MeasError):
        model_tile.collect_cards(tmp_path)


def test_read_card_round_trip(tmp_path):
    p = {"ls_lo": 3.3231112e-10, "gma": 0.053121105}
    (tmp_path / "c.inc").write_text("* comment\n" + model.model_card(p))
    assert model.read_card(tmp_path / "c.inc") == pytest.approx(p)
    (tmp_path / "e.inc").write_text("* nothing\n")
    with pytest.raises(MeasError):
        model.read_card(tmp_path / "e.inc")

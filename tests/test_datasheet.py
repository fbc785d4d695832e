"""Tests of the datasheet generator (python3 -m meas.datasheet): rows and values from a synthetic
run, the curves' numbers against known answers, the generated part's markers, and inputs that must
fail."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import datasheet as ds, synth  # noqa: E402
from meas.common import MeasError, write_table  # noqa: E402

LIMITS = """
[[spec]]
name = "coarse_span"
figure = "ac.coarse_span_ps"
min = 36
unit = "ps"
about = "coarse span"

[[spec]]
name = "mismatch"
figure = "mc.gd_diff_ps"
max = 1
statistic = "sigma"
samples = 30
corners = ["tt"]
unit = "ps"
about = "mismatch"

[[spec]]
name = "stretch3"
figure = "ac.gd_flat_3ghz_pct"
max = 5
stretch = true
unit = "%"
about = "stretch"

[[spec]]
name = "model_agreement"
figure = "model.gd_err_pct"
max = 3
unit = "%"
about = "model | bars"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "logic"
"""

VALUES = """row,where,value,unit,netlist
coarse_span,tt,43.83934114,ps,schematic
coarse_span,slow,47.39368199,ps,schematic
coarse_span,fast,40.43042113,ps,schematic
mismatch,"tt, sigma of 30 samples",0.4239946,ps,schematic
stretch3,tt,2.2,%,schematic
stretch3,slow,3.4,%,schematic
stretch3,fast,3.2,%,schematic
flat_1v71,fast vdd=1.71,1.769661135,%,schematic
"""

CORE_LIMITS = """
[[spec]]
name = "section_step"
figure = "section.step_ps"
min = 9
unit = "ps"
about = "one section"
"""

CORE_VALUES = """row,where,value,unit,netlist
section_step,tt,11.0647,ps,layout
section_step,slow,11.9483,ps,layout
section_step,fast,10.2759,ps,layout
"""

DOC = f"""# title

hand-written text

{ds.GENERATED_BEGIN}
old generated text
{ds.GENERATED_END}

closing text
"""


def tau_of(c, fi):
    return 100e-12 + 10e-12 * c + 0.5e-12 * fi


def gain_of(c, fi):
    return -6.0 - c - 0.01 * fi


def make_gds(path, w_um, h_um):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(path.stem)
    cell.shapes(ly.layer(68, 20)).insert(kdb.DBox(0, 0, w_um, h_um))
    ly.write(str(path))


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A folder with configurations, a channel run, a core run, GDS files and a noise run."""
    root = tmp_path_factory.mktemp("proj")
    (root / "lim.toml").write_text(LIMITS)
    (root / "cfg.toml").write_text(
        f'include = "{root / "lim.toml"}"\n\n[[spec]]\nname = "flat_1v71"\n'
        'figure = "ac.gd_flat_pct"\nmax = 5\ncorners = ["fast"]\nunit = "%"\nabout = "project"\n')
    (root / "core_lim.toml").write_text(CORE_LIMITS)
    (root / "core.toml").write_text(f'include = "{root / "core_lim.toml"}"\n')
    run = root / "ttd"
    for corner, scale in (("tt", 1.0), ("slow", 1.1), ("fast", 0.9)):
        d = run / "spec" / "ac" / corner
        d.mkdir(parents=True)
        synth.write_ac_set(d, tau=lambda c, fi, s=scale: s * tau_of(c, fi), gain_db=gain_of,
                           step=lambda c: 0, s22=lambda g: 0.05 * (g + 1))
        (d / "cells.spice").write_text("* ttd_hbridge, extracted by Magic\n")
    e = run / "spec" / "edge" / "tt"
    e.mkdir(parents=True)
    synth.write_edge(e / "edge_c0.txt", 130e-12, gain=0.25)
    synth.write_edge(e / "edge_c4.txt", 175e-12, gain=0.25)
    (run / "spec" / "cmfb" / "tt").mkdir(parents=True)
    (run / "spec" / "cmfb" / "tt" / "cells.spice").write_text("* ttd_amp\n")
    (run / "spec" / "values.csv").write_text(VALUES)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": [
        {"name": "coarse_span", "status": "pass"}, {"name": "mismatch", "status": "pass"},
        {"name": "model_agreement", "status": "fail"}, {"name": "logic_bench", "status": "fail"},
        {"name": "flat_1v71", "status": "pass"}]}}}))
    core = root / "ttd_core"
    (core / "spec").mkdir(parents=True)
    (core / "spec" / "values.csv").write_text(CORE_VALUES)
    (core / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {"spec": {
        "items": [{"name": "section_step", "status": "pass"}]}}}))
    gds = root / "gds"
    gds.mkdir()
    make_gds(gds / "ttd_hbridge.gds", 10.0, 20.0)
    make_gds(gds / "ttd_capbank.gds", 30.0, 40.0)
    noise = root / "noise"
    noise.mkdir()
    f = np.arange(50, 251) * 1e7
    for c in (0, 4):
        nf = 20.0 + c + (f / 1e9 - 1.0) ** 2          # 20 + c dB at 1 GHz, worst at 2.5 GHz
        write_table(noise / f"noise_c{c}.txt", "frequency", f,
                    [("nf", nf), ("inoise_spectrum", np.full(len(f), 1e-8)),
                     ("onoise_spectrum", np.full(len(f), 1e-9))])
    return root


def test_rows_and_cells(project):
    rows = ds.load_rows(project / "cfg.toml")
    assert [r["name"] for r in rows] == ["coarse_span", "mismatch", "stretch3", "model_agreement",
                                         "logic_bench", "flat_1v71"]
    values = ds.read_values(project / "ttd")
    byname = {r["name"]: r for r in rows}
    cells = ds.row_cells(byname["coarse_span"], values)
    assert cells == {"tt": "43.84 ps", "slow": "47.39 ps", "fast": "40.43 ps"}
    cells = ds.row_cells(byname["mismatch"], values)
    assert cells == {"tt": "0.4240 ps (sigma of 30 samples)", "slow": "", "fast": ""}
    assert ds.row_cells(byname["model_agreement"], values) == {c: ds.NOT_RUN for c in ds.CORNERS}
    assert ds.row_cells(byname["logic_bench"], values) == {"tt": ds.NOT_RUN, "slow": "", "fast": ""}
    assert ds.row_cells(byname["flat_1v71"], values)["fast"] == "1.770 % (vdd=1.71)"
    assert ds.limit_text(byname["coarse_span"]) == ">= 36 ps"
    assert ds.limit_text(byname["mismatch"]) == "<= 1 ps (sigma, 30 samples)"


def test_table_kinds_and_status(project):
    run = project / "ttd"
    rows = ds.load_rows(project / "cfg.toml")
    status, verdict = ds.read_status(run)
    assert verdict == "OPEN"
    table = ds.rows_table(run, rows, ds.read_values(run), status).splitlines()
    line = {ln.split("`")[1]: ln for ln in table[2:]}
    assert "core extracted, rest schematic | pass |" in line["coarse_span"]
    assert "| stretch: printed, gates nothing |" in line["stretch3"]
    assert "| model | fail |" in line["model_agreement"]
    assert "model \\| bars" in line["model_agreement"]            # a | in the text is escaped
    assert "| RTL simulation | fail |" in line["logic_bench"]
    assert "(project row)" in line["flat_1v71"] and "(project row)" not in line["coarse_span"]
    assert ds.netlist_kind(run, "cmfb.pm_deg", ["schematic"]) == "schematic"
    assert ds.netlist_kind(run, "section.step_ps", ["layout", "layout"]) == "extracted"


def test_delays_known_answer(project):
    d = ds.delays_1ghz(project / "ttd" / "spec" / "ac" / "slow")
    assert abs(d[(0, 0)] - 110.0) < 0.01                     # 1.1 x 100 ps
    assert abs(d[(4, 15)] - 1.1 * (140 + 7.5)) < 0.01
    assert abs((d[(2, 15)] - d[(2, 0)]) - 1.1 * 7.5) < 0.01    # fine span, not twice it


def test_gain_known_answer(project):
    gains, s22 = ds.gain_figures(project / "ttd" / "spec" / "ac" / "tt")
    for c in range(5):
        assert gains[c][0] == 0
        assert abs(gains[c][1] - (-6.0 - c)) < 1e-6
    assert abs(s22 - 20 * math.log10(0.2)) < 1e-6            # the worst of the four steps


def test_gain_worst_s22_either_order(tmp_path):
    synth.write_ac_set(tmp_path, s22=lambda g: 0.05 * (4 - g))
    assert abs(ds.gain_figures(tmp_path)[1] - 20 * math.log10(0.2)) < 1e-6


def test_edge_known_answer(project):
    curves = ds.edge_curves(project / "ttd" / "spec" / "edge" / "tt")
    assert abs(curves[0][3] - 130.0) < 0.5 and abs(curves[4][3] - 175.0) < 0.5
    t, vin, vout, _ = curves[4]
    assert abs(vout[0]) < 1e-6 and abs(vout[-1] - 1.0) < 1e-6 and abs(vin[-1] - 1.0) < 1e-6


def test_noise_known_answer(project):
    n = ds.noise_figures(project / "noise")
    assert abs(n[0][0] - 20.0) < 1e-9 and abs(n[4][0] - 24.0) < 1e-9
    assert abs(n[4][1] - (24.0 + 1.5 ** 2)) < 1e-9


def test_gds_area(project):
    assert ds.gds_area(project / "gds" / "ttd_capbank.gds") == pytest.approx((30.0, 40.0))
    with pytest.raises(MeasError, match="missing"):
        ds.gds_area(project / "gds" / "absent.gds")


def test_replace_generated_keeps_text():
    out = ds.replace_generated(DOC, "new table")
    assert "old generated text" not in out
    assert out.startswith("# title\n\nhand-written text\n") and out.endswith("closing text\n")
    assert f"{ds.GENERATED_BEGIN}\nnew table\n{ds.GENERATED_END}" in out
    with pytest.raises(MeasError):
        ds.replace_generated("no markers", "x")
    with pytest.raises(MeasError):
        ds.replace_generated(DOC + ds.GENERATED_BEGIN, "x")


def run_main(project, doc, png, *extra):
    return subprocess.run(
        [sys.executable, "-m", "meas.datasheet", str(project / "ttd"), str(project / "ttd_core"),
         "--doc", str(doc), "--png", str(png), "--label", "signoff run test, commit abc1234",
         "--config", str(project / "cfg.toml"), "--core-config", str(project / "core.toml"),
         "--gds", str(project / "gds"), *extra],
        cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_entry_point(project, tmp_path):
    import matplotlib.image
    doc = tmp_path / "datasheet.md"
    doc.write_text(DOC)
    png = tmp_path / "datasheet"
    r = run_main(project, doc, png, "--noise", str(project / "noise"),
                 "--noise-label", "noise run, commit abc1234")
    assert r.returncode == 0, r.stderr
    text = doc.read_text()
    assert "hand-written text" in text and "closing text" in text
    assert "commit abc1234" in text and ds.NOT_RUN in text
    assert "| tt | -6.00 dB | -7.00 dB | -8.00 dB | -9.00 dB | -10.00 dB | 0 | -14.0 dB |" in text
    assert "| ttd_capbank | 30.00 um | 40.00 um | 1200 um^2 |" in text
    assert "| coarse 4, fine 0 | 24.0 dB | 26.2 dB |" in text
    for name in ("gd_coarse", "fine_steps", "sparams", "edge", "gain_corners", "noise"):
        assert matplotlib.image.imread(png / f"{name}.png").shape[:2] == (500, 800)


def test_missing_values_fail_and_leave_doc(project, tmp_path):
    import shutil
    p = tmp_path / "proj"
    shutil.copytree(project, p)
    (p / "ttd" / "spec" / "values.csv").unlink()
    doc = tmp_path / "datasheet.md"
    doc.write_text(DOC)
    r = run_main(p, doc, tmp_path / "png")
    assert r.returncode != 0 and "values.csv: missing" in r.stderr
    assert doc.read_text() == DOC


@pytest.mark.parametrize("bad", [
    "row,where,value,unit,netlist\ncoarse_span,tt,forty,ps,schematic\n",
    "row,where,value,unit,netlist\ncoarse_span,tt,nan,ps,schematic\n",
    "row,where,value,unit\ncoarse_span,tt,43,ps\n",
    "row,where,value,unit,netlist\ncoarse_span,tt,43,ps\n",
    "",
])
def test_garbled_values_fail(tmp_path, bad):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(bad)
    with pytest.raises(MeasError):
        ds.read_values(tmp_path)


def test_two_values_at_one_corner_fail(project):
    row = {"name": "coarse_span", "figure": "ac.x", "min": 1}
    values = {"coarse_span": [("tt", 1.0, "ps", "schematic"), ("tt", 2.0, "ps", "schematic")]}
    with pytest.raises(MeasError, match="two values"):
        ds.row_cells(row, values)


def test_no_label_fails(project, tmp_path):
    doc = tmp_path / "datasheet.md"
    doc.write_text(DOC)
    r = subprocess.run([sys.executable, "-m", "meas.datasheet", str(project / "ttd"),
                        str(project / "ttd_core"), "--doc", str(doc), "--label", " "],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and "label" in r.stderr
    assert doc.read_text() == DOC


# ---------------------------------------------------------------- state map

def _plane(t0=100.0, tc=11.0, tf=0.5):
    return {(c, f): t0 + c * tc + f * tf for c in range(5) for f in range(16)}


def test_state_map_exact_plane():
    m = ds.state_map(_plane())
    assert m["lo"] == pytest.approx(100.0) and m["hi"] == pytest.approx(100.0 + 44 + 7.5)
    assert m["t_c"] == pytest.approx(11.0) and m["t_f"] == pytest.approx(0.5)
    assert m["peak"] == pytest.approx(0.0, abs=1e-9) and m["rms"] == pytest.approx(0.0, abs=1e-9)
    # fine span 7.5 ps against an 11 ps coarse step: the hole is 11 - 7.5 = 3.5 ps
    assert m["gap"] == pytest.approx(3.5)


def test_state_map_one_outlier():
    d = _plane()
    d[(2, 7)] += 0.8
    m = ds.state_map(d)
    # a lone outlier e among 80 points and 3 parameters: its own residual is e (1 - h), with leverage
    # h = 1/80 + (c - 2)^2 / 160 + (f - 7.5)^2 / 1700 (sums of squares over the 80 codes); at c = 2,
    # f = 7: h = 0.0125 + 0 + 0.000147
    assert m["peak"] == pytest.approx(0.8 * (1 - 1 / 80 - 0.25 / 1700), rel=1e-6)
    assert m["rms"] > 0.08


def test_state_map_gap_either_order():
    d = _plane(tf=0.8)          # fine span 12 ps over an 11 ps step: no hole, largest gap 0.8 ps
    assert ds.state_map(d)["gap"] == pytest.approx(0.8)
    d2 = {k: -v for k, v in d.items()}
    assert ds.state_map(d2)["gap"] == pytest.approx(0.8)


def test_state_map_missing_code_fails():
    d = _plane()
    del d[(4, 15)]
    with pytest.raises(MeasError):
        ds.state_map(d)


def test_state_map_nan_fails():
    d = _plane()
    d[(0, 0)] = float("nan")
    with pytest.raises(MeasError):
        ds.state_map(d)


def test_summary_table_rows_and_missing():
    rows = [{"name": "gd_flatness", "figure": "ac.gd_flat_pct", "max": 5, "unit": "%", "project": False},
            {"name": "supply_current", "figure": "idd.idd_ma", "max": 18, "unit": "mA",
             "corners": ["tt"], "project": False}]
    values = {"gd_flatness": [("tt", 1.73, "%", "schematic"), ("slow", 1.9, "%", "schematic")]}
    delays = {"tt": _plane(), "slow": _plane(tc=12.0)}
    gains = {"tt": {0: (0, -11.72)}, "slow": {0: (0, -8.82)}}
    s22 = {"tt": -19.8, "slow": -16.4}
    text = ds.summary_table(rows, values, delays, gains, s22)
    lines = text.splitlines()
    flat = next(ln for ln in lines if "`gd_flatness`" in ln)
    assert "| 1.73 % | 1.90 % | not yet run |" in flat
    idd = next(ln for ln in lines if "`supply_current`" in ln)
    assert "| not yet run |  |  |" in idd                  # held at tt only, not in the run
    assert "`nf_1g`" not in text                              # not a row of this configuration
    coarse = next(ln for ln in lines if ln.startswith("| Coarse step"))
    assert "| 11.00 ps | 12.00 ps | not yet run |" in coarse
    gain = next(ln for ln in lines if ln.startswith("| Gain Sdd21"))
    assert "-11.72 dB | -8.82 dB | not yet run" in gain


# ---------------------------------------------------------------- noise corners and receive path

def _nf_folder(d, base):
    d.mkdir(parents=True)
    f = np.arange(50, 251) * 1e7
    for c in (0, 4):
        write_table(d / f"noise_c{c}.txt", "frequency", f,
                    [("nf", base + c + (f / 1e9 - 1.0) ** 2), ("inoise_spectrum", np.full(len(f), 1e-8)),
                     ("onoise_spectrum", np.full(len(f), 1e-9))])


def test_noise_corners_table(tmp_path):
    _nf_folder(tmp_path / "tt", 21.0)
    _nf_folder(tmp_path / "slow", 18.0)
    nc = ds.noise_corners(tmp_path)
    assert set(nc) == {"tt", "slow"}
    assert nc["tt"][1] is None                     # no raw files: no split
    text = ds.noise_table(nc)
    row = next(ln for ln in text.splitlines() if ln.startswith("| NF at 1 GHz, coarse 4"))
    assert row == "| NF at 1 GHz, coarse 4 fine 0 | 25.00 dB | 22.00 dB |"
    assert "| output noise at 1 GHz, coarse 0: amplifier pair | not yet run | not yet run |" in text


def test_noise_corners_without_tt_fails(tmp_path):
    _nf_folder(tmp_path / "slow", 18.0)
    with pytest.raises(MeasError):
        ds.noise_corners(tmp_path)


def test_receive_path_text(tmp_path):
    p = tmp_path / "rp.md"
    p.write_text("<!-- generated by scripts/receive_path.py (make receive-path): x -->\n# Receive path\n\n"
                 "Runs of commit abc.\n\n## Input 1 dB compression (p1db)\n\n| a | b |\n")
    text = ds.receive_path_text(p)
    assert text.startswith("Runs of commit abc.")
    assert "#### Input 1 dB compression (p1db)" in text and "# Receive path" not in text


@pytest.mark.parametrize("body", ["# Receive path\n\n## x\n", "<!-- generated by scripts/receive_path.py -->\nno sections\n", ""])
def test_receive_path_garbled_fails(tmp_path, body):
    p = tmp_path / "rp.md"
    p.write_text(body)
    with pytest.raises(MeasError):
        ds.receive_path_text(p)


def test_summary_table_noise_line():
    text = ds.summary_table([], {}, {"tt": _plane()}, {"tt": {0: (0, -11.0)}}, {"tt": -19.0},
                            nf={"tt": 21.18, "fast": 24.12})
    line = next(ln for ln in text.splitlines() if ln.startswith("| Noise figure"))
    assert "| 21.18 dB | not yet run | 24.12 dB |" in line

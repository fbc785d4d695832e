"""Tests of the datasheet generator (python3 -m meas.datasheet): rows and values from a synthetic
run of the five sign-off corners, the curves' numbers against known answers, the generated part's
markers, the pin table, and inputs that must fail."""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import datasheet as ds, synth  # noqa: E402
from meas.common import MeasError, write_table  # noqa: E402

# The five sign-off corners as the locked limits files give them.
CORNERS_TOML = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "fast_rchigh"
process = "ff"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "slow_rclow"
process = "ss"
vdd = 1.71
temp = -40
res = "low"
cap = "low"
"""

FIVE = ("tt", "slow", "fast", "fast_rchigh", "slow_rclow")

LIMITS = CORNERS_TOML + """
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
coarse_span,fast_rchigh,41.1021,ps,schematic
coarse_span,slow_rclow,46.5012,ps,schematic
mismatch,"tt, sigma of 30 samples",0.4239946,ps,schematic
stretch3,tt,2.2,%,schematic
stretch3,slow,3.4,%,schematic
stretch3,fast,3.2,%,schematic
stretch3,fast_rchigh,4.1,%,schematic
stretch3,slow_rclow,2.9,%,schematic
flat_1v71,fast vdd=1.71,1.769661135,%,schematic
rterm_error,tt,0.41234,%,schematic
rterm_error,slow,1.2345,%,schematic
rterm_error,fast,0.98765,%,schematic
rterm_error,fast_rchigh,2.0468,%,schematic
rterm_error,slow_rclow,1.7531,%,schematic
"""

# the project rows of the terminations' servo, as signoff/ttd.toml holds them
RT_ROWS = """
[[spec]]
name = "rterm_error"
figure = "rterm.rterm_err_pct"
max = 3
unit = "%"
about = "worst termination error"

[[spec]]
name = "rt_phase_margin"
figure = "rtref.pm_deg"
min = 50
unit = "deg"
about = "servo phase margin"

[[spec]]
name = "rt_startup"
figure = "startup.rt_err_pct"
max = 1
unit = "%"
about = "servo start-up"
"""

NETLIST = """* ttd_channel, for the pin check
.subckt ttd_channel inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3
+ g0 g1 t0 t1 t2 t3 t4 t5 pd iref rref vdd vss
XB iref pd pdb ibp iba ibc ibr vcmr vdd vss ttd_bias
.ends ttd_channel
"""

CORE_LIMITS = CORNERS_TOML + """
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
section_step,fast_rchigh,10.4012,ps,layout
section_step,slow_rclow,11.7733,ps,layout
"""

SCALES = (("tt", 1.0), ("slow", 1.1), ("fast", 0.9), ("fast_rchigh", 0.95), ("slow_rclow", 1.05))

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
        'figure = "ac.gd_flat_pct"\nmax = 5\ncorners = ["fast"]\nunit = "%"\nabout = "project"\n'
        + RT_ROWS)
    (root / "ttd_channel.spice").write_text(NETLIST)
    (root / "core_lim.toml").write_text(CORE_LIMITS)
    (root / "core.toml").write_text(f'include = "{root / "core_lim.toml"}"\n')
    run = root / "ttd"
    for corner, scale in SCALES:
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
        {"name": "flat_1v71", "status": "pass"}, {"name": "rterm_error", "status": "pass"}]}}}))
    core = root / "ttd_core"
    (core / "spec").mkdir(parents=True)
    (core / "spec" / "values.csv").write_text(CORE_VALUES)
    (core / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {"spec": {
        "items": [{"name": "section_step", "status": "pass"}]}}}))
    gds = root / "gds"
    gds.mkdir()
    make_gds(gds / "ttd_hbridge.gds", 10.0, 20.0)
    make_gds(gds / "ttd_capbank.gds", 30.0, 40.0)
    make_gds(gds / "ttd_coarsebank.gds", 10.0, 30.0)
    make_gds(gds / "ttd_trim.gds", 50.0, 20.0)
    noise = root / "noise"
    noise.mkdir()
    f = np.arange(50, 251) * 1e7
    for c in (0, 4):
        nf = 20.0 + c + (f / 1e9 - 1.0) ** 2          # 20 + c dB at 1 GHz, worst at 2.5 GHz
        write_table(noise / f"noise_c{c}.txt", "frequency", f,
                    [("nf", nf), ("inoise_spectrum", np.full(len(f), 1e-8)),
                     ("onoise_spectrum", np.full(len(f), 1e-9))])
    for corner, base in (("tt", 21.0), ("slow", 18.0), ("fast", 24.0), ("fast_rchigh", 23.0),
                         ("slow_rclow", 19.0)):
        _nf_folder(root / "noise_corners" / corner, base)
    return root


def test_rows_and_cells(project):
    rows = ds.load_rows(project / "cfg.toml")
    assert [r["name"] for r in rows] == ["coarse_span", "mismatch", "stretch3", "model_agreement",
                                         "logic_bench", "flat_1v71", "rterm_error",
                                         "rt_phase_margin", "rt_startup"]
    values = ds.read_values(project / "ttd")
    byname = {r["name"]: r for r in rows}
    cells = ds.row_cells(byname["coarse_span"], values)
    assert cells == {"tt": "43.84 ps", "slow": "47.39 ps", "fast": "40.43 ps",
                     "fast_rchigh": "41.10 ps", "slow_rclow": "46.50 ps"}
    cells = ds.row_cells(byname["mismatch"], values)
    assert cells == {"tt": "0.4240 ps (sigma of 30 samples)", "slow": ds.NOT_HELD, "fast": ds.NOT_HELD,
                     "fast_rchigh": ds.NOT_HELD, "slow_rclow": ds.NOT_HELD}
    assert ds.row_cells(byname["model_agreement"], values) == {c: ds.NOT_RUN for c in ds.CORNERS}
    assert ds.row_cells(byname["logic_bench"], values) == {
        "tt": ds.NOT_RUN, "slow": ds.NOT_HELD, "fast": ds.NOT_HELD, "fast_rchigh": ds.NOT_HELD,
        "slow_rclow": ds.NOT_HELD}
    assert ds.row_cells(byname["rterm_error"], values)["slow_rclow"] == "1.753 %"
    assert ds.row_cells(byname["rt_startup"], values) == {c: ds.NOT_RUN for c in ds.CORNERS}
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
         "--gds", str(project / "gds"), "--netlist", str(project / "ttd_channel.spice"), *extra],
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
    assert "| ttd_coarsebank | 10.00 um | 30.00 um | 300 um^2 |" in text
    # a section: its two half banks and one bridge (1200 + 300 + 200); the channel: four sections,
    # two end bridges and the trim (4 x 1700 + 2 x 200 + 1000)
    assert "| a section's drawn core (its two half banks, one bridge), sum of boxes | | | 1700 um^2 |" in text
    assert "sum of boxes | | | 8200 um^2 |" in text
    assert "| coarse 4, fine 0 | 24.0 dB | 26.2 dB |" in text
    for name in ("gd_coarse", "fine_steps", "sparams", "edge", "gain_corners", "noise"):
        assert matplotlib.image.imread(png / f"{name}.png").shape[:2] == (500, 800)
    # every table a column a corner, in order, and the corner text with why the last two are there
    assert "| row | limit | tt | slow | fast | fast_rchigh | slow_rclow | measured on | signoff |" in text
    assert "| item | tt | slow | fast | fast_rchigh | slow_rclow | conditions |" in text
    assert ("fast_rchigh (ff, 1.71 V, 85 C, res and cap high) and slow_rclow (ss, 1.71 V, -40 C, "
            "res and cap low)") in text
    assert "did not bound the band's delay (design review L15)" in text
    for c in FIVE:
        assert re.search(rf"^\| {c} \| -[\d.]+ dB \|", text, re.M)     # gain table, a line a corner
        assert re.search(rf"^\| {c} \| [\d.]+ ps \|", text, re.M)      # delay table
    # the curves' captions name every corner's line style
    assert ("tt solid, slow dashed, fast dotted, fast_rchigh dash-dot, slow_rclow dash-dot-dot"
            in text)
    assert "tt / slow / fast / fast_rchigh / slow_rclow" in text
    # the pin table, in port order, with rref, and the termination row's figures from the run
    assert "| rref | out, to an external resistor | the terminations' reference: an external " in text
    assert ("The servo holds both within 3 % over the five corners (project row `rterm_error`, "
            "bench `rterm`); this run: tt 0.4123 %, slow 1.234 %, fast 0.9877 %, "
            "fast_rchigh 2.047 %, slow_rclow 1.753 %.") in text
    # no blank cell in the summary, pin and rows tables: a figure, "not yet run" or "not held"
    part = text[text.index("### Summary"):text.index("### Gain and output match")]
    for ln in part.splitlines():
        if ln.startswith("|") and not ln.startswith("|---"):
            assert all(cell.strip() for cell in ln.strip("|").split(" | ")), ln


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
    assert "| 1.73 % | 1.90 % | not yet run | not yet run | not yet run |" in flat
    idd = next(ln for ln in lines if "`supply_current`" in ln)
    # held at tt only, not in the run: not yet run at tt, not held at the others (no blank)
    assert "| not yet run | not held | not held | not held | not held |" in idd
    assert "`nf_1g`" not in text                              # not a row of this configuration
    coarse = next(ln for ln in lines if ln.startswith("| Coarse step"))
    assert "| 11.00 ps | 12.00 ps | not yet run | not yet run | not yet run |" in coarse
    gain = next(ln for ln in lines if ln.startswith("| Gain Sdd21"))
    assert "-11.72 dB | -8.82 dB | not yet run | not yet run | not yet run" in gain
    assert lines[0] == "| item | tt | slow | fast | fast_rchigh | slow_rclow | conditions |"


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
    assert row == ("| NF at 1 GHz, coarse 4 fine 0 | 25.00 dB | 22.00 dB | not yet run | not yet run | "
                   "not yet run |")
    assert ("| output noise at 1 GHz, coarse 0: amplifier pair | not yet run | not yet run | "
            "not yet run | not yet run | not yet run |") in text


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
    assert "| 21.18 dB | not yet run | 24.12 dB | not yet run | not yet run |" in line


# ---------------------------------------------------------------- five corners, pins

def test_corner_list_is_the_locked_files():
    assert ds.CORNERS == FIVE
    # the locked limits files carry the same five, in order, with the same conditions
    ds.check_corners(ROOT / "signoff" / "ttd.limits.toml")
    ds.check_corners(ROOT / "signoff" / "ttd_core.limits.toml")
    text = ds.corners_sentence()
    assert text.startswith("Corners: tt (tt, 1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high), "
                           "fast (ff, 1.89 V, 85 C, res and cap low), fast_rchigh (ff, 1.71 V, 85 C, "
                           "res and cap high) and slow_rclow (ss, 1.71 V, -40 C, res and cap low).")
    assert "design review L15" in text
    # each corner its own line style, named in the captions
    assert len({repr(ds.STYLE[c]) for c in FIVE}) == 5 and ds.OTHER_STYLE[0] not in ds.STYLE.values()
    assert len({ds.STYLE_NAME[c] for c in FIVE}) == 5


def test_corners_other_than_the_five_fail(tmp_path):
    three = CORNERS_TOML.split("[[corner]]\nname = \"fast_rchigh\"")[0]
    (tmp_path / "old.toml").write_text(three)
    with pytest.raises(MeasError, match="corners"):
        ds.check_corners(tmp_path / "old.toml")
    (tmp_path / "hot.toml").write_text(CORNERS_TOML.replace("temp = 85", "temp = 100", 1))
    with pytest.raises(MeasError, match="corners"):
        ds.check_corners(tmp_path / "hot.toml")
    (tmp_path / "lim.toml").write_text(CORNERS_TOML)
    (tmp_path / "cfg.toml").write_text(f'include = "{tmp_path / "lim.toml"}"\n')
    ds.check_corners(tmp_path / "cfg.toml")                    # corners from the included file


def test_row_missing_at_one_corner_is_not_run():
    row = {"name": "coarse_span", "figure": "ac.coarse_span_ps", "min": 36, "unit": "ps",
           "about": "coarse span", "project": False}
    values = {"coarse_span": [(c, 40.0 + i, "ps", "schematic") for i, c in enumerate(FIVE[:-1])]}
    assert ds.row_cells(row, values) == {"tt": "40.00 ps", "slow": "41.00 ps", "fast": "42.00 ps",
                                         "fast_rchigh": "43.00 ps", "slow_rclow": ds.NOT_RUN}
    # signoff's own verdict is printed, and the corner without a figure is named beside it
    line = ds.rows_table(Path("/nonexistent"), [row], values, {"coarse_span": "pass"}).splitlines()[2]
    assert line.endswith("| 43.00 ps | not yet run | schematic | pass; not yet run at slow_rclow |")


def test_run_missing_a_corner_is_not_run(project, tmp_path):
    import shutil
    p = tmp_path / "proj"
    shutil.copytree(project, p)
    vals = p / "ttd" / "spec" / "values.csv"
    vals.write_text("".join(ln for ln in vals.read_text().splitlines(keepends=True)
                            if not ln.startswith(("coarse_span,slow_rclow", "rterm_error,slow_rclow"))))
    shutil.rmtree(p / "ttd" / "spec" / "ac" / "slow_rclow")
    shutil.rmtree(p / "noise_corners" / "slow_rclow")
    doc = tmp_path / "datasheet.md"
    doc.write_text(DOC)
    r = run_main(p, doc, tmp_path / "png", "--noise", str(p / "noise"), "--noise-corners",
                 str(p / "noise_corners"), "--noise-label", "noise run, commit abc1234")
    assert r.returncode == 0, r.stderr
    text = doc.read_text()
    lines = text.splitlines()
    coarse = next(ln for ln in lines if ln.startswith("| `coarse_span`"))
    assert coarse.endswith("| 43.84 ps | 47.39 ps | 40.43 ps | 41.10 ps | not yet run | "
                           "core extracted, rest schematic | pass; not yet run at slow_rclow |")
    assert "46.50 ps" not in text                              # the dropped figure is nowhere
    nr = "not yet run"
    assert f"| slow_rclow | {' | '.join([nr] * 7)} |" in lines          # gain table
    assert f"| slow_rclow | {' | '.join([nr] * 6)} |" in lines          # delay table
    rng = next(ln for ln in lines if ln.startswith("| Delay range"))
    assert f"ps | {nr} | coarse 0..4" in rng
    nf = next(ln for ln in lines if ln.startswith("| NF at 1 GHz, coarse 0 fine 0"))
    assert nf == "| NF at 1 GHz, coarse 0 fine 0 | 21.00 dB | 18.00 dB | 24.00 dB | 23.00 dB | not yet run |"
    assert "fast_rchigh dash-dot (slow_rclow: not yet run)" in text     # the curves' caption
    assert "slow_rclow 1.753 %" not in text and "slow_rclow not yet run." in text
    # no blank cell reads as a pass in the summary, pin and rows tables
    part = text[text.index("### Summary"):text.index("### Gain and output match")]
    for ln in part.splitlines():
        if ln.startswith("|") and not ln.startswith("|---"):
            assert all(cell.strip() for cell in ln.strip("|").split(" | ")), ln


def test_pin_table_holds_rref():
    assert ds.PIN_ORDER == ("inp", "inn", "outp", "outn", "c1", "c2", "c3", "c4", "f0", "f1", "f2",
                            "f3", "g0", "g1", "t0", "t1", "t2", "t3", "t4", "t5", "pd", "iref", "rref", "vdd", "vss")
    lines = ds.pin_table().splitlines()
    assert lines[0] == "| pin | direction | level and load | in power-down |"
    names = [ln.split(" | ")[0].lstrip("| ") for ln in lines[2:]]
    assert names.index("rref") == names.index("iref") + 1 and names[-1] == "vdd, vss"
    rref = next(ln for ln in lines if ln.startswith("| rref |"))
    for want in ("2.10 kohm", "1 %", "100 ppm/K or less", "to the channel's vss", "50 uA", "105 mV"):
        assert want in rref, want
    text = ds.rref_text([], {})
    for want in ("ttd_rtref", "replica of two termination units", "ttd_input, 43.4 ohm a side",
                 "ttd_amp, 38.6 ohm a side", "add directly to both terminations' error",
                 "exact 2.10 kohm", "`rterm_error` absent"):
        assert want in text, want


def test_pins_checked_against_the_netlist(tmp_path):
    ds.check_pins(ROOT / "spice" / "ttd_channel.spice")           # the channel as it stands
    (tmp_path / "new.spice").write_text(NETLIST)
    ds.check_pins(tmp_path / "new.spice")                         # continuation lines joined
    (tmp_path / "old.spice").write_text(NETLIST.replace(" rref", ""))
    with pytest.raises(MeasError, match="rref"):
        ds.check_pins(tmp_path / "old.spice")
    (tmp_path / "other.spice").write_text(".subckt ttd_amp a b\n.ends\n")
    with pytest.raises(MeasError, match="no .subckt"):
        ds.check_pins(tmp_path / "other.spice")


def test_noise_split_block_missing_is_not_run():
    nfs = {0: (20.0, 21.0), 4: (20.5, 21.5)}
    split = {f"pct_{b}_c{k}": 5.0 for b, _ in ds.SPLIT_BLOCKS if b != "rtref" for k in (0, 4)}
    text = ds.noise_table({"tt": (nfs, split), "fast_rchigh": (nfs, None)})
    line = next(ln for ln in text.splitlines() if "terminations' servo" in ln and "coarse 0" in ln)
    assert line.endswith("| not yet run | not yet run | not yet run | not yet run | not yet run |")
    line = next(ln for ln in text.splitlines() if ln.startswith("| output noise at 1 GHz, coarse 4: loads"))
    assert line.endswith("| 5.0 % | not yet run | not yet run | not yet run | not yet run |")
    nf = next(ln for ln in text.splitlines() if ln.startswith("| NF at 1 GHz, coarse 4"))
    assert nf == "| NF at 1 GHz, coarse 4 fine 0 | 20.50 dB | not yet run | not yet run | 20.50 dB | not yet run |"

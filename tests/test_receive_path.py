"""Tests of the receive-path table generator's reading of the run folders."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("receive_path", ROOT / "scripts" / "receive_path.py")
rp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rp)


def make_run(base, bench, folder, run_log="", post_log=None):
    d = base / "spec" / bench / folder
    d.mkdir(parents=True)
    (d / "run.log").write_text(run_log)
    if post_log is not None:
        (d / "post.log").write_text(post_log)


def test_reads_figure_lines_only():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "v(xt.xt.vg) = 4.8e-01\ncm_db_c0_f1 = -64.72\n  gain_db = -17.7 \nbad = 1.2.3x\n")
    assert rp.parse_figures(text) == {"cm_db_c0_f1": -64.72, "gain_db": -17.7}


def test_runs_samples_and_worst(tmp_path):
    make_run(tmp_path, "rej", "tt_sample_1", "cm_worst_db = -43.3\npsrr_worst_db = 23.7\n")
    make_run(tmp_path, "rej", "tt_sample_2", "cm_worst_db = -43.7\npsrr_worst_db = 20.7\n")
    make_run(tmp_path, "rej", "tt_sample_3", "ERROR: something\n")
    runs = rp.read_runs(tmp_path, "rej")
    assert runs["tt_sample_1"]["cm_worst_db"] == -43.3
    assert runs["tt_sample_3"] == {}
    assert rp.read_runs(tmp_path, "iip3") == {}


def test_post_log_and_pick_by_settings(tmp_path):
    make_run(tmp_path, "p1db", "tt_ccode_4.0_fin_2000000000.0", "", "p1db_settled_dbm = -3.2\n")
    make_run(tmp_path, "p1db", "tt_ccode_0.0_fin_1000000000.0", "", "p1db_settled_dbm = -3.14\n")
    runs = rp.read_runs(tmp_path, "p1db")
    assert rp.pick(runs, "p1db_settled_dbm", ["ccode", "0.0"]) == -3.14
    assert rp.pick(runs, "p1db_settled_dbm", ["4.0"]) == -3.2
    assert rp.pick(runs, "missing") is None

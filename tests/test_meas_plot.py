"""Tests of the group-delay plot (python3 -m meas.plot)."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import plot, synth  # noqa: E402


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("acrun") / "spec" / "ac" / "tt"
    d.mkdir(parents=True)
    synth.write_ac_set(d)
    return d


def test_png_size_and_title_without_label(ac_run, tmp_path):
    import matplotlib.image
    out = tmp_path / "gd.png"
    title = plot.make_plot(ac_run, out)
    assert "spec/ac/tt" in title
    assert "schematic" not in title and "typical" not in title
    assert matplotlib.image.imread(out).shape[:2] == (500, 800)


def test_label_only_when_passed(ac_run, tmp_path):
    out = tmp_path / "gd.png"
    title = plot.make_plot(ac_run, out, label="schematic, typical")
    assert "spec/ac/tt" in title and "schematic, typical" in title


def test_entry_point(ac_run, tmp_path):
    out = tmp_path / "gd.png"
    r = subprocess.run([sys.executable, "-m", "meas.plot", str(ac_run), str(out),
                        "--label", "schematic, typical"], cwd=ROOT, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert out.stat().st_size > 1000


def test_garbled_input_fails(ac_run, tmp_path):
    import shutil
    d = tmp_path / "run"
    shutil.copytree(ac_run, d)
    (d / "ac_c3_f0_g1.txt").write_text(" frequency vsd vsd\n")
    out = tmp_path / "gd.png"
    r = subprocess.run([sys.executable, "-m", "meas.plot", str(d), str(out)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "error" in r.stderr
    assert not out.exists()


def test_missing_folder_fails(tmp_path):
    r = subprocess.run([sys.executable, "-m", "meas.plot", str(tmp_path / "absent"),
                        str(tmp_path / "gd.png")], cwd=ROOT, capture_output=True, text=True,
                       timeout=60)
    assert r.returncode != 0

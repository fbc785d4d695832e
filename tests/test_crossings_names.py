"""The crossings script: its crossing set, its scratch corners, how it reads signoff sim, and the names of the mixed corners."""
import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_nmos_fast_pmos_slow():
    # the kit's sf section at 1.8 V (mos_idsat run): NMOS 2657.8 uA, PMOS 848.8 uA against tt's
    name = crossings.name_mixed((2531.8, 951.95), (2657.8, 848.8))
    assert name == "NMOS fast (+5.0 %), PMOS slow (-10.8 %)"


def test_reversed_order_reads_reversed():
    name = crossings.name_mixed((2657.8, 848.8), (2531.8, 951.95))
    assert name.startswith("NMOS slow (-4.7 %), PMOS fast (+12.2 %)")


def test_missing_current_fails():
    with pytest.raises(IndexError):
        crossings.name_mixed((2531.8,), (2657.8, 848.8))


def _corner_names(text):
    return {c["name"] for c in tomllib.loads(text).get("corner", [])}


def test_crossing_set():
    assert [(c, at) for _, c, at in crossings.CROSSINGS] == [
        ("slow", ("vdd=1.89",)),
        ("fast", ("vdd=1.71",)),
        ("tt", ("temp=-40", "vdd=1.71")),
        ("tt", ("temp=-40", "vdd=1.89")),
        ("tt", ("temp=85", "vdd=1.71")),
        ("tt", ("temp=85", "vdd=1.89")),
        ("mixed_sf", ()),
        ("mixed_fs", ()),
    ]


def test_extra_corners_are_only_the_mixed_ones():
    assert _corner_names(crossings.EXTRA_CORNERS) == set(crossings.MIXED)


@pytest.mark.parametrize("limits", ["ttd.limits.toml", "ttd_core.limits.toml"])
def test_no_corner_named_twice(limits):
    # signoff refuses a corner named twice; the scratch configurations include these files
    locked = _corner_names((ROOT / "signoff" / limits).read_text())
    assert not locked & _corner_names(crossings.EXTRA_CORNERS)
    # every crossing's corner exists once the scratch corners are added
    assert {c for _, c, _ in crossings.CROSSINGS} <= locked | set(crossings.MIXED)


def test_figures_with_two_settings():
    out = ("mos_idsat tt temp=85.0 vdd=1.71: idsat_n_ua=2113.5, idsat_p_ua=874.06\n"
           "Not a sign-off. Configured netlists; runs in build/xtest/spec\n")
    status, figures, rows = crossings.read_output("mos_idsat", out, 0)
    assert status == "ran"
    assert figures == ["idsat_n_ua=2113.5, idsat_p_ua=874.06"]


def test_no_figure_is_failed():
    status, figures, _ = crossings.read_output("mos_idsat", "SIGNOFF ERROR: at.temp takes numbers\n", 2)
    assert status.startswith("failed (exit 2)") and not figures

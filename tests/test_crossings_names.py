"""The crossings script names a mixed corner by what it does to each device type."""
import importlib.util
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

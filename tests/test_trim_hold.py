"""meas.trim_hold: reading a trim search's codes (the record of the trim held over temperature)."""
import pytest

from meas.common import MeasError
from meas.trim_hold import read_codes

HEAD = "draw,seed,channel,tau_t0_ps,tau_t32_ps,tau_t32_repeat_ps,lsb_ps,code\n"


def test_codes_by_draw_and_channel(tmp_path):
    p = tmp_path / "trim_draws.csv"
    rows = [f"{d},{7001 + d},{k},1,2,2,0.07,{30 + d + k}\n" for d in (1, 0) for k in (3, 2, 1, 0)]
    p.write_text(HEAD + "".join(rows))
    assert read_codes(p) == [(0, 7001, [30, 31, 32, 33]), (1, 7002, [31, 32, 33, 34])]


def test_missing_channel_fails(tmp_path):
    p = tmp_path / "trim_draws.csv"
    p.write_text(HEAD + "".join(f"0,7001,{k},1,2,2,0.07,32\n" for k in (0, 1, 2)))
    with pytest.raises(MeasError):
        read_codes(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError):
        read_codes(tmp_path / "none.csv")

"""Tests of the noise bench's post script (python3 -m meas.noise): the split of the output noise by
block from hand-made ngspice ASCII raw files with known shares, the device names as ngspice writes
them, and inputs that must fail."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import noise  # noqa: E402
from meas.common import MeasError  # noqa: E402

# (device total name, block, output density squared in units): names as ngspice 45 writes them
DEVICES = [
    ("onoise.m.xt.xa.xmpm.msky130_fd_pr__nfet_01v8_lvt", "pair", 30.0),
    ("onoise.m.xt.xa.xmnm.msky130_fd_pr__nfet_01v8_lvt", "pair", 30.0),
    ("onoise_r.xt.xa.xrtp1.rbody", "far", 5.0),
    ("onoise_r.xt.xa.xrtn10.rbody", "far", 1.0),
    ("onoise.m.xt.xa.xmtp.msky130_fd_pr__nfet_01v8_lvt", "far", 2.0),
    ("onoise_r.xt.xltp.r1", "far", 0.5),
    ("onoise_r.xt.xf.r1p", "far", 0.5),
    ("onoise_r.xt.xa.xrlp1.rbody", "loads", 10.0),
    ("onoise.m.xt.xa.xcpm.msky130_fd_pr__nfet_01v8_lvt", "amp_other", 1.0),
    ("onoise.m.xt.xa.xmt.msky130_fd_pr__nfet_01v8", "amp_other", 1.0),
    ("onoise_r.xt.xa.xrbp.rbody", "bias", 0.25),
    ("onoise.m.xt.xb.xn0.msky130_fd_pr__nfet_01v8", "bias", 0.25),
    ("onoise.m.xt.xc.xnb.msky130_fd_pr__nfet_01v8", "cmfb", 0.5),
    ("onoise_r.xt.xi.xrtp1.rbody", "near_rt", 2.0),
    ("onoise_r.xt.xi.xrtn10.rbody", "near_rt", 1.0),
    ("onoise.m.xt.xi.xmtp.msky130_fd_pr__nfet_01v8_lvt", "near_rt", 1.0),
    ("onoise.m.xt.xi.xmcp.msky130_fd_pr__pfet_01v8", "input", 2.0),
    ("onoise.m.xt.xib.xma.msky130_fd_pr__pfet_01v8", "input", 1.0),
    ("onoise_r.xt.xl0p.r1", "line", 1.0),
    ("onoise_r.xt.xs1.xt.r1", "line", 2.0),
    ("onoise.m.xt.xd0.x0.msky130_fd_pr__nfet_01v8_lvt", "line", 1.0),
    ("onoise.m.xt.xr.xpa.msky130_fd_pr__pfet_01v8", "rtref", 0.5),
    ("onoise_r.xt.xr.xrp.rbody", "rtref", 0.25),
    ("onoise_rref", "rtref", 0.25),
    ("onoise_rsp", "source", 3.0),
    ("onoise_rsn", "source", 2.0),
    ("onoise_rc1", "bench", 0.0),
    ("onoise_rg0", "bench", 1.0),
]
TOTAL = sum(v for _, _, v in DEVICES)              # 100 units


def generators(name, value):
    """Generator vectors of a device total: two that share its power (MOS: '.id' and '.rg';
    resistor: '_thermal' and '_1overf')."""
    if name.startswith("onoise."):
        return [(name + ".id", 0.75 * value), (name + ".rg", 0.25 * value)]
    return [(name + "_thermal", value), (name + "_1overf", 0.0)]


def write_raw(path, devices=DEVICES, total=None, freq=1e9, extra=(), npoints=1):
    """An ngspice ASCII raw file of a one-point noise analysis: frequency, each device's total and
    generators (root of the power), onoise_spectrum and inoise_spectrum."""
    total = TOTAL if total is None else total
    vecs = [("frequency", freq)]
    for name, _, p in devices:
        vecs.append((name, p ** 0.5))
        vecs += [(g, v ** 0.5) for g, v in generators(name, p)]
    vecs += [("inoise_spectrum", 1e-9), ("onoise_spectrum", total ** 0.5)]
    vecs += list(extra)
    lines = ["Title: * noise", "Date: Tue Dec 22 2026", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(vecs)}", f"No. Points: {npoints}", "Variables:"]
    kinds = {"frequency": "frequency"}
    for k, (n, _) in enumerate(vecs):
        lines.append(f"\t{k}\t{n}\t{kinds.get(n, 'voltage-density')}")
    lines.append("Values:")
    for k, (_, v) in enumerate(vecs):
        lines.append((f" 0\t{v:.12e}" if k == 0 else f"\t{v:.12e}"))
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


def want_shares(devices=DEVICES):
    out = dict.fromkeys(noise.BLOCKS, 0.0)
    for _, b, p in devices:
        out[b] += p
    s = sum(out.values())
    return {b: 100 * v / s for b, v in out.items()}


def test_split_known_shares(tmp_path):
    want = want_shares()
    assert TOTAL == pytest.approx(100) and want["pair"] == pytest.approx(60)
    # the servo's share: ttd_rtref's devices and the bench's reference resistor
    assert want["rtref"] == pytest.approx(1.0)
    write_raw(tmp_path / "x.raw")
    shares = noise.split(noise.read_raw_point(tmp_path / "x.raw"))
    for b in noise.BLOCKS:
        assert shares[b] == pytest.approx(want[b], abs=1e-6), b
    assert sum(shares.values()) == pytest.approx(100, abs=1e-6)


def test_paths_and_blocks():
    assert noise.device_path("onoise_r.xt.xa.xrsp1.rbody") == "xt.xa.xrsp1.rbody"
    assert (noise.device_path("onoise.m.xt.xa.xmpm.msky130_fd_pr__nfet_01v8_lvt")
            == "xt.xa.xmpm.msky130_fd_pr__nfet_01v8_lvt")
    assert noise.device_path("onoise_r.xt.xltn.r1") == "xt.xltn.r1"
    assert noise.device_path("onoise_c.xt.xi.cwvrt") == "xt.xi.cwvrt"
    assert noise.device_path("onoise_rsp") == "rsp"
    assert noise.device_path("onoise_rref") == "rref"
    # the amplifier's tail (xmt) against the far terminations' triode devices (xmtp, xmtn), and
    # ttd_input's near R_T against its other devices
    assert noise.classify("xt.xa.xmt") == "amp_other"
    assert noise.classify("xt.xa.xmtn") == "far"
    assert noise.classify("xt.xi.xmtn") == "near_rt"
    assert noise.classify("xt.xi.xmcn") == "input"
    assert noise.classify("xt.xa.xmpb") == "pair"
    assert noise.classify("xt.xa.xrlp4") == "loads"
    assert noise.classify("xt.xq") is None
    assert noise.classify("xt.xa.xzz") is None


@pytest.mark.parametrize("path, block", [
    # near R_T (ttd_input): ten poly units a side, the triode device, the gate line's MIM and wire
    *[(f"xt.xi.xrt{s}{k}.rbody", "near_rt") for s in "pn" for k in range(1, 11)],
    ("xt.xi.xmtp.msky130_fd_pr__nfet_01v8_lvt", "near_rt"),
    ("xt.xi.xmtn.msky130_fd_pr__nfet_01v8_lvt", "near_rt"),
    ("xt.xi.xcrt.c1", "near_rt"),
    ("xt.xi.cwvrt", "near_rt"),
    # far R_T (ttd_amp): the same, against the tail xmt and the cascodes xc[pn]*
    *[(f"xt.xa.xrt{s}{k}.rbody", "far") for s in "pn" for k in range(1, 11)],
    ("xt.xa.xmtp.msky130_fd_pr__nfet_01v8_lvt", "far"),
    ("xt.xa.xmtn.msky130_fd_pr__nfet_01v8_lvt", "far"),
    ("xt.xa.xcrt.c1", "far"),
    ("xt.xa.cwvrt", "far"),
    ("xt.xa.xmt.msky130_fd_pr__nfet_01v8", "amp_other"),
    ("xt.xa.xcpm.msky130_fd_pr__nfet_01v8_lvt", "amp_other"),
    # the cascode-node pole's capacitors (MOS capacitors on the segments' drain nodes)
    ("xt.xa.xcxpm.msky130_fd_pr__nfet_01v8", "amp_other"),
    ("xt.xa.xcxna.msky130_fd_pr__nfet_01v8", "amp_other"),
    ("xt.xa.xcxnb.msky130_fd_pr__nfet_01v8", "amp_other"),
    # the power-down clamps of the segment drains and their inverter, the gain bits' drivers
    ("xt.xa.xknb.msky130_fd_pr__pfet_01v8", "amp_other"),
    ("xt.xa.xkpm.msky130_fd_pr__pfet_01v8", "amp_other"),
    ("xt.xa.xpdi.msky130_fd_pr__nfet_01v8", "amp_other"),
    ("xt.xa.xpdip.msky130_fd_pr__pfet_01v8", "amp_other"),
    ("xt.xa.xin0i.msky130_fd_pr__nfet_01v8", "amp_other"),
    # the servo: every device of ttd_rtref (XR), and the bench's reference resistor
    ("xt.xr.xmd.msky130_fd_pr__pfet_01v8", "rtref"),
    ("xt.xr.xmr.msky130_fd_pr__pfet_01v8", "rtref"),
    ("xt.xr.xrp.rbody", "rtref"),
    ("xt.xr.xrm.msky130_fd_pr__nfet_01v8_lvt", "rtref"),
    ("xt.xr.xn2.msky130_fd_pr__nfet_01v8_lvt", "rtref"),
    ("rref", "rtref"),
    # ttd_bias keeps its own devices, the new ibr mirror (xn4) and clamp (xcbr) among them
    ("xt.xb.xn4.msky130_fd_pr__nfet_01v8", "bias"),
    ("xt.xb.xcbr.msky130_fd_pr__pfet_01v8", "bias"),
])
def test_new_devices_placed(path, block):
    assert noise.classify(path) == block


@pytest.mark.parametrize("path", [
    "xt.xi.cwvg",            # a plain element of ttd_input that is not the gate line's
    "xt.xi.rfoo",
    "xt.xa.rfoo",
    "xt.xrr.xm1.msky130_fd_pr__nfet_01v8",   # not ttd_rtref's instance
    "rref2",                 # a bench device other than the reference resistor
])
def test_unplaced_devices(path):
    assert noise.classify(path) is None


@pytest.mark.parametrize("order", ["pair_heavy", "loads_heavy"])
def test_compute_both_codes_unequal(tmp_path, order):
    # code 0 and code 4 files with different splits, each in both orders of which block is larger
    a = [(n, b, (50.0 if b == "pair" else p)) for n, b, p in DEVICES]
    b = [(n, blk, (50.0 if blk == "loads" else p)) for n, blk, p in DEVICES]
    first, second = (a, b) if order == "pair_heavy" else (b, a)
    write_raw(tmp_path / "noise_split_c0.raw", first, total=sum(p for *_, p in first))
    write_raw(tmp_path / "noise_split_c4.raw", second, total=sum(p for *_, p in second))
    fig = dict(noise.compute(tmp_path))
    w0, w4 = want_shares(first), want_shares(second)
    for blk in noise.BLOCKS:
        assert fig[f"pct_{blk}_c0"] == pytest.approx(w0[blk], abs=1e-6)
        assert fig[f"pct_{blk}_c4"] == pytest.approx(w4[blk], abs=1e-6)
    assert fig["pct_pair_c0"] != pytest.approx(fig["pct_pair_c4"], abs=1.0)


@pytest.mark.parametrize("extra", ["onoise.m.xt.xq.xm1.msky130_fd_pr__nfet_01v8",
                                   "onoise_r.xt.xi.rfoo", "onoise_r.xt.xa.rfoo", "onoise_rref2"])
def test_unknown_device_fails(tmp_path, extra):
    devs = DEVICES + [(extra, "bench", 1.0)]
    write_raw(tmp_path / "x.raw", devs, total=TOTAL + 1)
    with pytest.raises(MeasError, match="fits no block"):
        noise.split(noise.read_raw_point(tmp_path / "x.raw"))


def test_parts_not_adding_up_fail(tmp_path):
    # a total 10 % above the devices' sum: a device is missing from the file
    write_raw(tmp_path / "x.raw", total=TOTAL * 1.1)
    with pytest.raises(MeasError, match="add up"):
        noise.split(noise.read_raw_point(tmp_path / "x.raw"))


def test_wrong_frequency_fails(tmp_path):
    write_raw(tmp_path / "x.raw", freq=2e9)
    with pytest.raises(MeasError, match="not 1 GHz"):
        noise.split(noise.read_raw_point(tmp_path / "x.raw"))


def test_no_summary_fails(tmp_path):
    # an analysis without the summary: only the spectra
    write_raw(tmp_path / "x.raw", devices=[])
    with pytest.raises(MeasError, match="no device noise"):
        noise.split(noise.read_raw_point(tmp_path / "x.raw"))


def test_garbled_raw_fails(tmp_path):
    write_raw(tmp_path / "x.raw")
    p = tmp_path / "x.raw"
    text = p.read_text().splitlines()
    p.write_text("\n".join(text[:-3]) + "\n")       # values cut short
    with pytest.raises(MeasError, match="values for"):
        noise.read_raw_point(p)
    write_raw(p, npoints=2)
    with pytest.raises(MeasError, match="one expected"):
        noise.read_raw_point(p)


def test_missing_file_fails_and_prints_nothing(tmp_path):
    write_raw(tmp_path / "noise_split_c0.raw")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "meas.noise"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert r.stdout == ""
    assert "noise_split_c4.raw" in r.stderr

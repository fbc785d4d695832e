"""Record of the four-channel tile's delay differences from the model's fitted
mismatch (make model-tile).

    python3 -m meas.model_tile MC_OUT --work DIR --out docs/model-tile.md --label "..."

MC_OUT is the folder given to `signoff sim ... model --corner tt --samples N
--out MC_OUT`: each sample's run folder holds the model card that the model
bench fitted from that sample's block runs (model_card.inc). From those:
  1. the parameters' deviations from their mean, sample by sample;
  2. the model's sensitivity of the group delay at 1 GHz of every code to
     each parameter (the model deck, one run a parameter moved by its sigma);
  3. each sample's delay deviation, split into the line's part (section, bank
     and dummy-bridge parameters) and the rest (input stage, shaper, amplifier);
     the model has one set of section values for its four sections, whereas a
     channel's four sections draw their mismatch apart, so the line part's
     covariance is divided by 4 (two dummy bridges count with the sections);
  4. 1,000 fixed-seed draws of four channels from the normal law of that
     covariance; at each code the spread of the four (largest - smallest) and
     the difference of two channels.
Linear in the deviations; the parameters' correlations are kept (the samples'
covariance, not one sigma a parameter).
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .common import MeasError
from .model import COARSE, FINE, PLAN_STEP, read_card, run_model

# parameters of the line's sections and banks (shared by the model's four sections)
LINE = ("ls_", "rs_", "ca_", "cb_", "ga_", "gb_", "cf", "gf", "cdum")
# the netlist's ideal values (no mismatch)
FIXED = ("lc0", "rc0", "ccl", "kin0")
SEED = 20261222
DRAWS = 1000
CHANNELS = 4


def is_line(name):
    return name.startswith(LINE)


def collect_cards(mc_out):
    """[{parameter: value}] of every sample run folder (<corner>_sample_<N>)
    under mc_out; the nominal run's folder is left out."""
    base = Path(mc_out) / "spec" / "model"
    cards = sorted(base.glob("*_sample_*/model_card.inc")) if base.is_dir() else []
    if len(cards) < 3:
        raise MeasError(f"{base}: {len(cards)} sample cards, at least 3 needed")
    out = [read_card(c) for c in cards]
    keys = set(out[0])
    for c, p in zip(cards, out):
        if set(p) != keys:
            raise MeasError(f"{c}: parameters differ from the first card's")
    return out


def deviations(cards):
    """(names, mean {name: value}, sigma {name: value}, D: samples x names)."""
    names = sorted(k for k in cards[0] if k not in FIXED)
    x = np.array([[c[k] for k in names] for c in cards])
    mean = x.mean(axis=0)
    dev = x - mean
    sig = x.std(axis=0, ddof=1)
    return names, dict(zip(names, mean)), dict(zip(names, sig)), dev


def sensitivities(names, mean, sig, fixed, work, vdd, temp):
    """codes, S (codes x names): d tau / d parameter, by one run a parameter
    moved by its sigma (a parameter without spread gets 0)."""
    work = Path(work)
    base_p = dict(mean, **fixed)
    d0 = work / "nominal"
    d0.mkdir(parents=True, exist_ok=True)
    tau0 = run_model(d0, base_p, vdd, temp)
    codes = sorted(tau0)
    s = np.zeros((len(codes), len(names)))
    for j, k in enumerate(names):
        if not sig[k] > 0:
            continue
        dk = work / f"d_{k}"
        dk.mkdir(exist_ok=True)
        tau = run_model(dk, dict(base_p, **{k: mean[k] + sig[k]}), vdd, temp)
        s[:, j] = [(tau[c] - tau0[c]) / sig[k] for c in codes]
    return codes, tau0, s


def tile(codes, s, names, dev, seed=SEED, draws=DRAWS, channels=CHANNELS):
    """Per code: sigma of one channel's deviation, sigma of the difference of
    two channels, mean and 99th percentile of the four channels' spread (ps)."""
    line = np.array([is_line(k) for k in names])
    a = dev[:, line] @ s[:, line].T          # samples x codes, line part
    b = dev[:, ~line] @ s[:, ~line].T        # the rest
    cov = np.cov(a, rowvar=False) / 4 + np.cov(b, rowvar=False)
    rng = np.random.default_rng(seed)
    x = rng.multivariate_normal(np.zeros(len(codes)), cov, size=(draws, channels),
                                method="eigh")
    spread = x.max(axis=1) - x.min(axis=1)   # draws x codes
    diff = x[:, 0, :] - x[:, 1, :]
    return {
        "sigma_ch": np.sqrt(np.diag(cov)),
        "sigma_diff": diff.std(axis=0, ddof=1),
        "spread_mean": spread.mean(axis=0),
        "spread_p99": np.percentile(spread, 99, axis=0),
    }


def table(codes, tau0, res, nsamples, label):
    idx = {c: i for i, c in enumerate(codes)}
    lines = [
        "# Four-channel tile: delay differences from the model's fitted mismatch",
        "",
        f"Made by `make model-tile`: {label}.",
        f"{nsamples} fixed-seed mismatch samples of the model bench's block runs (tt) give the",
        "model's parameters sample by sample; the model's sensitivities (one model run a parameter,",
        "moved by its sigma) turn them into delay deviations; the line's part is divided by four in",
        "variance (four sections drawn apart); 1,000 fixed-seed draws of four channels from that",
        f"normal law. Group delay at 1 GHz, gain step {PLAN_STEP} (the gain plan). Linear in the deviations.",
        "",
        "| coarse | fine | delay (ps) | one channel, sigma (ps) | two channels' difference, sigma (ps) "
        "| four channels' spread, mean (ps) | spread, 99th percentile (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for c in COARSE:
        for f in (FINE[0], FINE[-1]):
            i = idx[(c, f)]
            lines.append(f"| {c} | {f} | {tau0[(c, f)]:.2f} | {res['sigma_ch'][i]:.3f} | "
                         f"{res['sigma_diff'][i]:.3f} | {res['spread_mean'][i]:.3f} | "
                         f"{res['spread_p99'][i]:.3f} |")
    w = int(np.argmax(res["spread_p99"]))
    lines += ["", f"Worst code over all 80: coarse {codes[w][0]} fine {codes[w][1]}, spread 99th "
              f"percentile {res['spread_p99'][w]:.3f} ps, two channels' sigma "
              f"{res['sigma_diff'][w]:.3f} ps."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mc_out")
    ap.add_argument("--work", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--label", required=True)
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--temp", type=float, default=27.0)
    a = ap.parse_args(argv)
    try:
        cards = collect_cards(a.mc_out)
        names, mean, sig, dev = deviations(cards)
        fixed = {k: cards[0][k] for k in FIXED if k in cards[0]}
        codes, tau0, s = sensitivities(names, mean, sig, fixed, a.work, a.vdd, a.temp)
        res = tile(codes, s, names, dev)
        if not all(np.all(np.isfinite(v)) for v in res.values()):
            raise MeasError("a tile figure is not finite")
        text = table(codes, tau0, res, len(cards), a.label)
    except (MeasError, OSError) as exc:
        print(f"meas.model_tile: error: {exc}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

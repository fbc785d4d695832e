"""Record of the model over temperature (make model-temp): reads the model
bench's run folders, one a temperature (signoff sim ... model --at temp=...),
and writes a markdown table of the model's figures at each temperature, with
the channel's agreement there.

    python3 -m meas.model_temp RUN_OUT --out docs/model-temp.md --label "..."

RUN_OUT is the folder given to signoff sim --out; each run folder
spec/model/<corner>_temp_<T> holds model_codes.csv (coarse, fine, channel_ps,
model_ps), written by meas.model.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

from .common import MeasError
from .model import COARSE, FINE, PLAN_STEP, agreement_pct, code_figures

RUN = re.compile(r"^(\w+)_temp_(-?[0-9.]+)$")


def read_codes(path):
    """({code: channel ps}, {code: model ps}) of one model_codes.csv; all 80
    codes, each once."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    ch, md = {}, {}
    with open(path) as fh:
        rows = list(csv.DictReader(fh))
    for r in rows:
        try:
            k = (int(r["coarse"]), int(r["fine"]))
            c, m = float(r["channel_ps"]), float(r["model_ps"])
        except (KeyError, TypeError, ValueError) as exc:
            raise MeasError(f"{path}: garbled row {r}") from exc
        if k in ch:
            raise MeasError(f"{path}: code {k} twice")
        ch[k], md[k] = c, m
    want = {(c, f) for c in COARSE for f in FINE}
    if set(ch) != want:
        raise MeasError(f"{path}: {len(want - set(ch))} codes missing")
    return ch, md


def collect(out_dir):
    """[(temperature, channel, model)] of every run folder, by temperature."""
    base = Path(out_dir) / "spec" / "model"
    runs = []
    for d in sorted(base.iterdir()) if base.is_dir() else []:
        m = RUN.match(d.name)
        if m:
            ch, md = read_codes(d / "model_codes.csv")
            runs.append((float(m.group(2)), ch, md))
    if not runs:
        raise MeasError(f"{base}: no run folder <corner>_temp_<T>")
    return sorted(runs, key=lambda r: r[0])


def table(runs, label):
    lines = [
        "# The channel model over temperature",
        "",
        f"Made by `make model-temp`: {label}.",
        "At each temperature the model bench fits the model's parameters from its block runs (drawn",
        "core extracted, other blocks schematic) and runs the channel and the fitted model over the 80",
        f"codes at 1 GHz (group delay by the centred difference at 999 / 1001 MHz, gain step {PLAN_STEP}).",
        "The model's figures, then its worst disagreement with the channel at that temperature.",
        "",
        "| temp (C) | coarse 0 fine 0 (ps) | coarse 4 fine 15 (ps) | coarse span (ps) | fine span, least (ps) "
        "| fine step, largest (ps) | fine step, smallest (ps) | model vs channel, worst (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for t, ch, md in runs:
        f = code_figures(md)
        lines.append(f"| {t:g} | {md[(0, 0)]:.2f} | {md[(4, 15)]:.2f} | {f['coarse_span_ps']:.2f} | "
                     f"{f['fine_span_min_ps']:.2f} | {f['fine_step_max_ps']:.3f} | "
                     f"{f['fine_step_min_ps']:.3f} | {agreement_pct(md, ch):.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_out")
    ap.add_argument("--out", required=True)
    ap.add_argument("--label", required=True)
    a = ap.parse_args(argv)
    try:
        text = table(collect(a.run_out), a.label)
    except (MeasError, OSError) as exc:
        print(f"meas.model_temp: error: {exc}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Plot of the model against the channel over the 80 codes (docs/model-agreement.png).

    python3 -m meas.model_plot OUT.png --label "..." CORNER=RUN_FOLDER [CORNER=RUN_FOLDER ...]

Each RUN_FOLDER is a model bench run folder holding model_codes.csv (meas.model).
Top: the channel's group delay at 1 GHz over the codes (coarse x 16 + fine) and the
model's; bottom: (model - channel) / channel in %.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .common import MeasError  # noqa: E402
from .model_temp import read_codes  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("--label", required=True)
    ap.add_argument("runs", nargs="+", help="CORNER=RUN_FOLDER")
    a = ap.parse_args(argv)
    try:
        data = []
        for item in a.runs:
            corner, sep, folder = item.partition("=")
            if not sep:
                raise MeasError(f"{item}: expected CORNER=RUN_FOLDER")
            data.append((corner, *read_codes(Path(folder) / "model_codes.csv")))
    except (MeasError, OSError) as exc:
        print(f"meas.model_plot: error: {exc}", file=sys.stderr)
        return 1
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                                   gridspec_kw={"height_ratios": [2, 1]})
    for corner, ch, md in data:
        keys = sorted(ch)
        x = [16 * c + f for c, f in keys]
        line, = ax1.plot(x, [ch[k] for k in keys], "-", lw=1.2, label=f"{corner} channel")
        ax1.plot(x, [md[k] for k in keys], ".", ms=3, color=line.get_color(),
                 label=f"{corner} model")
        ax2.plot(x, [(md[k] - ch[k]) / ch[k] * 100 for k in keys], "-", lw=1,
                 color=line.get_color(), label=corner)
    ax1.set_ylabel("group delay at 1 GHz (ps)")
    ax1.legend(fontsize=7, ncol=3)
    ax1.grid(alpha=0.3)
    ax2.set_ylabel("model - channel (%)")
    ax2.set_xlabel("code: 16 x coarse + fine")
    ax2.axhline(3, color="k", lw=0.8, ls="--")
    ax2.axhline(-3, color="k", lw=0.8, ls="--")
    ax2.set_ylim(-3.5, 3.5)
    ax2.grid(alpha=0.3)
    fig.suptitle(a.label, fontsize=7)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())

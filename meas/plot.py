"""Plot of group delay against frequency for the five coarse codes at fine
code 0, from an ac run folder.

    python3 -m meas.plot RUNDIR OUT.png [--label "schematic, typical"]

The title names the run folder, and carries the label only when one is given.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from .ac import COARSE, code_response, find_ac_files
from .common import MeasError, band_indices

F_LO, F_HI = 0.3e9, 3.2e9


def short_name(rundir):
    """The run folder, as its last three path components at most."""
    parts = Path(rundir).parts
    return str(Path(*parts[-3:])) if len(parts) > 3 else str(Path(rundir))


def make_plot(rundir, out, label=None):
    """Write the PNG; return the title used."""
    rundir = Path(rundir)
    if not rundir.is_dir():
        raise MeasError(f"{rundir}: run folder missing")
    files = find_ac_files(rundir, fine=[0])
    curves = []
    for c in COARSE:
        g, path = files[(c, 0)]
        f, tau, _, _ = code_response(path)
        band_indices(f, F_LO, F_HI, path, centred=False)      # the sweep covers the axis
        ok = np.isfinite(tau)                                 # centred points only
        curves.append((c, g, f[ok] / 1e9, tau[ok] * 1e12))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    title = f"Group delay, fine code 0: {short_name(rundir)}"
    if label:
        title += f" ({label})"
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for c, g, fg, tps in curves:
        ax.plot(fg, tps, label=f"coarse {c} (gain step {g})")
    ax.set_xlim(F_LO / 1e9, F_HI / 1e9)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("group delay of Sdd21 (ps)")
    ax.set_title(title, fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return title


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m meas.plot", description=__doc__.split("\n")[0])
    ap.add_argument("rundir")
    ap.add_argument("out")
    ap.add_argument("--label", default=None, help='e.g. "schematic, typical"')
    args = ap.parse_args(argv)
    try:
        make_plot(args.rundir, args.out, args.label)
    except (MeasError, OSError) as exc:
        print(f"meas.plot: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

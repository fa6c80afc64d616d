# ==============================================================================
# plot_bands.py  tuning curves of the ring bands
# ==============================================================================
"""Tuning curves from the band tables that bench bands writes into its logs.

    python3 -m mazurka.plot_bands FOLDER [OUTPUT]

FOLDER is a signoff output folder (for example build/signoff/ilcm, or
build/signoff/ilcm.sim.bands); every spec/bands/CORNER/run.log under it is read.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss", "ff")
BANDS = 16
NUMBER = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^band\s+(\d+)\s+vreg_v\s+((?:{NUMBER}\s+){{3}})freq_mhz\s+((?:{NUMBER}\s*){{3}})")


def read_table(log):
    """{band: (vreg volts, frequency MHz)} from one run log; every band must be there."""
    table = {}
    for line in Path(log).read_text().splitlines():
        if not line.startswith("band "):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"{log}: unreadable band line: {line!r}")
        band = int(match[1])
        table[band] = (np.array(match[2].split(), float), np.array(match[3].split(), float))
    missing = sorted(set(range(BANDS)) - set(table))
    if missing:
        raise ValueError(f"{log}: no table row for bands {missing}")
    return table


def find_runs(folder):
    runs = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / "bands" / corner / "run.log"
        if log.is_file():
            runs[corner] = log
    if not runs:
        raise SystemExit(f"no spec/bands/CORNER/run.log under {folder}: run bench bands first")
    return runs


def plot(folder, output):
    runs = find_runs(folder)
    figure, axes = plt.subplots(1, len(runs), figsize=(3.6 * len(runs), 3.6), sharey=True, squeeze=False)
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for axis, (corner, log) in zip(axes[0], runs.items()):
        for band, (vreg, freq) in sorted(read_table(log).items()):
            axis.plot(vreg, freq, "o-", color=colours[band], markersize=2.5, linewidth=1)
        axis.axhspan(485, 721, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(f"{corner}, extracted ring", fontsize=9)
        axis.set_xlabel("VREG (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (MHz)")
    figure.suptitle("bands 0 (top) to 15, bench bands; shaded: 485 to 721 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=72)
    for corner, log in runs.items():
        print(f"read {log} ({corner})")
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    plot(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "doc/plots/tuning_curves.png")

# ==============================================================================
# plot_lock.py  lock transient plot of the loop bench
# ==============================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import spice, transistor


def newest(folder, name):
    found = sorted(Path(folder).rglob(name), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no {name} under {folder}: run the loop bench first")
    return found[-1]


def transistor_panels(axes, wave, title):
    t = wave["time"]
    edges = transistor.Edges(wave, float(np.max(wave["v(ref_clk)"])))
    offsets = edges.offsets()
    axes[0].plot(edges.reference[:offsets.size] * 1e9, offsets * 1e12, "o-", markersize=3)
    axes[0].set_ylabel("CLK_OUT after REF_CLK (ps)")
    axes[0].set_title(title, fontsize=9)
    for name in ("vc1", "vc2", "vc3"):
        trace = wave[f"v(xdut.{name})"]
        axes[1].plot(t * 1e9, (trace - trace[0]) * 1e3, label=name.upper())
    axes[1].set_xlabel("time (ns)")
    axes[1].set_ylabel("change (mV)")
    axes[1].legend(fontsize=7)


def settling_panels(axes, table):
    periods = table[:, 0]
    axes[0].plot(periods, table[:, 1] * 1e12, ".", markersize=2)
    axes[0].set_ylabel("phase error (ps)")
    axes[0].set_title("settling run, model (sign detector)", fontsize=9)
    for column, name in ((2, "VC1"), (3, "VC2"), (4, "VC3")):
        axes[1].plot(periods, (table[:, column] - table[0, column]) * 1e3, label=name)
    axes[1].set_xlabel("reference period")
    axes[1].legend(fontsize=7)


def plot(folder, output):
    first = spice.read_table(newest(folder, "first.txt"))
    second = spice.read_table(newest(folder, "second.txt"))
    settling = np.loadtxt(newest(folder, "settle.txt"), ndmin=2)
    if settling.shape[1] < 5:
        raise SystemExit("settle.txt must hold period, phase error, VC1, VC2 and VC3")

    figure, axes = plt.subplots(2, 3, figsize=(11.0, 5.0), sharex="col")
    transistor_panels(axes[:, 0], first, "first transistor run, extracted ring")
    settling_panels(axes[:, 1], settling)
    transistor_panels(axes[:, 2], second, "second transistor run, extracted ring")
    figure.suptitle("Loop bench at 700 MHz: +100 ps reference step, settling, settled start", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m mazurka.plot_lock RUN_FOLDER OUTPUT.png")
    plot(sys.argv[1], sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())

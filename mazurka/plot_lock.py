# ==============================================================================
# plot_lock.py  lock transient plot of the loop bench
# ==============================================================================
"""Plots the transistor run and the settling run of the loop bench."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, spice


def newest(folder, name):
    found = sorted(Path(folder).rglob(name), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no {name} under {folder}: run the loop bench first")
    return found[-1]


def plot(folder, output):
    wave = spice.read_table(newest(folder, "loop.txt"))
    settling = np.loadtxt(newest(folder, "settle.txt"))
    t = wave["time"]
    half = 0.5 * float(np.max(wave["v(ref_clk)"]))
    reference = measure.edge_times(t, wave["v(ref_clk)"], half, "rise")
    clock = measure.edge_times(t, wave["v(clk_out)"], half, "rise")
    reference = reference[reference < clock[-1]]
    offsets = measure.phase_offsets(reference, clock)

    figure, axes = plt.subplots(2, 2, figsize=(8.0, 5.0), sharex="col")
    axes[0, 0].plot(reference * 1e9, offsets * 1e12, "o-", markersize=3)
    axes[0, 0].set_ylabel("CLK_OUT after REF_CLK (ps)")
    axes[0, 0].set_title("transistor run, schematic", fontsize=9)
    for name in ("vc1", "vc2", "vc3"):
        trace = wave[f"v(xdut.{name})"]
        axes[1, 0].plot(t * 1e9, (trace - trace[0]) * 1e3, label=name.upper())
    axes[1, 0].set_xlabel("time (ns)")
    axes[1, 0].set_ylabel("change (mV)")
    axes[1, 0].legend(fontsize=7)

    periods = np.arange(settling.shape[0])
    axes[0, 1].plot(periods, (settling[:, 1] - settling[-1, 1]) * 1e12, ".", markersize=2)
    axes[0, 1].set_ylabel("phase from final (ps)")
    axes[0, 1].set_title("settling run, behavioural fit", fontsize=9)
    for column, name in ((5, "VC1"), (6, "VC2"), (7, "VC3")):
        axes[1, 1].plot(periods, (settling[:, column] - settling[0, column]) * 1e3, label=name)
    axes[1, 1].set_xlabel("reference period")
    axes[1, 1].legend(fontsize=7)
    figure.suptitle("Loop bench at 700 MHz, +100 ps reference step", fontsize=10)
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

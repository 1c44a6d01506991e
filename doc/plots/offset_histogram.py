"""Plots the sense amplifier's input offset over the mismatch samples of each corner.

usage: python3 doc/plots/offset_histogram.py RUN_FOLDER OUTPUT.png
"""
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from runs import CORNERS, bench_runs


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    runs = bench_runs(sys.argv[1], "offset", "run.log")
    offsets = {}
    for run in runs:
        if run["sample"] is None:
            continue
        if "vos_mv" not in run["figures"]:
            raise SystemExit(f"{run['folder']}: no vos_mv")
        offsets.setdefault(run["corner"], []).append(run["figures"]["vos_mv"])
    if not offsets:
        raise SystemExit("no mismatch samples of the offset bench")

    figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    everything = [v for values in offsets.values() for v in values]
    edge = max(abs(v) for v in everything)
    bins = [edge * (k / 10.0 - 1.0) for k in range(21)]
    for corner in CORNERS:
        if corner not in offsets:
            continue
        values = offsets[corner]
        sigma = statistics.stdev(values)
        axes.hist(values, bins=bins, histtype="step", linewidth=1.2,
                  label=f"{corner}: {len(values)} samples, sigma {sigma:.2f} mV")
    axes.set_xlabel("input offset of half a (mV)")
    axes.set_ylabel("samples")
    axes.set_title("Sense amplifier input offset, schematic Monte Carlo", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(sys.argv[2])


main()

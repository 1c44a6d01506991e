"""Plots pd after dout valid over the corners and the mismatch seeds, from the column runs.

usage: python3 doc/plots/pd_margin.py RUN_FOLDER OUTPUT.png
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from runs import CORNERS, bench_runs

LIMIT_PS = 200


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    runs = bench_runs(sys.argv[1], "column", "post.log")
    for run in runs:
        if "pd_margin_ps" not in run["figures"]:
            raise SystemExit(f"{run['folder']}: no pd_margin_ps")

    # one slot per corner and temperature, then the seeds
    corner_runs = [r for r in runs if r["sample"] is None and r["vhl_sel"] is not None]
    slots = []
    for corner in CORNERS:
        for temp in sorted({r["temp"] for r in corner_runs if r["corner"] == corner}):
            slots.append((corner, temp))
    nominal = {}
    for corner, temp in slots:
        nominal.setdefault(corner, temp)
    labels = []
    for corner, temp in slots:
        several = sum(1 for c, _ in slots if c == corner) > 1
        labels.append(f"{corner}\n{temp:g} C" if several else corner)

    figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    markers = {0: ("o", "tab:blue"), 1: ("^", "tab:orange")}
    for vhl_sel, (marker, colour) in markers.items():
        xs, ys = [], []
        for index, (corner, temp) in enumerate(slots):
            for run in corner_runs:
                if run["corner"] == corner and run["temp"] == temp and run["vhl_sel"] == vhl_sel:
                    xs.append(index + (0.12 if vhl_sel else -0.12))
                    ys.append(run["figures"]["pd_margin_ps"])
        axes.scatter(xs, ys, marker=marker, color=colour, label=f"vhl_sel {vhl_sel}", zorder=3)

    seeds = [r for r in runs if r["sample"] is not None]
    if seeds:
        slot = len(slots)
        labels.append("ss_cold\n30 seeds")
        for vhl_sel, (marker, colour) in markers.items():
            chosen = sorted((r for r in seeds if r["vhl_sel"] == vhl_sel), key=lambda r: r["sample"])
            xs = [slot + (0.12 if vhl_sel else -0.12) + 0.004 * (r["sample"] - 15) for r in chosen]
            axes.scatter(xs, [r["figures"]["pd_margin_ps"] for r in chosen], marker=marker,
                         facecolors="none", edgecolors=colour, s=18, zorder=3)

    axes.axhline(LIMIT_PS, color="tab:red", linewidth=1.0, linestyle="--", label=f"limit {LIMIT_PS} ps")
    axes.set_xticks(range(len(labels)))
    axes.set_xticklabels(labels, fontsize=8)
    axes.set_ylabel("pd after dout valid (ps)")
    axes.set_ylim(0, None)
    axes.set_title("pd after dout valid, column bench", fontsize=10)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(sys.argv[2])


main()

"""Plots sense energy a read against clock frequency, power-down amplifier and held-on baseline.

usage: python3 doc/plots/sense_energy.py SWEEP_RUN_FOLDER OUTPUT.png
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from runs import figures

STRETCH_MHZ = 50


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    spec = os.path.join(sys.argv[1], "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"no runs in {sys.argv[1]}")
    points = []
    for bench in sorted(os.listdir(spec)):
        match = re.match(r"^sense_(\d+(?:\.\d+)?)$", bench)
        if not match:
            continue
        log = os.path.join(spec, bench, "tt", "run.log")
        if not os.path.exists(log):
            raise SystemExit(f"no run.log of {bench} at tt")
        values = figures(log)
        for name in ("apd_pj_vhl0", "apd_pj_vhl1", "base_pj_vhl0", "base_pj_vhl1"):
            if name not in values:
                raise SystemExit(f"{log}: no {name}")
        points.append((1e3 / float(match.group(1)), values))
    if len(points) < 2:
        raise SystemExit(f"fewer than two clock periods in {sys.argv[1]}")
    points.sort(key=lambda item: item[0])
    mhz = [p[0] for p in points]

    figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    axes.plot(mhz, [p[1]["apd_pj_vhl0"] for p in points], "o-", color="tab:blue", label="power-down, vhl_sel 0")
    axes.plot(mhz, [p[1]["apd_pj_vhl1"] for p in points], "^-", color="tab:orange", label="power-down, vhl_sel 1")
    axes.plot(mhz, [p[1]["base_pj_vhl0"] for p in points], "s--", color="tab:gray", label="held-on baseline")
    axes.axvline(STRETCH_MHZ, color="tab:red", linewidth=1.0, linestyle=":", label=f"{STRETCH_MHZ} MHz, stretch row")
    axes.set_xlabel("clock frequency (MHz)")
    axes.set_ylabel("energy a read (pJ)")
    axes.set_ylim(0, None)
    axes.set_title("Sense energy a read against clock frequency, tt", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


main()

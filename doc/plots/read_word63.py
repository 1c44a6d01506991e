"""Plots one read of word 63 from a readwrite wrdata file: the power-down sequence of bit 3.

usage: python3 doc/plots/read_word63.py WAVEFORM START_NS OUTPUT.png
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for line in handle:
            values = line.split()
            if not values:
                continue
            if len(values) != len(names):
                raise SystemExit(f"{path}: a line has {len(values)} values, expected {len(names)}")
            rows.append([float(value) for value in values])
    # ngspice repeats the time column before the currents, so the first of each name is kept
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, [row[index] for row in rows])
    return columns


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    waves = load(sys.argv[1])
    start = float(sys.argv[2]) * 1e-9
    stop = start + 10e-9
    time = waves["time"]
    window = [i for i, t in enumerate(time) if start <= t <= stop]
    if not window:
        raise SystemExit("no time points in the window")
    t_ns = [(time[i] - start) * 1e9 for i in window]

    traces = [
        ("clk", "clk", "black"),
        ("xdut.xcore.wl15_3", "wl15_3 (far local wordline)", "tab:blue"),
        ("xdut.xcore.dl3", "dl3", "tab:olive"),
        ("xdut.xcore.dlb3", "dlb3", "tab:green"),
        ("xdut.xcore.sa_out3", "sa_out3", "tab:orange"),
        ("xdut.xcore.sa_outb3", "sa_outb3", "tab:brown"),
        ("dout3", "dout3", "tab:red"),
        ("xdut.xcore.pd3", "pd3", "tab:purple"),
    ]
    figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    for name, label, colour in traces:
        if name not in waves:
            raise SystemExit(f"no vector {name} in {sys.argv[1]}")
        axes.plot(t_ns, [waves[name][i] for i in window], label=label, color=colour, linewidth=1.2)
    axes.set_xlabel(f"time from {sys.argv[2]} ns (ns)")
    axes.set_ylabel("V")
    axes.set_xlim(0, 10)
    axes.set_title("Read of word 63, bit 3, readwrite bench", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center right", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(sys.argv[3])


main()

"""Plots the model's access time at tt against supply and temperature, with the transistor
access times of the readwrite runs at tt from a sign-off run folder.

usage: python3 doc/plots/access_time.py TABLE READWRITE_RUNS OUTPUT.png
"""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def load_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [dict(zip(names, map(float, line.split()))) for line in handle if line.strip()]
    if not rows or "tacc_model_ns" not in names:
        raise SystemExit(f"{path}: no model access times")
    return rows


# readwrite runs at process tt; each gives its supply and temperature in its deck
def transistor_points(folder):
    points = []
    for deck in sorted(glob.glob(os.path.join(folder, "*", "run.sp"))):
        with open(deck) as handle:
            text = handle.read()
        if "parameters_fet_tt.spice" not in text:
            continue
        temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
        vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
        post = os.path.join(os.path.dirname(deck), "post.log")
        if not (temp and vdd and os.path.exists(post)):
            raise SystemExit(f"{deck}: no temperature, supply or checker log")
        with open(post) as handle:
            tacc = re.search(r"^tacc_ns = (\S+)", handle.read(), re.M)
        if not tacc:
            raise SystemExit(f"{post}: no tacc_ns")
        points.append((float(vdd.group(1)), float(temp.group(1)), float(tacc.group(1))))
    if not points:
        raise SystemExit(f"{folder}: no readwrite run at tt")
    return points


rows = load_table(sys.argv[1])
points = transistor_points(sys.argv[2])
supplies = sorted({row["vdd"] for row in rows})
temperatures = sorted({row["temp"] for row in rows})

figure, (by_supply, by_temperature) = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
colours = ["tab:blue", "tab:green", "tab:red"]
for colour, temp in zip(colours, temperatures):
    line = sorted((row["vdd"], row["tacc_model_ns"]) for row in rows if row["temp"] == temp)
    by_supply.plot(*zip(*line), "-o", color=colour, markersize=4, label=f"model, {temp:g} C")
    measured = [(v, t) for v, c, t in points if c == temp]
    if measured:
        by_supply.plot(*zip(*measured), "x", color=colour, markersize=9, mew=2,
                       label=f"transistors, {temp:g} C")
for colour, vdd in zip(colours, supplies):
    line = sorted((row["temp"], row["tacc_model_ns"]) for row in rows if row["vdd"] == vdd)
    by_temperature.plot(*zip(*line), "-o", color=colour, markersize=4, label=f"model, {vdd:g} V")
    measured = sorted((c, t) for v, c, t in points if v == vdd)
    if measured:
        by_temperature.plot(*zip(*measured), "x", color=colour, markersize=9, mew=2,
                            label=f"transistors, {vdd:g} V")

by_supply.set_xlabel("supply (V)")
by_supply.set_ylabel("access time, clk to dout (ns)")
by_temperature.set_xlabel("temperature (C)")
for axes in (by_supply, by_temperature):
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
figure.suptitle("rutsa access time at tt: model from block runs, transistors from readwrite", fontsize=9)
figure.tight_layout()
figure.savefig(sys.argv[3], dpi=90)

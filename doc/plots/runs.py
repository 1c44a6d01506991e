"""Figures and settings of signoff run folders, for the plot scripts."""
import os
import re

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]


def figures(path):
    """Every 'name = number' line of a log, the last value of each name."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def point(folder):
    """Corner, temperature, vhl_sel and sample of one run folder, from its name and its deck."""
    name = os.path.basename(folder)
    corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if name == c or name.startswith(c + "_")), None)
    if corner is None:
        raise SystemExit(f"{folder}: no corner in the folder's name")
    sample = re.search(r"_sample_(\d+)$", name)
    deck = os.path.join(folder, "run.sp")
    if not os.path.exists(deck):
        raise SystemExit(f"{folder}: no run.sp")
    temp = vhl_sel = None
    with open(deck) as handle:
        for line in handle:
            if line.startswith(".temp "):
                temp = float(line.split()[1])
            match = re.match(r"^\.param vhl_sel=(\S+)", line)
            if match:
                vhl_sel = int(float(match.group(1)))
    return {
        "corner": corner,
        "temp": temp,
        "vhl_sel": vhl_sel,
        "sample": int(sample.group(1)) if sample else None,
    }


def bench_runs(run_folder, bench, log):
    """Each run of a bench with its point and the figures of its log (post.log or run.log)."""
    bench_folder = os.path.join(run_folder, "spec", bench)
    if not os.path.isdir(bench_folder):
        raise SystemExit(f"no runs of {bench} in {run_folder}")
    runs = []
    for name in sorted(os.listdir(bench_folder)):
        folder = os.path.join(bench_folder, name)
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            raise SystemExit(f"{folder}: no {log}")
        entry = point(folder)
        entry["figures"] = figures(path)
        entry["folder"] = folder
        runs.append(entry)
    if not runs:
        raise SystemExit(f"no runs of {bench} in {run_folder}")
    return runs

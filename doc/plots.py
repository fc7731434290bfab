"""Draws the datasheet plots from the run folders of a sign-off run (default build/signoff/autsac/spec)."""

import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]


def figures(path, name):
    """Every value printed as 'name = number' in one log, in order."""
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: no such file")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = []
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                values.append(float(match.group(1)))
    if not values:
        raise SystemExit(f"{path}: no {name}")
    return values


def finish(fig, axis, xlabel, ylabel, title, out, legend=True):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    if legend:
        axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def stagger(spec, out):
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        log = os.path.join(spec, "stagger", corner, "run.log")
        ratios = [figures(log, f"ratio{code}")[0] for code in range(8)]
        axis.plot(range(8), ratios, marker="o", label=corner)
    axis.axhline(5, color="grey", linestyle="--", linewidth=1)
    axis.axvline(4, color="grey", linestyle=":", linewidth=1)
    finish(fig, axis, "delay code", "t_d / tau_rel", "Release delay over the release time constant", out, legend=True)


def offset(spec, out):
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    folder = os.path.join(spec, "offset")
    bins = np.arange(-1.0, 1.0001, 0.1)
    for corner in CORNERS:
        runs = sorted(name for name in os.listdir(folder) if name.startswith(corner + "_sample_"))
        if not runs:
            raise SystemExit(f"{folder}: no samples at {corner}")
        values = [figures(os.path.join(folder, run, "post.log"), "vos_mv")[0] for run in runs]
        if min(values) < bins[0] or max(values) > bins[-1]:
            raise SystemExit(f"{folder}: a sample at {corner} lies outside the histogram")
        axis.hist(values, bins=bins, histtype="step", linewidth=1.2, label=f"{corner} ({len(values)})")
    finish(fig, axis, "residual offset (mV)", "samples", "Offset of the fixed-seed mismatch samples", out, legend=True)


def model_table(spec, corner):
    path = os.path.join(spec, "model", corner, "model.csv")
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 8:
        raise SystemExit(f"{path}: {len(rows)} codes, not 8")
    return rows


def residual(spec, out):
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        rows = model_table(spec, corner)
        line, = axis.plot([int(row["code"]) for row in rows], [float(row["model_mv"]) for row in rows],
                          label=corner)
        measured = [(int(row["code"]), float(row["transistors_mv"])) for row in rows if row["transistors_mv"]]
        axis.plot([code for code, _ in measured], [value for _, value in measured], linestyle="none",
                  marker="o", color=line.get_color())
    axis.set_yscale("symlog", linthresh=0.1)
    finish(fig, axis, "delay code", "TZ1 shift (mV)", "Test step on TZ1: model (lines), transistors (dots)", out, legend=True)


def linearity(spec, out):
    fig, axes = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = os.path.join(spec, "model", corner, "linearity.txt")
        if not os.path.isfile(path):
            raise SystemExit(f"{path}: no such file")
        table = np.loadtxt(path)
        axes[0].plot(table[:, 0], table[:, 1], label=corner, linewidth=0.8)
        axes[1].plot(table[:-1, 0], table[:-1, 2], label=corner, linewidth=0.8)
    axes[0].set_ylabel("INL (LSB)")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title("Full-ramp linearity from the model")
    axes[0].legend(fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/autsac/spec"
    here = os.path.dirname(os.path.abspath(__file__))
    stagger(spec, os.path.join(here, "stagger.png"))
    offset(spec, os.path.join(here, "offset.png"))
    residual(spec, os.path.join(here, "residual.png"))
    linearity(spec, os.path.join(here, "linearity.png"))


if __name__ == "__main__":
    main()

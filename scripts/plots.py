"""Writes the datasheet's plots in doc/plots from the schematic runs at the
typical corner that `make plots` (or a whole signoff run) leaves in build/signoff."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dowsefilter import measure  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")
OUT = os.path.join(ROOT, "doc", "plots")


def run_file(bench, name, corner="typical"):
    # a run of signoff sim, else the last whole signoff run
    for folder in (f"dowsefilter.sim.{bench}", "dowsefilter"):
        path = os.path.join(RUNS, folder, "spec", bench, corner, name)
        if os.path.exists(path):
            return path
    raise SystemExit(f"plots: no {bench} run at {corner} under {RUNS}")


def finish(figure, axis, title, name, legend=True):
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    if legend:
        axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name))


def distortion():
    wave = measure.read_table(run_file("trim", "distortion.txt"), ["in", "bp"])
    keep = wave["scale"] >= wave["scale"][-1] - 10e-6
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(wave["scale"][keep] * 1e6, wave["in"][keep] * 1e3, linewidth=0.8, label="in")
    axis.plot(wave["scale"][keep] * 1e6, wave["bp"][keep] * 1e3, linewidth=0.8, label="bp - vcm")
    axis.set(xlabel="time (us)", ylabel="mV")
    finish(figure, axis, "100 mV at the trimmed f0, Q=1, typical, schematic", "distortion.png")


def ringdown():
    wave = measure.read_table(run_file("q5ring", "ring.txt"), ["bp"])
    keep = wave["scale"] >= 295e-6
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(wave["scale"][keep] * 1e6, wave["bp"][keep] * 1e3, linewidth=0.8)
    axis.set(xlabel="time (us)", ylabel="bp - vcm (mV)")
    finish(figure, axis, "Q=5 ring-down after a 4 mV step, code 18, typical, schematic", "ringdown.png", legend=False)


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    distortion()
    ringdown()

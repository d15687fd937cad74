#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plots.py  datasheet curves from the last sign-off run
# -----------------------------------------------------------------------------

# Reads the raw files that signoff run left in build/signoff/bhal/spec and
# writes doc/plots/*.png. The PNG files are this script's output.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bhal.raw import last_plot

RUNS    = Path("build/signoff/bhal/spec")
OUT     = Path("doc/plots")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def raw(bench, corner):
    path = RUNS / bench / corner / f"{bench}.raw"
    if not path.exists():
        sys.exit(f"plots.py: {path} is missing; run signoff run signoff/bhal.toml first")
    return path


# =============================================================================
# Magnitude response
# =============================================================================

def response():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for corner in CORNERS:
        plot = last_plot(raw("ac", corner), "AC")
        gain = plot.vector("out") / plot.vector("in")
        axis.semilogx(plot.scale, 20 * np.log10(np.abs(gain)), label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT / IN (dB)")
    axis.set_ylim(-80, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "response.png")


# =============================================================================
# Step response
# =============================================================================

def step():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for corner in CORNERS:
        plot = last_plot(raw("step", corner), "Transient")
        axis.plot(plot.scale * 1e6, plot.vector("out"), label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_xlim(0, 150)
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "step.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    response()
    step()

#!/usr/bin/env python3
"""The datasheet's curves (doc/datasheet.md), drawn from the folders of one signoff run.

    .venv/bin/python doc/plots.py RUN_SPEC_FOLDER RUN_NAME

RUN_SPEC_FOLDER is build/signoff/s2i_sh/spec of a `signoff run` (for the datasheet: of the CI
run it names); RUN_NAME is printed under each plot. Writes, into doc/:
  fig_held_error.png   held error against input at code 16, three corners (model bench's
                       model_dc deck: the steady samples, and the fitted cubic)
  fig_spectrum.png     spectrum of the sine test's 128 held samples, three corners (sine deck)
  fig_trim_code.png    trim code cycle by cycle from reset release (whole deck's code_trace)
  fig_settle.png       the next cell's input current through the settling step (settle deck's
                       step_trace, the 25 -> 75 uA output step)
Generated files; this script is their source. A missing file or an unreadable line stops it.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
import fit  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
STYLE = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}
SIZE = (6.4, 3.6)


def need(path):
    if not path.is_file():
        sys.exit(f"plots: missing {path}")
    return path


def footer(fig, run):
    fig.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")


def finish(fig, ax, run, name):
    """Grid, legend and the run's footer, then the PNG beside this script."""
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    footer(fig, run)
    fig.tight_layout()
    fig.savefig(HERE / name, dpi=110)


def held_error(spec, run):
    fig, ax = plt.subplots(figsize=SIZE)
    roles = fit.dc_roles()
    levels = np.asarray(fit.DC_LEVELS)
    for corner in CORNERS:
        folder = spec / "model" / corner
        text = need(folder / "model_dc" / "model_dc.log").read_text()
        readings = fit.parse_held(text, fit.DC_LOGGED, "model_dc")
        params = fit.read_parameters(need(folder / "s2i_sh.params"))
        steady = roles["steady"]
        i = levels[steady]
        err = np.array([readings[n] for n in steady]) - (2 * fit.I_MID - i)
        ax.plot(i * 1e6, err * 1e9, "o", ms=3, color=STYLE[corner], label=f"{corner}")
        grid = np.linspace(25e-6, 75e-6, 101)
        ax.plot(grid * 1e6, fit.static_error(params, grid) * 1e9, "-", lw=1, color=STYLE[corner])
    ax.set_xlabel("input current (uA)")
    ax.set_ylabel("held error at code 16 (nA)")
    ax.set_title("Held output less (100 uA - input), untrimmed: samples and fitted cubic")
    finish(fig, ax, run, "fig_held_error.png")


def spectrum(spec, run):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = []
        for number, line in enumerate(need(spec / "sine" / corner / "samples.txt").read_text().splitlines()):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                values.append(float(words[-1]))
            except ValueError:
                sys.exit(f"plots: sine {corner} line {number + 1} unreadable: {line!r}")
        x = np.asarray(values)
        if len(x) != 128:
            sys.exit(f"plots: sine {corner}: {len(x)} samples, not 128")
        mag = np.abs(np.fft.rfft(x - x.mean())) / (len(x) / 2)
        dbc = 20 * np.log10(np.maximum(mag, 1e-15) / mag[3])
        f = np.arange(len(mag)) * 25e6 / len(x) / 1e6
        ax.plot(f, dbc, ".-", ms=3, lw=0.8, color=STYLE[corner], label=corner)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBc")
    ax.set_ylim(-120, 5)
    ax.set_title("Sine test: 25 uA at 585.9 kHz on 50 uA, 128 held samples at 25 MHz")
    finish(fig, ax, run, "fig_spectrum.png")


def traces(path, key):
    rows = []
    for line in need(path).read_text().splitlines():
        if line.startswith(key + " "):
            words = line.split()
            try:
                rows.append((float(words[1]), float(words[2])))
            except (IndexError, ValueError):
                sys.exit(f"plots: unreadable line in {path}: {line!r}")
    if not rows:
        sys.exit(f"plots: no {key} lines in {path}")
    return np.asarray(rows)


def trim_code(spec, run):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = traces(spec / "whole" / corner / "run.log", "code_trace")
        ax.step(rows[:, 0], rows[:, 1], where="post", color=STYLE[corner], label=corner)
    ax.axvline(7, color="0.5", lw=0.8, ls="--")
    ax.text(7.3, 1, "reset released", fontsize=7, color="0.4")
    ax.set_xlabel("cycle (40 ns)")
    ax.set_ylabel("trim code")
    ax.set_ylim(0, 31)
    ax.set_title("Calibration: five bit trials, then 32 tracking trials; final code = their mean")
    finish(fig, ax, run, "fig_trim_code.png")


def settle(spec, run):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = traces(spec / "settle" / corner / "run.log", "step_trace")
        final = rows[-1, 1]
        ax.plot(rows[:, 0] * 1e9, (rows[:, 1] - final) / 50e-6 * 100, lw=1, color=STYLE[corner],
                label=corner)
    ax.axvline(158.9, color="0.5", lw=0.8, ls="--")
    ax.text(157, 0.45, "end of phase", fontsize=7, color="0.4", ha="right")
    ax.set_ylim(-0.5, 0.5)
    ax.set_xlim(139, 200)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("error, % of the 50 uA step")
    ax.set_title("Output step 25 -> 75 uA into the next cell (held on after the phase)")
    finish(fig, ax, run, "fig_settle.png")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, run = Path(sys.argv[1]), sys.argv[2]
    if not spec.is_dir():
        sys.exit(f"plots: no folder {spec}")
    held_error(spec, run)
    spectrum(spec, run)
    trim_code(spec, run)
    settle(spec, run)
    print("wrote doc/fig_held_error.png, fig_spectrum.png, fig_trim_code.png, fig_settle.png")


if __name__ == "__main__":
    main()

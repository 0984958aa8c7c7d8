#!/usr/bin/env python3
"""The datasheet's plots, from the records that `make plots` and `make model-records` leave in build/."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import law, post, tone  # noqa: E402
from measure.waveform import MeasureError, load  # noqa: E402

BUILD = ROOT / "build"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TONE_HZ = 1000.0


def save(figure, name):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    figure.text(0.99, 0.01, f"tools/plots.py at {commit or 'an uncommitted tree'}", ha="right", va="bottom",
                fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=110)


def sweep(folder, prefix):
    files = post.levels(folder, prefix)
    return np.array([1e-3 * level for level in files]), files


# LAW AT THREE CORNERS
def plot_law():
    figure, axes = plt.subplots(figsize=(5.2, 3.6))
    for corner in CORNERS:
        found = post.law_outputs(BUILD / f"plots/law_{corner}")
        inputs = np.array([1e-3 * level for level in found])
        outputs = np.array(list(found.values()))
        exponent, _, change = law.fit(inputs, outputs)
        axes.loglog(1e3 * inputs, 1e3 * outputs, "o", color=COLOURS[corner],
                    label=f"{corner}: exponent {exponent:.3f}, {change:.1f} dB")
        print(f"law {corner}: exponent {exponent:.4f}, out change {change:.2f} dB")
        model_in, model_files = sweep(BUILD / f"model_records/{corner}", "sweep")
        model_out = np.array([post.settled_amplitude(path, 10) for path in model_files.values()])
        axes.loglog(1e3 * model_in, 1e3 * model_out, "-", color=COLOURS[corner], linewidth=1)
    axes.set_xlabel("input (mVpk, 1 kHz)")
    axes.set_ylabel("output (mVpk)")
    axes.set_title("Settled output: transistors (points), model (lines)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, "law.png")


# STEP ENVELOPES AT TT
def plot_steps():
    figure, axes = plt.subplots(figsize=(5.2, 3.6))
    for mv, colour in zip((2, 6, 20), ("tab:blue", "tab:orange", "tab:purple")):
        for path, style, name in ((BUILD / f"plots/step_tt/step_{mv}.txt", "-", "transistors"),
                                  (BUILD / f"model_records/tt/step_{mv}.txt", ":", "model")):
            time, value = load(path)
            starts, amplitudes = tone.envelope(time, value, TONE_HZ, start=0.025, stop=min(time[-1], 0.065))
            settled = amplitudes[-10:].mean()
            axes.plot(1e3 * (starts - 0.030), 20 * np.log10(amplitudes / settled), style, color=colour,
                      linewidth=1.0 if name == "model" else 2.0, zorder=3 if name == "model" else 2,
                      label=f"{mv} to {3.162 * mv:.1f} mVpk, {name}")
    axes.set_xlim(-5, 20)
    axes.set_xlabel("time after the +10 dB step (ms)")
    axes.set_ylabel("envelope over settled (dB)")
    axes.set_title("Envelope after +10 dB steps at tt", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6)
    save(figure, "step_envelope.png")


# THD AGAINST LEVEL
def plot_thd():
    figure, axes = plt.subplots(figsize=(5.2, 3.6))
    for corner in CORNERS:
        found = post.segment_levels(*load(BUILD / f"plots/law_{corner}" / "law.txt"), post.LAW_SEGMENTS, 10, 0.1)
        inputs = np.array([1e-3 * level for level in found])
        thds = [thd for _, thd in found.values()]
        axes.semilogx(1e3 * inputs, thds, "o-", color=COLOURS[corner], label=corner)
        print(f"thd {corner}: " + ", ".join(f"{1e3 * level:g} mVpk {thd:.1f} dBc" for level, thd in zip(inputs, thds)))
    axes.axhline(-40, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("input (mVpk, 1 kHz)")
    axes.set_ylabel("THD at VOUT (dBc)")
    axes.set_title("THD of the settled channel, transistors", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, "thd.png")


def main():
    try:
        plot_law()
        plot_steps()
        plot_thd()
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Long records on the real-number model, too long for the transistor channel in CI.

The model's parameters come from the model bench's run at one corner (its model_params.txt), so
`make model-records` runs that bench first. Every record is written into --out with a summary.md.
"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.model.run import BenchError, compile_model  # noqa: E402
from measure import law, tone  # noqa: E402
from measure.waveform import MeasureError, load  # noqa: E402

TONE_HZ = 1000.0
SWEEP_MV = (1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100)
STEP_MV = (2, 6, 20)


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    if "ALPHA" not in values:
        raise BenchError(f"{path} holds no model parameters")
    return values


def run(folder, vvp, out, **plusargs):
    command = ["vvp", "-n", str(vvp), f"+out={out}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"vvp {out} failed: {result.stdout.strip()} {result.stderr.strip()}")
    return load(folder / out)


# LEVEL SWEEP
# Read at 30 ms as the law bench reads the transistors, and again after 300 ms.
def sweep(folder, vvp, lines, figures):
    lines += ["## Level sweep", "", "| vin (mVpk) | vout at 30 ms (mVpk) | vout at 300 ms (mVpk) |", "|---|---|---|"]
    short, long = [], []
    for mv in SWEEP_MV:
        short.append(tone.settled_amplitude(*run(folder, vvp, f"sweep_{mv:g}.txt", amp_mv=mv, stop_ms=30), TONE_HZ, 10))
        long.append(tone.settled_amplitude(*run(folder, vvp, f"sweep_long_{mv:g}.txt", amp_mv=mv, stop_ms=300,
                                                sample_us=20), TONE_HZ, 10))
        lines.append(f"| {mv:g} | {1e3 * short[-1]:.2f} | {1e3 * long[-1]:.2f} |")
    inputs = [1e-3 * mv for mv in SWEEP_MV]
    for name, outputs in (("30ms", short), ("300ms", long)):
        exponent, error, change = law.fit(inputs, outputs)
        figures[f"sweep_{name}_exponent"] = exponent
        figures[f"sweep_{name}_law_error_db"] = error
        figures[f"sweep_{name}_out_change_db"] = change
    lines.append("")


# STEPS
# +10 dB at 30 ms from a faded-in tone, as in the step bench.
def steps(folder, vvp, lines, figures):
    lines += ["## +10 dB steps", "", "| from (mVpk) | peak over settled (dB) | dip (dB) | 1 dB settling (ms) |", "|---|---|---|---|"]
    for mv in STEP_MV:
        time, value = run(folder, vvp, f"step_{mv}.txt", amp_mv=mv, step_ms=30, amp2_mv=3.1623 * mv, stop_ms=130)
        ratio, dip = tone.step_response(time, value, TONE_HZ, 0.030)
        starts, amplitudes = tone.envelope(time, value, TONE_HZ, start=0.030)
        settle = 1e3 * (tone.settling_time(starts, amplitudes, 1.0, 10) - 0.030)
        figures[f"step_{mv}mv_ratio_db"] = ratio
        figures[f"step_{mv}mv_dip_db"] = dip
        figures[f"step_{mv}mv_settle_ms"] = settle
        lines.append(f"| {mv} | {ratio:.3f} | {dip:.3f} | {settle:.2f} |")
    lines.append("")


# RELEASE
# 100 mVpk for 100 ms, then 10 mVpk: the gain recovers at the detector's release rate.
def release(folder, vvp, lines, figures):
    time, value = run(folder, vvp, "release.txt", amp_mv=100, step_ms=100, amp2_mv=10, stop_ms=1600,
                      sample_us=20, ied="release_ied.txt")
    starts, amplitudes = tone.envelope(time, value, TONE_HZ, start=0.100)
    settle = 1e3 * (tone.settling_time(starts, amplitudes, 1.0, 50) - 0.100)
    ied_time, ied = load(folder / "release_ied.txt")
    early = (ied_time > 0.105) & (ied_time < 0.125)
    slope = np.polyfit(ied_time[early], np.log(ied[early]), 1)[0]
    figures["release_settle_1db_ms"] = settle
    figures["release_ied_tau_ms"] = -1e3 / slope
    figures["release_end_mvpk"] = 1e3 * amplitudes[-50:].mean()
    lines += ["## Release", "",
              f"After 100 ms at 100 mVpk the input falls to 10 mVpk. The output envelope comes within 1 dB of its end level "
              f"({figures['release_end_mvpk']:.2f} mVpk) {settle:.1f} ms after the fall, and iED falls with a time constant of "
              f"{figures['release_ied_tau_ms']:.1f} ms over the first 20 ms.", ""]


# LONG TONE
# One second at 10 mVpk; the spectrum of the last 500 cycles.
def long_tone(folder, vvp, lines, figures):
    time, value = run(folder, vvp, "long_tone.txt", amp_mv=10, stop_ms=1000)
    start = time[-1] - 0.5
    frequencies, amplitudes = tone.spectrum(time, value, TONE_HZ, start, 500)
    fundamental = amplitudes[np.argmin(np.abs(frequencies - TONE_HZ))]
    others = amplitudes.copy()
    others[np.abs(frequencies - TONE_HZ) < 1.5] = 0.0
    others[frequencies < 1.5] = 0.0
    spur = int(np.argmax(others))
    figures["long_tone_thd_dbc"] = tone.thd_dbc(time, value, TONE_HZ, start, 500)
    figures["long_tone_spur_dbc"] = 20 * math.log10(others[spur] / fundamental)
    figures["long_tone_spur_hz"] = frequencies[spur]
    figures["long_tone_drift_db"] = 20 * math.log10(tone.settled_amplitude(time, value, TONE_HZ, 10)
                                                 / tone.amplitude(time, value, TONE_HZ, 0.5, 10))
    np.savetxt(folder / "long_tone_spectrum.txt", np.column_stack([frequencies, amplitudes]))
    lines += ["## Long tone", "",
              f"Over the last 500 cycles of one second at 10 mVpk the THD (harmonics 2 to 9) is "
              f"{figures['long_tone_thd_dbc']:.1f} dBc and the largest other line is {figures['long_tone_spur_dbc']:.1f} dBc "
              f"at {figures['long_tone_spur_hz']:.0f} Hz. The level moves {figures['long_tone_drift_db']:.3f} dB from 0.5 s to the end.", ""]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="model_params.txt of a model bench run")
    parser.add_argument("--out", required=True, help="folder for the records and summary.md")
    parser.add_argument("--corner", default="", help="corner name for the summary")
    arguments = parser.parse_args()
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = read_parameters(arguments.params)
    vvp = compile_model(folder, values)
    lines = [f"# Model records at {arguments.corner or 'one corner'}", "",
             "Parameters: " + ", ".join(f"{name} = {value:.4g}" for name, value in values.items()), ""]
    figures = {}
    failed = False
    for record in (sweep, steps, release, long_tone):
        try:
            record(folder, vvp, lines, figures)
        except (BenchError, MeasureError) as error:
            lines += [f"## {record.__name__}", "", f"Failed: {error}", ""]
            print(f"{record.__name__}: {error}", file=sys.stderr)
            failed = True
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    (folder / "summary.md").write_text("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)

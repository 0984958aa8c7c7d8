"""Figures from the channel benches' waveforms, printed as `name = value` lines.

Run by signoff after a deck, in the project root, with the run folder in $SIGNOFF_DIR.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import law, loop, tone
from measure.waveform import MeasureError, load, load_scalar

TONE_HZ = 1000.0
# The envelope this long after a +10 dB step shows a slow tail that the loop transmission does not have.
TAIL_DELAY = 0.004


def run_folder(arguments):
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --folder or set SIGNOFF_DIR")
    return Path(folder)


def levels(folder, prefix):
    """Files PREFIX_<mV>.txt in the run folder, as {input mVpk: path}, smallest first."""
    pattern = re.compile(rf"{prefix}_([0-9.]+)\.txt$")
    found = {}
    for path in folder.glob(f"{prefix}_*.txt"):
        match = pattern.match(path.name)
        if match:
            found[float(match.group(1))] = path
    if not found:
        raise MeasureError(f"no {prefix}_*.txt waveform in {folder}")
    return dict(sorted(found.items()))


def settled_amplitude(path, cycles):
    return tone.settled_amplitude(*load(path), TONE_HZ, cycles)


LAW_SEGMENTS = "1:0.06,2:0.085,5:0.11,10:0.135,20:0.16,50:0.185,100:0.21"


def check_settled(time, value, end, cycles, settle_db):
    """Fail unless the fundamental of the `cycles` cycles before `end` is within `settle_db` of the `cycles` before them."""
    before = tone.amplitude(time, value, TONE_HZ, end - 2 * cycles / TONE_HZ, cycles)
    last = tone.amplitude(time, value, TONE_HZ, end - cycles / TONE_HZ, cycles)
    drift = 20 * math.log10(last / before)
    if abs(drift) > settle_db:
        raise MeasureError(f"output moved {drift:.3f} dB in the {2 * cycles} cycles before {end:g} s")
    return drift


def segment_levels(time, value, segments, cycles, settle_db):
    """Amplitude and THD of each level of a staircase record, as {input mVpk: (Vpk, dBc)}.

    `segments` lists input mVpk and the end of its window in s ("100:0.12,200:0.15"). Each level is read
    over the `cycles` cycles before its end, whose two halves must agree within `settle_db`.
    """
    found = {}
    for segment in segments.split(","):
        level, end = (float(part) for part in segment.split(":"))
        check_settled(time, value, end, cycles // 2, settle_db)
        start = end - cycles / TONE_HZ
        found[level] = (tone.amplitude(time, value, TONE_HZ, start, cycles),
                        tone.thd_dbc(time, value, TONE_HZ, start, cycles))
    return found


def law_outputs(folder, file="law.txt", segments=LAW_SEGMENTS, cycles=10, settle_db=0.1):
    """Settled output of each level of the law bench's staircase, as {input mVpk: output Vpk}."""
    found = segment_levels(*load(folder / file), segments, cycles, settle_db)
    return {level: amplitude for level, (amplitude, _) in found.items()}


def report_law(arguments):
    found = law_outputs(run_folder(arguments), arguments.file, arguments.segments, arguments.cycles,
                        arguments.settle_db)
    if arguments.expect and len(found) != arguments.expect:
        raise MeasureError(f"{len(found)} law points, expected {arguments.expect}")
    inputs = list(found)
    outputs = list(found.values())
    for level, output in zip(inputs, outputs):
        print(f"vout_{level:g}mv_mvpk = {1e3 * output:.4f}")
    exponent, error, change = law.fit([1e-3 * level for level in inputs], outputs)
    if arguments.table:
        print("| vin (mVpk) | vout (mVpk) | gain (dB) |")
        print("|---|---|---|")
        for level, output in zip(inputs, outputs):
            print(f"| {level:g} | {1e3 * output:.2f} | {20 * math.log10(1e3 * output / level):.2f} |")
    print(f"law_exponent = {exponent:.4f}")
    print(f"law_error_db = {error:.4f}")
    print(f"out_change_db = {change:.4f}")


def report_step(arguments):
    files = levels(run_folder(arguments), "step")
    if arguments.expect and len(files) != arguments.expect:
        raise MeasureError(f"{len(files)} step records, expected {arguments.expect}")
    ratios, dips, tails = [], [], []
    for level, path in files.items():
        time, value = load(path)
        ratio, dip = tone.step_response(time, value, TONE_HZ, arguments.step_time)
        tail = tone.envelope_after(time, value, TONE_HZ, arguments.step_time, TAIL_DELAY)
        print(f"ratio_{level:g}mv_db = {ratio:.4f}")
        print(f"dip_{level:g}mv_db = {dip:.4f}")
        print(f"tail_{level:g}mv_db = {tail:.4f}")
        ratios.append(ratio)
        dips.append(dip)
        tails.append(tail)
    print(f"ratio_spread_db = {max(ratios) - min(ratios):.4f}")
    print(f"dip_db = {max(dips):.4f}")
    print(f"tail_db = {max(tails, key=abs):.4f}")


def report_thd(arguments):
    time, value = load(run_folder(arguments) / arguments.file)
    drift = check_settled(time, value, time[-1], arguments.cycles, arguments.settle_db)
    print(f"vout_mvpk = {1e3 * tone.settled_amplitude(time, value, TONE_HZ, arguments.cycles):.4f}")
    print(f"drift_db = {drift:.4f}")
    print(f"thd_dbc = {tone.thd_dbc(time, value, TONE_HZ, time[-1] - arguments.cycles / TONE_HZ, arguments.cycles):.3f}")


def report_settle(arguments):
    time, value = load(run_folder(arguments) / arguments.file)
    starts, amplitudes = tone.envelope(time, value, TONE_HZ, start=arguments.start)
    settle = tone.settling_time(starts, amplitudes, arguments.band_db, arguments.cycles)
    print(f"{arguments.name} = {1e3 * (settle - arguments.start):.3f}")


def report_recovery(arguments):
    time, value = load(run_folder(arguments) / arguments.file)
    drift = check_settled(time, value, time[-1], arguments.cycles, arguments.settle_db)
    starts, amplitudes = tone.envelope(time, value, TONE_HZ, start=arguments.start)
    settle = tone.settling_time(starts, amplitudes, arguments.band_db, arguments.cycles)
    print(f"settled_mvpk = {1e3 * amplitudes[-arguments.cycles:].mean():.4f}")
    print(f"drift_db = {drift:.4f}")
    print(f"recovery_ms = {1e3 * (settle - arguments.start):.3f}")


def report_dr(arguments):
    folder = run_folder(arguments)
    noise = load_scalar(folder / "dr_noise.txt")
    if noise <= 0:
        raise MeasureError("the integrated noise in dr_noise.txt is not positive")
    found = segment_levels(*load(folder / arguments.file), arguments.segments, arguments.cycles, arguments.settle_db)
    inputs, thds = [], []
    for level, (_, thd) in found.items():
        inputs.append(1e-3 * level)
        thds.append(thd)
        print(f"thd_{level:g}mv_dbc = {thd:.3f}")
    largest = tone.largest_within(inputs, thds, arguments.limit_dbc)
    print(f"vn_in_uvrms = {1e6 * noise:.4f}")
    print(f"dr_db = {20 * math.log10(largest / math.sqrt(2) / noise):.3f}")


def report_loops(arguments):
    """Margins of every loop_<name>_<state>.txt sweep, and the worst of each loop over its states."""
    pattern = re.compile(r"loop_([a-z_]+)_([0-9]+)\.txt$")
    found = {}
    for path in sorted(run_folder(arguments).glob("loop_*.txt")):
        match = pattern.match(path.name)
        if match:
            found.setdefault(match.group(1), {})[match.group(2)] = path
    for entry in arguments.expect.split(","):
        name, _, count = entry.partition(":")
        if not count.isdigit():
            raise MeasureError(f"--expect entry {entry!r} is not NAME:COUNT")
        if len(found.get(name, {})) != int(count):
            raise MeasureError(f"{len(found.get(name, {}))} sweeps of loop {name}, expected {count}")
    every_gain_margin = []
    for name, states in found.items():
        phase_margins, gain_margins = [], []
        for state, path in sorted(states.items(), key=lambda item: int(item[0])):
            frequency, values = load(path, columns=2)
            phase_margin, gain_margin, unity = loop.margins(frequency, values[:, 0], values[:, 1])
            print(f"{name}_pm_deg_{state} = {phase_margin:.2f}")
            print(f"{name}_gm_db_{state} = {gain_margin:.2f}")
            print(f"{name}_unity_khz_{state} = {1e-3 * unity:.2f}")
            phase_margins.append(phase_margin)
            gain_margins.append(gain_margin)
        print(f"{name}_pm_deg = {min(phase_margins):.2f}")
        print(f"{name}_gm_db = {min(gain_margins):.2f}")
        every_gain_margin += gain_margins
    if not every_gain_margin:
        raise MeasureError("no loop_<name>_<state>.txt sweep in the run folder")
    print(f"loops_gm_db = {min(every_gain_margin):.2f}")


def report_sequence(arguments):
    time, values = load(run_folder(arguments) / arguments.file, columns=6)
    vout, selects, done = values[:, 0], values[:, 1:5], values[:, 5]
    high = 0.5 * np.max(selects)
    if high <= 0:
        raise MeasureError("no forced weight was ever selected")
    levels = []
    for weight, select in enumerate(selects.T):
        on = np.flatnonzero(select > high)
        if on.size == 0:
            raise MeasureError(f"GSEL{weight} was never raised")
        stop = time[on[-1]] - arguments.guard
        start = stop - arguments.cycles / TONE_HZ
        if start < time[on[0]]:
            raise MeasureError(f"GSEL{weight} was high for less than {arguments.cycles} cycles")
        levels.append(tone.amplitude(time, vout, TONE_HZ, start, arguments.cycles))
    done_on = np.flatnonzero(done > 0.5 * np.max(selects))
    if done_on.size == 0 or time[done_on[0]] < time[np.flatnonzero(selects[:, 3] > high)[-1]]:
        raise MeasureError("DONE was not raised after the last state")
    errors = []
    for weight in range(1, 4):
        step = 20 * math.log10(levels[weight] / levels[0])
        print(f"step_{6 * weight}_db = {step:.4f}")
        errors.append(abs(step - 20 * math.log10(2 ** weight)))
    print(f"vout_1x_mvpk = {1e3 * levels[0]:.4f}")
    print(f"step_error_db = {max(errors):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    commands = parser.add_subparsers(dest="command", required=True)
    law_parser = commands.add_parser("law", help="power-law fit of the settled levels of one staircase record")
    law_parser.add_argument("--file", default="law.txt")
    law_parser.add_argument("--segments", default=LAW_SEGMENTS, help="input mVpk and the end of its window in s")
    law_parser.add_argument("--cycles", type=int, default=10)
    law_parser.add_argument("--settle-db", type=float, default=0.1)
    law_parser.add_argument("--expect", type=int, default=0, help="number of records that must be there")
    law_parser.add_argument("--table", action="store_true", help="also print a table of the sweep")
    law_parser.set_defaults(action=report_law)
    step_parser = commands.add_parser("step", help="envelope after a step in step_<mV>.txt records")
    step_parser.add_argument("--step-time", type=float, required=True)
    step_parser.add_argument("--expect", type=int, default=0)
    step_parser.set_defaults(action=report_step)
    thd_parser = commands.add_parser("thd", help="THD of the last cycles of one record")
    thd_parser.add_argument("--file", default="thd.txt")
    thd_parser.add_argument("--cycles", type=int, default=10)
    thd_parser.add_argument("--settle-db", type=float, default=0.1, help="largest change of the fundamental between the last two windows")
    thd_parser.set_defaults(action=report_thd)
    settle_parser = commands.add_parser("settle", help="time for the envelope to stay within a band of its end level")
    settle_parser.add_argument("--file", default="settle.txt")
    settle_parser.add_argument("--start", type=float, default=0.0, help="time the supply ramp starts")
    settle_parser.add_argument("--band-db", type=float, default=1.0)
    settle_parser.add_argument("--name", default="channel_settle_ms", help="figure name to print")
    settle_parser.add_argument("--cycles", type=int, default=10, help="cycles that make the end level")
    settle_parser.set_defaults(action=report_settle)
    recovery_parser = commands.add_parser("recovery", help="time from a tone's start until its envelope stays within a band of its settled level")
    recovery_parser.add_argument("--file", default="overload.txt")
    recovery_parser.add_argument("--start", type=float, required=True, help="time the tone starts")
    recovery_parser.add_argument("--band-db", type=float, default=1.0)
    recovery_parser.add_argument("--cycles", type=int, default=10, help="cycles that make the settled level")
    recovery_parser.add_argument("--settle-db", type=float, default=0.1, help="largest change of the level between the last two windows")
    recovery_parser.set_defaults(action=report_recovery)
    dr_parser = commands.add_parser("dr", help="dynamic range from one record of rising levels and dr_noise.txt")
    dr_parser.add_argument("--file", default="dr.txt")
    dr_parser.add_argument("--segments", required=True, help="input mVpk and the end of its window in s, e.g. 100:0.12,200:0.135")
    dr_parser.add_argument("--cycles", type=int, default=10)
    dr_parser.add_argument("--settle-db", type=float, default=0.1)
    dr_parser.add_argument("--limit-dbc", type=float, default=-40.0)
    dr_parser.set_defaults(action=report_dr)
    sequence_parser = commands.add_parser("sequence", help="forced gain steps that the sequencer set, from sequence.txt")
    sequence_parser.add_argument("--file", default="sequence.txt")
    sequence_parser.add_argument("--cycles", type=int, default=6)
    sequence_parser.add_argument("--guard", type=float, default=0.5e-3, help="time left out before each state ends")
    sequence_parser.set_defaults(action=report_sequence)
    loops_parser = commands.add_parser("loops", help="phase and gain margins of loop_<name>_<state>.txt sweeps")
    loops_parser.add_argument("--expect", required=True, help="loop names and their number of states, e.g. clamp:1,reference:4")
    loops_parser.set_defaults(action=report_loops)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

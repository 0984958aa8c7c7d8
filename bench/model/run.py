"""Model bench: the real-number model's parameters from block simulations, and its agreement with the channel.

Run by signoff as a command bench, in the project root, with the run folder in $SIGNOFF_DIR and the kit's
header and the cells' netlist (the VGA core extracted where it is drawn) in $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. At the corner in hand it

  1. runs the block decks: ctl.sp (alpha, K, IEDRef, clamp, lag tau_t), det.sp (G_ED, idle current,
     detector level, attack and release) and vga.sp (gain per unit of I_G, output pole, coupling corner);
  2. sets the model's detector attack and gain so that its equations, driven by the same 50 mVpk tone,
     reach the transistor detector's 63 % time and level (the detector's attack is not a one-pole: its
     charge comes on peaks, so its own time constant is what the model's must match, not a step's);
  3. runs the transistor channel at 2, 10 and 50 mVpk (channel.sp) and the model in Icarus on the same
     records (model_tb.sv), and prints each settled level and the largest difference, level_error_db.

Every figure is printed as `name = value`. Any failed simulation, missing figure or unreadable record
ends the bench with a non-zero status. Nothing is kept from an earlier run.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure.post import settled_amplitude
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[2]
LEVELS_MV = (2, 10, 50)
DET_TONE_V = 0.05
TONE_HZ = 1000.0
MODEL_DT_US = 1.0
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    """A simulation failed or left a figure out."""


def prepare(folder):
    """Fill the run folder: ngspice's init file, the kit header, the cells and the decks."""
    header = os.environ.get("SIGNOFF_HEADER") or str(folder / "header.spice")
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(folder / "cells.spice")
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not Path(source).is_file():
            raise BenchError(f"missing {source}")
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = osdi / f"{name}.osdi"
        if not path.is_file():
            raise BenchError(f"missing {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    for deck in ("ctl.sp", "det.sp", "vga.sp", "channel.sp"):
        shutil.copyfile(ROOT / "bench/model" / deck, folder / deck)
    shutil.copyfile(ROOT / "circuit/pumla_channel.spice", folder / "pumla_channel.spice")
    shutil.copyfile(ROOT / "bench/fixture.spice", folder / "fixture.spice")


def figures(log_text, names, source):
    """The `name = number` lines of a log; every name asked for must be there and be a number."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{source} printed no number for {', '.join(missing)}")
    return found


def spice(folder, deck, names):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice {deck} exited with {status}; see {log}")
    if re.search(r"^\s*Error|failed!|simulation\(s\) aborted|timestep too small", text, re.MULTILINE):
        raise BenchError(f"ngspice {deck} reported an error; see {log}")
    return figures(text, names, deck)


# MODEL DETECTOR
# The rectifier and peak-detector lines of model/pumla_model.sv, stepped as the model steps them, on the
# tone of det.sp: none to 4 ms, then DET_TONE_V at VOUT.
def model_detector(tau_a_ms, tau_r_ms, g_ed, i_idle, stop_s):
    dt = MODEL_DT_US * 1e-6
    ied = i_idle
    times, values = [], []
    for n in range(1, int(round(stop_s / dt)) + 1):
        t = n * dt
        v = DET_TONE_V * math.sin(2 * math.pi * TONE_HZ * t) if t > 0.004 else 0.0
        target = math.sqrt((g_ed * v) ** 2 + i_idle ** 2)
        if target > ied:
            ied += (target - ied) * dt / (tau_a_ms * 1e-3)
        else:
            ied -= ied * dt / (tau_r_ms * 1e-3)
        times.append(t)
        values.append(ied)
    return times, values


def window_mean(times, values, start, stop, log=False):
    picked = [math.log(v) if log else v for t, v in zip(times, values) if start <= t <= stop]
    return sum(picked) / len(picked)


def attack_63(times, values, start, stop):
    """Time after the tone's start at 4 ms for ln(iED) to cover 63 % of its way to its mean from START to STOP."""
    l0 = window_mean(times, values, 0.002, 0.004, log=True)
    l1 = window_mean(times, values, start, stop, log=True)
    target = l0 + 0.632 * (l1 - l0)
    for t, v in zip(times, values):
        if t > 0.004 and math.log(v) >= target:
            return (t - 0.004) * 1e3
    raise BenchError("the model's detector never reached 63 % of its level")


def calibrate_detector(t63_ms, tau_r_ms, g_ed, i_idle):
    """TAU_A_MS that gives the transistor detector's 63 % time, by bisection in log(tau), and the model's held level.

    The transistor detector's level 20 to 26 ms after the tone's start is within 3 % of where it ends, so
    det.sp takes it as the end point. The model's one-pole attack on a rectified tone settles later, so its
    end point is its level 140 to 150 ms after the tone's start; both 63 % times are taken towards each
    one's end point, and the held levels compared are the two end points.
    """
    def run(tau_a):
        times, values = model_detector(tau_a, tau_r_ms, g_ed, i_idle, 0.154)
        return attack_63(times, values, 0.144, 0.154), window_mean(times, values, 0.144, 0.154)
    low, high = 0.01, 30.0
    for _ in range(40):
        middle = math.sqrt(low * high)
        if run(middle)[0] < t63_ms:
            low = middle
        else:
            high = middle
        if high / low < 1.005:
            break
    tau_a = math.sqrt(low * high)
    if tau_a <= 0.0101 or tau_a >= 29.9:
        raise BenchError(f"no attack time reproduces the detector's {t63_ms:.3f} ms")
    return tau_a, run(tau_a)[1]


def parameters(ctl, det, vga):
    """The model's parameters at this corner, from the block decks' figures."""
    idle = det["idle_na"] * 1e-9
    peak = det["peak50_na"] * 1e-9
    if peak <= idle:
        raise BenchError("the rectifier's peak under the tone is not above its idle current")
    g_ed = math.sqrt(peak ** 2 - idle ** 2) / DET_TONE_V
    tau_a, held = calibrate_detector(det["attack_t63_ms"], det["tau_r_ms"], g_ed, idle)
    # The model's 1 kHz gain is the per-unit gain through the coupling corner and the output pole.
    at_1k = 1.0 / math.sqrt(1 + (vga["f_couple_hz"] / TONE_HZ) ** 2) / math.sqrt(1 + (TONE_HZ / vga["f_vga_hz"]) ** 2)
    return {
        "VDD": float(os.environ.get("SIGNOFF_VDD", "1.2")),
        "F_COUPLE_HZ": vga["f_couple_hz"],
        "GAIN_U1": vga["gain_1k_1"] / at_1k,
        "GAIN_U4": vga["gain_1k_4"] / 4 / at_1k,
        "GAIN_U16": vga["gain_1k_16"] / 16 / at_1k,
        "GAIN_U64": vga["gain_1k_64"] / 64 / at_1k,
        "F_VGA_HZ": vga["f_vga_hz"],
        "FORCED_UNIT": vga["forced_unit"],
        "G_ED": g_ed,
        "I_IDLE": idle,
        "G_PD": det["ied50_na"] * 1e-9 / held,
        "TAU_A_MS": tau_a,
        "TAU_R_MS": det["tau_r_ms"],
        "ALPHA": ctl["alpha"],
        "K": ctl["k"],
        "I_EDREF": ctl["iedref_na"] * 1e-9,
        "CLAMP_UNITS": ctl["clamp_units"],
        "TAU_T_MS": ctl["tau_t_ms"],
    }


def compile_model(folder, values):
    """The model's testbench compiled with these parameters, as a vvp file in FOLDER."""
    vvp = folder.resolve() / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp)]
    command += [f"-Pmodel_tb.{name}={value:.9g}" for name, value in values.items()]
    command += [str(ROOT / "model/pumla_model.sv"), str(ROOT / "bench/model/model_tb.sv")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


def run_model(folder, values):
    """Compile the model with this corner's parameters and run it on the channel deck's records."""
    vvp = compile_model(folder, values)
    for mv in LEVELS_MV:
        result = subprocess.run(["vvp", "-n", str(vvp), f"+out=model_{mv}.txt", f"+amp_mv={mv}"],
                                cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"vvp at {mv} mVpk failed: {result.stdout.strip()} {result.stderr.strip()}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    ctl = spice(folder, "ctl.sp", ["iedref_na", "iagcref_na", "alpha", "k", "law_fit_error_db", "clamp_units", "tau_t_ms"])
    det = spice(folder, "det.sp", ["idle_na", "peak50_na", "ied0_na", "ied50_na", "attack_t63_ms", "tau_r_ms"])
    vga = spice(folder, "vga.sp", ["forced_unit", "f_couple_hz", "f_vga_hz", "gain_1k_1", "gain_1k_4", "gain_1k_16", "gain_1k_64"])
    values = parameters(ctl, det, vga)

    print(f"alpha = {values['ALPHA']:.4f}")
    print(f"k = {values['K']:.4f}")
    print(f"law_fit_error_db = {ctl['law_fit_error_db']:.4f}")
    print(f"iedref_na = {ctl['iedref_na']:.4f}")
    print(f"clamp_units = {values['CLAMP_UNITS']:.3f}")
    print(f"tau_t_ms = {values['TAU_T_MS']:.4f}")
    print(f"g_ed_ns = {values['G_ED'] * 1e9:.3f}")
    print(f"g_ed_100mv_per_iedref = {values['G_ED'] * 0.1 / values['I_EDREF']:.4f}")
    print(f"i_idle_na = {values['I_IDLE'] * 1e9:.4f}")
    print(f"detector_t63_ms = {det['attack_t63_ms']:.4f}")
    print(f"tau_a_ms = {values['TAU_A_MS']:.4f}")
    print(f"g_pd = {values['G_PD']:.4f}")
    print(f"tau_r_ms = {values['TAU_R_MS']:.2f}")
    print(f"gain_unit = {values['GAIN_U1']:.4f}")
    for units in (4, 16, 64):
        print(f"gain_per_unit_{units} = {values[f'GAIN_U{units}']:.4f}")
    print(f"forced_unit = {values['FORCED_UNIT']:.4f}")
    print(f"f_vga_khz = {values['F_VGA_HZ'] * 1e-3:.3f}")
    print(f"f_couple_hz = {values['F_COUPLE_HZ']:.2f}")
    sys.stdout.flush()
    # The long model records (tools/model_records.py) read this corner's parameters from here.
    (folder / "model_params.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))

    run_model(folder, values)
    spice(folder, "channel.sp", [])
    errors = []
    for mv in LEVELS_MV:
        transistors = settled_amplitude(folder / f"chan_{mv}.txt", 10)
        model = settled_amplitude(folder / f"model_{mv}.txt", 10)
        error = 20 * math.log10(model / transistors)
        errors.append(abs(error))
        print(f"channel_{mv}mv_mvpk = {1e3 * transistors:.4f}")
        print(f"model_{mv}mv_mvpk = {1e3 * model:.4f}")
        print(f"error_{mv}mv_db = {error:.4f}")
    print(f"level_error_db = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

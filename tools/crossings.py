#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
OUT = ROOT / "build/crossings"

# CROSSINGS
# The passives entry sets res, cap and hbt together.
CROSSINGS = {
    "ss_cold_1v32": {"process": "ss", "vdd": 1.32, "temp": 0, "passives": "typ"},
    "ff_hot_1v08": {"process": "ff", "vdd": 1.08, "temp": 70, "passives": "typ"},
    "ss_cold_rc_low": {"process": "ss", "vdd": 1.08, "temp": 0, "passives": "bcs"},
    "ff_hot_rc_high": {"process": "ff", "vdd": 1.32, "temp": 70, "passives": "wcs"},
}

# The shortest block bench of each block at tt, then the channel's two short benches.
BENCHES = ["bias_startup", "ctl_alpha", "mux_steps", "rect_coupling", "pd_attack", "vga_noise", "supply", "startup"]

# LOG PATTERNS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


def header(crossing, options):
    setting = CROSSINGS[crossing]
    process, passives = setting["process"], setting["passives"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passives}",
                "CAP": f"cap_{passives}", "HBT": f"hbt_{passives}", "DIO": f"dio_{process}"}
    lines = [f".lib {KIT}/models/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {KIT}/models/sg13g2_bondpad.lib",
              f".option seed=1 {options}",
              f".temp {setting['temp']}",
              f".param vdd={setting['vdd']}"]
    return lines


def spice_init():
    folder = OUT / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def write_run(config, crossing, bench):
    folder = OUT / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()

    # Cells, as signoff lists them
    pattern = config["library"]["schematic"]
    cells = [(ROOT / pattern.format(cell=cell)).read_text() for cell in config["library"]["cells"]]
    (folder / "cells.spice").write_text("\n".join(cells))

    # Deck without its title and .end, then vdd again, since the last .param wins
    deck = next(entry["deck"] for entry in config["bench"] if entry["name"] == bench)
    title, *body = (ROOT / deck).read_text().split("\n")
    body = [line for line in body if not re.fullmatch(r"\s*\.end\s*", line, re.I)]
    setting = CROSSINGS[crossing]
    text = [f"* {bench} at {crossing}: {setting['process']}, {setting['vdd']} V, {setting['temp']} C, passives {setting['passives']}",
            *header(crossing, config["spice"]["options"]),
            ".include cells.spice",
            *body,
            f".param vdd={setting['vdd']}",
            ".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    return folder


def simulate(folder, environment, minutes):
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=60 * minutes)
            code = done.returncode
        except subprocess.TimeoutExpired:
            code = None
    return code, time.monotonic() - start


def judge(folder, code):
    text = (folder / "run.log").read_text(errors="replace")
    figures = [(match[1], match[2]) for match in map(FIGURE.fullmatch, text.split("\n")) if match]
    failed = [match[1] or match[2] for match in map(FAILED_MEASURE.match, text.split("\n")) if match]
    errors = [line.strip()[:120] for line in text.split("\n") if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    faults = []
    if code is None:
        faults.append("timed out")
    elif code:
        faults.append(f"exit code {code}")
    faults += errors[:2]
    if failed:
        faults.append("failed measures: " + " ".join(dict.fromkeys(failed)))
    if not figures:
        faults.append("no figure printed")
    elif any(not re.fullmatch(NUMBER, value) for _, value in figures):
        faults.append("a figure is not a number")
    notes = ["operating point from the transient fallback"] * ("Transient op finished" in text)
    return figures, faults, notes


def main():
    parser = argparse.ArgumentParser(description="Run the short benches at the crossed corners.")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="default: every crossing")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="default: every bench")
    parser.add_argument("-j", dest="jobs", type=int, default=3, choices=[1, 2, 3], help="runs at a time")
    parser.add_argument("--minutes", type=float, default=30, help="time limit of one run")
    args = parser.parse_args()

    config = tomllib.loads((ROOT / "signoff/pumla.toml").read_text())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init()), OMP_NUM_THREADS="1")
    runs = [(crossing, bench) for crossing in args.crossing or CROSSINGS for bench in args.bench or BENCHES]
    folders = {run: write_run(config, *run) for run in runs}

    # RUNS
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        done = dict(zip(runs, pool.map(lambda run: simulate(folders[run], environment, args.minutes), runs)))

    # RESULTS
    failures = 0
    with open(OUT / "figures.csv", "w", newline="") as figures_file, open(OUT / "runs.csv", "w", newline="") as runs_file:
        figure_rows, run_rows = csv.writer(figures_file), csv.writer(runs_file)
        figure_rows.writerow(["crossing", "bench", "figure", "value"])
        run_rows.writerow(["crossing", "bench", "seconds", "status"])
        for (crossing, bench), (code, seconds) in done.items():
            figures, faults, notes = judge(folders[crossing, bench], code)
            figure_rows.writerows([crossing, bench, name, value] for name, value in figures)
            status = "; ".join(faults + notes) or "ok"
            run_rows.writerow([crossing, bench, f"{seconds:.1f}", status])
            failures += bool(faults)
            shown = ", ".join(f"{name}={value}" for name, value in figures[:6]) + " ..." * (len(figures) > 6)
            print(f"{'FAIL' if faults else 'ok':<5} {crossing:<15} {bench:<13} {seconds:7.1f} s  {status if faults else shown}")
            if notes and not faults:
                print(f"{'':<5} {crossing:<15} {bench:<13} note: {'; '.join(notes)}")

    if failures:
        print(f"crossings: {failures} of {len(runs)} runs failed or printed no figure; logs in {OUT.relative_to(ROOT)}")
        return 1
    print(f"crossings: all {len(runs)} runs printed figures; logs in {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

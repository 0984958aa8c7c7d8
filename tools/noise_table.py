#!/usr/bin/env python3
import argparse
import collections
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# NETWORKS
# Instance names as drawn in circuit/; an extracted device takes the name of the schematic device
# with the same terminals. The first matching pattern wins.
NETWORKS = [
    ("Gm1 inputs", "xvga", r"xm[12][ab]"),
    ("Gm1 tails and I_G diodes", "xvga", r"xmt[ab]|xtc[ab]|xmg[12]|xmgk[12]"),
    ("Gm1 mirrors and cascodes", "xvga", r"xp[12][cdok]|xn1[cdok]|xk[12]|xmtc|xmtd|xmpb|xmpn|xmnb|xmbp|xmpd|xmpc|xnc[012]"),
    ("Mirror degeneration", "xvga", r"xrd\d|xre\d"),
    ("Gm1 gate-bias stacks and VGB", "xvga", r"xr1[pn]\d|xs1[pn]|xnpr|xmb[01]"),
    ("Gm2", "xvga", r"xmr.*|xm[34][ab]|xk[34]|xp[34][cdok]|xn2[cdok]|xr2[pn]\d+|xs2[pn]|xmg[sdpeqr]|xngr|xpgr|xnc3"),
    ("Servo G4 and mirrors", "xvga", r"xmts|xmbs|xmsd|xmso"),
    ("Servo G4 and mirrors", "xsrv", r"xsd\d|xt4[ab]|xrl\d|xm[56][ab]|xl[12][dok]|xe1[cdok]|xnb|xnc|xpc|xpn|xnn"),
    ("Servo low-pass", "xsrv", r"xlv|xlr|xsw|xsr"),
    ("Bias block", "xbias", r".*"),
    ("Rectifier", "xrect", r".*"),
    ("Controller and test mux (I_G)", "xctl|xmux", r".*"),
]
OTHERS = "Others"
BUDGET = ("Gm1 gate-bias stacks and VGB", "Mirror degeneration", "Servo G4 and mirrors", "Servo low-pass")

FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+)")


def read_contributions(path):
    """Integrated output noise of every source, in V rms, by name."""
    values = {}
    for line in open(path):
        match = re.match(r"onoise_total(?:_(.+?))? = (\S+)$", line.strip())
        if match:
            values[match.group(1) or ""] = float(match.group(2))
    return values


def device_totals(values):
    """Keep the per-device totals, which are the names that prefix a source of the same device."""
    names = sorted(name for name in values if name)
    totals = {}
    for index, name in enumerate(names):
        following = names[index + 1] if index + 1 < len(names) else ""
        if following.startswith(name + "_"):
            totals[name] = values[name]
    return totals


def read_subckt(path, cell):
    """Instances of one subcircuit: name -> (nets, model)."""
    devices = {}
    inside = False
    for line in open(path):
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            nets = [word.lower() for word in words[1:] if "=" not in word]
            devices[words[0].lower()] = (nets[:-1], nets[-1])
    return devices


def terminal_key(nets, model):
    if model.startswith("sg13_lv") and len(nets) == 4:
        drain, gate, source, bulk = nets
        return (frozenset((drain, source)), gate, bulk, model)
    return None


def extracted_names(cells_spice):
    """Map extracted VGA instances to their schematic names through their terminals."""
    schematic = read_subckt(ROOT / "circuit/vga.spice", "vga")
    run = read_subckt(cells_spice, "vga")
    if not run or set(run) <= set(schematic):
        return {}
    by_key = {}
    for name, (nets, model) in schematic.items():
        key = terminal_key(nets, model)
        if key is not None:
            by_key.setdefault(key, name)
    mapping = {}
    for name, (nets, model) in run.items():
        key = terminal_key(nets, model)
        if key is not None:
            mapping[name] = by_key.get(key, "unmatched")
    return mapping


def network(path, mapping):
    """Network of one device path such as n.xdut.xcore.xvga.xr1p1.nsg13_lv_nmos."""
    parts = path.split(".")
    if parts[0] == "n":
        parts = parts[1:]
    if parts[:2] != ["xdut", "xcore"] or len(parts) < 4:
        return OTHERS, path
    block, instance = parts[2], parts[3]
    if block == "xvga" and instance in mapping:
        instance = mapping[instance]
    for name, blocks, pattern in NETWORKS:
        if re.fullmatch(blocks, block) and re.fullmatch(pattern, instance):
            return name, f"{block}.{instance}"
    return OTHERS, f"{block}.{instance}"


def load_run(folder):
    folder = Path(folder)
    figures = {}
    for line in open(folder / "run.log"):
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    values = read_contributions(folder / "contrib.txt")
    if "" not in values:
        raise ValueError(f"{folder / 'contrib.txt'} holds no onoise_total")
    totals = device_totals(values)
    if not totals:
        raise ValueError(f"{folder / 'contrib.txt'} holds no per-device summary")
    mapping = extracted_names(folder / "cells.spice")
    power = collections.defaultdict(float)
    devices = collections.defaultdict(float)
    for path, rms in totals.items():
        name, device = network(path, mapping)
        power[name] += rms * rms
        devices[device] += rms * rms
    return {
        "figures": figures,
        "output": values[""],
        "power": power,
        "devices": devices,
        "extracted": bool(mapping),
        "check": sum(power.values()) ** 0.5 / values[""],
    }


def main():
    parser = argparse.ArgumentParser(description="Output noise power of the channel by network")
    parser.add_argument("folders", nargs="+", help="run folders of the noise_split bench, one per corner")
    parser.add_argument("--top", type=int, default=0, help="also list this many devices per corner")
    args = parser.parse_args()

    runs = [(Path(folder).name, load_run(folder)) for folder in args.folders]
    order = [name for name, _, _ in NETWORKS]
    order = list(dict.fromkeys(order)) + [OTHERS]

    header = "| network | " + " | ".join(corner for corner, _ in runs) + " |"
    print(header)
    print("|---|" + "---|" * len(runs))
    for name in order:
        cells = []
        for _, run in runs:
            cells.append(f"{100 * run['power'][name] / run['output'] ** 2:.1f} %")
        print(f"| {name} | " + " | ".join(cells) + " |")
    budget = [100 * sum(run["power"][name] for name in BUDGET) / run["output"] ** 2 for _, run in runs]
    print("| stacks, degeneration and servo together | " + " | ".join(f"{share:.1f} %" for share in budget) + " |")
    rows = [
        ("clamp gain at 1 kHz (dB)", "clamp_gain_db", "{:.2f}"),
        ("output noise (uVrms)", "vn_out_uvrms", "{:.0f}"),
        ("input-referred noise (uVrms)", "vn_in_uvrms", "{:.2f}"),
    ]
    for label, key, form in rows:
        print(f"| {label} | " + " | ".join(form.format(run["figures"].get(key, float("nan"))) for _, run in runs) + " |")
    print("| core | " + " | ".join("extracted" if run["extracted"] else "schematic" for _, run in runs) + " |")

    for corner, run in runs:
        if abs(run["check"] - 1) > 0.01:
            print(f"warning: device totals at {corner} add up to {run['check']:.3f} of onoise_total", file=sys.stderr)
        if args.top:
            print(f"\n{corner}: largest devices, share of the output noise power")
            ranked = sorted(run["devices"].items(), key=lambda item: -item[1])[: args.top]
            for device, power in ranked:
                print(f"  {device:28s} {100 * power / run['output'] ** 2:5.2f} %")


if __name__ == "__main__":
    main()

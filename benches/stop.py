#!/usr/bin/env python3
"""Figures of the stop bench: clean clock stop at eight phases and the highest device voltage."""

import argparse
import itertools
import os
import sys
from pathlib import Path

import numpy as np

from waveform import crossings, read_run

ROOT = Path(__file__).resolve().parents[1]
PHASES = 8
SETTLE = 40e-9
CHECKED = ("xdut.xcore",)


# netlist reading

def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path, subckts=None, top=None):
    """Subcircuits of a file and its includes, and the instances outside any subcircuit."""
    subckts = {} if subckts is None else subckts
    top = [] if top is None else top
    path = Path(path)
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_netlist(path.parent / words[1].strip("\"'"), subckts, top)
        elif keyword == ".subckt":
            current = words[1].lower()
            subckts[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            instance = (keyword, nodes[:-1], nodes[-1])
            (subckts[current][1] if current else top).append(instance)
    return subckts, top


def flatten(subckts, instances, prefix="", netmap=None):
    """Kit devices under the instances, as (path, model, flat nets)."""
    netmap = netmap or {}
    devices = []
    for name, nodes, model in instances:
        flat = [netmap.get(node, prefix + node) for node in nodes]
        flat = ["0" if node in ("0", "gnd") else node for node in flat]
        path = prefix + name
        if model.startswith("sky130_fd_pr__"):
            devices.append((path, model, flat))
        elif model in subckts:
            ports, children = subckts[model]
            if len(ports) != len(flat):
                raise ValueError(f"{path}: {len(flat)} nodes for {model} with {len(ports)} ports")
            devices += flatten(subckts, children, path + ".", dict(zip(ports, flat)))
    return devices


def checked_devices(deck):
    subckts, top = read_netlist(deck)
    devices = [device for device in flatten(subckts, top) if device[0].startswith(CHECKED)]
    if not devices:
        raise ValueError(f"{deck}: no kit device under {', '.join(CHECKED)}")
    return devices


def nets_of(devices):
    return sorted({net for _, _, nets in devices for net in nets} - {"0"})


# figures

def stop_figures(vectors, vdd):
    """Shortest clk_div high pulse over the running period, ready's lead on the last clock edge, and whether all stopped."""
    time, clock, ready, enable = (vectors[name] for name in ("time", "clk_div", "ready", "en"))
    half = vdd / 2
    enable_fall = crossings(time, enable, half, rising=False)
    if len(enable_fall) != 1:
        raise ValueError(f"expected one fall of en, found {len(enable_fall)}")
    rises = crossings(time, clock, half)
    falls = crossings(time, clock, half, rising=False)
    running = rises[(rises > SETTLE) & (rises < enable_fall[0])]
    if len(running) < 3:
        raise ValueError("fewer than three clk_div periods before en falls")
    period = float(np.median(np.diff(running)))
    widths = []
    for rise in rises[rises > SETTLE]:
        after = falls[falls > rise]
        widths.append((after[0] if len(after) else time[-1]) - rise)
    ready_fall = crossings(time, ready, half, rising=False)
    if len(ready_fall) != 1 or len(falls) == 0:
        raise ValueError("ready must fall exactly once and clk_div must fall")
    stopped = clock[-1] < 0.1 * vdd and vectors["xdut.run"][-1] < 0.1 * vdd
    return min(widths) / period, (falls[-1] - ready_fall[0]) * 1e9, stopped


def device_voltage(vectors, devices):
    """Highest voltage across any terminal pair of the devices, with the device and its nets."""
    zero = np.zeros_like(vectors["time"])
    missing = [net for net in nets_of(devices) if net not in vectors]
    if missing:
        raise ValueError(f"nets not saved: {' '.join(missing)}")
    worst = (-1.0, "", ())
    for path, _, nets in devices:
        for first, second in itertools.combinations(sorted(set(nets)), 2):
            value = float(np.max(np.abs(vectors.get(first, zero) - vectors.get(second, zero))))
            if value > worst[0]:
                worst = (value, path, (first, second))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, default=ROOT / "benches" / "stop.sp")
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--nets", action="store_true", help="list the nets that the deck must save, and stop")
    arguments = parser.parse_args(argv)
    try:
        devices = checked_devices(arguments.deck)
        if arguments.nets:
            print("\n".join(nets_of(devices)))
            return 0
        fractions, leads, unstopped, voltage = [], [], 0, (-1.0, "", ())
        for phase in range(PHASES):
            vectors = read_run(arguments.dir / f"stop{phase}.txt")
            fraction, lead, stopped = stop_figures(vectors, arguments.vdd)
            fractions.append(fraction)
            leads.append(lead)
            unstopped += not stopped
            voltage = max(voltage, device_voltage(vectors, devices))
    except ValueError as error:
        print(f"stop.py: {error}", file=sys.stderr)
        return 1
    print(f"stop_high_fraction = {min(fractions):.4f}")
    print(f"stop_ready_lead_ns = {min(leads):.4f}")
    print(f"stop_unstopped = {unstopped}")
    print(f"device_v = {voltage[0]:.4f}")
    print(f"highest across {voltage[1]} between {voltage[2][0]} and {voltage[2][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Figures of the stop bench: clean stops at eight phases, a code step, and the highest device voltage."""

import argparse
import itertools
import os
import sys
from pathlib import Path

import numpy as np

from waveform import crossings, read_raw

ROOT = Path(__file__).resolve().parents[1]
WAKES = 9
PHASES = 8
BLOCKS = ("xdut.xcore", "xdut.xkick", "xdut.xbuffer", "xdut.xdivider", "xdut.xdetector")
EXTRA = ("vdd", "en", "clk_div", "ready", "code0", "xdut.run", "xdut.run_late")
STEP_BEFORE = 8e-9
STEP_AFTER = 1e-9
CODE_HELD = 0.01
CODE_TAKEN = 0.1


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


def kit_file(path):
    """True for a file of the kit, whose models hold none of the project's devices."""
    kit = os.environ.get("PDK_ROOT")
    return bool(kit) and Path(path).is_absolute() and Path(path).is_relative_to(kit)


def read_netlist(path, subckts=None, top=None):
    """Subcircuits of a file and its includes, and the instances outside any subcircuit.

    As in ngspice, the first definition of a subcircuit stands and a later one is ignored,
    so the netlist that signoff writes, with the extracted core first, reads as simulated.
    """
    subckts = {} if subckts is None else subckts
    top = [] if top is None else top
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    current, ignored = None, False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            included = Path(words[1].strip("\"'"))
            if not kit_file(included):
                read_netlist(path.parent / included, subckts, top)
        elif keyword == ".subckt":
            current = words[1].lower()
            ignored = current in subckts
            if not ignored:
                subckts[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current, ignored = None, False
        elif keyword.startswith("x") and not ignored:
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


def checked_devices(deck, blocks=BLOCKS):
    subckts, top = read_netlist(deck)
    devices = flatten(subckts, top)
    checked = [device for device in devices if device[0].startswith(tuple(block + "." for block in blocks))]
    for block in blocks:
        if not any(path.startswith(block + ".") for path, _, _ in checked):
            raise ValueError(f"{deck}: no kit device under {block}")
    return checked


def nets_of(devices):
    return sorted({net for _, _, nets in devices for net in nets} - {"0"})


# figures

def enable_windows(vectors, vdd):
    """(rise, fall, end) of every wake, end being the next rise of en or the end of the run."""
    time, enable = vectors["time"], vectors["en"]
    rises = crossings(time, enable, vdd / 2)
    falls = crossings(time, enable, vdd / 2, rising=False)
    if len(rises) != WAKES or len(falls) != WAKES:
        raise ValueError(f"expected {WAKES} wakes, found {len(rises)} rises and {len(falls)} falls of en")
    ends = np.append(rises[1:], time[-1])
    if np.any(falls <= rises) or np.any(ends <= falls):
        raise ValueError("en does not alternate between rises and falls")
    return list(zip(rises, falls, ends))


def first(times, after, before):
    inside = times[(times > after) & (times < before)]
    return float(inside[0]) if len(inside) else None


def stop_figures(vectors, vdd, start, fall, end):
    """One stop: shortest high share, ready's lead on the last edge, stopped, phase, fall of run, run_late hold and re-arm."""
    time, clock, ready = vectors["time"], vectors["clk_div"], vectors["ready"]
    half = vdd / 2
    ready_rise = first(crossings(time, ready, half), start, fall)
    if ready_rise is None:
        raise ValueError(f"ready never rises in the wake at {start * 1e9:.2f} ns")
    rises = crossings(time, clock, half)
    falls = crossings(time, clock, half, rising=False)
    rises = rises[(rises > ready_rise) & (rises < end)]
    falls = falls[(falls > ready_rise) & (falls < end)]
    running = rises[rises < fall]
    if len(running) < 3:
        raise ValueError(f"fewer than three clk_div periods after ready in the wake at {start * 1e9:.2f} ns")
    period = float(np.median(np.diff(running)))
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        widths.append((after[0] if len(after) else end) - rise)
    ready_falls = crossings(time, ready, half, rising=False)
    ready_falls = ready_falls[(ready_falls > ready_rise) & (ready_falls < end)]
    if len(ready_falls) != 1 or len(falls) == 0:
        raise ValueError(f"ready must fall once and clk_div must fall in the wake at {start * 1e9:.2f} ns")
    last = np.searchsorted(time, end) - 1
    stopped = bool(clock[last] < 0.1 * vdd and vectors["xdut.run"][last] < 0.1 * vdd)
    run_fall = first(crossings(time, vectors["xdut.run"], half, rising=False), fall, end)
    late_fall = first(crossings(time, vectors["xdut.run_late"], half, rising=False), fall, end)
    # a hold that outlasts the sleep is known to last at least until the next wake
    late = None if run_fall is None else ((late_fall if late_fall is not None else end) - run_fall) * 1e9
    # a stop whose run never fell lasted at least until the next wake
    ended = ((run_fall if run_fall is not None else end) - fall) * 1e9
    rearm = None if late_fall is None else (end - late_fall) * 1e9
    return {
        "high_fraction": min(widths) / period,
        "ready_lead_ns": (falls[-1] - ready_falls[0]) * 1e9,
        "stopped": stopped,
        "phase": ((fall - running[-1]) / period) % 1.0,
        "late_ns": late,
        "end_ns": ended,
        "rearm_ns": rearm,
        "period": period,
        "ready_ns": (ready_rise - start) * 1e9,
    }


def phase_gap(phases):
    """Widest gap between the stop phases around the divided period, in periods."""
    ordered = np.sort(np.asarray(phases) % 1.0)
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1.0))))


def worst_of(stops):
    """Worst of each figure over the stops; a stop that never ended counts, and so does a missing hold."""
    lates = [stop["late_ns"] for stop in stops]
    rearms = [stop["rearm_ns"] for stop in stops[:-1]]
    return {
        "high_fraction": min(stop["high_fraction"] for stop in stops),
        "ready_lead_ns": min(stop["ready_lead_ns"] for stop in stops),
        "unstopped": sum(not stop["stopped"] for stop in stops),
        "late_ns": min(lates) if None not in lates else -1.0,
        "end_ns": max(stop["end_ns"] for stop in stops),
        "rearm_ns": min(rearms) if None not in rearms else -1.0,
        "phase_gap": phase_gap([stop["phase"] for stop in stops[:PHASES]]),
        "ready_spread_ns": float(np.ptp([stop["ready_ns"] for stop in stops[:PHASES]])),
    }


def tank_frequency(vectors, after, before):
    time = vectors["time"]
    tank = crossings(time, vectors["outp"] - vectors["outn"], 0.0)
    tank = tank[(tank > after) & (tank < before)]
    if len(tank) < 5:
        raise ValueError(f"fewer than five tank crossings between {after * 1e9:.2f} and {before * 1e9:.2f} ns")
    return (len(tank) - 1) / (tank[-1] - tank[0])


def code_step(vectors, vdd, windows, next_ready):
    """Tank frequency before and after the code step in the same wake, and in the next wake."""
    time, code = vectors["time"], vectors["code0"]
    steps = np.concatenate([crossings(time, code, vdd / 2), crossings(time, code, vdd / 2, rising=False)])
    if len(steps) != 1:
        raise ValueError(f"expected one step of code0, found {len(steps)}")
    step = float(steps[0])
    start, fall, _ = windows[-2]
    if not start + STEP_BEFORE < step < fall - STEP_AFTER:
        raise ValueError("the code step is not inside the running part of the second-last wake")
    before = tank_frequency(vectors, step - STEP_BEFORE, step)
    after = tank_frequency(vectors, step + STEP_AFTER, fall)
    following = tank_frequency(vectors, next_ready, windows[-1][1])
    return before, after, following


def code_slips(before, after, following):
    """1 for a step that reached the bank while running, 1 for one that never reached it."""
    return int(abs(after / before - 1) > CODE_HELD) + int(abs(following / before - 1) < CODE_TAKEN)


def device_voltage(vectors, devices):
    """Highest voltage across any terminal pair of the devices, with the device and its nets."""
    zero = np.zeros_like(vectors["time"])
    missing = [net for net in nets_of(devices) if net not in vectors]
    if missing:
        raise ValueError(f"{len(missing)} nets not saved, among them {' '.join(missing[:10])}")
    worst = (-1.0, "", ())
    seen = {}
    for path, _, nets in devices:
        for pair in itertools.combinations(sorted(set(nets)), 2):
            if pair not in seen:
                seen[pair] = float(np.max(np.abs(vectors.get(pair[0], zero) - vectors.get(pair[1], zero))))
            if seen[pair] > worst[0]:
                worst = (seen[pair], path, pair)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, default=ROOT / "benches" / "stop.sp",
                        help="netlist whose devices are checked: the run's run.sp, which holds the extracted core")
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--probe-all", type=float, default=float(os.environ.get("SIGNOFF_PROBE_ALL", "0")),
                        help="the deck's probe_all: above 0.5 every node was saved and the device voltage is taken")
    arguments = parser.parse_args(argv)
    try:
        devices = checked_devices(arguments.deck) if arguments.probe_all > 0.5 else None
        vectors = read_raw(arguments.dir / "stop.raw")
        missing = [name for name in EXTRA + ("outp", "outn") if name not in vectors]
        if missing:
            raise ValueError(f"vectors missing: {' '.join(missing)}")
        windows = enable_windows(vectors, arguments.vdd)
        stops = [stop_figures(vectors, arguments.vdd, *window) for window in windows]
        worst = worst_of(stops)
        next_ready = first(crossings(vectors["time"], vectors["ready"], arguments.vdd / 2), *windows[-1][:2])
        before, after, following = code_step(vectors, arguments.vdd, windows, next_ready)
        voltage = device_voltage(vectors, devices) if devices is not None else None
    except ValueError as error:
        print(f"stop.py: {error}", file=sys.stderr)
        return 1
    print(f"stop_high_fraction = {worst['high_fraction']:.4f}")
    print(f"stop_ready_lead_ns = {worst['ready_lead_ns']:.4f}")
    print(f"stop_unstopped = {worst['unstopped']}")
    print(f"stop_phase_gap = {worst['phase_gap']:.4f}")
    print(f"stop_late_ns = {worst['late_ns']:.3f}")
    print(f"stop_end_ns = {worst['end_ns']:.3f}")
    print(f"stop_rearm_ns = {worst['rearm_ns']:.3f}")
    print(f"stop_ready_spread_ns = {worst['ready_spread_ns']:.3f}")
    print(f"stop_code_before_ghz = {before * 1e-9:.5f}")
    print(f"stop_code_after_ghz = {after * 1e-9:.5f}")
    print(f"stop_code_next_ghz = {following * 1e-9:.5f}")
    print(f"stop_code_slips = {code_slips(before, after, following)}")
    if voltage is not None:
        print(f"device_v = {voltage[0]:.4f}")
        print(f"highest across {voltage[1]} between {voltage[2][0]} and {voltage[2][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

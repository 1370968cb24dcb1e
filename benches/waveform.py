#!/usr/bin/env python3
"""Figures of a wake or tune run from its waveform file (ngspice wrdata).

Columns: time, outp, outn, clk_div, ready, trim (the tail mirror's gate, which
the amplitude loop sets; the drawn core's tail devices are not probed by name). Exits non-zero when the
file is missing or malformed, or when a wake run never raised ready.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

DIVIDE = 8
PERIODS_AFTER_READY = 16
# a tank under this differential peak is taken as dead, and gets no frequency
LIVE_SWING = 0.3


def read(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    # wrdata repeats the time column before every vector
    if data.ndim != 2 or data.shape[1] != 10 or len(data) < 100:
        raise ValueError(f"{path}: expected 5 vectors as 10 columns, found shape {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: time is not monotonic or a value is not finite")
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]


def read_run(path, scale="time", least_points=100):
    """A wrdata file written with wr_vecnames and wr_singlescale, as a dict of vectors by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if len(header) < 2 or header[0] != scale or data.shape[1] != len(header) or len(data) < least_points:
        raise ValueError(f"{path}: header of {len(header)} names and data of shape {data.shape} do not match")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: a value is not finite or {scale} goes back")
    vectors = {}
    for index, name in enumerate(header):
        vectors.setdefault(re.sub(r"^v\((.*)\)$", r"\1", name.lower()), data[:, index])
    return vectors


def read_raw(path, scale="time", least_points=100):
    """A binary ngspice raw file of real vectors, as a dict of vectors by name, its first vector the rising scale."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    lines = content[:marker].decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags", "").strip() != "real":
        raise ValueError(f"{path}: only real vectors are read")
    start = next((index for index, line in enumerate(lines) if line.startswith("Variables:")), None)
    names = [line.split()[1].lower() for line in lines[start + 1:start + 1 + count]] if start is not None else []
    data = np.frombuffer(content, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if len(names) != count or names[:1] != [scale] or data.size != count * points or points < least_points:
        raise ValueError(f"{path}: {len(names)} names, {data.size} values for {count} vectors of {points} points")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: a value is not finite or {scale} goes back")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Interpolated times where signal crosses level in one direction."""
    above = signal >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def missing_edges(time, differential, clock, ready, vdd):
    """Divided periods among the 16 after ready that are not eight tank periods within half a tank period.

    Periods that the run is too short to show count as missing.
    """
    ready_rise = crossings(time, ready, vdd / 2)
    if len(ready_rise) == 0:
        raise ValueError("ready never rises")
    edges = crossings(time, clock, vdd / 2)
    edges = edges[edges > ready_rise[0]][:PERIODS_AFTER_READY + 1]
    periods = np.diff(edges)
    if len(edges) < 2:
        return PERIODS_AFTER_READY
    tank = crossings(time, differential, 0.0)
    tank = tank[(tank >= edges[0]) & (tank <= edges[-1])]
    if len(tank) < 2:
        return PERIODS_AFTER_READY
    tank_period = (tank[-1] - tank[0]) / (len(tank) - 1)
    faulty = np.abs(periods - DIVIDE * tank_period) > 0.5 * tank_period
    return int(np.count_nonzero(faulty)) + PERIODS_AFTER_READY - len(periods)


def envelope(time, differential):
    """Peak differential amplitude in each tank period, at the period's end time."""
    tank = crossings(time, differential, 0.0)
    peaks, ends = [], []
    for start, stop in zip(tank[:-1], tank[1:]):
        window = (time >= start) & (time <= stop)
        if np.any(window):
            peaks.append(np.ptp(differential[window]) / 2)
            ends.append(stop)
    return np.array(ends), np.array(peaks)


def startup_ns(time, differential, start):
    """Time from start until the envelope first reaches 90% of its mean over the last 20 periods."""
    ends, peaks = envelope(time, differential)
    if len(peaks) < 40:
        raise ValueError("fewer than 40 tank periods, so no steady envelope")
    steady = np.mean(peaks[-20:])
    reached = np.flatnonzero(peaks >= 0.9 * steady)
    return (ends[reached[0]] - start) * 1e9, steady


def step_response(ends, peaks, event, initial, final_window, band=0.05):
    """Overshoot (% of the final envelope) and settling time (ns) of the envelope after an event.

    The final value is the mean envelope over final_window, and overshoot is taken past
    it in the direction from initial. Settling is the last time the envelope lies outside
    the band about the final value.
    """
    start, stop = final_window
    final_peaks = peaks[(ends >= start) & (ends <= stop)]
    after = (ends > event) & (ends <= stop)
    if len(final_peaks) < 10 or np.count_nonzero(after) < 10:
        raise ValueError(f"too few tank periods after the event at {event * 1e9:.2f} ns")
    final = float(np.mean(final_peaks))
    if final <= 0:
        raise ValueError(f"no envelope after the event at {event * 1e9:.2f} ns")
    direction = 1.0 if final >= initial else -1.0
    overshoot = max(0.0, float(np.max(direction * (peaks[after] - final)))) / final * 100
    outside = np.flatnonzero(np.abs(peaks[after] - final) > band * final)
    settle = (ends[after][outside[-1]] - event) * 1e9 if len(outside) else 0.0
    return overshoot, settle


def bias_ns(time, current, start, window=2e-9):
    """Time from start after which every 2 ns mean of the tail bias (trim) is within 5% of the final one."""
    stop = time[-1]
    final = np.mean(current[time >= stop - 20e-9])
    if final <= 0:
        raise ValueError("tail bias is not positive at the end of the run")
    settled = start
    for left in np.arange(start, stop - window, window / 4):
        inside = (time >= left) & (time < left + window)
        if abs(np.mean(current[inside]) - final) > 0.05 * final:
            settled = left + window
    return (settled - start) * 1e9


def tune(time, differential, periods=20):
    """Frequency and differential peak swing over the last periods of a run."""
    tank = crossings(time, differential, 0.0)
    if len(tank) < periods + 1:
        raise ValueError(f"fewer than {periods} tank periods")
    last = tank[-periods - 1:]
    window = (time >= last[0]) & (time <= last[-1])
    frequency = periods / (last[-1] - last[0])
    return frequency * 1e-9, np.ptp(differential[window]) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.txt")
    parser.add_argument("--tune", action="store_true", help="print freq_ghz and swing_v of the last 20 periods only")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--start", type=float, default=2.05e-9, help="enable time, s")
    parser.add_argument("--step", type=float, default=130.05e-9, help="time of the reference step, s")
    parser.add_argument("--settle", type=float, default=20e-9, help="window for a final envelope, s")
    arguments = parser.parse_args(argv)
    try:
        time, outp, outn, clock, ready, tail = read(arguments.file)
        differential = outp - outn
        if arguments.tune:
            frequency, swing = tune(time, differential)
            print(f"swing_v = {swing:.4f}")
            if swing < LIVE_SWING:
                print(f"waveform.py: swing of {swing:.4f} V is under {LIVE_SWING} V, so no frequency", file=sys.stderr)
            else:
                print(f"freq_ghz = {frequency:.5f}")
            return 0
        edges = missing_edges(time, differential, clock, ready, arguments.vdd)
        before = time < arguments.step
        startup, steady = startup_ns(time[before], differential[before], arguments.start)
        bias = bias_ns(time[before], tail[before], arguments.start)
        ends, peaks = envelope(time, differential)
        if time[-1] < arguments.step + 2 * arguments.settle:
            raise ValueError("the run ends too soon after the reference step")
        wake = step_response(ends, peaks, arguments.start, 0.0,
                             (arguments.step - arguments.settle, arguments.step))
        step = step_response(ends, peaks, arguments.step, steady, (time[-1] - arguments.settle, time[-1]))
    except ValueError as error:
        print(f"waveform.py: {error}", file=sys.stderr)
        return 1
    print(f"missing_edges = {edges}")
    print(f"startup_ns = {startup:.3f}")
    print(f"steady_v = {steady:.4f}")
    print(f"bias_ns = {bias:.3f}")
    print(f"loop_wake_overshoot_pct = {wake[0]:.3f}")
    print(f"loop_wake_settle_ns = {wake[1]:.3f}")
    print(f"loop_step_overshoot_pct = {step[0]:.3f}")
    print(f"loop_step_settle_ns = {step[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Detector threshold and the clock path's lowest clean swing, from a tank swing that rises slowly."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from waveform import DIVIDE, crossings, envelope, read_run

# the comparator decision that completes the four-period qualification comes about
# half a divided period before the last of the four samples, three periods after the first
QUALIFY = 3.5
CLEAN_PERIODS = 16


def swing_at(ends, peaks, when):
    if not ends[0] <= when <= ends[-1]:
        raise ValueError(f"no tank swing known at {when * 1e9:.2f} ns")
    return float(np.interp(when, ends, peaks))


def divided_edges(time, clock, vdd):
    edges = crossings(time, clock, vdd / 2)
    if len(edges) < CLEAN_PERIODS + 2:
        raise ValueError(f"only {len(edges)} rises of clk_div")
    return edges


def clean_from(time, differential, edges):
    """Time from which every divided period is eight tank periods within half a tank period."""
    tank = crossings(time, differential, 0.0)
    if len(tank) < 2 * DIVIDE:
        raise ValueError("too few tank periods")
    tank_period = float(np.median(np.diff(tank)))
    bad = np.flatnonzero(np.abs(np.diff(edges) - DIVIDE * tank_period) > 0.5 * tank_period)
    first_good = bad[-1] + 1 if len(bad) else 0
    if len(edges) - 1 - first_good < CLEAN_PERIODS:
        raise ValueError(f"clk_div is not clean over the last {CLEAN_PERIODS} periods")
    return edges[first_good]


def threshold_figures(vectors):
    """Detector threshold and lowest clean swing, both as differential peaks in volts."""
    for name in ("time", "vdd", "outp", "outn", "clk_div", "ready"):
        if name not in vectors:
            raise ValueError(f"vector {name} missing")
    time = vectors["time"]
    vdd = float(np.median(vectors["vdd"]))
    differential = vectors["outp"] - vectors["outn"]
    ends, peaks = envelope(time, differential)
    if len(peaks) < 2 * DIVIDE:
        raise ValueError("too few tank periods")
    edges = divided_edges(time, vectors["clk_div"], vdd)
    clean = swing_at(ends, peaks, clean_from(time, differential, edges))
    ready_rise = crossings(time, vectors["ready"], vdd / 2)
    if len(ready_rise) == 0:
        raise ValueError("ready never rises")
    near = edges[edges < ready_rise[0]][-CLEAN_PERIODS // 2:]
    if len(near) < 3:
        raise ValueError("too few clk_div periods before ready")
    period = float(np.median(np.diff(near)))
    threshold = swing_at(ends, peaks, ready_rise[0] - QUALIFY * period)
    return threshold, clean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "threshold.txt")
    arguments = parser.parse_args(argv)
    try:
        threshold, clean = threshold_figures(read_run(arguments.file))
        if clean <= 0:
            raise ValueError("the clean swing is not positive")
    except ValueError as error:
        print(f"threshold.py: {error}", file=sys.stderr)
        return 1
    print(f"threshold_v = {threshold:.4f}")
    print(f"clean_swing_v = {clean:.4f}")
    print(f"threshold_ratio = {threshold / clean:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

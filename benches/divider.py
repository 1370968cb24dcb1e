#!/usr/bin/env python3
"""Figures of the divider bench: division ratio, shortest high phase, tank swing and supply current."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from waveform import crossings, read_run

PERIODS = 16
SUPPLY_FROM = 40e-9


def divider_figures(vectors):
    """Input periods per clk_div period, shortest high share and differential peak swing over
    the last 16 periods, and idd in mA."""
    for name in ("time", "vdd", "outp", "outn", "clk_div", "i(vdd)"):
        if name not in vectors:
            raise ValueError(f"vector {name} missing")
    time = vectors["time"]
    half = float(np.median(vectors["vdd"])) / 2
    rises = crossings(time, vectors["clk_div"], half)
    falls = crossings(time, vectors["clk_div"], half, rising=False)
    if len(rises) < PERIODS + 1:
        raise ValueError(f"only {len(rises)} rises of clk_div")
    window = rises[-PERIODS - 1:]
    period = (window[-1] - window[0]) / PERIODS

    # a divider that stopped early would still give old edges
    if time[-1] - window[-1] > 2 * period:
        raise ValueError("clk_div stopped before the end of the run")

    widths = []
    for rise in window[:-1]:
        after = falls[falls > rise]
        if len(after) == 0:
            raise ValueError("clk_div does not fall after a rise")
        widths.append(after[0] - rise)

    differential = vectors["outp"] - vectors["outn"]
    inputs = crossings(time, differential, 0.0)
    inputs = inputs[(inputs >= window[0]) & (inputs <= window[-1])]
    if len(inputs) < 2:
        raise ValueError("no input period inside the clk_div window")
    input_period = (inputs[-1] - inputs[0]) / (len(inputs) - 1)
    swing = np.ptp(differential[(time >= window[0]) & (time <= window[-1])]) / 2

    late = time >= SUPPLY_FROM
    if np.count_nonzero(late) < 2:
        raise ValueError(f"the run ends before {SUPPLY_FROM * 1e9:.0f} ns")
    supply = np.trapezoid(vectors["i(vdd)"][late], time[late]) / (time[late][-1] - time[late][0])
    if supply >= 0:
        raise ValueError("the supply sinks current")
    return period / input_period, min(widths) / period, swing, -supply * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "divider.txt")
    arguments = parser.parse_args(argv)
    try:
        ratio, high, swing, current = divider_figures(read_run(arguments.file))
    except ValueError as error:
        print(f"divider.py: {error}", file=sys.stderr)
        return 1
    print(f"divide_ratio = {ratio:.5f}")
    print(f"high_fraction = {high:.4f}")
    print(f"swing_v = {swing:.4f}")
    print(f"idd_ma = {current:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

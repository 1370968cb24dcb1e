#!/usr/bin/env python3
"""Count error of the counter test mode against the tank frequency of the same run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from waveform import crossings, read_run

GATE = 80e-9
DIVIDE = 8
BITS = 12


def count_figures(vectors):
    """Count read at done, the count that the tank frequency predicts, and the tank frequency."""
    time = vectors["time"]
    for name in ("vdd", "outp", "outn", "ready", "done") + tuple(f"count{bit}" for bit in range(BITS)):
        if name not in vectors:
            raise ValueError(f"vector {name} missing")
    half = float(np.median(vectors["vdd"])) / 2
    ready_rise = crossings(time, vectors["ready"], half)
    done_rise = crossings(time, vectors["done"], half)
    if len(ready_rise) == 0 or len(done_rise) == 0:
        raise ValueError("ready or done never rises")
    read_at = np.searchsorted(time, done_rise[0] + 1e-9)
    if read_at >= len(time):
        raise ValueError("the run ends within 1 ns of done")
    count = sum(int(vectors[f"count{bit}"][read_at] > half) << bit for bit in range(BITS))
    tank = crossings(time, vectors["outp"] - vectors["outn"], 0.0)
    tank = tank[(tank > ready_rise[0]) & (tank < done_rise[0])]
    if len(tank) < 100:
        raise ValueError(f"only {len(tank)} tank periods between ready and done")
    frequency = (len(tank) - 1) / (tank[-1] - tank[0])
    return count, GATE * frequency / DIVIDE, frequency


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "count.txt")
    arguments = parser.parse_args(argv)
    try:
        count, predicted, frequency = count_figures(read_run(arguments.file))
    except ValueError as error:
        print(f"count.py: {error}", file=sys.stderr)
        return 1
    print(f"count = {count}")
    print(f"count_predicted = {predicted:.3f}")
    print(f"count_tank_ghz = {frequency * 1e-9:.5f}")
    print(f"count_error = {abs(count - predicted):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

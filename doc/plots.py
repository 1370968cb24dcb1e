#!/usr/bin/env python3
"""Datasheet plots of SIALO from the figures of signoff sim runs.

collect reads the runs' spec/values.csv into doc/plots.csv, and plot draws the PNGs from
that file and from one wake run's waveform file.
"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from waveform import crossings, read  # noqa: E402

DATA = ROOT / "doc" / "plots.csv"
CONFIG = "signoff/sialo.toml"
LIMITS = ROOT / "signoff" / "sialo.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FIGURES = {"tune.freq_ghz", "tune.swing_v", "wake.ready_ns"}
# the runs' figures hold only while these are as they were at the runs' commit
SOURCES = ["cells", "spiral", "layout", "benches/tune.sp", "benches/wake.sp", "benches/waveform.py",
           "signoff/sialo.limits.toml"]
FIELDS = ["bench", "figure", "corner", "code", "qscale", "value", "unit"]


def row_figures(path=LIMITS):
    """Figure of each row of the limits file, as bench.name."""
    with open(path, "rb") as handle:
        return {row["name"]: row["figure"] for row in tomllib.load(handle).get("spec", [])}


def parse_where(text):
    """Corner and parameters of a values.csv place, such as 'tt code=7.0 qscale=0.7'."""
    words = text.split()
    if not words or words[0] not in CORNERS:
        raise ValueError(f"place {text!r} names no known corner")
    parameters = {}
    for word in words[1:]:
        match = re.fullmatch(r"(\w+)=(-?[\d.]+(?:e-?\d+)?)", word)
        if not match:
            raise ValueError(f"place {text!r} has an unread part {word!r}")
        parameters[match[1]] = float(match[2])
    return words[0], parameters


def read_values(folder, figures):
    """Records of one run folder's spec/values.csv, for the rows whose figure is wanted."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not rows or any(name not in rows[0] for name in ("row", "where", "value", "unit")):
        raise ValueError(f"{path} has no rows of row, where, value and unit")
    records = {}
    for row in rows:
        figure = figures.get(row["row"])
        if figure not in FIGURES:
            continue
        corner, parameters = parse_where(row["where"])
        try:
            value = float(row["value"])
        except ValueError:
            raise ValueError(f"{path}: row {row['row']} at {row['where']} has no number") from None
        if not np.isfinite(value):
            raise ValueError(f"{path}: row {row['row']} at {row['where']} is {row['value']}")
        bench, name = figure.split(".")
        key = (bench, name, corner, parameters.get("code"), parameters.get("qscale"))
        if key in records and records[key]["value"] != value:
            raise ValueError(f"{path}: {figure} at {row['where']} has two values")
        records[key] = {"bench": bench, "figure": name, "corner": corner, "code": parameters.get("code"),
                        "qscale": parameters.get("qscale"), "value": value, "unit": row["unit"]}
    if not records:
        raise ValueError(f"{path} holds none of {', '.join(sorted(FIGURES))}")
    return list(records.values())


def listing(values):
    return ",".join(f"{value:g}" for value in sorted(set(values)))


def command_of(records):
    """The signoff sim command that made one run's records."""
    bench = records[0]["bench"]
    corners = sorted({record["corner"] for record in records}, key=CORNERS.index)
    words = ["signoff sim", CONFIG, bench, "--corner", ",".join(corners)]
    words += [f"--at code={listing(record['code'] for record in records)}",
              f"--at qscale={listing(record['qscale'] for record in records)}"]
    if bench == "wake":
        words.append("--samples 0")
    return " ".join(words)


def unchanged_since(commit):
    """Full hash of commit, once git shows that the sources of the runs have not changed since."""
    try:
        full = subprocess.run(["git", "rev-parse", "--verify", f"{commit}^{{commit}}"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--name-only", full, "--", *SOURCES], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ValueError(f"git cannot check commit {commit}: {error}") from None
    if changed:
        raise ValueError(f"{', '.join(changed[:4])} changed since {commit}, so its runs are stale")
    return full


def collect(folders, commit):
    """First line and records of the data file."""
    figures = row_figures()
    records, commands = [], []
    for folder in folders:
        found = read_values(folder, figures)
        records += found
        commands.append(command_of(found))
    full = unchanged_since(commit)
    line = (f"# generated by /usr/bin/python3 doc/plots.py collect --commit {full[:7]} FOLDERS, from spec/values.csv "
            f"in the --out folders of these runs at commit {full[:7]}: " + "; ".join(commands))
    return line, records


def write_data(path, line, records):
    with open(path, "w", newline="") as handle:
        handle.write(line + "\n")
        writer = csv.DictWriter(handle, FIELDS, lineterminator="\n")
        writer.writeheader()
        for record in sorted(records, key=lambda item: (item["bench"], item["figure"], CORNERS.index(item["corner"]),
                                                        -(item["qscale"] or 0), item["code"] or 0)):
            writer.writerow({**record, "code": f"{record['code']:g}", "qscale": f"{record['qscale']:g}",
                             "value": f"{record['value']:g}"})


def read_data(path=DATA):
    """First line and records of the data file. A file that is not the generated one fails."""
    try:
        with open(path, newline="") as handle:
            line = handle.readline().rstrip("\n")
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not line.startswith("# generated by") or not rows or list(rows[0]) != FIELDS:
        raise ValueError(f"{path} is not a data file written by doc/plots.py collect")
    records = []
    for row in rows:
        try:
            records.append({**row, "code": float(row["code"]), "qscale": float(row["qscale"]),
                            "value": float(row["value"])})
        except (TypeError, ValueError):
            raise ValueError(f"{path}: unread row {row}") from None
    return line, records


def select(records, figure, corner, qscale, codes):
    """Values of one figure at one corner and qscale, in the order of codes. A missing one fails."""
    found = {record["code"]: record["value"] for record in records
             if f"{record['bench']}.{record['figure']}" == figure and record["corner"] == corner
             and record["qscale"] == qscale}
    missing = [code for code in codes if code not in found]
    if missing:
        raise ValueError(f"{figure} at {corner}, qscale {qscale:g} has no value at code {listing(missing)}")
    return [found[code] for code in codes]


def save(figure, path, note):
    figure.savefig(path, dpi=100, metadata={"Comment": note, "Software": None})


def plot_frequency(records, path, note):
    import matplotlib.pyplot as plt

    codes = list(range(8))
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    for corner in CORNERS:
        axes.plot(codes, select(records, "tune.freq_ghz", corner, 1.0, codes), marker="o", markersize=4, label=corner)
    axes.axhline(2.0, color="grey", linestyle="--", linewidth=1)
    axes.text(7, 2.005, "2.0 GHz", fontsize=8, color="grey", ha="right", va="bottom")
    axes.set_xlabel("code")
    axes.set_ylabel("tank frequency (GHz)")
    axes.set_title("Frequency against code, qscale 1, extracted core", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path, note)
    plt.close(figure)


def plot_swing(records, path, note):
    import matplotlib.pyplot as plt

    cases = [(0, 1.0), (7, 1.0), (0, 0.7), (7, 0.7)]
    width = 0.2
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    for index, (code, qscale) in enumerate(cases):
        values = [select(records, "tune.swing_v", corner, qscale, [code])[0] for corner in CORNERS]
        axes.bar(np.arange(len(CORNERS)) + (index - 1.5) * width, values, width, label=f"code {code}, qscale {qscale:g}")
    axes.axhline(0.6, color="grey", linestyle="--", linewidth=1, label="0.6 V")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(0, 1.5)
    axes.set_ylabel("differential swing, peak (V)")
    axes.set_title("Tank swing across corners, extracted core", fontsize=10)
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    save(figure, path, note)
    plt.close(figure)


def plot_wake(wake, records, path, note, stop=80e-9):
    import matplotlib.pyplot as plt

    time, outp, outn, clock, ready, _ = read(wake)
    rises = crossings(time, ready, 0.9)
    expected = select(records, "wake.ready_ns", "tt", 1.0, [0])[0]
    # the waveform must be the run whose ready time the data file holds, 2 ns of enable delay aside
    if len(rises) == 0 or abs((rises[0] - 2.05e-9) * 1e9 - expected) > 0.1:
        raise ValueError(f"{wake} is not the wake run of the data file, whose ready comes at {expected:g} ns")
    shown = time <= stop
    nanoseconds = time[shown] * 1e9
    figure, panels = plt.subplots(3, 1, figsize=(5.6, 4.4), sharex=True, gridspec_kw={"height_ratios": [2, 1, 1]})
    panels[0].plot(nanoseconds, (outp - outn)[shown], linewidth=0.4)
    panels[0].set_ylabel("outp - outn (V)", fontsize=8)
    panels[0].set_title(f"Wake at tt, code 0, qscale 1, extracted core: ready after {expected:.1f} ns", fontsize=10)
    panels[1].plot(nanoseconds, clock[shown], linewidth=0.6)
    panels[1].set_ylabel("clk_div (V)", fontsize=8)
    panels[2].plot(nanoseconds, ready[shown], linewidth=0.8)
    panels[2].set_ylabel("ready (V)", fontsize=8)
    panels[2].set_xlabel("time (ns), en rises at 2 ns")
    for panel in panels:
        panel.axvline(rises[0] * 1e9, color="grey", linestyle="--", linewidth=0.8)
        panel.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path, note)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("collect", help="write doc/plots.csv from run folders")
    gather.add_argument("runs", nargs="+", type=Path)
    gather.add_argument("--commit", required=True, help="commit of the circuits and benches that the runs used")
    draw = commands.add_parser("plot", help="write the PNGs from doc/plots.csv")
    draw.add_argument("--wake", required=True, type=Path, help="wake.txt of the wake run at tt, code 0, qscale 1")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "collect":
            write_data(DATA, *collect(arguments.runs, arguments.commit))
            return 0
        line, records = read_data()
        source = "doc/plots.csv, " + line.removeprefix("# ")
        note = "made by /usr/bin/python3 doc/plots.py plot --wake WAKE_TXT from "
        plot_frequency(records, ROOT / "doc" / "frequency.png", note + source)
        plot_swing(records, ROOT / "doc" / "swing.png", note + source)
        plot_wake(arguments.wake, records, ROOT / "doc" / "wake.png",
                  note + "the waveform of the wake run and " + source)
    except ValueError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

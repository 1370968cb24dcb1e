"""Merge the parallel fingers of an extracted netlist into one device each, with m."""

import argparse
import re
import sys
from pathlib import Path

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
JUNCTIONS = ("ad", "as", "pd", "ps")


def is_transistor(fields):
    return len(fields) >= 6 and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", fields[5]) is not None


def transistor(fields):
    """(name, drain, gate, source, body, model, parameters) of a kit MOSFET line, or None."""
    if not is_transistor(fields):
        return None
    parameters = dict(field.split("=", 1) for field in fields[6:])
    if "m" in parameters or "nf" in parameters or not {"w", "l", *JUNCTIONS} <= parameters.keys():
        raise ValueError(f"unexpected transistor parameters: {' '.join(fields)}")
    return fields[0], *fields[1:6], parameters


def merged(lines):
    """The lines with each group of parallel transistors as its first member, m set to the group's size.

    Fingers that share drain, gate, source, body, model, w and l are parallel. A finger drawn
    source-first has its junctions swapped, so that each terminal keeps its whole area and
    perimeter.
    """
    groups, out = {}, []
    for line in lines:
        device = transistor(line.split())
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, body, model, parameters = device
        key = (model, gate, body, parameters["w"], parameters["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"line": len(out), "name": name, "drain": drain, "source": source, "count": 0,
                           "sums": dict.fromkeys(JUNCTIONS, 0.0), "key": key}
            out.append(None)
        group = groups[key]
        flip = drain != group["drain"]
        for junction in JUNCTIONS:
            group["sums"][SWAPPED[junction] if flip else junction] += float(parameters[junction])
        group["count"] += 1

    for group in groups.values():
        model, gate, body, width, length, _ = group["key"]
        count = group["count"]
        junctions = " ".join(f"{junction}={group['sums'][junction] / count:.6g}" for junction in JUNCTIONS)
        out[group["line"]] = (f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                              f"{junctions} w={width} l={length}" + (f" m={count}" if count > 1 else ""))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="signoff's extraction of the cell")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args()
    try:
        lines = args.netlist.read_text().splitlines()
        if not lines or not lines[0].startswith("* ") or "extracted by" not in lines[0]:
            raise ValueError(f"{args.netlist} is not an extracted netlist")
        name = lines[0][2:].split(",")[0]
        body = merged(lines[1:])
    except (OSError, ValueError) as error:
        print(f"fingers.py: {error}", file=sys.stderr)
        return 1
    before, after = (sum(is_transistor(line.split()) for line in part) for part in (lines, body))
    header = f"* {name}, parallel fingers merged by layout/fingers.py from {args.netlist}"
    args.output.write_text("\n".join([header, *body, ""]))
    print(f"{name}: {before} transistors in {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

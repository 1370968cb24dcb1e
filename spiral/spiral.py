#!/usr/bin/env python3
"""Lumped model of the SIALO tank spiral.

The inductance is the modified-Wheeler expression for a square spiral and the series
resistance is the sheet resistance times the conductor length in squares, both from
section II of "Spiral Inductor Design for Quality Factor" (Lee and Kim). The oxide
capacitance is the first-order figure of section 2 of "Analytical Optimization of High
Performance and High Quality Factor MEMS Spiral Inductor" (Pirouznia and Ganji), taken
from the PDK's top-metal area and fringe capacitance, half to each terminal.
"""

import argparse
import numbers
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MU0 = 4e-7 * np.pi
K1 = 2.34
K2 = 2.75

# tank spiral on met5
TURNS = 4
WIDTH_UM = 20.0
SPACING_UM = 2.0
INNER_UM = 120.0

# met5 at tt, from the locked corner table
MET5_RS = 0.0275
MET5_CA = 6.32
MET5_CF = 38.85

# the kit's met5 resistor, whose temperature coefficients the series resistance follows
MET5_MODEL = "sky130_fd_pr__res_generic_m5"
KIT_MODELS = (
    "sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice",
    "sky130A/libs.tech/combined/continuous/models_resistors.spice",
)


@dataclass(frozen=True)
class Spiral:
    turns: int
    width_um: float
    spacing_um: float
    inner_um: float

    def __post_init__(self):
        for name in ("turns", "width_um", "spacing_um", "inner_um"):
            value = getattr(self, name)
            if value is None:
                raise ValueError(f"{name} is missing")
            if not isinstance(value, numbers.Real) or not np.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be a non-negative number, not {value!r}")
        if self.turns < 1 or self.width_um == 0 or self.inner_um == 0:
            raise ValueError("turns, width_um and inner_um must be greater than zero")
        if self.inner_um < self.width_um:
            raise ValueError(f"inner_um ({self.inner_um:g}) must not be smaller than width_um ({self.width_um:g})")

    @property
    def build_um(self):
        return self.turns * self.width_um + (self.turns - 1) * self.spacing_um

    @property
    def outer_um(self):
        return self.inner_um + 2 * self.build_um

    @property
    def mean_um(self):
        return self.inner_um + self.build_um

    @property
    def inductance(self):
        fill = self.build_um / self.mean_um
        return K1 * MU0 * self.turns**2 * self.mean_um * 1e-6 / (1 + K2 * fill)

    @property
    def squares(self):
        n, w, s = self.turns, self.width_um, self.spacing_um
        return 4 * ((n * self.inner_um + n * (n - 1) * (w + s)) / w + 0.56 * n + 0.11)

    @property
    def length_um(self):
        return self.squares * self.width_um

    def resistance(self, sheet):
        return self.squares * sheet

    def quality(self, sheet, frequency, qscale=1.0):
        return 2 * np.pi * frequency * self.inductance / (self.resistance(sheet) / qscale)

    def oxide_capacitance(self, area_af, fringe_af):
        """Metal to substrate, for the whole spiral, in farads."""
        area = self.length_um * self.width_um
        perimeter = 2 * self.length_um
        return (area * area_af + perimeter * fringe_af) * 1e-18


def met5_temperature(pdk_root):
    """tc1, tc2 and nominal temperature of the kit's met5 resistor model."""
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set, so the met5 resistor model cannot be read")
    for relative in KIT_MODELS:
        path = Path(pdk_root) / relative
        if not path.is_file():
            continue
        text = path.read_text()
        model = re.search(rf"^\.model\s+{MET5_MODEL}\s+r\b(.*)$", text, re.M | re.I)
        if model is None:
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", model[1]))
        values = {}
        for key, names in (("tc1", ("tc1", "tc1r")), ("tc2", ("tc2", "tc2r")), ("tnom", ("tnom", "tref"))):
            found = next((fields[name] for name in names if name in fields), None)
            if found is None:
                raise ValueError(f"{path}: {MET5_MODEL} has no {key}")
            found = found.strip("{}")
            parameter = re.search(rf"^\.param\s+{re.escape(found)}\s*=\s*(\S+)", text, re.M | re.I)
            try:
                values[key] = float(parameter[1] if parameter else found)
            except ValueError:
                raise ValueError(f"{path}: cannot read {key} of {MET5_MODEL} from {found!r}") from None
        return values["tc1"], values["tc2"], values["tnom"]
    raise ValueError(f"no {MET5_MODEL} model under {pdk_root}")


def netlist(spiral, tc1, tc2, tnom):
    inductance = spiral.inductance
    return f"""* sialo_spiral: written by spiral/spiral.py, do not edit
* {spiral.turns} turns, W {spiral.width_um:g} um, S {spiral.spacing_um:g} um, Di {spiral.inner_um:g} um, outer {spiral.outer_um:g} um on met5
* L {inductance * 1e9:.4f} nH, {spiral.squares:.2f} squares, {spiral.length_um:.1f} um long
* series resistance follows met5_rs at the kit's nominal temperature and is divided by qscale, so Q scales with qscale
* oxide capacitance from met5_ca (aF/um2) and met5_cf (aF/um), half to each terminal
.subckt sialo_spiral a b vss
.param squares={spiral.squares:.6g} area={spiral.length_um * spiral.width_um:.6g} perimeter={2 * spiral.length_um:.6g}
* temperature coefficients and nominal temperature of the kit's {MET5_MODEL}
.model sialo_spiral_met5 r tc1={tc1:g} tc2={tc2:g} tnom={tnom:g}
lseries a mid {inductance:.6g}
rseries mid b sialo_spiral_met5 r={{squares*met5_rs/qscale}}
coxa a vss {{(area*met5_ca+perimeter*met5_cf)*0.5e-18}}
coxb b vss {{(area*met5_ca+perimeter*met5_cf)*0.5e-18}}
.ends sialo_spiral
"""


def write(path, text):
    """Replace path at once, so that a failed write leaves no partial model behind."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compute the tank spiral and write its lumped subcircuit.")
    parser.add_argument("--turns", type=int, default=TURNS)
    parser.add_argument("--width", type=float, default=WIDTH_UM, help="conductor width, um")
    parser.add_argument("--spacing", type=float, default=SPACING_UM, help="turn spacing, um")
    parser.add_argument("--inner", type=float, default=INNER_UM, help="inner diameter, um")
    parser.add_argument("--frequency", type=float, default=2e9)
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("sialo_spiral.spice"))
    arguments = parser.parse_args(argv)
    try:
        if not np.isfinite(arguments.frequency) or arguments.frequency <= 0:
            raise ValueError(f"frequency must be a finite number above zero, not {arguments.frequency:g}")
        spiral = Spiral(arguments.turns, arguments.width, arguments.spacing, arguments.inner)
        tc1, tc2, tnom = met5_temperature(os.environ.get("PDK_ROOT"))
    except ValueError as error:
        print(f"spiral.py: {error}", file=sys.stderr)
        return 2
    print(f"inductance_nh = {spiral.inductance * 1e9:.4f}")
    print(f"resistance_ohm = {spiral.resistance(MET5_RS):.4f}")
    print(f"quality = {spiral.quality(MET5_RS, arguments.frequency):.3f}")
    print(f"oxide_pf_per_terminal = {spiral.oxide_capacitance(MET5_CA, MET5_CF) * 0.5e12:.4f}")
    try:
        write(arguments.output, netlist(spiral, tc1, tc2, tnom))
    except OSError as error:
        print(f"spiral.py: cannot write {arguments.output}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

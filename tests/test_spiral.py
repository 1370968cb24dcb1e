import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spiral"))

import spiral  # noqa: E402


def close(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * abs(expected)


def netlist_resistance(text, sheet, qscale):
    """Evaluate the series resistor of a written sialo_spiral at 27 C."""
    squares = float(re.search(r"squares=(\S+)", text)[1])
    expression = re.search(r"^rseries \S+ \S+ \{([^}]*)\}", text, re.M)[1]
    return eval(expression, {}, {"squares": squares, "met5_rs": sheet, "qscale": qscale})


# hand-worked default case of section II of "Spiral Inductor Design for Quality Factor":
# W 10 um, S 1 um, Di 50 um, three turns, 40 mOhm/sq, 2 GHz.
# d_avg = 50 + 30 + 2 = 82 um, rho = 32 / 82 = 0.3902
# L = 2.34 mu0 9 (82 um) / (1 + 2.75 * 0.3902) = 1.0468 nH
# squares = 4 (21.6 + 1.68 + 0.11) = 93.56, R = 3.742 ohm, Q = 2 pi 2 GHz L / R = 3.515
def test_hand_worked_case():
    case = spiral.Spiral(3, 10.0, 1.0, 50.0)
    assert close(case.inductance, 1.0468e-9)
    assert close(case.resistance(0.040), 3.742)
    assert close(case.quality(0.040, 2e9), 3.515)


def test_tank_spiral_matches_plan():
    tank = spiral.Spiral(spiral.TURNS, spiral.WIDTH_UM, spiral.SPACING_UM, spiral.INNER_UM)
    assert tank.outer_um == 292
    assert close(tank.inductance, 4.51e-9)
    assert close(tank.resistance(0.0275), 4.35)
    assert close(tank.oxide_capacitance(6.32, 38.85) / 2, 0.32e-12, 0.02)


def test_quality_halves_when_sheet_resistance_doubles():
    case = spiral.Spiral(3, 10.0, 1.0, 50.0)
    assert close(case.quality(0.080, 2e9), case.quality(0.040, 2e9) / 2, 1e-9)


def test_qscale_scales_quality_in_written_netlist(tmp_path):
    output = tmp_path / "spiral.spice"
    assert spiral.main(["--output", str(output)]) == 0
    text = output.read_text()
    full = netlist_resistance(text, 0.0275, 1.0)
    derated = netlist_resistance(text, 0.0275, 0.7)
    assert close(full, 4.35)
    # Q is wL/R, so Q at qscale 0.7 is 0.7 of Q at qscale 1
    assert close(full / derated, 0.7)


def test_committed_netlist_is_current(tmp_path):
    output = tmp_path / "spiral.spice"
    assert spiral.main(["--output", str(output)]) == 0
    assert output.read_text() == (ROOT / "spiral" / "sialo_spiral.spice").read_text()


@pytest.mark.parametrize("arguments, message", [
    (["--width", "-20"], "width_um"),
    (["--inner", "-1"], "inner_um"),
    (["--spacing", "-2"], "spacing_um"),
    (["--turns", "0"], "turns"),
])
def test_negative_dimension_fails(tmp_path, arguments, message):
    output = tmp_path / "spiral.spice"
    done = subprocess.run([sys.executable, str(ROOT / "spiral" / "spiral.py"), *arguments, "--output", str(output)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_missing_dimension_fails(tmp_path):
    output = tmp_path / "spiral.spice"
    done = subprocess.run([sys.executable, str(ROOT / "spiral" / "spiral.py"), "--width", "--output", str(output)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not output.exists()
    with pytest.raises(ValueError, match="missing"):
        spiral.Spiral(3, None, 1.0, 50.0)

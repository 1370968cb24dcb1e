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
    expression = re.search(r"^rseries \S+ \S+ \S+ r=\{([^}]*)\}", text, re.M)[1]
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


@pytest.mark.parametrize("frequency", ["0", "-2e9", "nan", "inf"])
def test_frequency_not_above_zero_fails(tmp_path, frequency):
    output = tmp_path / "spiral.spice"
    done = subprocess.run([sys.executable, str(ROOT / "spiral" / "spiral.py"), "--frequency", frequency,
                           "--output", str(output)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "frequency" in done.stderr
    assert not output.exists()


def test_inner_diameter_below_width_fails(tmp_path):
    with pytest.raises(ValueError, match="inner_um"):
        spiral.Spiral(3, 10.0, 1.0, 8.0)
    spiral.Spiral(3, 10.0, 1.0, 10.0)
    output = tmp_path / "spiral.spice"
    done = subprocess.run([sys.executable, str(ROOT / "spiral" / "spiral.py"), "--inner", "15",
                           "--output", str(output)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "inner_um" in done.stderr
    assert not output.exists()


NGSPICE_MODELS = """\
.param   tc1rm5= 3.500e-3
.param   tc2rm5= -7.500e-7
.model sky130_fd_pr__res_generic_m4 r tc1r = {tc1rm4} tc2r = {tc2rm4} rsh = {rm4} tnom = 25.0
.model sky130_fd_pr__res_generic_m5 r tc1r = {tc1rm5} tc2r = {tc2rm5} rsh = {rm5} dw = {"-tol_m5/2"} tnom = 30.0
"""

COMBINED_MODELS = """\
.param   tc1sky130_fd_pr__res_generic_m5=   2.000e-3
.param   tc2sky130_fd_pr__res_generic_m5=  -5.000e-7
.model sky130_fd_pr__res_generic_m5 r tc1 = {tc1sky130_fd_pr__res_generic_m5} tc2 = {tc2sky130_fd_pr__res_generic_m5} rsh = {rs} tref = 35
"""


def kit(tmp_path, relative, text):
    path = tmp_path / "pdk" / "sky130A" / "libs.tech" / relative
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path / "pdk"


def test_met5_temperature_from_ngspice_models(tmp_path):
    root = kit(tmp_path, "ngspice/sky130_fd_pr__model__r+c.model.spice", NGSPICE_MODELS)
    assert spiral.met5_temperature(root) == pytest.approx((3.5e-3, -7.5e-7, 30.0))


def test_met5_temperature_from_combined_models(tmp_path):
    root = kit(tmp_path, "combined/continuous/models_resistors.spice", COMBINED_MODELS)
    assert spiral.met5_temperature(root) == pytest.approx((2.0e-3, -5.0e-7, 35.0))


def test_met5_temperature_of_installed_kit():
    tc1, tc2, tnom = spiral.met5_temperature(spiral.os.environ.get("PDK_ROOT"))
    assert tc1 == pytest.approx(3.5e-3) and tc2 < 0 and tnom != 27


@pytest.mark.parametrize("text", [None, NGSPICE_MODELS.replace("tnom = 30.0", ""),
                                  NGSPICE_MODELS.replace(".param   tc1rm5= 3.500e-3", ".param   tc1rm5= x")])
def test_met5_model_missing_or_garbled_fails(tmp_path, text):
    root = tmp_path / "nokit"
    if text is not None:
        root = kit(tmp_path, "ngspice/sky130_fd_pr__model__r+c.model.spice", text)
    with pytest.raises(ValueError):
        spiral.met5_temperature(root)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        spiral.met5_temperature(None)


def test_written_netlist_follows_kit(tmp_path):
    output = tmp_path / "spiral.spice"
    assert spiral.main(["--output", str(output)]) == 0
    tc1, tc2, tnom = spiral.met5_temperature(spiral.os.environ.get("PDK_ROOT"))
    model = re.search(r"^\.model sialo_spiral_met5 r (.*)$", output.read_text(), re.M)[1]
    fields = dict(field.split("=") for field in model.split())
    assert float(fields["tc1"]) == pytest.approx(tc1)
    assert float(fields["tc2"]) == pytest.approx(tc2)
    assert float(fields["tnom"]) == pytest.approx(tnom)


def test_failed_write_leaves_old_model(tmp_path, monkeypatch):
    output = tmp_path / "spiral.spice"
    output.write_text("old model\n")

    def broken(*_):
        raise OSError("disk full")

    monkeypatch.setattr(spiral.os, "replace", broken)
    assert spiral.main(["--output", str(output)]) == 1
    assert output.read_text() == "old model\n"
    assert [path.name for path in tmp_path.iterdir()] == ["spiral.spice"]

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "sialo_model.sv", ROOT / "tests" / "model" / "sialo_model_tb.sv"]


def simulate(tmp_path, **parameters):
    """Build the model's testbench with parameter overrides and run it; returns the exit code and output."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / "sialo_model_tb"
    overrides = [f"-Psialo_model_tb.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides, *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def test_known_answers(tmp_path):
    code, output = simulate(tmp_path)
    assert code == 0, output
    assert "FAIL" not in output
    assert "every check passed" in output


def test_negative_capacitance_stops(tmp_path):
    code, output = simulate(tmp_path, capacitance="-2.12e-12")
    assert code != 0
    assert "sialo_model: capacitance -2.12e-12 F must be above zero" in output


def test_zero_inductance_stops(tmp_path):
    code, output = simulate(tmp_path, inductance="0.0")
    assert code != 0
    assert "sialo_model: inductance 0 H must be above zero" in output


@pytest.mark.parametrize("bit", [0, 1, 2])
def test_unknown_code_bit_stops(tmp_path, bit):
    code, output = simulate(tmp_path, unknown_bit=bit)
    assert code != 0
    assert "is unknown when en rises" in output
    assert "every check passed" not in output


def test_overdamped_tank_stops(tmp_path):
    code, output = simulate(tmp_path, quality="0.5")
    assert code != 0
    assert "sialo_model: the tank cannot oscillate at code 0" in output


def test_weak_core_stops(tmp_path):
    code, output = simulate(tmp_path, loss_multiple="0.9")
    assert code != 0
    assert "does not exceed the tank loss" in output

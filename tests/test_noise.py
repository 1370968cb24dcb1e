import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402

BOLTZMANN = 1.380649e-23
INDUCTANCE = 4.5e-9
CAPACITANCE = 1.1e-12
RESISTANCE = 800.0
TEMPERATURE = 27.0
TANK = 1 / (2 * np.pi * np.sqrt(INDUCTANCE * CAPACITANCE))


def test_leeson_hand_worked():
    # 2 F k T / Ps = 2 * 2 * 1.380649e-23 * 300.15 / 1e-3 = 1.65760e-17
    # f0 / (2 Q df) = 2e9 / (2 * 10 * 1e6) = 100, so the bracket is 10001
    # 10 log10(1.65760e-17 * 10001) = -127.805 dBc/Hz
    assert noise.leeson_dbc(1e6, 2e9, 10, 1e-3, 2, 27) == pytest.approx(-127.805, abs=0.01)


def test_leeson_scales_with_its_parts():
    base = noise.leeson_dbc(1e6, 2e9, 10, 1e-3, 2, 27)
    assert noise.leeson_dbc(1e6, 2e9, 10, 2e-3, 2, 27) == pytest.approx(base - 3.01, abs=0.01)
    assert noise.leeson_dbc(1e6, 2e9, 10, 1e-3, 4, 27) == pytest.approx(base + 3.01, abs=0.01)
    assert noise.leeson_dbc(1e6, 2e9, 20, 1e-3, 2, 27) == pytest.approx(base - 6.02, abs=0.01)
    assert noise.leeson_dbc(2e6, 2e9, 10, 1e-3, 2, 27) == pytest.approx(base - 6.02, abs=0.01)


@pytest.mark.parametrize("position", range(6))
@pytest.mark.parametrize("value", [0.0, -1.0, np.nan])
def test_leeson_refuses_a_part_not_positive(position, value):
    parts = [1e6, 2e9, 10, 1e-3, 2, 27]
    parts[position] = value
    with pytest.raises(ValueError, match="not a positive number"):
        noise.leeson_dbc(*parts)


def admittances(frequency, negative=-2e-3):
    """A parallel RLC tank: running, with a negative conductance across it, and idle."""
    omega = 2 * np.pi * frequency
    susceptance = omega * CAPACITANCE - 1 / (omega * INDUCTANCE)
    return negative + 1j * susceptance, 1 / RESISTANCE + 1j * susceptance


def test_tank_of_parallel_rlc():
    frequency = np.linspace(1.2e9, 3.2e9, 401)
    zero, capacitance, resistance = noise.tank(frequency, *admittances(frequency))
    assert zero == pytest.approx(TANK, rel=1e-4)
    # a parallel tank's susceptance slope at resonance is twice its capacitance
    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-3)
    assert resistance == pytest.approx(RESISTANCE, rel=1e-6)


def test_tank_with_inverted_susceptance_fails():
    frequency = np.linspace(1.2e9, 3.2e9, 401)
    running, idle = admittances(frequency)
    with pytest.raises(ValueError, match="never crosses zero"):
        noise.tank(frequency, np.conj(running), idle)


def test_tank_with_negative_idle_conductance_fails():
    frequency = np.linspace(1.2e9, 3.2e9, 401)
    running, _ = admittances(frequency)
    with pytest.raises(ValueError, match="not positive"):
        noise.tank(frequency, running, running)


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def noise_vectors(carrier, density, bodies=3, silent=None):
    vectors = {"frequency": np.array([carrier - 1e6, carrier, carrier + 1e6]),
               "inoise_spectrum": np.sqrt(np.full(3, density)),
               "onoise_spectrum": np.full(3, 1e-8)}
    for index in range(bodies):
        vectors[f"onoise_r.xcell.xr{index}.rbody"] = np.full(3, 0.0 if index == silent else 1e-10)
        vectors[f"onoise_r.xcell.xr{index}.rbody_thermal"] = np.full(3, 1e-10)
    return vectors


def test_noise_current_is_mean_of_sidebands():
    vectors = noise_vectors(2e9, 1e-22)
    vectors["inoise_spectrum"] = np.sqrt(np.array([1e-22, 9e-22, 3e-22]))
    current, carrier = noise.noise_current(vectors, 2e9, 1e6)
    assert current == pytest.approx(2e-22, rel=1e-9)
    assert carrier == 2e9


@pytest.mark.parametrize("carrier, offset", [(2.01e9, 1e6), (2e9, 2e6)])
def test_noise_points_elsewhere_fail(carrier, offset):
    with pytest.raises(ValueError, match="not"):
        noise.noise_current(noise_vectors(carrier, 1e-22), 2e9, offset)


def test_poly_noise_counts_bodies():
    total, count = noise.poly_noise(noise_vectors(2e9, 1e-22, bodies=3), 3)
    assert count == 3
    assert total == pytest.approx(np.full(3, 3e-20))


def test_silent_poly_resistor_fails():
    with pytest.raises(ValueError, match="make no noise"):
        noise.poly_noise(noise_vectors(2e9, 1e-22, silent=1), 3)


def test_missing_poly_resistor_fails():
    with pytest.raises(ValueError, match="only 2 poly resistor"):
        noise.poly_noise(noise_vectors(2e9, 1e-22, bodies=2), 3)


NETLIST = """\
.subckt leaf a b vss
XR1 a mid vss sky130_fd_pr__res_high_po w=0.35 l=10
XR2 mid b vss sky130_fd_pr__res_high_po_0p35 l=20
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends leaf
.subckt pair a b vss
X1 a b vss leaf
X2 b a vss leaf
XR3 a b vss sky130_fd_pr__res_high_po w=0.69 l=5
.ends pair
.subckt unused a b vss
XR4 a b vss sky130_fd_pr__res_high_po w=0.35 l=5
.ends unused
"""


def test_poly_instances_follow_the_hierarchy(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert noise.poly_instances(path, "* deck\nXTOP p n 0 pair\nXLEAF p n 0 leaf\n") == 7


def write_run(folder, swing, density, bodies=3):
    """Waveform, ac sweeps, noise result, deck and netlist of a run of the RLC tank above."""
    time = np.arange(0, 40e-9, 5e-12)
    differential = swing * np.sin(2 * np.pi * TANK * time)
    np.savetxt(folder / "tank.txt", np.column_stack([time, 1 + differential / 2, 1 - differential / 2]),
               header="time v(outp) v(outn)", comments="")
    frequency = np.linspace(1.2e9, 3.2e9, 401)
    for name, values in zip(("ac_running.txt", "ac_idle.txt"), admittances(frequency)):
        np.savetxt(folder / name, np.column_stack([frequency, values.real, values.imag]),
                   header="frequency y_re y_im", comments="")
    carrier = float(f"{TANK:.6g}")
    write_raw(folder / noise.RAW, noise_vectors(carrier, density, bodies))
    (folder / noise.DECK).write_text("* deck\nXTANK outp outn 0 cell\n")
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt cell a b vss\n" + "".join(
        f"XR{index} a b vss sky130_fd_pr__res_high_po w=0.35 l=10\n" for index in range(bodies)) + ".ends cell\n")
    return netlist


def test_estimate_of_rlc_tank(tmp_path):
    # F = 3, so the noise current is three times the tank's own 4 k T / R
    kelvin = TEMPERATURE + 273.15
    density = 3 * 4 * BOLTZMANN * kelvin / RESISTANCE
    netlist = write_run(tmp_path, 1.0, density)
    figures = noise.estimate(tmp_path, netlist, TEMPERATURE, 1e6)
    q = 2 * np.pi * TANK * CAPACITANCE * RESISTANCE
    assert figures["tank_ghz"] == pytest.approx(TANK * 1e-9, rel=1e-4)
    assert figures["tank_q"] == pytest.approx(q, rel=1e-3)
    assert figures["noise_factor"] == pytest.approx(3, rel=1e-3)
    # 1 V peak across 800 ohm is 0.625 mW, -2.04 dBm
    assert figures["carrier_dbm"] == pytest.approx(-2.04, abs=0.02)
    # by hand: Q = 2 pi 2.2621 GHz 1.1 pF 800 ohm = 12.51, f0 / (2 Q df) = 90.43, bracket 8178
    # 2 F k T / Ps = 6 * 4.1440e-21 / 6.25e-4 = 3.9782e-17, and 10 log10(3.9782e-17 * 8178) = -124.88
    assert figures["pn_1mhz_dbc"] == pytest.approx(-124.88, abs=0.02)
    assert figures["poly_resistors"] == 3


def test_estimate_follows_the_swing(tmp_path):
    density = 3 * 4 * BOLTZMANN * (TEMPERATURE + 273.15) / RESISTANCE
    low = noise.estimate(tmp_path, write_run(tmp_path, 1.0, density), TEMPERATURE, 1e6)["pn_1mhz_dbc"]
    high = noise.estimate(tmp_path, write_run(tmp_path, 2.0, density), TEMPERATURE, 1e6)["pn_1mhz_dbc"]
    assert high == pytest.approx(low - 6.02, abs=0.02)


@pytest.mark.parametrize("content", [None, b"", b"garbled\n", b"Title: x\nFlags: real\nNo. Variables: 2\n"
                                     b"No. Points: 3\nVariables:\n\t0\tfrequency\tf\n\t1\tinoise_spectrum\tc\n"
                                     b"Binary:\n\x00\x01"])
def test_missing_or_garbled_noise_result_fails(tmp_path, content):
    netlist = write_run(tmp_path, 1.0, 1e-22)
    raw = tmp_path / "noise.raw"
    raw.unlink()
    if content is not None:
        raw.write_bytes(content)
    with pytest.raises(ValueError):
        noise.estimate(tmp_path, netlist, TEMPERATURE, 1e6)


def test_noise_result_without_input_noise_fails(tmp_path):
    netlist = write_run(tmp_path, 1.0, 1e-22)
    vectors = noise_vectors(float(f"{TANK:.6g}"), 1e-22)
    del vectors["inoise_spectrum"]
    write_raw(tmp_path / "noise.raw", vectors)
    with pytest.raises(ValueError, match="no inoise_spectrum"):
        noise.estimate(tmp_path, netlist, TEMPERATURE, 1e6)


def test_failing_deck_fails(tmp_path):
    with pytest.raises(ValueError, match="ngspice failed"):
        noise.simulate(tmp_path, "* broken deck\nR1 a 0 1k\n.control\nnoise v(a) inothere lin 3 1 3\n.endc\n.end\n")


def test_deck_on_klu_fails(tmp_path):
    with pytest.raises(ValueError, match="KLU"):
        noise.simulate(tmp_path, "* klu deck\n.option klu\nR1 a 0 1k\nI1 0 a dc 1m\n.control\nop\n.endc\n.end\n")


def test_script_without_signoff_environment_fails():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "noise.py:" in done.stderr

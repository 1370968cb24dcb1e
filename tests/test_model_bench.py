import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

VDD = 1.8
STEP = 5e-12
TANK = 2.29e9


def tank_run(frequency=TANK, held=1.1, kick_at=5.5e-9, end=40e-9):
    """A tank that is quiet until the kick, then grows from 0.07 V to held, with the trim settling to 0.68 V."""
    time = np.arange(0, end, STEP)
    grow = np.clip(time - kick_at, 0, None)
    peak = np.where(time < kick_at, 1e-3, np.minimum(held, 0.07 * np.exp(grow / 2e-9)))
    differential = peak * np.sin(2 * np.pi * frequency * time)
    return {
        "time": time,
        "outp": 1.1 + differential / 2,
        "outn": 1.1 - differential / 2,
        "xdut.trim": 0.68 + 0.1 * np.exp(-time / 5e-9),
        "xdut.kicked": np.where(time > kick_at, VDD, 0.0),
    }


def test_spiral_branch_hand_worked():
    # 158.2 squares at 32 mohm/sq is 5.0624 ohm; at 100 C, 70 K above the model's 30 C,
    # 1 + 3.5e-3 * 70 - 7.5e-7 * 4900 = 1.241325, over qscale 0.7 gives 8.9774 ohm
    inductance, resistance = model.spiral_branch(0.032, 100.0, 0.7)
    assert inductance == pytest.approx(4.512e-9, rel=1e-3)
    assert resistance == pytest.approx(8.9774, rel=1e-4)


def test_spiral_branch_follows_qscale():
    _, full = model.spiral_branch(0.0275, 27.0, 1.0)
    _, half = model.spiral_branch(0.0275, 27.0, 0.5)
    assert half == pytest.approx(2 * full, rel=1e-9)


@pytest.mark.parametrize("sheet, qscale", [(-0.0275, 1.0), (0.0275, 0.0)])
def test_spiral_branch_refuses_bad_settings(sheet, qscale):
    with pytest.raises(ValueError):
        model.spiral_branch(sheet, 27.0, qscale)


def test_top_level_drops_includes():
    text = (ROOT / "cells" / "sialo.spice").read_text()
    top = model.top_level(text)
    assert ".include" not in top
    assert ".subckt sialo vdd" in top and "XSPIRAL" in top


def test_top_level_needs_the_macro():
    with pytest.raises(ValueError, match="no .subckt sialo"):
        model.top_level(".subckt other a b\n.ends other\n")


def test_series_branch_removed_and_oxide_kept():
    text = (ROOT / "spiral" / "sialo_spiral.spice").read_text()
    oxide = model.without_series_branch(text)
    assert "lseries" not in oxide and "rseries" not in oxide
    assert "coxa" in oxide and "coxb" in oxide


def test_series_branch_must_be_there():
    with pytest.raises(ValueError, match="lseries"):
        model.without_series_branch(".subckt sialo_spiral a b vss\ncoxa a vss 1p\n.ends\n")


def test_forced_top_brings_out_trim():
    top = model.forced_top(model.top_level((ROOT / "cells" / "sialo.spice").read_text()))
    assert ".subckt sialo_held vdd vss iref en code0 code1 code2 range outp outn clk_div ready trim_held" in top
    assert "VHOLD trim trim_held 0" in top
    assert ".ends sialo_held" in top


def test_forced_top_needs_trim():
    with pytest.raises(ValueError, match="trim"):
        model.forced_top(".subckt sialo a b\nXCORE a b sialo_core\n.ends sialo\n")


def test_tank_figures_known_signal():
    figures = model.tank_figures(tank_run(), VDD)
    assert figures["frequency"] == pytest.approx(TANK, rel=1e-4)
    assert figures["held"] == pytest.approx(1.1, rel=1e-3)
    assert figures["trim"] == pytest.approx(0.68, abs=1e-3)
    assert figures["kick_time"] == pytest.approx(5.5e-9, abs=STEP)
    assert 0.06 < figures["kick"] < 0.1


def test_tank_figures_two_frequencies():
    assert model.tank_figures(tank_run(frequency=1.75e9), VDD)["frequency"] == pytest.approx(1.75e9, rel=1e-4)


def test_tank_figures_need_the_kick():
    vectors = tank_run()
    vectors["xdut.kicked"] = np.zeros_like(vectors["time"])
    with pytest.raises(ValueError, match="kick"):
        model.tank_figures(vectors, VDD)


def test_tank_figures_need_every_vector():
    vectors = tank_run()
    del vectors["xdut.trim"]
    with pytest.raises(ValueError, match="xdut.trim"):
        model.tank_figures(vectors, VDD)


def test_tank_figures_dead_tank():
    vectors = tank_run()
    vectors["outp"] = vectors["outn"] + 1e-3
    with pytest.raises(ValueError, match="tank periods"):
        model.tank_figures(vectors, VDD)


def test_admittance_known_answer():
    # i = g v + c dv/dt on an uneven time grid
    time = np.sort(np.concatenate([np.arange(0, 20e-9, 10e-12), np.arange(3e-12, 20e-9, 37e-12)]))
    omega = 2 * np.pi * model.DRIVE_FREQUENCY
    voltage = 0.9 * np.sin(omega * time)
    current = -1.1e-3 * voltage + 1.05e-12 * 0.9 * omega * np.cos(omega * time)
    value = model.admittance(time, voltage, current, model.DRIVE_FREQUENCY, 5e-9, 15e-9)
    assert value.real == pytest.approx(-1.1e-3, rel=1e-3)
    assert value.imag / omega == pytest.approx(1.05e-12, rel=1e-3)


def test_admittance_window_outside_run():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(ValueError, match="does not cover"):
        model.admittance(time, np.sin(time), np.sin(time), model.DRIVE_FREQUENCY, 5e-9, 15e-9)


def drive_run(capacitance0=2.1e-12, capacitance1=2.32e-12, conductance=-1.1e-3):
    time = np.arange(0, model.DRIVE_END, 10e-12)
    omega = 2 * np.pi * model.DRIVE_FREQUENCY
    on = time > model.DRIVE_START
    phase = omega * (time - model.DRIVE_START)
    voltage = on * np.sin(phase)
    vectors = {"time": time}
    for code, capacitance in ((0, capacitance0), (1, capacitance1)):
        # the differential capacitance is half of each node's; the sense source carries the current
        # from outp to outn, which is the tank current with its sign reversed
        into_outp = conductance * voltage + capacitance / 2 * on * omega * np.cos(phase)
        vectors[f"outp{code}"] = 1.1 + voltage / 2
        vectors[f"outn{code}"] = 1.1 - voltage / 2
        vectors[f"i(vsense{code})"] = -into_outp
    return vectors


def test_drive_figures_known_answer():
    figures = model.drive_figures(drive_run())
    assert figures["capacitance0"] == pytest.approx(2.1e-12, rel=1e-3)
    assert figures["capacitance1"] - figures["capacitance0"] == pytest.approx(0.22e-12, rel=1e-2)


def test_drive_figures_reversed_current():
    vectors = drive_run()
    vectors["i(vsense0)"] = -vectors["i(vsense0)"]
    with pytest.raises(ValueError, match="not positive"):
        model.drive_figures(vectors)


def test_drive_figures_missing_vector():
    vectors = drive_run()
    del vectors["i(vsense1)"]
    with pytest.raises(ValueError, match="vsense1"):
        model.drive_figures(vectors)


def test_drive_figures_short_run():
    vectors = {name: values[:600] for name, values in drive_run().items()}
    with pytest.raises(ValueError, match="shorter"):
        model.drive_figures(vectors)


OPERATING_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
latched = 9.29761E-09
conductance = -0.00964449
susceptance = 0.01499
"""


def test_operating_figures_known_log():
    assert model.operating_figures(OPERATING_LOG, VDD) == pytest.approx(-0.00964449)


def test_operating_figures_wrong_code():
    log = OPERATING_LOG.replace("latched = 9.29761E-09", "latched = 1.8")
    with pytest.raises(ValueError, match="not code 0"):
        model.operating_figures(log, VDD)


def test_operating_figures_missing_value():
    log = OPERATING_LOG.replace("conductance = -0.00964449", "conductance = ")
    with pytest.raises(ValueError, match="conductance"):
        model.operating_figures(log, VDD)


def test_operating_deck_steers_the_latches():
    deck = model.operating_deck(VDD)
    assert deck.startswith("* ")
    assert ".nodeset v(xdut.xdivider.xl0.s)=0 v(xdut.xdivider.xl1.s)=0 v(xdut.xdivider.xl2.s)=0" in deck
    assert f".nodeset v(outp)={VDD / 2:g} v(outn)={VDD / 2:g}" in deck
    assert "set num_threads=1" in deck


@pytest.mark.parametrize("model_frequencies, worst", [
    ({0: 2.30e9, 4: 1.93e9, 7: 1.75e9}, 0),
    ({0: 2.29e9, 4: 1.95e9, 7: 1.75e9}, 4),
    ({0: 2.29e9, 4: 1.93e9, 7: 1.73e9}, 7),
])
def test_worst_error_picks_the_worst(model_frequencies, worst):
    transistor = {0: 2.29e9, 4: 1.93e9, 7: 1.75e9}
    error, code = model.worst_error(model_frequencies, transistor)
    assert code == worst
    expected = abs(model_frequencies[worst] - transistor[worst]) / transistor[worst] * 100
    assert error == pytest.approx(expected, rel=1e-9)


def test_worst_error_is_relative_to_the_transistors():
    # 2% over the transistors, not 2% under the model
    error, _ = model.worst_error({0: 2.04e9}, {0: 2.0e9})
    assert error == pytest.approx(2.0, rel=1e-9)


def test_worst_error_needs_the_same_codes():
    with pytest.raises(ValueError, match="differ"):
        model.worst_error({0: 2.3e9, 4: 1.9e9}, {0: 2.3e9, 4: 1.9e9, 7: 1.75e9})


PARAMETERS = {
    "inductance": 4.51e-9,
    "series_resistance": 4.3,
    "capacitance": 2.1e-12,
    "unit_capacitance": 0.217e-12,
    "negative_conductance": 3.3e-3,
    "bias_delay": 4.5,
    "kick_amplitude": 0.065,
    "held_amplitude": 1.0,
    "threshold": 0.41,
}


def test_corner_text_format():
    text = model.corner_text(PARAMETERS, "a test")
    lines = text.splitlines()
    assert lines[0] == "// generated by benches/model.py from a test"
    assert lines[1] == ".inductance(4.51e-09),"
    assert lines[-1] == ".threshold(0.41)"
    assert len(lines) == 10


def test_corner_text_missing_parameter():
    parameters = dict(PARAMETERS)
    del parameters["threshold"]
    with pytest.raises(ValueError, match="threshold"):
        model.corner_text(parameters, "a test")


def lossless(parameters):
    return 1 / (2 * math.pi * math.sqrt(parameters["inductance"] * parameters["capacitance"] / 2))


def test_model_frequencies_known_answer(tmp_path):
    # q of 5 at the lossless frequency of code 0, and a unit of a fifth of code 0
    parameters = dict(PARAMETERS)
    parameters["series_resistance"] = 2 * math.pi * lossless(parameters) * parameters["inductance"] / 5
    parameters["unit_capacitance"] = parameters["capacitance"] / 5
    parameters["negative_conductance"] = 0.02
    corner = tmp_path / "tt.svh"
    corner.write_text(model.corner_text(parameters, "a test"))
    found = model.model_frequencies(corner, tmp_path)
    omega0 = 2 * math.pi * lossless(parameters)
    for code in (4, 7):
        square = 2 / (parameters["inductance"] * parameters["capacitance"] * (1 + code / 5)) - (omega0 / 5) ** 2
        assert found[code] == pytest.approx(math.sqrt(square) / (2 * math.pi), rel=1e-4)
    assert found[0] == pytest.approx(0.979796 * lossless(parameters), rel=1e-4)


def test_model_frequencies_garbled_corner(tmp_path):
    corner = tmp_path / "tt.svh"
    corner.write_text("// generated by nothing\n.inductance(4.51e-09\n")
    with pytest.raises(ValueError, match="iverilog"):
        model.model_frequencies(corner, tmp_path)


def test_model_frequencies_model_refuses(tmp_path):
    parameters = dict(PARAMETERS)
    parameters["capacitance"] = -2.1e-12
    corner = tmp_path / "tt.svh"
    corner.write_text(model.corner_text(parameters, "a test"))
    with pytest.raises(ValueError, match="capacitance"):
        model.model_frequencies(corner, tmp_path)


def test_main_without_settings(monkeypatch, capsys):
    for name in list(__import__("os").environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert model.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_drive_deck_holds_the_bias():
    deck = model.drive_deck(VDD, 0.95, 0.7)
    assert deck.startswith("* ")
    assert ".param fd=2.2e+09 start=3e-09 swing=0.95" in deck
    for code in (0, 1):
        assert f"Vtrim{code} trim{code} 0 0.7" in deck
        assert f"Vdrive{code} outp{code} mid{code} sin(0 {{swing}} {{fd}} {{start}})" in deck
    assert "XDUT1 vdd 0 iref1 en code0_1 code1_1 code2_1" in deck
    assert "Vcode0_1 code0_1 0 1.8" in deck and "Vcode1_1 code1_1 0 0" in deck


def test_tank_deck_wakes_each_code():
    deck = model.tank_deck(VDD)
    assert deck.count("tran 10p 90n 0 10p") == 3
    # code 4 is bit 2 alone, code 7 every bit
    after_code0 = deck.index("wrdata tank_code0.txt")
    assert "alter vcode2 dc=1.8" in deck[after_code0:deck.index("wrdata tank_code4.txt")]
    assert "alter vcode0 dc=0" in deck[after_code0:deck.index("wrdata tank_code4.txt")]
    assert "alter vcode0 dc=1.8" in deck[deck.index("wrdata tank_code4.txt"):]


def test_spiral_branch_matches_ngspice(tmp_path):
    # the written spiral at 100 C, qscale 0.7, as ngspice sees it at dc
    deck = tmp_path / "spiral.sp"
    deck.write_text(f"""* spiral series resistance at 100 C
.include {ROOT / 'spiral' / 'sialo_spiral.spice'}
.param met5_rs=0.032 met5_ca=7.76 met5_cf=44.91 qscale=0.7
.temp 100
Vtest a 0 1
X1 a 0 0 sialo_spiral
.control
op
let resistance = -1 / i(vtest)
echo "resistance = $&resistance"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    found = re.findall(r"^resistance = (\S+)", run.stdout, re.M)
    assert run.returncode == 0 and len(found) == 1, run.stdout + run.stderr
    assert float(found[0]) == pytest.approx(model.spiral_branch(0.032, 100.0, 0.7)[1], rel=1e-4)

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stop  # noqa: E402
import waveform  # noqa: E402

VDD = 1.8
STEP = 5e-12
PERIOD = 4e-9


def clock_run(stop_at, cut_at=None, ready_fall=None, run_fall=None, late_fall=None, end=80e-9):
    """A divided clock of 4 ns that stops low after stop_at, optionally cut short at cut_at; en falls at 60 ns."""
    time = np.arange(0, end, STEP)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    clock[time >= stop_at] = 0.0
    if cut_at is not None:
        clock[(time >= cut_at) & (time < stop_at)] = 0.0
    enable = np.where((time > 1e-9) & (time < 60e-9), VDD, 0.0)
    ready_fall = 60.2e-9 if ready_fall is None else ready_fall
    ready = np.where((time > 20e-9) & (time < ready_fall), VDD, 0.0)
    run_fall = stop_at + 1e-9 if run_fall is None else run_fall
    late_fall = run_fall + 12e-9 if late_fall is None else late_fall
    run = np.where((time > 1.2e-9) & (time < run_fall), VDD, 0.0)
    late = np.where((time > 1.4e-9) & (time < late_fall), VDD, 0.0)
    return {"time": time, "clk_div": clock, "en": enable, "ready": ready, "xdut.run": run, "xdut.run_late": late}


def figures(vectors, end=80e-9):
    return stop.stop_figures(vectors, VDD, 1.05e-9, 60e-9, end)


def test_clean_stop():
    found = figures(clock_run(stop_at=62e-9))
    assert found["high_fraction"] == pytest.approx(0.5, abs=0.01)
    assert found["ready_lead_ns"] == pytest.approx(1.8, abs=0.02)
    assert found["stopped"]
    assert found["late_ns"] == pytest.approx(12.0, abs=0.02)
    assert found["end_ns"] == pytest.approx(3.0, abs=0.02)
    assert found["rearm_ns"] == pytest.approx(80 - 75, abs=0.02)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-3)
    assert found["ready_ns"] == pytest.approx(20 - 1.05, abs=0.02)


def test_phase_of_en_fall_in_the_divided_period():
    # the last rise before en falls at 60 ns is at 56 ns, one period of 4 ns
    phase = figures(clock_run(stop_at=62e-9))["phase"]
    assert min(phase, 1 - phase) == pytest.approx(0.0, abs=0.01)
    vectors = clock_run(stop_at=62e-9)
    vectors["en"] = np.where((vectors["time"] > 1e-9) & (vectors["time"] < 61e-9), VDD, 0.0)
    assert stop.stop_figures(vectors, VDD, 1.05e-9, 61e-9, 80e-9)["phase"] == pytest.approx(0.25, abs=0.01)


def test_runt_pulse():
    assert figures(clock_run(stop_at=62e-9, cut_at=60.5e-9))["high_fraction"] == pytest.approx(0.125, abs=0.01)


def test_ready_after_last_edge():
    assert figures(clock_run(stop_at=62e-9, ready_fall=63e-9))["ready_lead_ns"] == pytest.approx(-1.0, abs=0.02)


def test_hold_past_the_next_wake_counts_until_it():
    found = figures(clock_run(stop_at=62e-9, late_fall=85e-9), end=70e-9)
    assert found["late_ns"] == pytest.approx(70 - 63, abs=0.02)
    assert found["rearm_ns"] is None


def test_clock_left_running():
    vectors = clock_run(stop_at=1.0, run_fall=1.0)
    found = figures(vectors)
    assert not found["stopped"]
    assert found["late_ns"] is None
    assert found["end_ns"] == pytest.approx(20.0, abs=0.02)


def test_ready_never_rises():
    vectors = clock_run(stop_at=62e-9)
    vectors["ready"][:] = 0.0
    with pytest.raises(ValueError, match="ready never rises"):
        figures(vectors)


def stop_with(**values):
    found = {"high_fraction": 0.5, "ready_lead_ns": 0.4, "stopped": True, "phase": 0.0, "late_ns": 12.0,
             "end_ns": 2.0, "rearm_ns": 5.0, "period": PERIOD, "ready_ns": 18.0}
    found.update(values)
    return found


def stops_with(name, values):
    stops = [stop_with(phase=index / 8) for index in range(stop.WAKES)]
    for index, value in zip((2, 6), values):
        stops[index][name] = value
    return stops


@pytest.mark.parametrize("name, low, high", [
    ("high_fraction", 0.3, 0.48),
    ("ready_lead_ns", -0.2, 0.3),
    ("late_ns", 9.0, 11.0),
    ("rearm_ns", 1.0, 3.0),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_lowest(name, low, high, order):
    key = {"high_fraction": "high_fraction", "ready_lead_ns": "ready_lead_ns",
           "late_ns": "late_ns", "rearm_ns": "rearm_ns"}[name]
    worst = stop.worst_of(stops_with(name, (low, high)[::order]))
    assert worst[key] == pytest.approx(low)


@pytest.mark.parametrize("failed", [[2], [0, 5], [8], [1, 3, 7]])
def test_every_failed_stop_counts(failed):
    stops = [stop_with(phase=index / 8, stopped=index not in failed) for index in range(stop.WAKES)]
    assert stop.worst_of(stops)["unstopped"] == len(failed)
    assert stop.worst_of([stop_with(phase=index / 8) for index in range(stop.WAKES)])["unstopped"] == 0


def test_missing_hold_counts_as_worst():
    stops = [stop_with(phase=index / 8) for index in range(stop.WAKES)]
    stops[4]["late_ns"] = None
    stops[3]["rearm_ns"] = None
    worst = stop.worst_of(stops)
    assert worst["late_ns"] < 0 and worst["rearm_ns"] < 0


@pytest.mark.parametrize("order", [1, -1])
def test_ready_spread_over_the_phase_wakes(order):
    stops = [stop_with(phase=index / 8) for index in range(stop.WAKES)]
    stops[1]["ready_ns"], stops[5]["ready_ns"] = (17.2, 19.5)[::order]
    stops[8]["ready_ns"] = 40.0
    assert stop.worst_of(stops)["ready_spread_ns"] == pytest.approx(2.3)


def test_phase_gap():
    assert stop.phase_gap([index / 8 for index in range(8)]) == pytest.approx(0.125)
    assert stop.phase_gap([0.9, 0.1, 0.3, 0.5, 0.7, 0.2, 0.4, 0.6]) == pytest.approx(0.2)
    assert stop.phase_gap([0.0, 0.01, 0.02, 0.5, 0.51, 0.52, 0.53, 0.54]) == pytest.approx(0.48)


def test_code_slips():
    assert stop.code_slips(2.4e9, 2.4e9, 1.8e9) == 0
    assert stop.code_slips(1.8e9, 1.8e9, 2.4e9) == 0
    assert stop.code_slips(1.8e9, 2.4e9, 2.4e9) == 1
    assert stop.code_slips(1.8e9, 2.4e9, 1.8e9) == 2
    assert stop.code_slips(2.4e9, 2.4e9, 2.41e9) == 1
    assert stop.code_slips(2.4e9, 2.3e9, 1.8e9) == 1


def tank_run(frequencies, edges, end):
    """A tank whose frequency steps at the given edges."""
    time = np.arange(0, end, 2e-12)
    frequency = np.piecewise(time, [time < edges[0], (time >= edges[0]) & (time < edges[1]), time >= edges[1]],
                             frequencies)
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    return time, 0.9 + 0.3 * np.sin(phase), 0.9 - 0.3 * np.sin(phase)


def test_tank_frequency():
    time, outp, outn = tank_run((2.4e9, 1.8e9, 2.0e9), (10e-9, 20e-9), 30e-9)
    vectors = {"time": time, "outp": outp, "outn": outn}
    assert stop.tank_frequency(vectors, 1e-9, 9.5e-9) == pytest.approx(2.4e9, rel=2e-3)
    assert stop.tank_frequency(vectors, 11e-9, 19.5e-9) == pytest.approx(1.8e9, rel=2e-3)
    assert stop.tank_frequency(vectors, 21e-9, 29.5e-9) == pytest.approx(2.0e9, rel=2e-3)
    with pytest.raises(ValueError):
        stop.tank_frequency(vectors, 21e-9, 21.5e-9)


def test_enable_windows():
    time = np.arange(0, 200e-9, 10e-12)
    enable = np.zeros_like(time)
    for wake in range(stop.WAKES):
        enable[(time > (2 + 20 * wake) * 1e-9) & (time < (12 + 20 * wake) * 1e-9)] = VDD
    windows = stop.enable_windows({"time": time, "en": enable}, VDD)
    assert len(windows) == stop.WAKES
    assert windows[1][0] == pytest.approx(22e-9, abs=1e-11)
    assert windows[1][1] == pytest.approx(32e-9, abs=1e-11)
    assert windows[1][2] == pytest.approx(42e-9, abs=1e-11)
    assert windows[-1][2] == time[-1]
    enable[time > 150e-9] = 0.0
    with pytest.raises(ValueError, match="wakes"):
        stop.enable_windows({"time": time, "en": enable}, VDD)


NETLIST = """\
.subckt pair a b vss
XM1 a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair
.subckt sialo_core p n vdd vss
XPAIR p n vss pair
.ends sialo_core
.subckt sialo_kick p n vdd vss
XR1 p n vss sky130_fd_pr__res_high_po w=0.35 l=5
.ends sialo_kick
"""

DECK = """\
* deck
.include cells.spice
XDUT top_p top_n vdd 0 wrapper
.subckt wrapper p n vdd vss
XCORE p n vdd vss sialo_core
XKICK p n vdd vss sialo_kick
XOTHER p n vss pair
.ends wrapper
"""


def devices(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "deck.sp").write_text(DECK)
    return stop.checked_devices(tmp_path / "deck.sp", blocks=("xdut.xcore", "xdut.xkick"))


def test_flatten_keeps_listed_blocks_only(tmp_path):
    found = devices(tmp_path)
    assert [(path, nets) for path, _, nets in found] == [
        ("xdut.xcore.xpair.xm1", ["top_p", "top_n", "xdut.xcore.xpair.mid", "0"]),
        ("xdut.xcore.xpair.xc1", ["xdut.xcore.xpair.mid", "0"]),
        ("xdut.xkick.xr1", ["top_p", "top_n", "0"]),
    ]


def test_block_without_devices_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "deck.sp").write_text(DECK)
    with pytest.raises(ValueError, match="xdut.xbuffer"):
        stop.checked_devices(tmp_path / "deck.sp", blocks=("xdut.xcore", "xdut.xbuffer"))


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    with pytest.raises(ValueError, match="missing"):
        stop.checked_devices(tmp_path / "deck.sp")


@pytest.mark.parametrize("order", [1, -1])
def test_device_voltage_picks_highest(tmp_path, order):
    found = devices(tmp_path)
    time = np.linspace(0, 1e-9, 200)
    high, low = 2.1 * np.ones_like(time), 0.4 * np.ones_like(time)
    top_p, mid = (high, low) if order == 1 else (low, high)
    vectors = {"time": time, "top_p": top_p, "top_n": np.zeros_like(time), "xdut.xcore.xpair.mid": mid}
    value, path, nets = stop.device_voltage(vectors, found)
    assert value == pytest.approx(2.1)
    assert path == ("xdut.xcore.xpair.xm1" if order == 1 else "xdut.xcore.xpair.xm1")
    assert ("top_p" if order == 1 else "xdut.xcore.xpair.mid") in nets


@pytest.mark.parametrize("order", [1, -1])
def test_device_voltage_over_blocks_and_time(tmp_path, order):
    # the kick's resistor sees 1.9 V late in the run, the core's pair 1.5 V early
    found = devices(tmp_path)
    time = np.linspace(0, 1e-9, 200)
    early = np.where(time < 0.3e-9, 1.5, 0.2)
    late = np.where(time > 0.7e-9, -1.9, 0.0) + 0.2
    top_p, top_n = (early * 0 + 0.2, late) if order == 1 else (late, early * 0 + 0.2)
    vectors = {"time": time, "top_p": top_p, "top_n": top_n, "xdut.xcore.xpair.mid": early}
    value, path, _ = stop.device_voltage(vectors, found)
    assert value == pytest.approx(1.9)
    assert path in ("xdut.xkick.xr1", "xdut.xcore.xpair.xm1")


def test_device_voltage_missing_net(tmp_path):
    found = devices(tmp_path)
    time = np.linspace(0, 1e-9, 200)
    with pytest.raises(ValueError, match="not saved"):
        stop.device_voltage({"time": time, "top_p": time}, found)


def test_schematic_deck_covers_every_block():
    nets = stop.nets_of(stop.checked_devices(ROOT / "benches" / "stop.sp"))
    for block in stop.BLOCKS:
        assert any(net.startswith(block + ".") for net in nets)
    assert "outp" in nets and "outn" in nets and "0" not in nets


def test_deck_saves_every_node_with_probe_all():
    lines = [line.split() for line in (ROOT / "benches" / "stop.sp").read_text().splitlines()]
    assert ["if", "probe_all", ">", "0.5"] in lines
    assert lines[lines.index(["if", "probe_all", ">", "0.5"]) + 1] == ["save", "all"]


RUN = """\
* run
.include {kit}
.include cells.spice
.subckt sialo_core p n vdd vss
XM9 p n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends sialo_core
XDUT top_p top_n vdd 0 wrapper
.subckt wrapper p n vdd vss
XCORE p n vdd vss sialo_core
XKICK p n vdd vss sialo_kick
.ends wrapper
"""


@pytest.mark.parametrize("kit_present", [True, False])
def test_run_netlist_keeps_first_definition_and_skips_kit(tmp_path, monkeypatch, kit_present):
    kit = tmp_path / "kit"
    kit.mkdir()
    model = kit / "models.spice"
    if kit_present:
        model.write_text(".subckt sialo_kick p n vdd vss\nXBAD p n vss sky130_fd_pr__res_high_po w=1 l=1\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text(RUN.format(kit=model))
    found = stop.checked_devices(tmp_path / "run.sp", blocks=("xdut.xcore", "xdut.xkick"))
    assert [path for path, _, _ in found] == ["xdut.xcore.xpair.xm1", "xdut.xcore.xpair.xc1", "xdut.xkick.xr1"]


def test_main_fails_without_runs(tmp_path, capsys):
    assert stop.main(["--dir", str(tmp_path)]) == 1
    assert "device_v" not in capsys.readouterr().out


def test_main_reads_the_deck_only_with_probe_all(tmp_path, capsys):
    missing = tmp_path / "none.sp"
    assert stop.main(["--dir", str(tmp_path), "--deck", str(missing), "--probe-all", "1"]) == 1
    assert "none.sp is missing" in capsys.readouterr().err
    assert stop.main(["--dir", str(tmp_path), "--deck", str(missing), "--probe-all", "0"]) == 1
    assert "stop.raw" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_latest_end_is_the_worst(order):
    stops = stops_with("end_ns", (13.9, 1.4)[::order])
    assert stop.worst_of(stops)["end_ns"] == pytest.approx(13.9)

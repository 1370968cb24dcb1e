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


def clock_run(stop_at, cut_at=None, ready_fall=None, end=80e-9):
    """A divided clock of 4 ns that stops low after stop_at, optionally cut short at cut_at."""
    time = np.arange(0, end, STEP)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    clock[time >= stop_at] = 0.0
    if cut_at is not None:
        clock[(time >= cut_at) & (time < stop_at)] = 0.0
    enable = np.where(time < 60e-9, VDD, 0.0)
    ready_fall = 60.2e-9 if ready_fall is None else ready_fall
    ready = np.where((time > 20e-9) & (time < ready_fall), VDD, 0.0)
    run = np.where(time < stop_at + 1e-9, VDD, 0.0)
    return {"time": time, "clk_div": clock, "en": enable, "ready": ready, "xdut.run": run}


def test_clean_stop():
    fraction, lead, stopped = stop.stop_figures(clock_run(stop_at=62e-9), VDD)
    assert fraction == pytest.approx(0.5, abs=0.01)
    assert lead == pytest.approx(1.8, abs=0.02)
    assert stopped


def test_runt_pulse():
    fraction, _, _ = stop.stop_figures(clock_run(stop_at=62e-9, cut_at=60.5e-9), VDD)
    assert fraction == pytest.approx(0.125, abs=0.01)


def test_ready_after_last_edge():
    _, lead, _ = stop.stop_figures(clock_run(stop_at=62e-9, ready_fall=63e-9), VDD)
    assert lead == pytest.approx(-1.0, abs=0.02)


def test_clock_left_running():
    vectors = clock_run(stop_at=1.0)
    vectors["xdut.run"][:] = VDD
    *_, stopped = stop.stop_figures(vectors, VDD)
    assert not stopped


def test_en_never_falls():
    vectors = clock_run(stop_at=62e-9)
    vectors["en"][:] = VDD
    with pytest.raises(ValueError):
        stop.stop_figures(vectors, VDD)


NETLIST = """\
.subckt pair a b vss
XM1 a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair
.subckt sialo_core p n vdd vss
XPAIR p n vss pair
.ends sialo_core
"""

DECK = """\
* deck
.include cells.spice
XDUT top_p top_n vdd 0 wrapper
.subckt wrapper p n vdd vss
XCORE p n vdd vss sialo_core
XOTHER p n vss pair
.ends wrapper
"""


def devices(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "deck.sp").write_text(DECK)
    return stop.checked_devices(tmp_path / "deck.sp")


def test_flatten_keeps_core_only(tmp_path):
    found = devices(tmp_path)
    assert [(path, nets) for path, _, nets in found] == [
        ("xdut.xcore.xpair.xm1", ["top_p", "top_n", "xdut.xcore.xpair.mid", "0"]),
        ("xdut.xcore.xpair.xc1", ["xdut.xcore.xpair.mid", "0"]),
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_device_voltage_picks_highest(tmp_path, order):
    found = devices(tmp_path)
    time = np.linspace(0, 1e-9, 200)
    high, low = 2.1 * np.ones_like(time), 0.4 * np.ones_like(time)
    top_p, mid = (high, low) if order == 1 else (low, high)
    vectors = {"time": time, "top_p": top_p, "top_n": np.zeros_like(time), "xdut.xcore.xpair.mid": mid}
    value, path, nets = stop.device_voltage(vectors, found)
    assert value == pytest.approx(2.1)
    assert path == "xdut.xcore.xpair.xm1"
    assert ("top_p" if order == 1 else "xdut.xcore.xpair.mid") in nets


def test_device_voltage_missing_net(tmp_path):
    found = devices(tmp_path)
    time = np.linspace(0, 1e-9, 200)
    with pytest.raises(ValueError, match="not saved"):
        stop.device_voltage({"time": time, "top_p": time}, found)


def test_read_run_garbled(tmp_path):
    path = tmp_path / "stop0.txt"
    path.write_text("time en clk_div\n0 1\n")
    with pytest.raises(ValueError):
        waveform.read_run(path)


def test_read_run_names(tmp_path):
    path = tmp_path / "stop0.txt"
    rows = "\n".join(f"{index * 1e-12} {index} {2 * index}" for index in range(200))
    path.write_text("time v(xdut.run) en\n" + rows + "\n")
    vectors = waveform.read_run(path)
    assert vectors["xdut.run"][10] == 10 and vectors["en"][10] == 20


def test_main_fails_without_runs(tmp_path, capsys):
    assert stop.main(["--dir", str(tmp_path)]) == 1
    assert "device_v" not in capsys.readouterr().out

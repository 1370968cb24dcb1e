import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import waveform  # noqa: E402

VDD = 1.8
TANK = 2.0e9
STEP = 5e-12


def run(drop_every=0, drop_once_at=None, ready_at=40e-9, stop=150e-9, growth_ns=4.0):
    """A tank sine with an exponential start, a divided clock built from its edges, ready, tail current."""
    time = np.arange(0, stop, STEP)
    start = 2e-9
    amplitude = np.where(time < start, 0.0, 1.2 * (1 - np.exp(-(time - start) / (growth_ns * 1e-9))))
    differential = amplitude * np.sin(2 * np.pi * TANK * time)
    tank_edges = np.arange(1, int(stop * TANK)) / TANK
    if drop_once_at is not None:
        tank_edges = np.delete(tank_edges, np.searchsorted(tank_edges, drop_once_at))
    if drop_every:
        tank_edges = np.delete(tank_edges, np.arange(0, len(tank_edges), drop_every))
    # toggle on every fourth surviving tank edge, so a clean divider gives eight periods
    toggles = tank_edges[3::4]
    level = np.searchsorted(toggles, time, side="right") % 2
    clock = VDD * level
    ready = np.where(time > ready_at, VDD, 0.0)
    tail = 4e-3 * (1 - np.exp(-(time - start).clip(0) / 2e-9))
    return time, differential, clock, ready, tail


def write(path, time, differential, clock, ready, tail):
    columns = [time, differential / 2 + 0.9, time, 0.9 - differential / 2, time, clock, time, ready, time, tail]
    np.savetxt(path, np.column_stack(columns))


def missing(**options):
    time, differential, clock, ready, _ = run(**options)
    return waveform.missing_edges(time, differential, clock, ready, VDD)


def test_clean_divider_has_no_missing_edge():
    assert missing() == 0


def test_divider_losing_one_edge_in_nine_is_caught():
    assert missing(drop_every=9) >= 14


def test_single_edge_dropped_after_ready_is_caught():
    assert missing(drop_once_at=50e-9) == 1


def test_periods_after_end_of_run_count_as_missing():
    assert missing(ready_at=140e-9) >= 12


def test_ready_never_rising_fails():
    with pytest.raises(ValueError, match="ready never rises"):
        missing(ready_at=1.0)


def test_startup_matches_exponential_envelope():
    time, differential, _, _, _ = run(growth_ns=4.0)
    startup, steady = waveform.startup_ns(time, differential, 2e-9)
    # 90% of 1.2 V is reached after ln(10) time constants
    assert steady == pytest.approx(1.2, rel=0.01)
    assert startup == pytest.approx(4.0 * np.log(10), abs=0.6)
    slower, _ = waveform.startup_ns(*run(growth_ns=8.0)[:2], 2e-9)
    assert slower == pytest.approx(2 * startup, rel=0.1)


def test_bias_settling_of_exponential_current():
    time, _, _, _, tail = run()
    # within 5% after ln(20) time constants of 2 ns, plus up to one 2 ns window
    settled = waveform.bias_ns(time, tail, 2e-9)
    assert 2 * np.log(20) <= settled <= 2 * np.log(20) + 2.5


def test_script_prints_figures(tmp_path):
    path = tmp_path / "wake.txt"
    write(path, *run())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "waveform.py"), str(path), "--vdd", "1.8",
                           "--start", "2e-9"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "missing_edges = 0" in done.stdout
    assert "startup_ns = " in done.stdout and "bias_ns = " in done.stdout


@pytest.mark.parametrize("content", ["", "1 2 3\n4 5 6\n", "garbled text\n"])
def test_garbled_or_missing_file_fails(tmp_path, content):
    path = tmp_path / "wake.txt"
    if content:
        path.write_text(content)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "waveform.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "waveform.py:" in done.stderr


def test_tune_frequency_and_swing():
    time, differential, _, _, _ = run(stop=80e-9)
    frequency, swing = waveform.tune(time, differential)
    assert frequency == pytest.approx(TANK * 1e-9, rel=1e-3)
    assert swing == pytest.approx(1.2, rel=0.01)
    half, _ = waveform.tune(time[::2], np.sin(np.pi * TANK * time[::2]))
    assert half == pytest.approx(TANK * 0.5e-9, rel=1e-3)


def test_tune_needs_twenty_periods():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(ValueError, match="fewer than 20"):
        waveform.tune(time, np.sin(2 * np.pi * TANK * time))

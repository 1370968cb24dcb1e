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


def run(drop_every=0, drop_once_at=None, ready_at=40e-9, stop=150e-9, growth_ns=4.0, shape=None):
    """A tank sine with an exponential start, a divided clock built from its edges, ready, tail current.

    shape, when given, maps time to the envelope in place of the exponential start.
    """
    time = np.arange(0, stop, STEP)
    start = 2e-9
    amplitude = np.where(time < start, 0.0, 1.2 * (1 - np.exp(-(time - start) / (growth_ns * 1e-9))))
    if shape is not None:
        amplitude = shape(time)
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
    write(path, *run(stop=200e-9))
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


@pytest.mark.parametrize("column, value", [(0, np.nan), (0, np.inf), (3, np.nan), (9, -np.inf)])
def test_read_refuses_values_not_finite(tmp_path, column, value):
    path = tmp_path / "wake.txt"
    write(path, *run(stop=20e-9))
    data = np.loadtxt(path)
    data[len(data) // 2, column] = value
    np.savetxt(path, data)
    with pytest.raises(ValueError, match="finite"):
        waveform.read(path)


@pytest.mark.parametrize("column, value", [(0, np.nan), (0, np.inf), (1, np.nan), (2, -np.inf)])
def test_read_run_refuses_values_not_finite(tmp_path, column, value):
    time = np.arange(200) * 1e-12
    data = np.column_stack([time, np.ones_like(time), 2 * np.ones_like(time)])
    data[100, column] = value
    path = tmp_path / "run.txt"
    np.savetxt(path, data, header="time v(a) v(b)", comments="")
    with pytest.raises(ValueError, match="finite"):
        waveform.read_run(path)


def tune_file(path, amplitude, decay_ns=None, stop=80e-9):
    time = np.arange(0, stop, STEP)
    envelope = amplitude * (np.exp(-time / (decay_ns * 1e-9)) if decay_ns else np.ones_like(time))
    write(path, time, envelope * np.sin(2 * np.pi * TANK * time), np.zeros_like(time), np.zeros_like(time),
          np.zeros_like(time))


def tune_figures(path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "waveform.py"), "--tune", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_tune_live_tank_prints_frequency(tmp_path):
    path = tmp_path / "tune.txt"
    tune_file(path, 0.9)
    figures = tune_figures(path)
    assert figures["freq_ghz"] == pytest.approx(TANK * 1e-9, rel=1e-3)
    assert figures["swing_v"] == pytest.approx(0.9, rel=0.01)


@pytest.mark.parametrize("amplitude, decay_ns", [(1.2, 10.0), (0.9, 60.0), (0.25, None)])
def test_tune_dead_tank_gets_no_frequency(tmp_path, amplitude, decay_ns):
    # a kicked tank that decays, and one that holds under 0.3 V, still cross zero every period
    path = tmp_path / "tune.txt"
    tune_file(path, amplitude, decay_ns)
    figures = tune_figures(path)
    assert "freq_ghz" not in figures
    assert figures["swing_v"] < 0.3


def test_tune_just_above_live_swing(tmp_path):
    path = tmp_path / "tune.txt"
    tune_file(path, 0.31)
    assert "freq_ghz" in tune_figures(path)


def ringing(time, start, peak_at, final, overshoot, decay_ns, initial=0.0):
    """Envelope that ramps from initial to final (1 + overshoot) by peak_at, then decays onto final."""
    ramp = initial + (final * (1 + overshoot) - initial) * (time - start) / (peak_at - start)
    ring = final * (1 + overshoot * np.exp(-(time - peak_at) / (decay_ns * 1e-9)))
    return np.where(time < start, initial, np.where(time < peak_at, ramp, ring))


def wake_and_step(first, second):
    """A wake at 2 ns peaking at 12 ns, and a reference step at 130 ns peaking at 132 ns."""
    def shape(time):
        return np.where(time < 130e-9, ringing(time, 2e-9, 12e-9, *first),
                        ringing(time, 130e-9, 132e-9, *second))
    return shape


def loop_figures(tmp_path, shape):
    path = tmp_path / "wake.txt"
    write(path, *run(stop=200e-9, shape=shape))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "waveform.py"), str(path), "--start", "2e-9",
                           "--step", "130e-9"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_loop_overshoot_and_settling():
    # 15% over 1.0 V decaying in 10 ns settles within 5% after 10 ln 3 ns past the peak
    time = np.arange(0, 200e-9, STEP)
    differential = wake_and_step((1.0, 0.15, 10.0), (1.1, 0.2, 8.0, 1.0))(time) * np.sin(2 * np.pi * TANK * time)
    ends, peaks = waveform.envelope(time, differential)
    overshoot, settle = waveform.step_response(ends, peaks, 2e-9, 0.0, (110e-9, 130e-9))
    assert overshoot == pytest.approx(15.0, abs=0.5)
    assert settle == pytest.approx(10 + 10 * np.log(3), abs=0.5)
    overshoot, settle = waveform.step_response(ends, peaks, 130e-9, 1.0, (180e-9, 200e-9))
    assert overshoot == pytest.approx(20.0, abs=1.0)
    assert settle == pytest.approx(2 + 8 * np.log(4), abs=0.5)


@pytest.mark.parametrize("second, overshoot", [((1.1, 0.25, 10.0, 1.0), 25.0), ((0.8, -0.25, 10.0, 1.0), 25.0),
                                               ((0.8, 0.1, 10.0, 1.0), 0.0), ((1.1, -0.1, 10.0, 1.0), 0.0)])
def test_loop_overshoot_follows_direction_of_step(tmp_path, second, overshoot):
    # past the final value in the direction of the step counts, a slow approach does not
    figures = loop_figures(tmp_path, wake_and_step((1.0, 0.1, 10.0), second))
    assert figures["loop_step_overshoot_pct"] == pytest.approx(overshoot, abs=1.2)
    assert figures["loop_wake_overshoot_pct"] == pytest.approx(10.0, abs=0.5)


def test_loop_settling_longer_for_slower_decay(tmp_path):
    fast = loop_figures(tmp_path, wake_and_step((1.0, 0.2, 5.0), (1.1, 0.2, 5.0, 1.0)))
    slow = loop_figures(tmp_path, wake_and_step((1.0, 0.2, 10.0), (1.1, 0.2, 10.0, 1.0)))
    assert slow["loop_step_settle_ns"] - 2 == pytest.approx(2 * (fast["loop_step_settle_ns"] - 2), rel=0.1)
    assert slow["loop_wake_settle_ns"] - 10 == pytest.approx(2 * (fast["loop_wake_settle_ns"] - 10), rel=0.1)


def test_run_ending_before_the_step_settles_fails(tmp_path):
    path = tmp_path / "wake.txt"
    write(path, *run(stop=150e-9))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "waveform.py"), str(path), "--step", "130e-9"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "too soon" in done.stderr


def write_raw(path, names, data, flags="real", points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(data) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(data, dtype="<f8").tobytes())


def raw_data(points=200):
    time = np.arange(points) * 1e-12
    return np.column_stack([time, np.sin(time * 1e10), 2 * np.ones_like(time)])


def test_read_raw_names_and_values(tmp_path):
    path = tmp_path / "stop.raw"
    data = raw_data()
    write_raw(path, ["time", "v(xdut.run)", "v(en)"], data)
    vectors = waveform.read_raw(path)
    assert list(vectors) == ["time", "xdut.run", "en"]
    assert vectors["xdut.run"][57] == data[57, 1] and vectors["en"][3] == 2.0


@pytest.mark.parametrize("column, value", [(0, np.nan), (1, np.nan), (2, np.inf), (0, -np.inf)])
def test_read_raw_refuses_values_not_finite(tmp_path, column, value):
    path = tmp_path / "stop.raw"
    data = raw_data()
    data[100, column] = value
    write_raw(path, ["time", "v(a)", "v(b)"], data)
    with pytest.raises(ValueError, match="finite"):
        waveform.read_raw(path)


@pytest.mark.parametrize("case", ["complex", "short", "count", "text", "missing"])
def test_read_raw_refuses_garbled_file(tmp_path, case):
    path = tmp_path / "stop.raw"
    data = raw_data()
    if case == "complex":
        write_raw(path, ["time", "v(a)", "v(b)"], data, flags="complex")
    elif case == "short":
        write_raw(path, ["time", "v(a)", "v(b)"], data[:-1], points=len(data))
    elif case == "count":
        write_raw(path, ["time", "v(a)"], data)
    elif case == "text":
        path.write_text("Title: test\nValues:\n0 0 1\n")
    with pytest.raises(ValueError):
        waveform.read_raw(path)


def test_reference_step_agrees_between_deck_configuration_and_script():
    import re as regex
    import tomllib
    deck = (ROOT / "benches" / "wake.sp").read_text()
    t_step = float(regex.search(r"^\.param t_step=([\d.]+)n$", deck, regex.M).group(1)) * 1e-9
    config = tomllib.loads((ROOT / "signoff" / "sialo.benches.toml").read_text())
    post = next(bench["post"] for bench in config["bench"] if bench["name"] == "wake")
    step = float(regex.search(r"--step (\S+)", post).group(1))
    parser_step = float(regex.search(r'"--step", type=float, default=([\d.e-]+)',
                                     (ROOT / "benches" / "waveform.py").read_text()).group(1))
    # the script takes the middle of the deck's 100 ps ramp
    assert step == pytest.approx(t_step + 50e-12, abs=1e-15)
    assert parser_step == pytest.approx(step, abs=1e-15)

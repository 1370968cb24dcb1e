import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402

VDD = 1.8
STEP = 2e-12
INPUT = 1 / 2.3e9


def run(ratio=8, high=0.5, stop_at=None, current=-0.7e-3, end=60e-9):
    """A 2.3 GHz sine of 0.3 V differential peak on the tank nodes and a clock of ratio input periods.

    high is the high share of every period, or a list of shares that the periods take in turn.
    """
    time = np.arange(0, end, STEP)
    phase = time / INPUT
    divided = (phase / ratio) % 1.0
    shares = np.atleast_1d(high)
    share = shares[np.floor(phase / ratio).astype(int) % len(shares)]
    clock = np.where((phase > 4) & (divided < share), VDD, 0.0)
    if stop_at is not None:
        clock[time >= stop_at] = 0.0
    return {
        "time": time,
        "vdd": np.full_like(time, VDD),
        "outp": 1.0 + 0.15 * np.sin(2 * np.pi * phase),
        "outn": 1.0 - 0.15 * np.sin(2 * np.pi * phase),
        "clk_div": clock,
        "i(vdd)": np.full_like(time, current),
    }


def test_divide_by_eight():
    ratio, high, swing, current = divider.divider_figures(run())
    assert ratio == pytest.approx(8.0, abs=0.002)
    assert high == pytest.approx(0.5, abs=0.005)
    assert swing == pytest.approx(0.3, abs=0.001)
    assert current == pytest.approx(0.7, rel=1e-6)


def test_divide_by_nine_and_by_four():
    assert divider.divider_figures(run(ratio=9, end=80e-9))[0] == pytest.approx(9.0, abs=0.002)
    assert divider.divider_figures(run(ratio=4))[0] == pytest.approx(4.0, abs=0.002)


def test_short_high_phase():
    _, high, _, _ = divider.divider_figures(run(high=0.25))
    assert high == pytest.approx(0.25, abs=0.005)


@pytest.mark.parametrize("shares", [[0.5, 0.5, 0.3, 0.5, 0.45], [0.3, 0.45, 0.5, 0.5, 0.5], [0.5, 0.45, 0.5, 0.5, 0.3]])
def test_shortest_of_unequal_high_phases(shares):
    _, high, _, _ = divider.divider_figures(run(high=shares))
    assert high == pytest.approx(0.3, abs=0.005)


def test_stopped_clock_fails():
    with pytest.raises(ValueError):
        divider.divider_figures(run(stop_at=40e-9))


def test_supply_of_wrong_sign_fails():
    with pytest.raises(ValueError):
        divider.divider_figures(run(current=0.7e-3))


def test_missing_vector_fails():
    vectors = run()
    del vectors["i(vdd)"]
    with pytest.raises(ValueError):
        divider.divider_figures(vectors)


def write(path, vectors):
    names = list(vectors)
    data = np.column_stack([vectors[name] for name in names])
    header = " ".join("time" if name == "time" else f"v({name})" if "(" not in name else name for name in names)
    np.savetxt(path, data, header=header, comments="")


def test_script_prints_figures(tmp_path):
    path = tmp_path / "divider.txt"
    write(path, run())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "divider.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["divide_ratio"]) == pytest.approx(8.0, abs=0.002)
    assert float(figures["high_fraction"]) == pytest.approx(0.5, abs=0.005)
    assert float(figures["swing_v"]) == pytest.approx(0.3, abs=0.001)


@pytest.mark.parametrize("content", [None, "", "time v(vdd)\n0 1.8\n", "garbled text\n1 2 x\n"])
def test_missing_or_garbled_file_fails(tmp_path, content):
    path = tmp_path / "divider.txt"
    if content is not None:
        path.write_text(content)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "divider.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0

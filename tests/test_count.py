import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import count  # noqa: E402

VDD = 1.8
STEP = 5e-12
TANK = 2.29e9


def run(value, done_at=150e-9, end=160e-9):
    time = np.arange(0, end, STEP)
    differential = 1.2 * np.sin(2 * np.pi * TANK * time)
    vectors = {
        "time": time,
        "vdd": np.full_like(time, VDD),
        "outp": 0.9 + differential / 2,
        "outn": 0.9 - differential / 2,
        "ready": np.where(time > 25e-9, VDD, 0.0),
        "done": np.where(time > done_at, VDD, 0.0),
    }
    for bit in range(12):
        vectors[f"count{bit}"] = np.where(time > done_at, VDD * ((value >> bit) & 1), 0.0)
    return vectors


def test_true_count():
    counted, predicted, frequency = count.count_figures(run(23))
    assert counted == 23
    assert predicted == pytest.approx(80e-9 * TANK / 8, rel=1e-3)
    assert frequency == pytest.approx(TANK, rel=1e-3)


def test_divider_losing_one_edge_in_nine():
    # 80 ns over a divided period of nine tank periods
    counted, predicted, _ = count.count_figures(run(20))
    assert abs(counted - predicted) > 2


def test_bits_in_order():
    assert count.count_figures(run(0b100000000001))[0] == 2049


def test_done_never_rises():
    with pytest.raises(ValueError, match="never rises"):
        count.count_figures(run(23, done_at=1.0))


def test_missing_bit():
    vectors = run(23)
    del vectors["count7"]
    with pytest.raises(ValueError, match="count7"):
        count.count_figures(vectors)


def test_main_fails_on_garbled_file(tmp_path):
    path = tmp_path / "count.txt"
    path.write_text("time v(done)\nnot numbers\n")
    assert count.main([str(path)]) == 1


def write(path, vectors):
    names = list(vectors)
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([vectors[name] for name in names]), header=header, comments="")


@pytest.mark.parametrize("value", [20, 26])
def test_error_is_distance_from_prediction(tmp_path, value):
    # the prediction is 22.9, so 20 is 2.9 under it and 26 is 3.1 over it
    path = tmp_path / "count.txt"
    write(path, run(value))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "count.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    predicted = 80e-9 * TANK / 8
    assert float(figures["count_error"]) == pytest.approx(abs(value - predicted), abs=0.02)

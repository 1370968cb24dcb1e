import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import threshold  # noqa: E402

VDD = 1.8
TANK = 2.6e9
STEP = 5e-12
END = 162e-9


def swing(time):
    return 0.15 + 0.45 * np.clip(time - 12e-9, 0, None) / 150e-9


def run(clean_at=0.25, ready_at=0.42, scramble_every=3):
    """A tank whose swing rises from 0.15 to 0.6 V, a divided clock that skips tank edges below clean_at,
    and ready rising 3.5 divided periods after the swing passes ready_at."""
    time = np.arange(0, END, STEP)
    differential = swing(time) * np.sin(2 * np.pi * TANK * time)
    edges = np.arange(1, int(END * TANK)) / TANK
    weak = swing(edges) < clean_at
    keep = ~weak | (np.arange(len(edges)) % scramble_every != 0)
    toggles = edges[keep][3::4]
    clock = VDD * (np.searchsorted(toggles, time, side="right") % 2)
    passes = 12e-9 + (ready_at - 0.15) / 0.45 * 150e-9
    ready = np.where(time > passes + 3.5 * 8 / TANK, VDD, 0.0)
    return {"time": time, "vdd": np.full_like(time, VDD), "outp": 1.0 + differential / 2,
            "outn": 1.0 - differential / 2, "clk_div": clock, "ready": ready}


@pytest.mark.parametrize("clean_at, ready_at", [(0.25, 0.42), (0.32, 0.38), (0.2, 0.5)])
def test_threshold_and_clean_swing(clean_at, ready_at):
    found, clean = threshold.threshold_figures(run(clean_at, ready_at))
    assert found == pytest.approx(ready_at, abs=0.005)
    # the first clean period may start up to one divided period past clean_at
    assert clean_at - 0.002 <= clean <= clean_at + 0.01


def test_clean_from_the_first_edge():
    _, clean = threshold.threshold_figures(run(clean_at=0.0))
    assert clean == pytest.approx(0.15, abs=0.01)


def test_ready_never_rises():
    vectors = run()
    vectors["ready"][:] = 0.0
    with pytest.raises(ValueError, match="ready never rises"):
        threshold.threshold_figures(vectors)


def test_clock_never_clean():
    with pytest.raises(ValueError, match="not clean"):
        threshold.threshold_figures(run(clean_at=0.7))


def write(path, vectors):
    names = list(vectors)
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([vectors[name] for name in names]), header=header, comments="")


def test_script_prints_figures(tmp_path):
    path = tmp_path / "threshold.txt"
    write(path, run(0.25, 0.42))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "threshold.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["threshold_v"] == pytest.approx(0.42, abs=0.005)
    assert figures["threshold_ratio"] == pytest.approx(figures["threshold_v"] / figures["clean_swing_v"], rel=1e-3)


@pytest.mark.parametrize("content", [None, "", "time v(vdd)\n0 1.8\n", "garbled text\n1 2 x\n"])
def test_missing_or_garbled_file_fails(tmp_path, content):
    path = tmp_path / "threshold.txt"
    if content is not None:
        path.write_text(content)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "threshold.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "threshold.py:" in done.stderr

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def test_parallel_fingers_become_one_device():
    lines = [
        f"X0 d g s vss {NFET} ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15",
        f"X1 s g d vss {NFET} ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15",
        "Cw0 d vss 1e-15",
    ]
    out = fingers.merged(lines)
    assert out[1] == "Cw0 d vss 1e-15"
    fields = out[0].split()
    assert fields[:6] == ["X0", "d", "g", "s", "vss", NFET]
    parameters = dict(field.split("=") for field in fields[6:])
    assert parameters["m"] == "2"
    # the drain keeps the whole area and perimeter of both fingers
    assert float(parameters["ad"]) * 2 == pytest.approx(1.24 + 0.66)
    assert float(parameters["as"]) * 2 == pytest.approx(0.66 + 0.66)
    assert float(parameters["pd"]) * 2 == pytest.approx(8.62 + 4.33)


@pytest.mark.parametrize("other", [
    f"X1 d g2 s vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.15",
    f"X1 d g s vss {NFET} ad=1 pd=1 as=1 ps=1 w=3 l=0.15",
    f"X1 d g s vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.3",
    f"X1 d g s2 vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.15",
    "X1 d g s vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15",
])
def test_devices_that_differ_stay_apart(other):
    lines = [f"X0 d g s vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.15", other]
    assert [line.split()[0] for line in fingers.merged(lines)] == ["X0", "X1"]
    assert not any("m=" in line for line in fingers.merged(lines))


def test_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        fingers.merged([f"X0 d g s vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.15 m=2"])


def test_command_refuses_a_netlist_that_is_not_an_extraction(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(f".subckt core d g s vss\nX0 d g s vss {NFET} ad=1 pd=1 as=1 ps=1 w=4 l=0.15\n.ends\n")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(source), "--output", str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "not an extracted netlist" in done.stderr
    assert not (tmp_path / "out.spice").exists()

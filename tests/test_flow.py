import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
PLACES = {
    "route.log": Path("logs") / flow.DESIGN / "5_2_route.log",
    "route_drc.rpt": Path("reports") / flow.DESIGN / "5_route_drc.rpt",
    "drc.lyrdb": Path("reports") / flow.DESIGN / "6_drc.lyrdb",
    "timing_slow.rpt": Path("timing_slow.rpt"),
    "timing_fast.rpt": Path("timing_fast.rpt"),
}


def work_folder(tmp_path, **replaced):
    """The cases laid out as the flow leaves them; replaced maps a case name to text, or None to drop it."""
    for case, place in PLACES.items():
        target = tmp_path / place
        target.parent.mkdir(parents=True, exist_ok=True)
        if case not in replaced:
            shutil.copy(CASES / case, target)
        elif replaced[case] is not None:
            target.write_text(replaced[case])
    return tmp_path


def case(name):
    return (CASES / name).read_text()


def test_known_reports(tmp_path):
    result = flow.figures(work_folder(tmp_path))
    # last routing count 2, antenna 1, route DRC markers 3, KLayout items 4
    assert result["violations"] == 10
    assert result["setup_slack_ns"] == pytest.approx(0.54695, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.08246, abs=1e-4)
    assert result["setup_slack_fast_ns"] == pytest.approx(2.12070, abs=1e-4)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.28830, abs=1e-4)


def test_worst_of_either_corner(tmp_path):
    swapped = {"timing_slow.rpt": case("timing_fast.rpt"), "timing_fast.rpt": case("timing_slow.rpt")}
    result = flow.figures(work_folder(tmp_path, **swapped))
    assert result["setup_slack_ns"] == pytest.approx(0.54695, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.08246, abs=1e-4)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.08246, abs=1e-4)


def test_negative_slack_kept_negative(tmp_path):
    text = case("timing_slow.rpt").replace("setup_slack_ns = 0.54", "setup_slack_ns = -0.54")
    result = flow.figures(work_folder(tmp_path, **{"timing_slow.rpt": text}))
    assert result["setup_slack_ns"] == pytest.approx(-0.54695, abs=1e-4)


def test_each_count_is_added():
    assert flow.route_violations(case("route.log")) == 2
    assert flow.antenna_violations(case("route.log")) == 1
    assert flow.route_drc_markers(case("route_drc.rpt")) == 3
    assert flow.route_drc_markers("") == 0
    assert flow.klayout_drc_items(case("drc.lyrdb")) == 4


@pytest.mark.parametrize("name", list(PLACES))
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(OSError):
        flow.figures(work_folder(tmp_path, **{name: None}))


@pytest.mark.parametrize("name, text", [
    ("route.log", case("route.log").replace("DRT-0199", "DRT-0000")),
    ("route.log", case("route.log").replace("ANT-0002", "ANT-0000")),
    ("route_drc.rpt", "violation count: 3\n"),
    ("drc.lyrdb", case("drc.lyrdb")[:900]),
    ("drc.lyrdb", case("drc.lyrdb").replace("<items>", "").replace("</items>", "")),
    ("timing_slow.rpt", case("timing_slow.rpt").replace("end of check_setup", "")),
    ("timing_slow.rpt", "Warning: There are 3 input ports missing set_input_delay.\n" + case("timing_slow.rpt")),
    ("timing_fast.rpt", case("timing_fast.rpt").replace("hold_slack_ns = 0.08", "hold_slack_ns = O.08")),
    ("timing_fast.rpt", case("timing_fast.rpt").replace("hold_slack_ns = 0.08245571125940483", "hold_slack_ns = 1e+30")),
    ("timing_fast.rpt", case("timing_fast.rpt") + "setup_slack_ns = 1.0\n"),
])
def test_garbled_report_fails(tmp_path, name, text):
    with pytest.raises(ValueError):
        flow.figures(work_folder(tmp_path, **{name: text}))


def test_work_folder_must_be_absolute(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    with pytest.raises(SystemExit, match="absolute"):
        flow.run_flow(Path("build/orfs"), 1)


def test_work_folder_outside_the_flow(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    with pytest.raises(SystemExit, match="inside"):
        flow.run_flow(tmp_path / "orfs" / "work", 1)


def test_flow_home_needed(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "work", 1)


def test_dropped_exception_is_a_problem():
    log = "[INFO RCX-0045] Extract 330 nets\n[WARNING STA-0363] pin 'gate_sync\\[0\\]*/D' not found.\n"
    assert flow.timing_log_problems(log) == ["[WARNING STA-0363] pin 'gate_sync\\[0\\]*/D' not found."]
    assert flow.timing_log_problems("[INFO RCX-0045] Extract 330 nets\n") == []

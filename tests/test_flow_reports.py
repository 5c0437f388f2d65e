import shutil
from pathlib import Path

import pytest

from mekref import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_clean_run():
    result = flow.figures(CASES / "clean", CASES / "clean")
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(75.1033)
    assert result["hold_slack_ns"] == pytest.approx(0.0983)
    assert result["flag_setup_slack_ns"] == pytest.approx(44.8120)
    assert result["flag_hold_slack_ns"] == pytest.approx(49.5710)
    assert result["power_w"] == {"slow": pytest.approx(1.51e-4), "fast": pytest.approx(2.12e-4)}
    assert result["power_groups_w"]["slow"] == {"sequential": pytest.approx(6.08e-5),
                                                "combinational": pytest.approx(3.10e-5),
                                                "clock": pytest.approx(5.90e-5)}


def test_violations_add_up():
    result = flow.figures(CASES / "dirty", CASES / "dirty")
    assert (result["drc"], result["antenna"]) == (2, 1)
    assert result["checks"] == {"max slew": 3, "max cap": 0, "max fanout": 1}
    assert result["violations"] == 7


@pytest.mark.parametrize("name, setup, hold", [
    ("corners_slow_worse.rpt", -0.2100, 0.0410),
    ("corners_fast_worse.rpt", 12.5000, -0.0320),
])
def test_worst_corner_is_taken(tmp_path, name, setup, hold):
    shutil.copytree(CASES / "clean", tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / name, tmp_path / "6_corners.rpt")
    result = flow.figures(tmp_path, tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(setup)
    assert result["hold_slack_ns"] == pytest.approx(hold)


@pytest.mark.parametrize("report, case", [
    ("6_corners.rpt", "corners_garbled.rpt"),
    ("6_corners.rpt", "corners_short.rpt"),
    ("6_corners.rpt", "corners_no_flags.rpt"),
    ("6_finish.rpt", "finish_no_group.rpt"),
    ("6_finish.rpt", "finish_no_power.rpt"),
    ("6_finish.rpt", "finish_no_counts.rpt"),
    ("5_route_drc.rpt", "drc_two.rpt"),
])
def test_unreadable_report_fails(tmp_path, report, case):
    shutil.copytree(CASES / "clean", tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / case, tmp_path / report)
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path, tmp_path)


@pytest.mark.parametrize("report", ["5_2_route.log", "5_route_drc.rpt", "6_finish.rpt", "6_corners.rpt"])
def test_missing_report_prints_no_figure(tmp_path, capsys, report):
    stage = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    shutil.copytree(CASES / "clean", stage)
    shutil.copytree(CASES / "clean", logs)
    (stage / report).unlink(missing_ok=True)
    (logs / report).unlink(missing_ok=True)
    assert flow.main(["--reports-only", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out

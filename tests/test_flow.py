import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 134 violations.
[INFO DRT-0199]   Number of violations = 134.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.919200e-06 3.777200e-07 7.527200e-10 3.297600e-06  31.1%
----------------------------------------------------------------
Total                  6.599400e-06 3.998300e-06 2.451100e-09 1.060000e-05 100.0%
                          62.3%      37.7%       0.0%
"""


def route_folders(tmp_path, drc, antenna, listed):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(drc=drc, antenna=antenna))
    entry = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    (reports / "5_route_drc.rpt").write_text(entry * listed)
    return logs, reports


def test_routing_counts_the_last_iteration_and_antenna_nets(tmp_path):
    logs, reports = route_folders(tmp_path, drc=2, antenna=1, listed=2)
    assert report.routing_violations(logs, reports) == (2, 1)


def test_routing_fails_when_report_and_log_differ(tmp_path):
    logs, reports = route_folders(tmp_path, drc=2, antenna=0, listed=0)
    with pytest.raises(report.FlowError, match="lists 0"):
        report.routing_violations(logs, reports)


def test_routing_fails_without_antenna_check(tmp_path):
    logs, reports = route_folders(tmp_path, drc=0, antenna=0, listed=0)
    log = logs / "5_2_route.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if "ANT-0002" not in line))
    with pytest.raises(report.FlowError, match="antenna"):
        report.routing_violations(logs, reports)


def test_routing_fails_when_unfinished(tmp_path):
    logs, reports = route_folders(tmp_path, drc=0, antenna=0, listed=0)
    log = logs / "5_2_route.log"
    log.write_text(log.read_text().replace("Complete detail routing", "Start detail routing"))
    with pytest.raises(report.FlowError, match="did not complete"):
        report.routing_violations(logs, reports)


def test_leakage_is_the_third_column_of_the_total(tmp_path):
    assert report.total_leakage(POWER, tmp_path / "typical.log") == pytest.approx(2.4511e-9)


def test_leakage_missing_report_fails(tmp_path):
    with pytest.raises(report.FlowError, match="no power report"):
        report.total_leakage("Group Internal\n", tmp_path / "typical.log")


def test_unconstrained_slack_fails(tmp_path):
    with pytest.raises(report.FlowError, match="no constrained path"):
        report.slack({"setup_ns": 1e30}, "setup_ns", "slow", tmp_path / "slow.log")


def test_corner_libs_follow_config(tmp_path, monkeypatch):
    lib_dir = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    lib_dir.mkdir(parents=True)
    for name in ("ss_100C_1v60", "ff_n40C_1v95", "tt_025C_1v80"):
        (lib_dir / f"sky130_fd_sc_hd__{name}.lib").write_text("library () {}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    libs = report.corner_libs()
    assert libs["slow"].name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert libs["fast"].name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    assert libs["typical"].name == report.TYPICAL_LIB


def test_empty_work_folder_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["report.py", "--work", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        report.main()
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_time_out_is_a_failure(tmp_path):
    with pytest.raises(report.FlowError, match="timed out"):
        report.run_group(["sleep", "30"], tmp_path / "sleep.log", 0.5, tmp_path)

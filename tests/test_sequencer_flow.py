"""Reading the sequencer flow's reports (flow/sequencer.py) from short excerpts."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import sequencer


def case(name):
    return (CASES / name).read_text()


def finished_run(work):
    """A run folder laid out as the flow leaves it, holding the excerpts."""
    logs = work / "logs" / sequencer.STAGES
    reports = work / "reports" / sequencer.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_antennas.rpt", reports / "drt_antennas.log")
    for corner in sequencer.CORNERS:
        shutil.copy(CASES / f"flow_sta_{corner}.rpt", work / f"sta_{corner}.rpt")
    return work


def test_figures_of_a_run(tmp_path):
    figures = sequencer.figures(finished_run(tmp_path))
    assert figures["route_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["violations"] == 3
    # hold binds at slow and setup at fast, so both orders of the worst are taken
    assert figures["slack_slow_ns"] == pytest.approx(0.391)
    assert figures["setup_slack_slow_ns"] == pytest.approx(10.749)
    assert figures["slack_fast_ns"] == pytest.approx(-0.250)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.134)


def test_route_count_is_the_last_iteration():
    assert sequencer.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_antenna_count_is_the_check_after_repair():
    assert sequencer.antenna_violations(case("flow_route.log"), case("flow_antennas.rpt")) == 1


def test_clean_route_with_empty_reports():
    log = case("flow_route.log").replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net")
    assert sequencer.route_violations(log, "") == 0
    assert sequencer.antenna_violations(log, "\n") == 0


@pytest.mark.parametrize("name", ["5_2_route.log", "5_route_drc.rpt", "drt_antennas.log", "sta_fast.rpt"])
def test_missing_report_fails(tmp_path, name):
    work = finished_run(tmp_path)
    missing = next(work.rglob(name))
    missing.unlink()
    with pytest.raises(sequencer.ReportError):
        sequencer.figures(work)


def test_unfinished_route_fails():
    log = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(sequencer.ReportError):
        sequencer.route_violations(log, case("flow_route_drc.rpt"))
    with pytest.raises(sequencer.ReportError):
        sequencer.antenna_violations(log, case("flow_antennas.rpt"))


def test_route_count_unlike_its_report_fails():
    drc = case("flow_route_drc.rpt")
    with pytest.raises(sequencer.ReportError):
        sequencer.route_violations(case("flow_route.log"), drc + drc)
    log = case("flow_route.log").replace("= 2.", "= 0.")
    with pytest.raises(sequencer.ReportError):
        sequencer.route_violations(log, drc)


def test_garbled_counts_fail():
    """A garbled last count fails, even where an earlier count would agree with the report."""
    drc = case("flow_route_drc.rpt")
    nine = drc * 4 + drc.split("violation type: Metal Spacing")[0]
    log = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = two.")
    with pytest.raises(sequencer.ReportError):
        sequencer.route_violations(log, nine)
    three = case("flow_antennas.rpt") * 3
    log = case("flow_route.log").replace("Found 1 net violations.", "Found one net violation.")
    with pytest.raises(sequencer.ReportError):
        sequencer.antenna_violations(log, three)
    only_before = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(sequencer.ReportError):
        sequencer.antenna_violations(only_before, "")


def test_antenna_report_unlike_its_count_fails():
    with pytest.raises(sequencer.ReportError):
        sequencer.antenna_violations(case("flow_route.log"), "")
    with pytest.raises(sequencer.ReportError):
        sequencer.antenna_violations(case("flow_route.log"), case("flow_antennas.rpt") * 2)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 10.749", "worst slack max INF"),
    ("worst slack max 10.749", "worst slack max 10.7.49"),
    ("worst slack min 0.391\n", ""),
    ("worst slack min 0.391\n", "worst slack min 0.391\nworst slack min 0.500\n"),
    ("corner slow", "corner fast"),
    ("== check_setup\n", ""),
    ("== check_setup\n", "== check_setup\nWarning: There are 7 unconstrained endpoints.\n"),
])
def test_garbled_timing_report_fails(old, new):
    report = case("flow_sta_slow.rpt")
    assert old in report
    with pytest.raises(sequencer.ReportError):
        sequencer.corner_slack(report.replace(old, new), "slow")


def test_timing_report_reads_both_kinds():
    assert sequencer.corner_slack(case("flow_sta_slow.rpt"), "slow") == (pytest.approx(10.749),
                                                                       pytest.approx(0.391))
    assert sequencer.corner_slack(case("flow_sta_fast.rpt"), "fast") == (pytest.approx(-0.250),
                                                                       pytest.approx(0.134))

import subprocess
import sys
from pathlib import Path

import pytest

from wicktail import flow_report
from wicktail.flow_report import ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# The report and the route log are excerpts of a flow bench run (report.tcl's output without its
# path reports). The DRC report holds four entries of a one-pass detailed route of the controller,
# since the bench's own run ends with an empty one.
REPORT = (CASES / "flow_report.log").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_FOUR = (CASES / "flow_route_drc.rpt").read_text()


def slack_table(slacks):
    rows = "".join(f"{group:<40}{value:>6.4f}\n" for group, value in slacks.items())
    return "Group                                    Slack\n" + "-" * 46 + "\n" + rows + "\n"


def report_text(setup, hold):
    """A report.tcl output with the given {corner: {group: slack}} tables and the case's area and power."""
    text = ""
    for corner in ("slow", "fast"):
        text += f"setup {corner}\n" + slack_table(setup[corner])
        text += f"hold {corner}\n" + slack_table(hold[corner])
    return text + REPORT[REPORT.index("paths\n"):]


def run_cli(tmp_path, drc=DRC_FOUR, route_log=ROUTE_LOG.replace("= 0.", "= 4."), report=REPORT):
    paths = {}
    for name, text in (("drc", drc), ("route", route_log), ("report", report)):
        if text is not None:
            paths[name] = tmp_path / name
            paths[name].write_text(text)
        else:
            paths[name] = tmp_path / f"missing_{name}"
    return subprocess.run(
        [sys.executable, "-m", "wicktail.flow_report", "--drc", str(paths["drc"]),
         "--route-log", str(paths["route"]), "--report", str(paths["report"])],
        cwd=ROOT, capture_output=True, text=True)


# KNOWN RUN
def test_known_run():
    result = flow_report.figures("", ROUTE_LOG, REPORT)
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(2.7434)
    assert result["hold_slack_ns"] == pytest.approx(0.1325)
    assert result["area_um2"] == pytest.approx(330.0 * 330.0)
    assert result["power_mw"] == pytest.approx(2.729905)


def test_cli_prints_the_figures(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "violations", "setup_slack_ns", "hold_slack_ns", "area_um2", "power_mw"]
    assert lines[0] == "violations = 4"
    assert float(lines[1].split(" = ")[1]) == pytest.approx(2.7434)


# ROUTING VIOLATIONS
def test_listed_violations_are_counted():
    assert flow_report.route_violations(DRC_FOUR, "Number of violations = 4.\n") == 4


def test_count_must_match_the_log():
    with pytest.raises(ReportError, match="counts 0"):
        flow_report.route_violations(DRC_FOUR, ROUTE_LOG)
    with pytest.raises(ReportError, match="lists 0"):
        flow_report.route_violations("", ROUTE_LOG.replace("= 0.", "= 2."))


def test_log_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        flow_report.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="unread line"):
        flow_report.route_violations(DRC_FOUR + "violations: 3\n", "Number of violations = 4.\n")
    with pytest.raises(ReportError, match="before any violation"):
        flow_report.route_violations("\tsrcs: net:a net:b\n", "Number of violations = 0.\n")


def test_missing_drc_report_fails(tmp_path):
    result = run_cli(tmp_path, drc=None)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


# WORST SLACK
@pytest.mark.parametrize("slow, fast", [(0.7, 1.5), (1.5, 0.7)])
def test_worst_setup_over_corners(slow, fast):
    setup = {"slow": {"clk": 3.0, "div_clk": slow}, "fast": {"clk": 4.0, "div_clk": fast}}
    hold = {"slow": {"clk": 0.3, "div_clk": 0.4}, "fast": {"clk": 0.2, "div_clk": 0.25}}
    result = flow_report.figures("", ROUTE_LOG, report_text(setup, hold))
    assert result["setup_slack_ns"] == pytest.approx(0.7)
    assert result["hold_slack_ns"] == pytest.approx(0.2)


@pytest.mark.parametrize("clock, divided", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_hold_over_groups(clock, divided):
    setup = {"slow": {"clk": 3.0, "div_clk": 2.0}, "fast": {"clk": 4.0, "div_clk": 3.0}}
    hold = {"slow": {"clk": 0.3, "div_clk": 0.4}, "fast": {"clk": clock, "div_clk": divided}}
    result = flow_report.figures("", ROUTE_LOG, report_text(setup, hold))
    assert result["hold_slack_ns"] == pytest.approx(0.05)
    assert result["setup_slack_ns"] == pytest.approx(2.0)


def test_negative_slack_keeps_its_sign():
    setup = {"slow": {"clk": -0.25, "div_clk": 2.0}, "fast": {"clk": 4.0, "div_clk": 3.0}}
    hold = {"slow": {"clk": 0.3, "div_clk": 0.4}, "fast": {"clk": -0.03, "div_clk": 0.1}}
    result = flow_report.figures("", ROUTE_LOG, report_text(setup, hold))
    assert result["setup_slack_ns"] == pytest.approx(-0.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.03)


# BROKEN REPORTS
def test_missing_section_fails():
    broken = REPORT.replace("hold fast\n", "")
    with pytest.raises(ReportError, match="no section hold fast"):
        flow_report.figures("", ROUTE_LOG, broken)


def test_garbled_slack_line_fails():
    broken = REPORT.replace("div_clk                                 2.7434", "div_clk                                 n/a")
    with pytest.raises(ReportError, match="setup slow: unread line"):
        flow_report.figures("", ROUTE_LOG, broken)


def test_missing_clock_group_fails():
    broken = REPORT.replace("div_clk                                 0.1371\n", "")
    with pytest.raises(ReportError, match="hold fast: no paths of div_clk"):
        flow_report.figures("", ROUTE_LOG, broken)


def test_no_paths_fails():
    start = REPORT.index("hold slow\n") + len("hold slow\n")
    end = REPORT.index("setup fast\n")
    broken = REPORT[:start] + "No paths found.\n\n" + REPORT[end:]
    with pytest.raises(ReportError, match="hold slow: no paths"):
        flow_report.figures("", ROUTE_LOG, broken)


def test_check_setup_warning_fails():
    broken = REPORT.replace("check_setup\n", "check_setup\nWarning: There are 37 output ports missing set_output_delay.\n")
    with pytest.raises(ReportError, match="missing set_output_delay"):
        flow_report.figures("", ROUTE_LOG, broken)


def test_power_without_total_fails():
    lines = [line for line in REPORT.splitlines(keepends=True) if not line.startswith("Total ")]
    with pytest.raises(ReportError, match="no total"):
        flow_report.figures("", ROUTE_LOG, "".join(lines))


def test_missing_die_fails():
    broken = REPORT.replace("die 330.000 330.000 um\n", "")
    with pytest.raises(ReportError, match="no die size"):
        flow_report.figures("", ROUTE_LOG, broken)

import argparse
import re
import sys

CORNERS = ("slow", "fast")
CLOCKS = ("clk", "div_clk")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}")


# ROUTING VIOLATIONS
def route_violations(drc_text, log_text):
    """Violations listed by the detailed router, checked against its last count in the log."""
    listed = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.startswith(("\t", " ")) and line.strip():
            if listed == 0:
                raise ReportError(f"DRC report: detail before any violation: {line.strip()!r}")
        elif line.strip():
            raise ReportError(f"DRC report: unread line {line!r}")

    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log_text, re.MULTILINE)
    if not counts:
        raise ReportError("route log: no violation count")
    if int(counts[-1]) != listed:
        raise ReportError(f"route log counts {counts[-1]} violations, the DRC report lists {listed}")
    return listed


# TIMING, AREA AND POWER
def sections(text):
    """Lines of the report, under each header that report.tcl prints."""
    headers = [f"{check} {corner}" for corner in CORNERS for check in ("setup", "hold")]
    headers += ["paths", "check_setup", "area", "power"]
    found = {}
    current = None
    for line in text.splitlines():
        if line.strip() in headers:
            current = line.strip()
            if current in found:
                raise ReportError(f"timing report: section {current!r} twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [header for header in headers if header not in found]
    if missing:
        raise ReportError(f"timing report: no section {', '.join(missing)}")
    return found


def group_slacks(lines, title):
    """Slack of each path group from report_checks -format slack_only."""
    slacks = {}
    table = False
    for line in lines:
        text = line.strip()
        if not table:
            if re.fullmatch(r"Group\s+Slack", text):
                table = True
            continue
        if re.fullmatch(r"-+", text):
            continue
        if not text:
            break
        match = re.fullmatch(rf"(\S(?:.*\S)?)\s+({NUMBER})", text)
        if match is None:
            raise ReportError(f"{title}: unread line {text!r}")
        slacks[match.group(1)] = float(match.group(2))
    missing = [clock for clock in CLOCKS if clock not in slacks]
    if missing:
        raise ReportError(f"{title}: no paths of {', '.join(missing)}")
    return slacks


def worst_slacks(found):
    setup = min(min(group_slacks(found[f"setup {corner}"], f"setup {corner}").values()) for corner in CORNERS)
    hold = min(min(group_slacks(found[f"hold {corner}"], f"hold {corner}").values()) for corner in CORNERS)
    return setup, hold


def die_area(lines):
    text = "\n".join(lines)
    match = re.search(rf"^die ({NUMBER}) ({NUMBER}) um$", text, re.MULTILINE)
    if match is None:
        raise ReportError("area: no die size")
    return float(match.group(1)) * float(match.group(2))


def total_power(lines):
    """Total of report_power in watts."""
    text = "\n".join(lines)
    match = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.MULTILINE)
    if match is None:
        raise ReportError("power: no table")
    total = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s", text[match.end():], re.MULTILINE)
    if total is None:
        raise ReportError("power: the table has no total")
    return float(total.group(1))


def check_setup_clean(found):
    """check_setup -verbose prints nothing when every endpoint is constrained and no clock is missing."""
    lines = [line.strip() for line in found["check_setup"] if line.strip()]
    if lines:
        raise ReportError(f"check_setup: {lines[0]}")


def figures(drc_text, route_log_text, report_text):
    found = sections(report_text)
    check_setup_clean(found)
    setup, hold = worst_slacks(found)
    return {
        "violations": route_violations(drc_text, route_log_text),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "area_um2": die_area(found["area"]),
        "power_mw": total_power(found["power"]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the controller's stock flow run")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed route step's log")
    parser.add_argument("--report", required=True, help="the output of flow/report.tcl")
    args = parser.parse_args(argv)
    try:
        result = figures(read(args.drc), read(args.route_log), read(args.report))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"area_um2 = {result['area_um2']:.0f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

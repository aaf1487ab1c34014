#!/usr/bin/env python3
# ============================================================================
# flow_figures.py       Figures of the routed offset_cal from its reports
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CODE_BITS = 6

WORST_SLACK = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?)")
CODE_ROW = re.compile(
    r"code\[(\d+)\] \(output\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)"
)
CODE_HEADER = "max_delay/setup group clk"
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

NUMBER = r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)"
POWER_SUPPLY = re.compile(rf"supply_v {NUMBER}")
POWER_HEADER = re.compile(r"Group\s+Internal\s+Switching\s+Leakage\s+Total")
POWER_TOTAL = re.compile(rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%")
POWER_REPORTS = {"pd_current_ua": "typical", "pd_current_hot_ua": "fast_hot"}


class FlowReportError(RuntimeError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text()


def parse_worst_slack(text, kind):
    """Worst slack in ns from report_worst_slack -max or -min."""
    rows = [line.strip() for line in text.splitlines() if line.strip()]
    if len(rows) != 1:
        raise FlowReportError(f"expected one worst slack line, found {len(rows)}")
    match = WORST_SLACK.fullmatch(rows[0])
    if not match:
        raise FlowReportError(f"unreadable worst slack: {rows[0]}")
    if match.group(1) != kind:
        raise FlowReportError(f"expected the {kind} slack, found: {rows[0]}")
    return float(match.group(2))


def parse_code_arrivals(text):
    """Arrival in ns at each code output, from report_checks -format end."""
    if CODE_HEADER not in text:
        raise FlowReportError(f"no '{CODE_HEADER}' in the code report")
    arrivals = {}
    for line in text.splitlines():
        if not line.startswith("code["):
            continue
        match = CODE_ROW.fullmatch(line.strip())
        if not match:
            raise FlowReportError(f"unreadable code row: {line.strip()}")
        bit = int(match.group(1))
        if bit in arrivals:
            raise FlowReportError(f"code[{bit}] is listed twice")
        arrivals[bit] = float(match.group(3))
    missing = sorted(set(range(CODE_BITS)) - set(arrivals))
    extra = sorted(set(arrivals) - set(range(CODE_BITS)))
    if missing or extra:
        raise FlowReportError(f"code bits missing {missing}, unexpected {extra}")
    return arrivals


def parse_power_current(text):
    """Current in uA from report_power's total and the supply it was run at."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    supplies = [line for line in lines if line.startswith("supply_v")]
    totals = [line for line in lines if line.startswith("Total")]
    if len(supplies) != 1 or len(totals) != 1:
        raise FlowReportError(f"expected one supply and one total line, found {len(supplies)} "
                              f"and {len(totals)}")
    if not any(POWER_HEADER.fullmatch(line) for line in lines):
        raise FlowReportError("no report_power header")

    supply = POWER_SUPPLY.fullmatch(supplies[0])
    total = POWER_TOTAL.fullmatch(totals[0])
    if not supply:
        raise FlowReportError(f"unreadable supply: {supplies[0]}")
    if not total:
        raise FlowReportError(f"unreadable power total: {totals[0]}")

    volts = float(supply.group(1))
    internal, switching, leakage, watts = (float(group) for group in total.groups())
    if volts <= 0.0:
        raise FlowReportError(f"supply of {volts} V")
    if watts <= 0.0:
        raise FlowReportError(f"total power of {watts} W")
    if abs(internal + switching + leakage - watts) > 1e-3 * watts:
        raise FlowReportError(f"power total {watts} W is not the sum of its parts")
    return watts / volts * 1e6


def count_route_violations(report, log):
    """Violations in the detailed router's DRC report, checked against its log."""
    count = 0
    boxed = True
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not boxed:
                raise FlowReportError(f"violation {count} has no bbox")
            count += 1
            boxed = False
        elif line[0] in " \t" and count > 0:
            if line.strip().startswith("bbox = "):
                boxed = True
        else:
            raise FlowReportError(f"unreadable DRC report line: {line.strip()}")
    if not boxed:
        raise FlowReportError(f"violation {count} has no bbox")

    logged = ROUTE_COUNT.findall(log)
    if not logged:
        raise FlowReportError("the route log gives no violation count")
    if int(logged[-1]) != count:
        raise FlowReportError(f"the DRC report lists {count} violations, the route log {logged[-1]}")
    return count


def check_setup_clean(text):
    """check_setup prints nothing when every path is constrained."""
    if text.strip():
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        raise FlowReportError("check_setup: " + " / ".join(lines))


def figures(timing_dir, drc_report, route_log):
    timing_dir = Path(timing_dir)
    setup = {}
    hold = {}
    for corner in CORNERS:
        check_setup_clean(read_report(timing_dir / f"{corner}.check_setup.rpt"))
        setup[corner] = parse_worst_slack(read_report(timing_dir / f"{corner}.setup.rpt"), "max")
        hold[corner] = parse_worst_slack(read_report(timing_dir / f"{corner}.hold.rpt"), "min")
    arrivals = parse_code_arrivals(read_report(timing_dir / "slow.code.rpt"))
    violations = count_route_violations(read_report(drc_report), read_report(route_log))
    currents = {name: parse_power_current(read_report(timing_dir / f"{corner}.power.rpt"))
                for name, corner in POWER_REPORTS.items()}

    result = {
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "violations": violations,
        "code_clock_to_output_ns": max(arrivals.values()),
        **currents,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the routed figures of offset_cal")
    parser.add_argument("--timing", required=True, help="folder of the corner reports")
    parser.add_argument("--drc-report", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    args = parser.parse_args(argv)

    try:
        result = figures(args.timing, args.drc_report, args.route_log)
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

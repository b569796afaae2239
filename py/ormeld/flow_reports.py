"""Figures from the stock flow's reports"""

import json
import math
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_HEADER = "finish worst slack by corner (ns)"
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (\S+)$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
RULE = re.compile(r"^[-=]{10,}$")
POWER_HEADER = "finish report_power"
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+\S+%$")
ROUTE_ERRORS = "detailedroute__route__drc_errors"
STDCELL_AREA = "finish__design__instance__area__stdcell"
SETUP_WORST = "finish__timing__setup__ws"
HOLD_WORST = "finish__timing__hold__ws"

# A slack this large means that no path was timed
UNTIMED_NS = 1e6


class ReportError(ValueError):
    pass


def number(text, what):
    if not NUMBER.match(text):
        raise ReportError(f"{what}: cannot read the number '{text}'")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


def corner_slacks(text, corners=CORNERS):
    """{corner: {"setup": ns, "hold": ns}} from the per-corner slack report"""
    lines = [line.strip() for line in text.splitlines()]
    if SLACK_HEADER not in lines:
        raise ReportError(f"no section '{SLACK_HEADER}' in the slack report")
    slacks = {}
    for line in lines[lines.index(SLACK_HEADER) + 1:]:
        if not line or RULE.match(line):
            continue
        found = SLACK_LINE.match(line)
        if not found:
            raise ReportError(f"unexpected line in the slack report: '{line}'")
        corner, check, text_value = found.groups()
        if check in slacks.get(corner, {}):
            raise ReportError(f"{corner} {check} slack given twice")
        value = number(text_value, f"{corner} {check} slack")
        if abs(value) >= UNTIMED_NS:
            raise ReportError(f"{corner} {check} slack is {text_value}: no path was timed")
        slacks.setdefault(corner, {})[check] = value

    # check that every corner has both checks
    for corner in corners:
        for check in CHECKS:
            if check not in slacks.get(corner, {}):
                raise ReportError(f"no {check} slack for the {corner} corner in the slack report")
    return {corner: slacks[corner] for corner in corners}


def read_metrics(text, what):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{what} holds no metrics")
    return metrics


def metric(metrics, key, what):
    if key not in metrics:
        raise ReportError(f"no metric {key} in {what}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ReportError(f"{key} in {what} is not a number: {value!r}")
    return number(str(value), key)


def route_violations(metrics):
    """Violations left by the detailed router, from the route stage's metrics"""
    value = metric(metrics, ROUTE_ERRORS, "the route metrics")
    if value != int(value) or value < 0:
        raise ReportError(f"{ROUTE_ERRORS} is {value}, not a count")
    return int(value)


def stdcell_area(metrics):
    """Standard-cell area in um2, from the final stage's metrics"""
    value = metric(metrics, STDCELL_AREA, "the final metrics")
    if value <= 0:
        raise ReportError(f"{STDCELL_AREA} is {value}")
    return value


def power_mw(text, corner):
    """Total power in mW at one corner, from the final report's report_power section"""
    lines = [line.strip() for line in text.splitlines()]
    if POWER_HEADER not in lines:
        raise ReportError(f"no section '{POWER_HEADER}' in the final report")
    section = lines[lines.index(POWER_HEADER) + 1:]
    label = f"Corner: {corner}"
    if label not in section:
        raise ReportError(f"no power table for the {corner} corner in the final report")

    # take the Total line of that corner's table, before the next table or section
    for line in section[section.index(label) + 1:]:
        if line.startswith("Corner:") or line.startswith("finish "):
            break
        if line.startswith("Total"):
            found = POWER_TOTAL.match(line)
            if not found:
                raise ReportError(f"cannot read the power total: '{line}'")
            watts = number(found.group(1).split()[3], f"{corner} total power")
            if watts <= 0:
                raise ReportError(f"{corner} total power is {watts} W")
            return watts * 1e3
    raise ReportError(f"no Total line in the {corner} power table")


def check_worst(slacks, metrics, tolerance_ns=1e-3):
    """Raise unless the worst of the corners is the flow's own worst setup and hold slack"""
    for check, key in (("setup", SETUP_WORST), ("hold", HOLD_WORST)):
        worst = min(corner[check] for corner in slacks.values())
        flow = metric(metrics, key, "the final metrics")
        if abs(worst - flow) > tolerance_ns:
            raise ReportError(f"worst {check} slack over the corners is {worst} ns, the flow's own is {flow} ns")

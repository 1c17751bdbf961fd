# OpenROAD flow report reader

import math
import re
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Slacks this large mean that the timer found no constrained path
NO_PATH_NS = 1e3

LINE_CORNER = re.compile(r"corner (\S+) (setup|hold) slack (\S+)")
LINE_ROUTE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?")
LINE_ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
LINE_DRC_ENTRY = re.compile(r"violation type: .*")
LINE_WORST = re.compile(r"worst slack (max|min) (\S+)")

CORNER_REPORT = "6_finish_corners.rpt"
FINISH_REPORT = "6_finish.rpt"
DRC_REPORT = "5_route_drc.rpt"
ROUTE_LOG = "5_2_route.log"


class ReportError(RuntimeError):
    pass


@dataclass
class FlowResult:
    routing: int
    antenna: int
    slacks: dict

    @property
    def violations(self):
        return self.routing + self.antenna

    def worst(self, check):
        return min(self.slacks[(corner, check)] for corner in CORNERS)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise ReportError(f"{what}: {text} ns means no constrained path")
    return value


def parse_corner_slacks(text):
    """Setup and hold slack of each corner, keyed (corner, check)."""
    slacks = {}
    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = LINE_CORNER.fullmatch(line)
        if not match:
            raise ReportError(f"corner report: unparsed line {count}: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS:
            raise ReportError(f"corner report: unknown corner {corner!r}")
        if (corner, check) in slacks:
            raise ReportError(f"corner report: {corner} {check} given twice")
        slacks[(corner, check)] = number(value, f"corner report, {corner} {check}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"corner report: no slack for {', '.join(missing)}")
    return slacks


def parse_route_log(text):
    """Violation count of the detailed router's last pass."""
    counts = [match.group(1) for match in map(LINE_ROUTE.fullmatch, text.splitlines()) if match]
    if not counts:
        raise ReportError("route log: no violation count")
    if not counts[-1].isdigit():
        raise ReportError(f"route log: violation count {counts[-1]!r} is not a count")
    return int(counts[-1])


def parse_antenna(text):
    """Nets that break the antenna rule at the route step's last check."""
    counts = [match.group(1) for match in map(LINE_ANTENNA.fullmatch, text.splitlines()) if match]
    if not counts:
        raise ReportError("route log: no antenna check")
    if not counts[-1].isdigit():
        raise ReportError(f"route log: antenna count {counts[-1]!r} is not a count")
    return int(counts[-1])


def parse_drc_report(text):
    """Entries in the detailed router's DRC report."""
    return sum(bool(LINE_DRC_ENTRY.fullmatch(line.strip())) for line in text.splitlines())


def parse_finish_setup(text):
    """Worst setup slack that the flow's own final report gives over all corners."""
    values = [match.group(2) for match in map(LINE_WORST.fullmatch, text.splitlines())
              if match and match.group(1) == "max"]
    if len(values) != 1:
        raise ReportError(f"final report: {len(values)} worst setup slack lines, expected one")
    return number(values[0], "final report, worst setup slack")


def read(text_of):
    """Results from a function that gives each file's text by name."""
    slacks = parse_corner_slacks(text_of(CORNER_REPORT))
    log = text_of(ROUTE_LOG)
    routed = parse_route_log(log)
    listed = parse_drc_report(text_of(DRC_REPORT))
    if routed != listed:
        raise ReportError(f"the route log counts {routed} violations, its DRC report lists {listed}")
    result = FlowResult(routed, parse_antenna(log), slacks)

    # Cross-check the corner report with the flow's own two-digit figure
    setup = parse_finish_setup(text_of(FINISH_REPORT))
    if abs(setup - result.worst("setup")) > 0.006:
        raise ReportError(f"final report gives worst setup slack {setup} ns, "
                          f"the corner report {result.worst('setup')} ns")
    return result


def read_run(work, platform="sky130hd", design="pll_ctrl", variant="base"):
    """Results of one flow run in its work folder."""
    folders = {
        "reports": Path(work) / "reports" / platform / design / variant,
        "logs": Path(work) / "logs" / platform / design / variant,
    }
    places = {CORNER_REPORT: "reports", FINISH_REPORT: "reports", DRC_REPORT: "reports",
              ROUTE_LOG: "logs"}

    def text_of(name):
        path = folders[places[name]] / name
        try:
            return path.read_text()
        except OSError as error:
            raise ReportError(f"cannot read {path}: {error.strerror}") from None

    return read(text_of)

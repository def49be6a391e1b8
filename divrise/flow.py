"""Figures of the controller's OpenROAD flow, from its reports and logs."""

import argparse
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")
BOX = re.compile(r"^bbox = \(\s*-?[0-9.]+,\s*-?[0-9.]+\) - \(\s*-?[0-9.]+,\s*-?[0-9.]+\) on Layer \S+$")
SIZE_FIGURES = ("cells", "cell_area_um2", "die_width_um", "die_height_um")


class ReportError(ValueError):
    """A report or log that is missing, cut short or not as expected."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text(errors="replace")


def drc_entries(text, name="DRC report"):
    """Violations in a DRC report of the detailed router, which writes an empty file when it finds none."""
    count = 0
    expect = "violation"
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if expect == "violation" and line.startswith("violation type:"):
            count += 1
            expect = "srcs or bbox"
        elif expect == "srcs or bbox" and line.startswith("srcs:"):
            expect = "bbox"
        elif expect in ("srcs or bbox", "bbox") and BOX.match(line):
            expect = "violation"
        else:
            raise ReportError(f"{name}, line {number}: expected a {expect} line, read {line[:60]!r}")
    if expect != "violation":
        raise ReportError(f"{name} ends inside a violation")
    return count


def router_count(text):
    """The violation count that the detailed router logs after its last iteration."""
    counts = list(ROUTER_COUNT.finditer(text))
    if not counts:
        raise ReportError("the route log holds no violation count of the detailed router")
    if ROUTER_DONE not in text[counts[-1].end():]:
        raise ReportError("the route log ends before the detailed router completes")
    return int(counts[-1].group(1))


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"the final log holds no count of {what}")
    return int(counts[-1])


def sections(text):
    """{title: body} of the final log, split at its '== title' lines."""
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return {title: "\n".join(lines) for title, lines in found.items()}


def worst_slack(text, name):
    """Least slack in ns of the paths in one report_checks section; its sign must agree with MET or VIOLATED."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{name}: unreadable slack line {line.strip()[:60]!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise ReportError(f"{name}: slack {match.group(1)!r} is not a number") from None
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{name}: slack {value} is marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{name}: no path was reported")
    return min(slacks)


def figures(route_log, drc_report, final_log, final_drc_report, corners=("slow", "fast")):
    """Every figure of the flow, in print order."""
    parts = sections(final_log)
    for title in [f"{check} {corner}" for corner in corners for check in ("setup", "hold")] + ["antenna", "drc", "size", "end"]:
        if title not in parts:
            raise ReportError(f"the final log has no section '{title}', so the final script stopped early")
    if "final drc report written" not in parts["drc"]:
        raise ReportError("the final DRC check did not finish")

    result = {}
    for corner in corners:
        for check in ("setup", "hold"):
            result[f"{check}_{corner}_ns"] = worst_slack(parts[f"{check} {corner}"], f"{check} {corner}")
    result["slack_ns"] = min(result[f"{check}_{corner}_ns"] for corner in corners for check in ("setup", "hold"))

    logged = router_count(route_log)
    result["drc_count"] = drc_entries(drc_report, "router DRC report")
    if result["drc_count"] != logged:
        raise ReportError(f"the router's DRC report holds {result['drc_count']} violations but its log says {logged}")
    result["final_drc_count"] = drc_entries(final_drc_report, "final DRC report")
    result["antenna_count"] = last_count(ANTENNA_NETS, parts["antenna"], "antenna net violations")
    result["antenna_pins"] = last_count(ANTENNA_PINS, parts["antenna"], "antenna pin violations")
    result["violations"] = result["drc_count"] + result["final_drc_count"] + result["antenna_count"]

    size = {}
    for line in parts["size"].splitlines():
        match = FIGURE.match(line.strip())
        if match:
            size[match.group(1)] = float(match.group(2))
    for name in SIZE_FIGURES:
        if name not in size:
            raise ReportError(f"the final log gives no {name}")
        result[name] = size[name]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, help="log of the detailed route step")
    parser.add_argument("--drc", required=True, help="DRC report of the detailed router")
    parser.add_argument("--final", required=True, help="log of the final checks")
    parser.add_argument("--final-drc", required=True, help="DRC report of the final layout")
    arguments = parser.parse_args(argv)
    try:
        result = figures(read(arguments.route_log), read(arguments.drc), read(arguments.final), read(arguments.final_drc))
    except ReportError as error:
        print(f"Error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

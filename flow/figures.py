#!/usr/bin/env python3
"""Flow figures from the routed sequencer's reports"""
import argparse
import pathlib
import re
import sys

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA = re.compile(r"^\[INFO (ANT-0001|ANT-0002)\] Found (\d+) (pin|net) violations\.$")
PARASITICS = re.compile(r"^parasitics (\S+) from (\S+)$")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")

# RC extraction of each timing corner
RC_CORNERS = {"slow": "max", "fast": "min"}

# Drivers that stay unannotated with a full SPEF, because their outputs have no
# net to extract: the clock-tree load buffer clkload0, whose output is left open
# on purpose, and the LO pin of the tie cell that holds request_meta's D high.
KNOWN_UNANNOTATED = 2


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace").splitlines()


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: slack '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{path}: slack '{text}' is not finite")
    return value


def corner_slacks(path):
    # Take exactly one setup and one hold slack
    slacks = {}
    for line in read(path):
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{path}: unparsed line '{line}'")
        kind = match.group(1)
        if kind in slacks:
            raise ReportError(f"{path}: second worst {kind} slack")
        slacks[kind] = number(match.group(2), path)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"{path}: no worst {kind} slack")

    # A check_setup warning means some path is not timed at all
    for line in read(path):
        if line.startswith("Warning: There "):
            raise ReportError(f"{path}: {line.strip()}")
    return slacks["max"], slacks["min"]


def annotation(path, corner):
    # Require the corner's own extraction
    lines = read(path)
    rc_corners = []
    for line in lines:
        if line.startswith("parasitics"):
            match = PARASITICS.match(line.strip())
            if not match:
                raise ReportError(f"{path}: unparsed line '{line.strip()}'")
            rc_corners.append(match.group(1))
    if len(rc_corners) != 1:
        raise ReportError(f"{path}: {len(rc_corners)} parasitics lines, expected one")
    if rc_corners[0] != RC_CORNERS[corner]:
        raise ReportError(f"{path}: {rc_corners[0]} parasitics at the {corner} corner, "
                          f"expected {RC_CORNERS[corner]}")

    # Count the drivers without parasitics, and the names listed under each count
    counts, listed, current = {}, {}, None
    for line in lines:
        if "unannotated" in line:
            match = UNANNOTATED.match(line.strip())
            if not match:
                raise ReportError(f"{path}: unparsed line '{line.strip()}'")
            current = match.group(2)
            if current in counts:
                raise ReportError(f"{path}: second count of {current} drivers")
            counts[current] = int(match.group(1))
            listed[current] = 0
        elif current is not None and line.startswith(" ") and line.strip():
            listed[current] += 1
        else:
            current = None
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise ReportError(f"{path}: no count of {kind} drivers")
        if listed[kind] != counts[kind]:
            raise ReportError(f"{path}: {counts[kind]} {kind} drivers, but {listed[kind]} listed")
    if counts["unannotated"] > KNOWN_UNANNOTATED:
        raise ReportError(f"{path}: {counts['unannotated']} unannotated drivers, "
                          f"more than the {KNOWN_UNANNOTATED} known")
    if counts["partially unannotated"] != 0:
        raise ReportError(f"{path}: {counts['partially unannotated']} partially unannotated drivers")
    return rc_corners[0], counts["unannotated"]


def route_violations(report_path, log_path):
    # Count the router's own entries
    entries = 0
    lines = read(report_path)
    for line in lines:
        if line.strip().startswith("violation type:"):
            entries += 1
    if entries == 0 and any(line.strip() for line in lines):
        raise ReportError(f"{report_path}: text but no violation entries")

    # The router's last count must agree, because an empty report alone says nothing
    counts = []
    for line in read(log_path):
        line = line.strip()
        if "Number of violations" in line:
            match = ROUTE_VIOLATIONS.match(line)
            if not match:
                raise ReportError(f"{log_path}: unparsed line '{line}'")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the router")
    if counts[-1] != entries:
        raise ReportError(f"{report_path} lists {entries} violations, {log_path} counts {counts[-1]}")
    return entries


def antenna_violations(path):
    # Take the pin count, which is never below the net count
    found = {}
    for line in read(path):
        line = line.strip()
        if "ANT-0001" in line or "ANT-0002" in line:
            match = ANTENNA.match(line)
            if not match:
                raise ReportError(f"{path}: unparsed line '{line}'")
            kind = match.group(3)
            if kind in found:
                raise ReportError(f"{path}: second {kind} count")
            found[kind] = int(match.group(2))
    for kind in ("net", "pin"):
        if kind not in found:
            raise ReportError(f"{path}: no antenna {kind} count")
    if found["pin"] < found["net"]:
        raise ReportError(f"{path}: {found['net']} nets but only {found['pin']} pins violate")
    return found["pin"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True, help="timing log of the slow corner")
    parser.add_argument("--fast", required=True, help="timing log of the fast corner")
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--antennas", required=True, help="antenna check log")
    arguments = parser.parse_args()

    try:
        figures = {}
        for corner in ("slow", "fast"):
            rc_corner, unannotated = annotation(getattr(arguments, corner), corner)
            print(f"flow: {corner} corner, {rc_corner} parasitics, {unannotated} unannotated drivers")
            setup, hold = corner_slacks(getattr(arguments, corner))
            print(f"flow: {corner} corner, worst setup {setup:.4f} ns, worst hold {hold:.4f} ns")
            figures[f"{corner}_slack_ns"] = min(setup, hold)
        drc = route_violations(arguments.drc, arguments.route_log)
        antennas = antenna_violations(arguments.antennas)
        print(f"flow: {drc} routing violations, {antennas} antenna violations")
        figures["violations"] = drc + antennas
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"violations = {figures['violations']}")
    print(f"slow_slack_ns = {figures['slow_slack_ns']:.4f}")
    print(f"fast_slack_ns = {figures['fast_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

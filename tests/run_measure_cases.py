#!/usr/bin/env python3
"""Measure cases in plain ngspice"""
import pathlib
import re
import subprocess
import sys

from tally import run_checks

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_case(deck):
    # Read "*expect NAME VALUE TOLERANCE" and "*absent NAME"
    expects, absents = [], []
    for line in deck.read_text().splitlines():
        words = line.split()
        if words[:1] == ["*expect"]:
            expects.append((words[1], float(words[2]), float(words[3])))
        elif words[:1] == ["*absent"]:
            absents.append(words[1])
    if not expects and not absents:
        return ["case states no expectation"]

    # One thread, as in every other run of the project
    init = ROOT / "build" / "measure_cases" / ".spiceinit"
    init.parent.mkdir(parents=True, exist_ok=True)
    init.write_text("set num_threads=1\n")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
        timeout=120, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(init.parent)})
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))

    problems = []
    for name, value, tolerance in expects:
        if name not in figures:
            problems.append(f"{name} not printed")
        elif abs(figures[name] - value) > tolerance:
            problems.append(f"{name} = {figures[name]:g}, expected {value:g} +- {tolerance:g}")
    for name in absents:
        if name in figures:
            problems.append(f"{name} = {figures[name]:g} printed, expected none")
    return problems


def main():
    decks = sorted((ROOT / "tests" / "cases").glob("measure_*.sp"))
    if not decks:
        print("no measure cases found")
        return 1
    return run_checks((deck.name, lambda deck=deck: (run_case(deck), "")) for deck in decks)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Flow figure cases"""
import pathlib
import re
import shutil
import subprocess
import sys

from tally import run_checks

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow_cases"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
ARGUMENTS = [
    ("--slow", "timing_slow.log"),
    ("--fast", "timing_fast.log"),
    ("--drc", "5_route_drc.rpt"),
    ("--route-log", "5_2_route.log"),
    ("--antennas", "antennas.log"),
]
TOLERANCE = 5e-5


def unpack(case, folder):
    # Split the case into its report files; "#expect" lines come before them
    expects, files, current = {}, {}, None
    for line in case.read_text().splitlines(keepends=True):
        if line.startswith("=== "):
            current = line[4:].strip()
            files[current] = ""
        elif current is not None:
            files[current] += line
        elif line.startswith("#expect"):
            words = line.split()
            expects[words[1]] = words[2] if len(words) > 2 else None
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return expects


def run_case(case):
    folder = WORK / case.stem
    expects = unpack(case, folder)
    if not expects:
        return ["case states no expectation"]
    command = [sys.executable, str(ROOT / "flow" / "figures.py")]
    for option, name in ARGUMENTS:
        command += [option, str(folder / name)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))

    # A failure case must exit non-zero and print no figure
    if "failure" in expects:
        problems = []
        if result.returncode == 0:
            problems.append("exited 0")
        if figures:
            problems.append("printed " + ", ".join(sorted(figures)))
        return problems

    problems = []
    if result.returncode != 0:
        problems.append(f"exited {result.returncode}: {result.stderr.strip()}")
    for name, value in expects.items():
        if name not in figures:
            problems.append(f"{name} not printed")
        elif abs(figures[name] - float(value)) > TOLERANCE:
            problems.append(f"{name} = {figures[name]:g}, expected {value}")
    return problems


def main():
    cases = sorted((ROOT / "tests" / "cases").glob("flow_*.txt"))
    if not cases:
        print("no flow cases found")
        return 1
    shutil.rmtree(WORK, ignore_errors=True)
    return run_checks((case.name, lambda case=case: (run_case(case), "")) for case in cases)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Known-answer cases of the model bench's measurements"""
import json
import math
import pathlib
import sys

from tally import run_checks

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 10e-9


def grid(start, stop, extra=()):
    # Fine time grid that holds every breakpoint
    count = int(round((stop - start) / STEP))
    points = {start + index * STEP for index in range(count + 1)}
    points.update(extra)
    return sorted(point for point in points if start <= point <= stop)


def synthesize(signal):
    # Build a waveform from its description
    kind = signal["kind"]
    if kind == "pwl":
        corners = signal["points"]
        times = grid(corners[0][0], corners[-1][0], [time for time, _ in corners])
        values = [measure.value_at([t for t, _ in corners], [v for _, v in corners], time) for time in times]
        return times, values
    if kind == "exponential":
        times = grid(0.0, signal["stop"], [signal["start"]])
        values = []
        for time in times:
            if time <= signal["start"]:
                values.append(signal["initial"])
            else:
                decay = math.exp(-(time - signal["start"]) / signal["tau"])
                values.append(signal["final"] + (signal["initial"] - signal["final"]) * decay)
        return times, values
    if kind == "kick":
        times = grid(0.0, signal["stop"], [signal["start"]])
        values = [signal["level"] if time < signal["start"] else
                  signal["level"] + signal["amplitude"] * math.exp(-(time - signal["start"]) / signal["tau"])
                  for time in times]
        return times, values
    if kind == "sine":
        step = signal.get("step", STEP)
        count = int(round(signal["stop"] / step))
        times = sorted({index * step for index in range(count + 1)} | {signal["start"]})
        drift = signal.get("drift", 0.0)
        values = [signal["before"] if time < signal["start"] else
                  signal["offset"] + drift * time
                  + signal["amplitude"] * math.sin(2 * math.pi * signal["frequency"] * time)
                  for time in times]
        return times, values
    if kind == "lowpass":
        decades = math.log10(signal["to"] / signal["from"])
        count = int(round(decades * signal["points_per_decade"]))
        frequencies = [signal["from"] * 10 ** (index / signal["points_per_decade"]) for index in range(count + 1)]
        values = [signal["gain"] / math.sqrt(1 + (frequency / signal["corner"]) ** 2) for frequency in frequencies]
        return frequencies, values
    raise ValueError(f"unknown signal kind {kind}")


def run_measure(case):
    name = case["measure"]
    if name == "worst_error_pct":
        return [measure.worst_error_pct({label: tuple(pair) for label, pair in pairs.items()})[0]
                for pairs in case["cases"]]
    if name == "largest_difference_pct":
        return [value for defaults, values in case["cases"]
                for value in measure.largest_difference_pct(defaults, values)]
    times, values = synthesize(case["signal"])
    function = getattr(measure, name)
    arguments = dict(case["arguments"])

    # The sequencer's settle on the same time grid
    if "settle" in case:
        corners = case["settle"]
        arguments["settle"] = [measure.value_at([t for t, _ in corners], [v for _, v in corners], time)
                               for time in times]
    result = function(times, values, **arguments)
    return list(result) if isinstance(result, tuple) else [result]


def check_case(path):
    # Compare one case with its expected answer, or expect a failure
    case = json.loads(path.read_text())
    if case.get("fails"):
        try:
            result = run_measure(case)
        except measure.MeasureError as error:
            return [], f"failed as expected ({error})"
        return [f"gave {result}, expected a failure"], ""
    try:
        result = run_measure(case)
    except measure.MeasureError as error:
        return [f"failed: {error}"], ""
    expected = case["expect"] if isinstance(case["expect"], list) else [case["expect"]]
    problems = []
    if len(result) != len(expected):
        problems.append(f"gave {len(result)} values, expected {len(expected)}")
    for index, (got, want) in enumerate(zip(result, expected)):
        if isinstance(want, str):
            if got != want:
                problems.append(f"value {index} = {got}, expected {want}")
            continue
        tolerance = case["tolerance"] if isinstance(want, float) else 0
        if abs(got - want) > tolerance:
            problems.append(f"value {index} = {got:g}, expected {want:g} +- {tolerance:g}")
    return problems, f"gave {', '.join(f'{value:g}' if not isinstance(value, str) else value for value in result)}"


def check_bad_file(path, columns):
    # A missing or garbled waveform file must fail
    try:
        measure.read_waveforms(path, columns)
    except measure.MeasureError as error:
        return [], f"failed as expected ({error})"
    return ["was read without an error"], ""


def check_bad_wakeup_file(path):
    # A wake-up waveform that is missing, garbled or without a bus column must fail
    try:
        wave = measure.read_waveforms(path, ["time", "bus"])
        result = measure.wakeup_time(wave["time"], wave["bus"], 5e-6, 205e-6, 2e-3)
    except measure.MeasureError as error:
        return [], f"failed as expected ({error})"
    return [f"gave {result}, expected a failure"], ""


def check_bad_release_file(path):
    # A release waveform that is missing, garbled or without a fall of settle must fail
    try:
        wave = measure.read_waveforms(path, ["time", "out", "settle"])
        result = measure.release_settling_time(wave["time"], wave["out"], wave["settle"], 0.9, 205e-6, 2e-3)
    except measure.MeasureError as error:
        return [], f"failed as expected ({error})"
    return [f"gave {result}, expected a failure"], ""


def main():
    cases = sorted(CASES.glob("model_*.json"))
    bad_files = sorted(CASES.glob("model_wave_*.txt")) + [CASES / "model_wave_missing.txt"]
    bad_release_files = sorted(CASES.glob("model_release_wave_*.txt")) + [CASES / "model_release_wave_missing.txt"]
    bad_wakeup_files = sorted(CASES.glob("model_wakeup_wave_*.txt")) + [CASES / "model_wakeup_wave_missing.txt"]
    if not cases:
        print("no model measure cases found")
        return 1
    checks = [(path.name, lambda path=path: check_case(path)) for path in cases]
    checks += [(path.name, lambda path=path: check_bad_file(path, ["time", "out"])) for path in bad_files]
    checks += [(path.name, lambda path=path: check_bad_release_file(path)) for path in bad_release_files]
    checks += [(path.name, lambda path=path: check_bad_wakeup_file(path)) for path in bad_wakeup_files]
    return run_checks(checks)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Checks of the channel model in Icarus: parameter files and a known wake-up"""
import pathlib
import subprocess
import sys

from tally import run_checks

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
VVP = ROOT / "build" / "model" / "wakeup_tb.vvp"
OUT = ROOT / "build" / "model" / "checks"


def run_model(parameters, name):
    # Run the wake-up bench at tt supply with one parameter file
    waveform = OUT / f"{name}.txt"
    waveform.unlink(missing_ok=True)
    command = ["vvp", "-n", str(VVP), f"+model_params={parameters}", "+vdd=1.8", "+offset=0.3",
               f"+waveform={waveform}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr, waveform


def expect_failure(parameters, name):
    code, log, _ = run_model(parameters, name)
    if code == 0:
        return [f"vvp exited with 0 on {parameters.name}"], ""
    reason = next((line for line in log.splitlines() if "channel_model:" in line), "no message")
    return [], f"exit {code}: {reason.strip()}"


def known_wakeup():
    # vmid_ratio 0.5 at 1.8 V and an offset of 1 mV give 0.901 V at 205 us
    code, log, waveform = run_model(CASES / "model_params_known.txt", "known")
    if code != 0:
        return [f"vvp exited with {code}: {log.strip()[-200:]}"], ""
    wave = measure.read_waveforms(waveform, ["time", "out", "vmid", "out_driven", "idd"])
    time = wave["time"]
    problems = []
    final = measure.value_at(time, wave["out"], 205e-6)
    if abs(final - 0.901) > 0.5e-3:
        problems.append(f"out at 205 us = {final:.5f} V, expected 0.901 +- 0.0005")
    if measure.value_at(time, wave["out_driven"], 4e-6) != 0 or measure.value_at(time, wave["out_driven"], 100e-6) != 1:
        problems.append("out_driven is not low before enable and high after")
    if abs(measure.value_at(time, wave["idd"], 4e-6) - 1e-8) > 1e-12:
        problems.append("power-down current is not idd_off_a")
    wake, crossings = measure.wakeup_time(time, wave["out"], 5e-6, 205e-6, 0.7)
    return problems, f"out {final:.5f} V, wake-up {wake * 1e6:.3f} us, {crossings} crossing"


def known_release():
    # A 10 mV kick decaying with 3 us behind a driver lag of 0.2 us reaches 2 mV
    # after 3 us ln(5 x 3 / 2.8) = 5.035 us.
    code, log, waveform = run_model(CASES / "model_params_known.txt", "known_release")
    if code != 0:
        return [f"vvp exited with {code}: {log.strip()[-200:]}"], ""
    try:
        wave = measure.read_waveforms(waveform, ["time", "out", "settle"])
        release, crossings = measure.release_settling_time(wave["time"], wave["out"], wave["settle"], 0.5,
                                                           205e-6, 2e-3)
    except measure.MeasureError as error:
        return [f"release settling failed: {error}"], ""
    problems = []
    if abs(release - 5.035e-6) > 0.02e-6:
        problems.append(f"release settling {release * 1e6:.3f} us, expected 5.035 +- 0.02")
    if crossings != 1:
        problems.append(f"{crossings} crossings of the 2 mV band, expected 1")
    return problems, f"release settling {release * 1e6:.3f} us, {crossings} crossing"


def main():
    if not VVP.is_file():
        print(f"FAIL {VVP} is missing; run make model")
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    checks = [
        ("known parameters", known_wakeup),
        ("known release", known_release),
        ("missing file", lambda: expect_failure(CASES / "model_params_missing.txt", "missing")),
    ]
    for name in ["garbled", "truncated", "two_values", "unknown", "no_release_tau"]:
        path = CASES / f"model_params_{name}.txt"
        checks.append((f"{name} file", lambda path=path, name=name: expect_failure(path, name)))
    return run_checks(checks)


if __name__ == "__main__":
    sys.exit(main())

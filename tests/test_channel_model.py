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


def run_model(parameters, name, extra=()):
    # Run the wake-up bench at tt supply with one parameter file
    waveform = OUT / f"{name}.txt"
    waveform.unlink(missing_ok=True)
    command = ["vvp", "-n", str(VVP), f"+model_params={parameters}", "+vdd=1.8", "+offset=0.3",
               f"+waveform={waveform}", *extra]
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
    # drive rises at 17.5 us and the driver takes the bus 0.5 us later. The
    # 10 mV kick at the fall of settle (37.5 us) then sets the last entry into
    # the 2 mV band, 5.034 us later as in the release case, 37.534 us after enable.
    code, log, waveform = run_model(CASES / "model_params_known.txt", "known")
    if code != 0:
        return [f"vvp exited with {code}: {log.strip()[-200:]}"], ""
    wave = measure.read_waveforms(waveform, ["time", "bus", "vmid", "drive", "out_driven", "idd"])
    time = wave["time"]
    problems = []
    final = measure.value_at(time, wave["bus"], 205e-6)
    if abs(final - 0.901) > 0.5e-3:
        problems.append(f"bus at 205 us = {final:.5f} V, expected 0.901 +- 0.0005")
    drive_rise = measure.crossing(time, wave["drive"], 0.5, 0.0, 1)
    driven_rise = measure.crossing(time, wave["out_driven"], 0.5, 0.0, 1)
    # The waveform is written every 10 ns, so a rise at 17.5 us reads 17.505 us
    if abs(drive_rise - 17.505e-6) > 0.002e-6 or abs(driven_rise - drive_rise - 0.5e-6) > 0.005e-6:
        problems.append(f"drive rises at {drive_rise * 1e6:.3f} us and out_driven at "
                        f"{driven_rise * 1e6:.3f} us, expected 17.505 us and 0.5 us later")
    if measure.value_at(time, wave["bus"], driven_rise - 0.02e-6) != 0.0:
        problems.append("the bus moved before the driver took it")
    if abs(measure.value_at(time, wave["idd"], 4e-6) - 1e-8) > 1e-12:
        problems.append("power-down current is not idd_off_a")
    wake, crossings = measure.wakeup_time(time, wave["bus"], 5e-6, 205e-6, 2e-3)
    if abs(wake - 37.534e-6) > 0.02e-6:
        problems.append(f"wake-up {wake * 1e6:.3f} us, expected 37.534 +- 0.02")
    return problems, f"bus {final:.5f} V, out_driven at {driven_rise * 1e6:.3f} us, wake-up {wake * 1e6:.3f} us, {crossings} crossings"


def bus_start():
    # From a bus left at 1.2 V the driver falls toward 0.901 V with 0.2 us:
    # 0.901 + 0.299 exp(-0.25) = 1.1339 V, 50 ns after it takes the bus
    code, log, waveform = run_model(CASES / "model_params_known.txt", "bus_start", ["+bus_start=1.2"])
    if code != 0:
        return [f"vvp exited with {code}: {log.strip()[-200:]}"], ""
    wave = measure.read_waveforms(waveform, ["time", "bus", "out_driven"])
    time = wave["time"]
    taken = measure.crossing(time, wave["out_driven"], 0.5, 0.0, 1)
    held = measure.value_at(time, wave["bus"], 17.99e-6)
    moved = measure.value_at(time, wave["bus"], 18.05e-6)
    problems = []
    if abs(held - 1.2) > 1e-9:
        problems.append(f"bus at 17.99 us = {held:.5f} V, expected 1.2 V held")
    if abs(moved - 1.1339) > 1e-3:
        problems.append(f"bus at 18.05 us = {moved:.5f} V, expected 1.1339 +- 0.001")
    return problems, f"taken at {taken * 1e6:.3f} us, {held:.4f} V then {moved:.4f} V"


def known_release():
    # A 10 mV kick decaying with 3 us behind a driver lag of 0.2 us reaches 2 mV
    # after 3 us ln(5 x 3 / 2.8) = 5.035 us.
    code, log, waveform = run_model(CASES / "model_params_known.txt", "known_release")
    if code != 0:
        return [f"vvp exited with {code}: {log.strip()[-200:]}"], ""
    try:
        wave = measure.read_waveforms(waveform, ["time", "bus", "settle"])
        release, crossings = measure.release_settling_time(wave["time"], wave["bus"], wave["settle"], 0.5,
                                                           205e-6, 2e-3)
    except measure.MeasureError as error:
        return [f"release settling failed: {error}"], ""
    problems = []
    if abs(release - 5.035e-6) > 0.02e-6:
        problems.append(f"release settling {release * 1e6:.3f} us, expected 5.035 +- 0.02")
    if crossings != 1:
        problems.append(f"{crossings} crossings of the 2 mV band, expected 1")
    return problems, f"release settling {release * 1e6:.3f} us, {crossings} crossing"


def bus_resolution():
    # One driver at a time, the held charge moved by the leakage, and the conflicts counted once armed
    vvp = OUT / "channel_bus_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", "channel_bus_tb", "-o", str(vvp),
                       str(ROOT / "model" / "channel_bus.sv"), str(ROOT / "model" / "channel_bus_tb.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        return [f"iverilog failed: {result.stderr.strip()[-200:]}"], ""
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            figures[words[0].strip()] = float(words[1])
    expected = {"bus_a": (0.5, 1e-9), "bus_a_moved": (0.7, 1e-9), "held_change_mv": (0.1, 0.001),
                "bus_b": (1.2, 1e-9), "conflicts": (2, 0)}
    problems = []
    if result.returncode != 0:
        problems.append(f"vvp exited with {result.returncode}")
    for name, (value, tolerance) in expected.items():
        if name not in figures:
            problems.append(f"no {name}")
        elif abs(figures[name] - value) > tolerance:
            problems.append(f"{name} = {figures[name]:g}, expected {value:g} +- {tolerance:g}")
    return problems, ", ".join(f"{name} {value:g}" for name, value in figures.items())


def main():
    if not VVP.is_file():
        print(f"FAIL {VVP} is missing; run make model")
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    checks = [
        ("known parameters", known_wakeup),
        ("known release", known_release),
        ("bus left at 1.2 V", bus_start),
        ("bus resolution", bus_resolution),
        ("missing file", lambda: expect_failure(CASES / "model_params_missing.txt", "missing")),
    ]
    for name in ["garbled", "truncated", "two_values", "unknown", "no_release_tau"]:
        path = CASES / f"model_params_{name}.txt"
        checks.append((f"{name} file", lambda path=path, name=name: expect_failure(path, name)))
    return run_checks(checks)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Long records on the channel model with its tt parameters"""
import math
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "model" / "records"
FREQUENCIES = [0.5, 1, 2, 5, 10, 20, 50, 100, 150]
REFERENCE = 20
SECONDS = 1.0


def run(command, name):
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"{name} failed (see {OUT / name}.log)")


def flatness():
    # Gain of out minus vmid over elp minus eln from a 1 s sine at each frequency
    gains = {}
    for frequency in FREQUENCIES:
        waveform = OUT / f"flatness_{frequency:g}.txt"
        run(["vvp", "-n", str(ROOT / "build" / "model" / "flatness_tb.vvp"), f"+frequency={frequency}",
             f"+seconds={SECONDS}", f"+waveform={waveform}"], f"flatness_{frequency:g}")
        wave = measure.read_waveforms(waveform, ["time", "input", "output"])
        times = wave["time"]
        gain = (measure.sine_amplitude(times, wave["output"], frequency, times[0], times[-1])
                / measure.sine_amplitude(times, wave["input"], frequency, times[0], times[-1]))
        gains[frequency] = gain
        print(f"gain_{frequency:g}_hz = {gain:.4f}", flush=True)
    reference = gains[REFERENCE]
    deviations = {frequency: 20 * math.log10(gain / reference) for frequency, gain in gains.items()}
    for frequency, deviation in deviations.items():
        print(f"flatness_{frequency:g}_hz_db = {deviation:.4f}")
    print(f"gain_{REFERENCE}_hz_db = {20 * math.log10(reference):.4f}")
    print(f"flatness_worst_db = {max(deviations.values(), key=abs):.4f}")


def bursts():
    # Error at ready of each burst and the bus held in power-down
    report = OUT / "bursts.txt"
    run(["vvp", "-n", str(ROOT / "build" / "model" / "bursts_tb.vvp"), f"+report={report}"], "bursts")
    table = measure.read_waveforms(report, ["burst", "error_mv", "driven_while_off", "ready_us"])
    for burst, error, driven in zip(table["burst"], table["error_mv"], table["driven_while_off"]):
        print(f"burst {int(burst)}: error at ready {error:.4f} mV, driven in power-down {int(driven)} times")
    if len(table["burst"]) != 40:
        raise MeasureError(f"{len(table['burst'])} bursts reported, expected 40")
    print(f"bursts = {len(table['burst'])}")
    print(f"burst_error_worst_mv = {max(table['error_mv'], key=abs):.4f}")
    print(f"driven_in_power_down = {int(sum(table['driven_while_off']))}")
    if sum(table["driven_while_off"]) != 0:
        raise MeasureError("out_driven was high in power-down")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    records = {"flatness": flatness, "bursts": bursts}
    if len(sys.argv) != 2 or sys.argv[1] not in records:
        print(f"usage: {sys.argv[0]} {'|'.join(records)}", file=sys.stderr)
        return 2
    try:
        records[sys.argv[1]]()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

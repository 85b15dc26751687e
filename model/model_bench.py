#!/usr/bin/env python3
"""Model parameters from block benches, and the wake-up and release settling of model and transistors"""
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import defaults  # noqa: E402
import measure  # noqa: E402
from defaults import DefaultsError  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
ENABLE_TIME = 5e-6
FINAL_TIME = ENABLE_TIME + 200e-6
OFFSETS = [("neg", -0.3), ("pos", 0.3)]

# Wake-up and release settling band, the wake-up accuracy of the specification
WAKEUP_BAND = 2e-3
RELEASE_BAND = 2e-3

# Rise of drive, small step and fall of settle in the settle block bench
DRIVE_TIME = 15e-6
STEP_TIME = 20e-6
RELEASE_TIME = 45e-6

# vpre under this level with its input well above it marks an open follower loop
OPEN_LOOP_LEVEL = 0.1

# Collapse time constant of a vmid that does not move toward its off level
HOLD_TAU = 1.0

# Order of the parameter file, as channel_model.sv lists them
PARAMETERS = [
    "gain_midband", "fl_hz", "fh_hz", "out_offset_v",
    "vmid_ratio", "vmid_tau_s", "vmid_off_v", "vmid_off_tau_s",
    "preamp_off_v", "preamp_slew_v_per_s", "preamp_low_v", "settle_tau_s",
    "settle_slew_v_per_s", "release_kick_v", "release_tau_s",
    "driver_delay_s", "driver_slew_v_per_s", "driver_tau_s", "driver_low_v",
    "idd_off_a", "idd_settle_a", "idd_amp_a", "out_leak_a",
]


class BenchError(Exception):
    pass


def environment():
    # Read what signoff hands the bench
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    return work, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]


# Channel between the electrodes and the 200 pF bus, which another driver
# holds at 0 V until enable at 5 us
CHANNEL_ON_BUS = """xelp elp bodyp electrode offset=0
xeln eln body electrode offset=0
xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

* other driver holds the bus at 0 V until enable
vother_ctrl ctrl 0 pwl(0 1 5u 1 5.01u 0)
xother out 0 ctrl other_driver
"""


def preamble(title):
    return "\n".join([
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/preamp.spice",
        f".include {ROOT}/spice/channel.spice",
        f".include {ROOT}/benches/fixture.spice",
        "",
        "vdd vdd 0 {vdd}",
        "xref iref reference",
        "",
    ])


def run_spice(work, name, deck):
    # Run one deck in the work folder and return its log
    (work / f"{name}.sp").write_text(deck)
    print(f"ngspice {name}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True,
                                text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice {name} timed out") from None
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode} (see {work / name}.log)")
    for marker in ["Transient op failed", "transient operating point", "Error:", "doAnalyses"]:
        if marker in log:
            raise BenchError(f"ngspice {name}: '{marker}' in its log")
    return log


def write_data(file_name, vectors):
    return "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {file_name} {' '.join(vectors)}",
    ])


def amplify_ac(work):
    # Midband gain and band edges of the preamplifier, amplify mode
    deck = preamble("channel gain for the model") + """
xen en level value={vdd}
xdrive drive level value={vdd}
xsettle settle level value=0
vbody body 0 {vdd/2}
vsigp bodyp body dc 0 ac 0.5
vsign bodyn body dc 0 ac -0.5
xelp elp bodyp electrode offset=0
xeln eln bodyn electrode offset=0
xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

.control
op
let vmid_op = v(xchannel.vmid)
let vpre_op = v(xchannel.vpre)
let out_op = v(out)
""" + write_data("op.txt", ["vmid_op", "vpre_op", "out_op"]) + """
ac dec 40 1e-4 1meg
let gain = mag(v(xchannel.vpre))
""" + write_data("ac.txt", ["gain"]) + """
.endc
.end
"""
    run_spice(work, "amplify_ac", deck)
    op = measure.read_waveforms(work / "op.txt", ["vmid_op", "vpre_op", "out_op"], 1)
    ac = measure.read_waveforms(work / "ac.txt", ["frequency", "gain"])
    frequency, gain = ac["frequency"], ac["gain"]
    midband = measure.value_at(frequency, gain, 20.0)
    edge = midband / 2 ** 0.5
    peak = max(range(len(gain)), key=lambda index: gain[index])
    low_side = (frequency[:peak + 1], gain[:peak + 1])
    high_side = (frequency[peak:], gain[peak:])
    return {
        "gain_midband": midband,
        "fl_hz": measure.band_edge(*low_side, edge, 1),
        "fh_hz": measure.band_edge(*high_side, edge, -1),
        "out_offset_v": op["out_op"][0] - op["vpre_op"][0],
    }


def collapse_time_constant(time, vmid, vmid_off):
    # vmid floats in power-down and may hold its level for far longer than the run
    try:
        return measure.decay_time_constant(time, vmid, 100e-6, 199e-6, vmid_off)
    except MeasureError:
        return HOLD_TAU


def power_down(work):
    # Levels, current and leakage in power-down, and the collapse of vmid
    deck = preamble("channel power-down for the model") + """
ven en_src 0 pwl(0 0 20u 0 20.005u {vdd} 60u {vdd} 60.005u 0)
ren en_src en 1k
rdrive en_src drive 1k
xsettle settle level value={vdd}
vbody body 0 {vdd/2}
xelp elp body electrode offset=0
xeln eln body electrode offset=0
xchannel elp eln bus iref en drive settle vdd 0 channel
cbus bus 0 200p
vbus bus held dc 0
vheld held 0 0

.control
save xchannel.vmid xchannel.vpre vdd#branch vbus#branch
tran 20n 200u 0 100n
let vmid = v(xchannel.vmid)
let vpre = v(xchannel.vpre)
let idd = -vdd#branch
let leak = vbus#branch
""" + write_data("power_down.txt", ["vmid", "vpre", "idd", "leak"]) + """
.endc
.end
"""
    run_spice(work, "power_down", deck)
    wave = measure.read_waveforms(work / "power_down.txt", ["time", "vmid", "vpre", "idd", "leak"])
    time = wave["time"]
    vmid_off = measure.value_at(time, wave["vmid"], 19e-6)
    return {
        "vmid_off_v": vmid_off,
        "preamp_off_v": measure.value_at(time, wave["vpre"], 19e-6),
        "vmid_off_tau_s": collapse_time_constant(time, wave["vmid"], vmid_off),
        "idd_off_a": measure.average(time, wave["idd"], 10e-6, 19e-6),
        "out_leak_a": measure.average(time, wave["leak"], 180e-6, 199e-6),
    }


def settle_and_release(work, vdd):
    # Start-up, fast-settle and release of the channel, en and settle from bench levels
    deck = preamble("channel start-up and release for the model") + """
ven en_src 0 pwl(0 0 5u 0 5.005u {vdd})
ren en_src en 1k
vdrive drive_src 0 pwl(0 0 15u 0 15.005u {vdd})
rdrive drive_src drive 1k
vsettle settle_src 0 pwl(0 {vdd} 45u {vdd} 45.005u 0)
rsettle settle_src settle 1k

* small step at 20 us for the driver, large step at 25 us for the switches
vbody body 0 {vdd/2}
vsteps bodyp body pwl(0 0.3 20u 0.3 20.01u 0.31 25u 0.31 26u -0.29)
""" + CHANNEL_ON_BUS + """
.control
save out xchannel.vmid xchannel.vpre xchannel.xpreamp.inp vdd#branch
tran 10n 100u 0 20n
let vmid = v(xchannel.vmid)
let vpre = v(xchannel.vpre)
let inp = v(xchannel.xpreamp.inp)
let idd = -vdd#branch
""" + write_data("settle.txt", ["out", "vmid", "vpre", "inp", "idd"]) + """
.endc
.end
"""
    run_spice(work, "settle", deck)
    wave = measure.read_waveforms(work / "settle.txt", ["time", "out", "vmid", "vpre", "inp", "idd"])
    time, out, vmid, vpre, inp = wave["time"], wave["out"], wave["vmid"], wave["vpre"], wave["inp"]
    start = ENABLE_TIME + 5e-9
    vmid_final = measure.value_at(time, vmid, 99e-6)
    vmid_settled = measure.value_at(time, vmid, 14.9e-6)

    # Driver start and slew from the bus at 0 V, timed from the rise of drive
    driven = DRIVE_TIME + 5e-9
    low, high = 0.2 * vmid_settled, 0.6 * vmid_settled
    driver_slew = measure.slew_rate(time, out, driven, low, high)
    driver_delay = measure.crossing(time, out, low, driven, 1) - driven - low / driver_slew

    # Driver small-signal time constant from the 10 mV step in settle mode
    lag = [v - o for v, o in zip(vpre, out)]
    lag_start = measure.value_at(time, lag, STEP_TIME - 0.01e-6)
    lag_peak = measure.peak_deviation(time, lag, STEP_TIME, STEP_TIME + 0.5e-6, lag_start)
    peak_time = next(t for t, value in zip(time, lag) if t >= STEP_TIME and value - lag_start == lag_peak)
    driver_tau = measure.crossing(time, [value - lag_start for value in lag],
                                  lag_peak * 0.3679, peak_time, -1 if lag_peak > 0 else 1) - peak_time

    # Preamplifier follower slew on the large step
    before = measure.value_at(time, vpre, 24.99e-6)
    lowest = min(value for t, value in zip(time, vpre) if 25e-6 <= t <= 28e-6)
    drop = before - lowest
    preamp_slew = -measure.slew_rate(time, vpre, 25e-6, before - 0.25 * drop, before - 0.75 * drop)

    # Input node recovery through the switch
    deviation = [value - mid for value, mid in zip(inp, vmid)]
    kicked = measure.peak_deviation(time, deviation, 25e-6, 28e-6, 0.0)
    kicked_time = next(t for t, value in zip(time, deviation) if t >= 25e-6 and value == kicked)
    direction = 1 if kicked < 0 else -1
    settle_slew = measure.slew_rate(time, deviation, kicked_time, 0.8 * kicked, 0.5 * kicked) * direction
    tail = measure.crossing(time, deviation, 0.1 * kicked, kicked_time, direction)
    settle_tau = measure.crossing(time, deviation, 0.1 * kicked / 2.718281828, tail, direction) - tail

    # Follower input at which the loop closes again after the step
    # An open loop drives vpre to ground, whereas a slewing follower only lags.
    gap = [value - node for value, node in zip(vpre, inp)]
    opened = [t for t, value, node in zip(time, vpre, inp)
              if 25e-6 <= t <= 40e-6 and value < OPEN_LOOP_LEVEL and node - value > 0.1]
    preamp_low = 0.0
    if opened:
        closed = measure.crossing(time, gap, -0.05, opened[0], 1)
        preamp_low = measure.value_at(time, inp, closed)

    # Kick at release, as the tail of vpre taken back to the release
    # The first 0.5 us after the release hold a faster spike that the driver
    # filters out, so the tail is fitted from 1 us to 5 us after it. The kick
    # is the tail's start above the fast-settle level, because at ss_cold the
    # input still holds part of the large step, which the model's own C1
    # state carries.
    resting = measure.average(time, vpre, RELEASE_TIME - 0.5e-6, RELEASE_TIME)
    settled = measure.average(time, vpre, RELEASE_TIME + 45e-6, RELEASE_TIME + 54e-6)
    release_tau, tail = measure.exponential_tail(time, vpre, RELEASE_TIME + 1e-6, RELEASE_TIME + 5e-6,
                                                 settled, RELEASE_TIME)
    kick = settled + tail - resting

    return {
        "vmid_ratio": vmid_final / vdd,
        "vmid_tau_s": measure.time_constant(time, vmid, start, vmid_settled),
        "preamp_slew_v_per_s": preamp_slew,
        "preamp_low_v": preamp_low,
        "settle_tau_s": settle_tau,
        "settle_slew_v_per_s": abs(settle_slew),
        "release_kick_v": kick,
        "release_tau_s": release_tau,
        "driver_delay_s": max(driver_delay, 0.0),
        "driver_slew_v_per_s": driver_slew,
        "driver_tau_s": driver_tau,
        "idd_settle_a": measure.average(time, wave["idd"], 21e-6, 24.9e-6),
        "idd_amp_a": measure.average(time, wave["idd"], 90e-6, 99e-6),
    }


def driver_range(work, vdd):
    # Lowest input that the driver follower tracks, fed from the bias block
    deck = preamble("driver follower low end for the model") + """
xen en level value={vdd}
xbias iref en ib_ota ib vdd 0 bias
xota half ota_out ota_out ib_ota en vdd 0 ota
cota ota_out 0 2p
vhalf half 0 {vdd/2}
vin inr 0 {vdd/2}
rin inr in 1k
xdriver in out out ib en vdd 0 driver
cload out 0 200p

.control
dc vin 0 0.9 20m
let follow = v(out)
let input = v(in)
""" + write_data("range.txt", ["input", "follow"]) + """
.endc
.end
"""
    run_spice(work, "driver_range", deck)
    wave = measure.read_waveforms(work / "range.txt", ["v-sweep", "input", "follow"])
    # The follower counts as on once it gives half its input
    half = [follow - 0.5 * value for follow, value in zip(wave["follow"], wave["input"])]
    return {"driver_low_v": measure.crossing(wave["input"], half, 0.0, wave["input"][0] + 1e-3, 1)}


def write_parameters(work, corner, values):
    path = work / "model_params.txt"
    lines = [f"# Generated by model/model_bench.py, the model bench of signoff/mamey_lead.toml, at corner {corner}"]
    lines += [f"{name} {values[name]:.6e}" for name in PARAMETERS]
    path.write_text("\n".join(lines) + "\n")
    return path


def sequencer_deck():
    # The sequencer wrapper, with the compiled logic named by a lower-case relative path
    text = (ROOT / "spice" / "sequencer.spice").read_text()
    target = "$ROOT/build/rtl/sequencer.vvp"
    if target not in text:
        raise BenchError(f"spice/sequencer.spice no longer names {target}")
    return text.replace(target, "sequencer.vvp")


def spice_wakeup(work, label, offset):
    # Transistor wake-up with the sequencer through d_cosim, as in benches/wakeup.sp
    deck = preamble(f"channel wake-up at {offset} V for the model comparison") + f"""
.include sequencer.spice
.param electrode_offset={offset}
xclk clk bench_clock
xrst rst_n bench_reset
venable enable_src 0 pwl(0 0 5u 0 5.005u {{vdd}})
renable enable_src enable 1k
xseq clk rst_n enable en drive settle ready vdd 0 sequencer

* offset moves from the opposite extreme to the tested one while the channel is off
vbody body 0 {{vdd/2}}
voffset bodyp body pwl(0 {{-electrode_offset}} 2u {{-electrode_offset}} 3u {{electrode_offset}})
""" + CHANNEL_ON_BUS + """
.control
save out settle
tran 20n 206u 0 50n
""" + write_data(f"spice_{label}.txt", ["v(out)", "v(settle)"]) + """
.endc
.end
"""
    run_spice(work, f"spice_wakeup_{label}", deck)
    wave = measure.read_waveforms(work / f"spice_{label}.txt", ["time", "v(out)", "v(settle)"])
    return wave["time"], wave["v(out)"], wave["v(settle)"]


def compile_model(work):
    # Build the model wake-up bench and the sequencer from source in the run folder
    sources = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "channel_model.sv",
               ROOT / "model" / "channel_bus.sv", ROOT / "model" / "wakeup_tb.sv"]
    commands = [
        ["iverilog", "-g2012", "-Wall", "-s", "sequencer", "-o", str(work / "sequencer.vvp"),
         str(sources[0])],
        ["iverilog", "-g2012", "-Wall", "-s", "wakeup_tb", "-o", str(work / "model_wakeup.vvp")]
        + [str(source) for source in sources],
    ]
    for command in commands:
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"{' '.join(command)} failed: {result.stderr.strip()}")


def model_wakeup(work, label, offset, vdd, parameters):
    # Model wake-up in Icarus, driven by the sequencer
    wave_file = work / f"model_{label}.txt"
    command = ["vvp", "-n", str(work / "model_wakeup.vvp"), f"+model_params={parameters}",
               f"+vdd={vdd}", f"+offset={offset}", f"+waveform={wave_file}"]
    print(f"vvp model wake-up {label}", file=sys.stderr, flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (work / f"model_{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model wake-up {label} failed (see {work}/model_{label}.log)")
    wave = measure.read_waveforms(wave_file, ["time", "bus", "settle"])
    return wave["time"], wave["bus"], wave["settle"]


def main():
    try:
        work, vdd, corner = environment()

        # Parameters from the block benches
        parameters = {}
        parameters.update(amplify_ac(work))
        parameters.update(power_down(work))
        parameters.update(settle_and_release(work, vdd))
        parameters.update(driver_range(work, vdd))
        path = write_parameters(work, corner, parameters)
        for name in PARAMETERS:
            print(f"{name} = {parameters[name]:.6g}")

        # Distance of the model's defaults from this corner
        text = (ROOT / "model" / "channel_model.sv").read_text()
        table = defaults.read_parameters(defaults.PARAMETER_FILE, defaults.model_names(text))
        if defaults.with_table(text, defaults.PARAMETER_FILE) != text:
            raise BenchError("the default table of model/channel_model.sv differs from its parameter file")
        difference, name = measure.largest_difference_pct(table, parameters)
        print(f"default_difference_pct = {difference:.3f}")
        print(f"largest default difference: {name}, {table[name]:.6g} in the defaults, "
              f"{parameters[name]:.6g} here")

        # Wake-up of the model and of the transistors
        (work / "sequencer.spice").write_text(sequencer_deck())
        compile_model(work)
        pairs = {}
        releases = {}
        unsettled = []
        for label, offset in OFFSETS:
            runs = {
                "model": model_wakeup(work, label, offset, vdd, path),
                "spice": spice_wakeup(work, label, offset),
            }
            times = {}
            settling = {}
            for kind, (time, out, settle) in runs.items():
                wake, crossings = measure.wakeup_time(time, out, ENABLE_TIME, FINAL_TIME, WAKEUP_BAND)
                times[kind] = wake
                print(f"wakeup_{kind}_us_{label} = {wake * 1e6:.4f}")
                print(f"crossings_{kind}_{label} = {crossings}")

                # Release settling from the fall of settle, with the model's settle in logic levels
                level = 0.5 if kind == "model" else vdd / 2
                release, crossings = measure.release_settling_time(time, out, settle, level, FINAL_TIME,
                                                                   RELEASE_BAND)
                settling[kind] = release
                print(f"release_{kind}_us_{label} = {release * 1e6:.4f}")
                print(f"release_crossings_{kind}_{label} = {crossings}")
                if crossings != 1:
                    unsettled.append(f"{kind} {label} crosses the release band {crossings} times")
            pairs[label] = (times["model"], times["spice"])
            releases[label] = (settling["model"], settling["spice"])
        worst, errors = measure.worst_error_pct(pairs)
        for label, error in errors.items():
            print(f"wakeup_error_pct_{label} = {error:.3f}")
        print(f"wakeup_error_pct = {worst:.3f}")
        worst, errors = measure.worst_error_pct(releases)
        for label, error in errors.items():
            print(f"release_error_pct_{label} = {error:.3f}")
        print(f"release_error_pct = {worst:.3f}")
        if unsettled:
            raise BenchError("; ".join(unsettled))
    except (BenchError, DefaultsError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

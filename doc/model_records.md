# Channel model

`model/channel_model.sv` is a real-number SystemVerilog model of the channel for chip simulations, with time in ns, voltages in V and currents in A. It runs in Icarus (`iverilog -g2012`), and `make model` compiles it with its wake-up testbench.

| Port | Direction | Type | Description |
|---|---|---|---|
| `elp`, `eln` | input | real | electrode pair |
| `vdd`, `iref` | input | real | supply and reference current |
| `en`, `drive`, `settle` | input | logic | from the sequencer |
| `bus` | input | real | level of the shared ADC bus, resolved by the testbench |
| `vmid` | output | real | mid-rail |
| `out` | output | real | the driver's output while `out_driven` is high, else a copy of `bus` |
| `out_driven` | output | logic | high while the driver holds the bus, unknown while `drive` is unknown |
| `leak` | output | real | current into the bus while the driver is off (`out_leak_a`), 0 while it drives |
| `idd` | output | real | supply current |

The model never drives the bus itself. A testbench takes `bus` from the `out` of the one model whose `out_driven` is high, and with no driver it holds the bus charge on 200 pF, moved by the sum of the `leak` outputs. `model/channel_bus.sv` does this for two models and counts a conflict each time both drive or either `out_driven` is unknown while it is armed. The model benches and the logic benches use it.

## Equations

Every state moves by an exact first-order step toward its target, some of them with a rate limit. The step is 10 ns for 300 us after any change of `en`, `drive` or `settle` and 1 us otherwise, and a step is shortened to land on the end of the driver delay, which only delays the response to the electrode inputs by up to one step.

| State | Power-down (`en` low) | Fast-settle (`en` and `settle` high) | Amplify (`en` high, `settle` low) |
|---|---|---|---|
| `vmid` | toward `vmid_off_v` with `vmid_off_tau_s` | toward `vmid_ratio` times `vdd` with `vmid_tau_s` | as in fast-settle |
| Voltage held on C1 | held, so an electrode step lands on the input node | toward elp minus eln with `settle_tau_s`, at most `settle_slew_v_per_s` | toward elp minus eln with 1/(2 pi `fl_hz`), the high-pass |
| Preamplifier output | toward `preamp_off_v` | follows the non-inverting input (`vmid` plus the difference not yet held on C1) at `preamp_slew_v_per_s`, and goes to ground while that input is under `preamp_low_v` | `vmid` plus `gain_midband` times the difference not held on C1, low-passed with 1/(2 pi `fh_hz`) |
| `out` | copy of `bus`, `out_driven` low | copy of `bus` until `driver_delay_s` after `drive` rises, then from the bus level it finds toward the preamplifier output plus `out_offset_v` with `driver_tau_s`, at most `driver_slew_v_per_s`, and to ground while that output is under `driver_low_v` | as in fast-settle |
| `idd` | `idd_off_a` | `idd_settle_a` | `idd_amp_a` |

The follower time constant in fast-settle is 1/(2 pi `fh_hz` `gain_midband`). At the fall of `settle` the preamplifier output jumps by `release_kick_v`. This kick decays with `release_tau_s` on its own, while the signal path keeps 1/(2 pi `fh_hz`). `idd_settle_a` and `idd_amp_a` scale with `iref` over 2 uA. Unknown `en` and `settle` count as power-down and fast-settle. The driver holds the bus only while both `en` and `drive` are high, because it has no bias without `en`. `out_driven` falls at once with `drive`, and an unknown `drive` leaves the driver off with `out_driven` unknown.

## Parameters

You give the parameters with `+model_params=FILE`, one `name value` line each, with `#` lines as comments. Every parameter must be given once. A missing file, an unknown name, a line that is not a name and a number, or a missing parameter stops the simulation with `$fatal`, so vvp exits with 1. Without the plusarg the model uses its defaults. These are typed out by `model/defaults.py` from `model/params_tt.txt`, which is the parameter file written by the tt run below, and `make test-model` fails when the table in the model differs from what the script writes. To take new defaults, copy the `model_params.txt` of a tt run into `model/params_tt.txt` and run `python3 model/defaults.py`.

`model/model_bench.py` writes the file at each corner from four benches, each through the corner's models and the listed cells (bias, mid-rail and OTA from their schematics, the driver from its extracted layout), with the bias block fed from the 2 uA bench reference, the electrode model (a source and 10 kOhm for each electrode) and the 200 pF bus.

| Bench | Stimulus | Parameters |
|---|---|---|
| `amplify_ac` | the channel with `en` high and `settle` low, `op` and `ac` from 0.1 mHz to 1 MHz | `gain_midband` (vpre at 20 Hz), `fl_hz` and `fh_hz` (-3 dB), `out_offset_v` (out minus vpre) |
| `power_down` | the channel off for 20 us, on for 40 us with `drive` and `en` together, then off, with the bus held at 0 V by a source | `vmid_off_v` and `preamp_off_v` (at 19 us), `idd_off_a` (10 us to 19 us), `vmid_off_tau_s` (from 100 us and 199 us, 1 s where `vmid` holds), `out_leak_a` (180 us to 199 us) |
| `settle` | the channel with `en` rising at 5 us and `drive` at 15 us, the bus held at 0 V until 5 us and floating until the driver takes it, a 10 mV electrode step at 20 us, a 0.6 V step from 25 us to 26 us, `settle` falling at 45 us | `vmid_ratio`, `vmid_tau_s` (63% point), `driver_slew_v_per_s` (20% to 60% of `vmid`), `driver_delay_s` (from the rise of `drive` to the start of the slew, extrapolated from the 20% point), `driver_tau_s` (lag of out behind vpre after the 10 mV step, to 1/e), `preamp_slew_v_per_s` (25% to 75% of the fall of vpre), `settle_slew_v_per_s` (80% to 50% of the input recovery), `settle_tau_s` (10% to 3.7%), `preamp_low_v` (input at which an open follower loop closes), `release_tau_s` and `release_kick_v` (exponential fit of vpre from 1 us to 5 us after release against its value 45 us to 54 us after it, the kick being the fit at the release less vpre in the 0.5 us before it), `idd_settle_a` (21 us to 24.9 us) and `idd_amp_a` |
| `driver_range` | the driver follower fed from the bias block, with the OTA follower on the block's other output, input swept from 0 V to 0.9 V | `driver_low_v` (input at which the follower gives half of it) |

The parameters below are from the `model` bench of one `signoff run signoff/mamey_lead.toml` of this cut (schematic of bias, mid-rail and OTA, extracted driver).

| Parameter | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| `gain_midband` | 99.571 | 99.607 | 99.600 | 99.238 |
| `fl_hz` (Hz) | 0.001183 | 0.00095 | 0.04895 | 0.05626 |
| `fh_hz` (kHz) | 48.68 | 41.41 | 53.23 | 50.99 |
| `out_offset_v` (mV) | -0.332 | -0.272 | -0.485 | -0.483 |
| `vmid_ratio` | 0.49930 | 0.49773 | 0.50045 | 0.50048 |
| `vmid_tau_s` (ns) | 138.4 | 87.3 | 95.4 | 90.6 |
| `vmid_off_v` (V) | 0.478 | 0.798 | 0.061 | 0.137 |
| `vmid_off_tau_s` (s) | 0.114 | 0.00191 | 1 | 1 |
| `preamp_off_v` (V) | 1.796 | 0.808 | 1.980 | 1.620 |
| `preamp_slew_v_per_s` (V/us) | 0.519 | 1.693 | 0.263 | 0.266 |
| `preamp_low_v` (V) | 0.000 | 0.662 | 0.000 | 0.000 |
| `settle_tau_s` (us) | 1.509 | 2.318 | 1.205 | 1.265 |
| `settle_slew_v_per_s` (V/us) | 0.095 | 0.060 | 0.062 | 0.081 |
| `release_kick_v` (mV) | 35.71 | 24.69 | 51.31 | 41.45 |
| `release_tau_s` (us) | 3.268 | 3.837 | 2.982 | 3.115 |
| `driver_delay_s` (us) | 0.594 | 0.764 | 0.476 | 0.517 |
| `driver_slew_v_per_s` (V/us) | 2.26 | 1.81 | 2.67 | 2.22 |
| `driver_tau_s` (ns) | 119.8 | 115.7 | 106.2 | 115.6 |
| `driver_low_v` (V) | 0.055 | 0.055 | 0.121 | 0.172 |
| `idd_off_a` (nA) | 0.583 | 0.028 | 114 | 243 |
| `idd_settle_a` (uA) | 193.4 | 173.0 | 210.5 | 195.5 |
| `idd_amp_a` (uA) | 193.4 | 173.9 | 210.5 | 195.6 |
| `out_leak_a` (pA) | 85.6 | 53.5 | 189.9 | 34.2 |

The bench also prints `default_difference_pct`, the largest of 100 |p - p_default| / max(|p|, |p_default|) over the parameters, and the parameter that gives it. A parameter that is zero on one side therefore reads 100%. At tt it reads 0.000% (the defaults are this run's file, and the largest difference, in `release_kick_v`, is the rounding to seven digits). At the other corners it reads 100% at ss_cold (`preamp_low_v`, 0 V in the defaults), 99.49% at ff_hot and 99.76% at fs_hot (both `idd_off_a`, 0.58 nA in the defaults), so the tt defaults do not stand in for another corner.

## Wake-up against the transistors

The bench runs the model's wake-up in Icarus, driven by `rtl/sequencer.sv` with a 1 MHz clock and `enable` at 5 us, and the transistor channel's wake-up in ngspice with the sequencer through d_cosim. With RESET_CYCLES of 30, READY_CYCLES of 14 and DRIVE_CYCLES of 10, `en` rises at 7.5 us, `drive` at 17.5 us, `settle` falls at 37.5 us and `ready` rises at 51.5 us. The electrode offset moves from the opposite extreme to the tested one between 2 us and 3 us, while the channel is off, as in the transistor wake-up bench. In both runs the bus starts at 0 V. In ngspice another driver holds it there through 10 kOhm until `enable`, and in Icarus `model/channel_bus.sv` holds it from 0 V until the model's driver takes it.

The wake-up time is the time from the rise of `enable` until `out` stays within 2 mV of its own value 200 us after `enable`, the wake-up accuracy of the specification. It is the time of the last entry into that band, however often the waveform crossed the band edge before, and `model/measure.py` measures it with one function for both waveforms. The bench fails when a waveform is inside the band at `enable` or has not stayed in it for the last 50 us. Every waveform enters the band after the driver takes the bus and leaves it on the release kick, so the last entry follows the fall of `settle`. `wakeup_error_pct` is the worse over both offsets of 100 |t_model - t_transistor| / t_transistor, and the `model_agreement` row holds it to 15%. The figures below are from the run of the parameter table (schematic with the extracted driver for the transistors).

| Corner | Model, -0.3 V (us) | Transistors, -0.3 V (us) | Model, +0.3 V (us) | Transistors, +0.3 V (us) | `wakeup_error_pct` |
|---|---|---|---|---|---|
| tt | 42.0394 | 41.9836 | 42.0393 | 41.9893 | 0.133 |
| ss_cold | 42.3987 | 42.2518 | 42.1181 | 42.3375 | 0.518 |
| ff_hot | 42.2854 | 42.3275 | 42.2854 | 42.3322 | 0.111 |
| fs_hot | 42.0619 | 42.0399 | 42.0618 | 42.0478 | 0.052 |

The transistor waveforms cross the band edge 3 to 7 times after `enable`, and the model's 3 or 5 times. The bench prints the counts as `crossings_model_neg` and so on.

## Release settling against the transistors

The same runs give the release settling time, from the fall of `settle` until `out` stays within 2 mV of its value 200 us after `enable`. The crossings of the band edge are counted from the peak of the release kick. `release_error_pct` is the worse over both offsets of 100 |t_model - t_transistor| / t_transistor. Every waveform crosses the 2 mV band edge once after the peak of the kick.

| Corner | Model, -0.3 V (us) | Transistors, -0.3 V (us) | Model, +0.3 V (us) | Transistors, +0.3 V (us) | `release_error_pct` |
|---|---|---|---|---|---|
| tt | 9.5344 | 9.4782 | 9.5343 | 9.4839 | 0.593 |
| ss_cold | 9.8937 | 9.7464 | 9.6131 | 9.8321 | 2.228 |
| ff_hot | 9.7804 | 9.8221 | 9.7804 | 9.8268 | 0.472 |
| fs_hot | 9.5569 | 9.5345 | 9.5568 | 9.5424 | 0.234 |

At ss_cold the model's two offsets differ in the opposite sense to those of the transistors, which gives the largest error. The release kick is about three times that of the earlier single settle switch, because the T's pfets are wider, and the release settling time rose from about 5 us to about 9.5 us. The model's C1 charge left at the release has not been compared with the transistors.

## Records

These records are from the model with its default (tt) parameters, with the bus resolved by `model/channel_bus.sv`, and are not CI rows. Run them with the commands named.

### Gain flatness
`make model-flatness` applies a 1 mV sine to `elp` for 1 s after `ready`, at each frequency from 0.5 Hz to 150 Hz, and fits the amplitude of the bus minus `vmid` with an offset and a drift. The gain at 20 Hz is 39.963 dB.

| Frequency (Hz) | 0.5 | 1 | 2 | 5 | 10 | 20 | 50 | 100 | 150 |
|---|---|---|---|---|---|---|---|---|---|
| Gain against 20 Hz (dB) | -0.0000 | -0.0000 | -0.0000 | 0.0000 | 0.0000 | 0 | -0.0000 | -0.0000 | -0.0000 |

The low band edge of the tt parameters is 0.0012 Hz, set by gmin in the block bench, so the channel model is flat to 0.5 Hz within 0.0001 dB.

### Bursts
`make model-bursts` runs 40 bursts with the sequencer. Each burst has a power-down of 10 us to 409 us, with the electrode offset moved to a value between -0.3 V and 0.3 V halfway, and an awake time of 50 us to 499 us, all drawn from a fixed seed. It prints the error of `out` at the rise of `ready` against the settled output (`vmid_ratio` times `vdd` plus `out_offset_v`) and counts the 10 ns steps in power-down at which `out_driven` is high. The worst error at ready is 0.51 mV, larger than the 0.13 mV of the earlier single settle switch because the T releases a larger kick, and `out_driven` is low at every step of every power-down. Both records were rerun with the tt parameters of this cut. `build/model/records/bursts.txt` lists each burst.

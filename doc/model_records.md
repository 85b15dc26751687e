# Channel model

`model/channel_model.sv` is a real-number SystemVerilog model of the channel for chip simulations. Its ports are those of the channel with the sequencer outside it (`elp`, `eln`, `vdd`, `iref`, `en`, `settle` in, `vmid`, `out`, `out_driven`, `idd` out), with time in ns, voltages in V and currents in A. It runs in Icarus (`iverilog -g2012`), and `make model` compiles it with its wake-up testbench.

## Equations

Every state moves by an exact first-order step toward its target, some of them with a rate limit. The step is 10 ns for 300 us after any change of `en` or `settle` and 1 us otherwise, which only delays the response to the electrode inputs by up to one step.

| State | Power-down (`en` low) | Fast-settle (`en` and `settle` high) | Amplify (`en` high, `settle` low) |
|---|---|---|---|
| `vmid` | toward `vmid_off_v` with `vmid_off_tau_s` | toward `vmid_ratio` times `vdd` with `vmid_tau_s` | as in fast-settle |
| Voltage held on C1 | held, so an electrode step lands on the input node | toward elp minus eln with `settle_tau_s`, at most `settle_slew_v_per_s` | toward elp minus eln with 1/(2 pi `fl_hz`), the high-pass |
| Preamplifier output | toward `preamp_off_v` | follows the non-inverting input (`vmid` plus the difference not yet held on C1) at `preamp_slew_v_per_s`, and goes to ground while that input is under `preamp_low_v` | `vmid` plus `gain_midband` times the difference not held on C1, low-passed with 1/(2 pi `fh_hz`) |
| `out` | holds its charge on 200 pF, changed by `out_leak_a`, `out_driven` low | after `driver_delay_s`, follows the preamplifier output plus `out_offset_v` with `driver_tau_s`, at most `driver_slew_v_per_s`, and goes to ground while that output is under `driver_low_v` | as in fast-settle |
| `idd` | `idd_off_a` | `idd_settle_a` | `idd_amp_a` |

The follower time constant in fast-settle is 1/(2 pi `fh_hz` `gain_midband`). At the fall of `settle` the preamplifier output jumps by `release_kick_v`. This kick decays with `release_tau_s` on its own, while the signal path keeps 1/(2 pi `fh_hz`). `idd_settle_a` and `idd_amp_a` scale with `iref` over 2 uA. Unknown `en` and `settle` count as power-down and fast-settle.

## Parameters

You give the parameters with `+model_params=FILE`, one `name value` line each, with `#` lines as comments. Every parameter must be given once. A missing file, an unknown name, a line that is not a name and a number, or a missing parameter stops the simulation with `$fatal`, so vvp exits with 1. Without the plusarg the model uses its defaults, which are the parameter file of the tt run below.

`model/model_bench.py` writes the file at each corner from four benches, each through the corner's models and the listed cells (bias, mid-rail and OTA from their schematics, the driver from its extracted layout), with the bias block fed from the 2 uA bench reference, the electrode model (a source and 10 kOhm for each electrode) and the 200 pF bus.

| Bench | Stimulus | Parameters |
|---|---|---|
| `amplify_ac` | the channel with `en` high and `settle` low, `op` and `ac` from 0.1 mHz to 1 MHz | `gain_midband` (vpre at 20 Hz), `fl_hz` and `fh_hz` (-3 dB), `out_offset_v` (out minus vpre) |
| `power_down` | the channel off for 20 us, on for 40 us, then off, with the bus held at 0 V by a source | `vmid_off_v` and `preamp_off_v` (at 19 us), `idd_off_a` (10 us to 19 us), `vmid_off_tau_s` (from 100 us and 199 us, 1 s where `vmid` holds), `out_leak_a` (180 us to 199 us) |
| `settle` | the channel with `en` rising at 5 us, the bus held at 0 V until then, a 10 mV electrode step at 15 us, a 0.6 V step from 25 us to 26 us, `settle` falling at 45 us | `vmid_ratio`, `vmid_tau_s` (63% point), `driver_slew_v_per_s` (20% to 60% of `vmid`), `driver_delay_s`, `driver_tau_s` (lag of out behind vpre after the 10 mV step, to 1/e), `preamp_slew_v_per_s` (25% to 75% of the fall of vpre), `settle_slew_v_per_s` (80% to 50% of the input recovery), `settle_tau_s` (10% to 3.7%), `preamp_low_v` (input at which an open follower loop closes), `release_tau_s` and `release_kick_v` (exponential fit of vpre from 1 us to 5 us after release against its value 45 us to 54 us after it, the kick being the fit at the release less vpre in the 0.5 us before it), `idd_settle_a` and `idd_amp_a` |
| `driver_range` | the driver follower fed from the bias block, with the OTA follower on the block's other output, input swept from 0 V to 0.9 V | `driver_low_v` (input at which the follower gives half of it) |

The parameters below are from `signoff sim signoff/mamey_lead.toml model --corner C` at each corner.

| Parameter | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| `gain_midband` | 99.144 | 99.215 | 99.058 | 98.728 |
| `fl_hz` (Hz) | 0.0339 | 0.0290 | 0.451 | 0.487 |
| `fh_hz` (kHz) | 49.88 | 42.43 | 54.66 | 52.09 |
| `out_offset_v` (mV) | -0.164 | -0.164 | -0.201 | -0.398 |
| `vmid_ratio` | 0.49930 | 0.49773 | 0.50045 | 0.50048 |
| `vmid_tau_s` (ns) | 99.0 | 95.9 | 83.9 | 79.1 |
| `vmid_off_v` (V) | 0.336 | 0.794 | 0.043 | 0.079 |
| `vmid_off_tau_s` (s) | 0.152 | 0.00327 | 1 | 1 |
| `preamp_off_v` (V) | 1.797 | 0.812 | 1.980 | 1.620 |
| `preamp_slew_v_per_s` (V/us) | 0.447 | 1.236 | 0.262 | 0.263 |
| `preamp_low_v` (V) | 0 | 0.570 | 0 | 0 |
| `settle_tau_s` (us) | 1.507 | 2.327 | 1.205 | 1.262 |
| `settle_slew_v_per_s` (V/us) | 0.100 | 0.061 | 0.063 | 0.083 |
| `release_kick_v` (mV) | 10.14 | 7.98 | 13.13 | 10.15 |
| `release_tau_s` (us) | 3.189 | 3.745 | 2.911 | 3.054 |
| `driver_delay_s` (us) | 0.629 | 0.938 | 0.513 | 0.554 |
| `driver_slew_v_per_s` (V/us) | 2.52 | 1.75 | 3.10 | 2.50 |
| `driver_tau_s` (ns) | 114.3 | 111.8 | 122.4 | 112.1 |
| `driver_low_v` (V) | 0.037 | 0.035 | 0.113 | 0.156 |
| `idd_off_a` (nA) | 0.59 | 0.027 | 114.1 | 242.9 |
| `idd_settle_a` (uA) | 177.7 | 158.1 | 194.3 | 179.8 |
| `idd_amp_a` (uA) | 177.7 | 158.8 | 194.2 | 179.7 |
| `out_leak_a` (pA) | 0.040 | 0.052 | 0.187 | 0.042 |

## Wake-up against the transistors

The bench runs the model's wake-up in Icarus, driven by `rtl/sequencer.sv` with a 1 MHz clock and `enable` at 5 us (RESET_CYCLES of 30 and READY_CYCLES of 14, so `settle` falls at 37.5 us and `ready` rises at 51.5 us), and the transistor channel's wake-up in ngspice with the sequencer through d_cosim. The electrode offset moves from the opposite extreme to the tested one between 2 us and 3 us, while the channel is off, as in `benches/wakeup.sp`. The wake-up time and its band of 0.7 V are defined in the design notes (Real-number model). `wakeup_error_pct` is the worse over both offsets of 100 |t_model - t_transistor| / t_transistor, and the `model_agreement` row holds it to 15%. The figures below are from the same runs as the parameters, with the transistor times from the schematic with the extracted driver.

| Corner | Model, -0.3 V (us) | Transistors, -0.3 V (us) | Model, +0.3 V (us) | Transistors, +0.3 V (us) | `wakeup_error_pct` |
|---|---|---|---|---|---|
| tt | 3.2089 | 3.2137 | 3.2089 | 3.2140 | 0.161 |
| ss_cold | 8.5793 | 8.0071 | 3.5012 | 3.4194 | 7.146 |
| ff_hot | 3.1139 | 3.1070 | 3.1139 | 3.1071 | 0.223 |
| fs_hot | 3.1042 | 3.0977 | 3.1042 | 3.0980 | 0.208 |

Every waveform of these runs crosses the band edge once.

## Release settling against the transistors

The same runs give the release settling time, from the fall of `settle` until `out` stays within 2 mV of its value 200 us after `enable`, as defined in the design notes (Real-number model). `release_error_pct` is the worse over both offsets of 100 |t_model - t_transistor| / t_transistor. Every waveform crosses the 2 mV band edge once after the peak of the kick.

| Corner | Model, -0.3 V (us) | Transistors, -0.3 V (us) | Model, +0.3 V (us) | Transistors, +0.3 V (us) | `release_error_pct` |
|---|---|---|---|---|---|
| tt | 5.2932 | 5.2399 | 5.2928 | 5.2405 | 1.018 |
| ss_cold | 5.6805 | 5.0181 | 4.8671 | 5.3820 | 13.200 |
| ff_hot | 5.6035 | 5.5587 | 5.6034 | 5.5587 | 0.805 |
| fs_hot | 5.0760 | 5.0484 | 5.0760 | 5.0484 | 0.547 |

At ss_cold the model's two offsets differ in the opposite sense to those of the transistors, which gives the largest error. The model's C1 charge left at the release has not been compared with the transistors.

## Records

These records are from the model with its default (tt) parameters and are not CI rows. Run them with the commands named.

### Gain flatness
`make model-flatness` applies a 1 mV sine to `elp` for 1 s after `ready`, at each frequency from 0.5 Hz to 150 Hz, and fits the amplitude of out minus `vmid` with an offset and a drift. The gain at 20 Hz is 39.925 dB.

| Frequency (Hz) | 0.5 | 1 | 2 | 5 | 10 | 20 | 50 | 100 | 150 |
|---|---|---|---|---|---|---|---|---|---|
| Gain against 20 Hz (dB) | -0.0170 | -0.0050 | -0.0012 | -0.0002 | 0.0000 | 0 | 0.0000 | 0.0000 | 0.0000 |

### Bursts
`make model-bursts` runs 40 bursts with the sequencer. Each burst has a power-down of 10 us to 409 us, with the electrode offset moved to a value between -0.3 V and 0.3 V halfway, and an awake time of 50 us to 499 us, all drawn from a fixed seed. It prints the error of `out` at the rise of `ready` against the settled output (`vmid_ratio` times `vdd` plus `out_offset_v`) and counts the 10 ns steps in power-down at which `out_driven` is high. The worst error at ready is 0.131 mV (burst 14), and `out_driven` is low at every step of every power-down. `build/model/records/bursts.txt` lists each burst.

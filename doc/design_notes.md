# Design notes

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures come from the schematic, with the run named beside them. `signoff sim` runs use `signoff/mamey_lead.toml` unless a development copy is named.

## Channel and mid-rail

### Mid-rail sat 18 mV under vdd/2
The 1/0.5 header pfet dropped more than the footer nfet at 4.5 uA, so `vmid` read 0.882 V at tt (a bias and midrail check deck run through `signoff sim`). The header was widened to 4/0.5, which gives 0.8996 V at tt, 0.8083 V at ss_cold and 0.9907 V at ff_hot.

### Mid-rail too slow for the offset kick
When the electrode offset moves while the channel is off, C1 of the non-inverting side carries the step onto the floating `vmid`. With 190 kOhm strings the Thevenin resistance of 96 kOhm left `wakeup.error_mv` at 1.44 mV at ss_cold and -0.3 V, close to the limit, with `vmid` 0.64 mV from its final value at release. The strings were halved to 4 x 0.35/24 each (48 kOhm Thevenin, about 9 uA), which brought `vmid_error_mv` under 0.1 mV at every corner.

### gmin and the operating point
With gmin of 1e-15 or 1e-14 and the default tolerances, the operating point of the preamplifier did not converge at tt. ngspice fell back to a transient operating point, which left the OTA inputs near 0.05 V and read a gain of 9 dB. Loosening reltol to 1e-2 made it converge, but it was rejected, because the wake-up figure needs sub-mV accuracy. gmin of 1e-13 converges at all three corners with the default tolerances. It is five times below the 0.53 pS that fL of 0.5 Hz allows with C2 of 169 fF, and fL at tt (0.0055 Hz) and ss_cold (0.0042 Hz) is then set by gmin, while at ff_hot (0.36 Hz) it is set by the pseudo-resistors. `make gmin-check` runs `gain` and `noise` a decade above and below. At tt, gmin of 1e-12 gives 39.968 dB, 4.646 uVrms and fL of 0.048 Hz, and 1e-13 gives 39.968 dB, 4.645 uVrms and 0.0055 Hz, with the OTA inputs within 2 mV of `vmid` in both. At 1e-14 the operating point falls back to a transient one and both figures are invalid (-46.9 dB).

### Fast-settle switch held off by its body effect
A grounded-body nfet_01v8_lvt switch failed `wakeup` at ss_cold with +0.3 V (67 mV error). The offset step kicked the non-inverting input to 1.36 V through C1, where the switch had its source near 0.9 V and its body at 0 V, so it stayed in weak inversion and needed more than 20 us to pull the input back. The OTA inputs then sat outside their common-mode range at release, and the output stuck near 0.3 V. The switch became a transmission gate with a regular-Vt pfet, which conducts strongly whenever the input is kicked high.

### Body-tied switch rejected
Tying the switch body to its side node removed the body effect, but its drain junction on the OTA input then sat at zero bias. At ff_hot its small-signal conductance is about 5.8 pS, ten times what fL allows, and fL rose to 6 Hz with 18 deg of phase at 20 Hz. The transmission gate keeps both drain junctions reverse-biased.

### Leakage balance of the transmission gate
With a pfet_01v8_lvt half, the gate leaked 0.198 pA to vss at ff_hot and the OTA inputs settled 0.38 V under `vmid` through the pseudo-resistors. A regular-Vt pfet of 0.84/0.15 (nf = 2) cuts the net leakage to 0.07 pA, and the inputs sit 0.13 V under `vmid` at ff_hot.

### Offset run with a failed operating point
In amplify mode one or two of 20 mismatch samples did not converge and read 0.85 V of offset. The `offset` bench now holds the fast-settle reset, which is the state from which every burst starts, and all 20 samples converge (3 sigma 6.2 mV at tt).

## OTA and preamplifier

### No headroom with regular-Vt bias devices
With pfet_01v8 bias, tail and mirror devices, Vsg of 1.2 V to 1.4 V left the tail no room and the OTA gain was 70 dB. The bias, tail, mirror and cascodes became pfet_01v8_lvt, with longer cascodes, for 84 dB to 86 dB.

### Tail in triode at ss_cold
The tail had 0.10 V of Vsd, under its Vdsat, which starved the OTA. The tail units became 8/1 and the input pair got a larger W/L.

### Mirror flicker noise
The first cut read 8.8 uVrms, dominated by the mirrors. Four times the mirror area brought it to 4.5 uV to 4.8 uV over the corners, at the cost of about 10 deg of fast-settle phase margin.

### Switch leakage through the pseudo-resistor
The junction leakage of a grounded-body switch to vss (about 0.3 pA at ff_hot) is larger than what a pseudo-resistor can carry without a large drop, so the input node fell toward vss. More series pairs cannot fix this, because R times the current of such an element stays near N n Ut. A p+ junction from vdd on the same node cancels most of it (now the pfet of the transmission gate, see above).

## Driver

### No headroom in the first feedforward transconductor
An nfet pair into regular-Vt pfet diodes (Vsg 1.0 V to 1.12 V) put the diode node below the pair's source at tt and ff_hot. The transconductor became a pfet_01v8_lvt pair that feeds the mirror of the nfet sink on `out`, so the sink is also the feedforward output device.

### Systematic offset multiplied by the voltage amplifier
The class-A gate and the mirror diode node of the first stage sat 0.43 V apart with a short-channel pair, an offset of 8.3 mV that the voltage amplifier multiplied to 75 mV and that unbalanced the transconductor. An L of 1 um pair and 1.2/2 loads brought it to -0.13 mV.

### Cascode bias from a diode
The Vsg of pfet_01v8_lvt spreads from 0.29 V to 0.65 V over the corners, so a diode-derived cascode bias left the voltage amplifier's input device 35 mV of Vds at 1.01 V of input at ss_cold. The cascode gate now comes from a res_high_po divider at 0.75 vdd, switched off in power-down.

### Overshoot from the slew transistor
The slew transistor first pulled the class-A gate directly and gave 227 mV of overshoot on the 50 mV step. It now adds current to the first-stage tail and is weak (0.42/6), held off at rest by its load.

### Power-down current through a clamp
A clamp of the transconductor tail to vdd let the lvt pair leak into the clamped nodes, for 0.54 uA at ff_hot. The clamp was removed, and the tail mirror's gate clamp turns the tail off.

### Slow settling
The slow tail of the step decays with CL/gm2 and took 1.45 us. A wider class-A device and a sink ratio of 1:12 brought it to 1.27 us.

### Range at ss_cold
The first-stage pair entered triode at 1.026 V of input at ss_cold. The wider class-A device and the new loads raised the top of the range to 1.164 V.

### Doublet at ff_hot
The zero over the output pole read 1.21 at ff_hot. The first-stage tail was cut from 8.2 uA to 7.6 uA, for 1.11.

## Sequencer

### A plain synchronizer keeps the channel on the bus
A low `enable` that waits for the two-flop synchronizer leaves `ready` high and the driver on the bus for up to 3 us. A copy of the logic built that way read 2904 ns in `benches/sequencer_cosim.sp`. The low level of `enable` now clears the synchronizer and the state machine asynchronously, for 2.95 ns.

### Icarus and unknown outputs
`$isunknown` returned 1 for a concatenation of known bits in Icarus 13, so the testbench uses a reduction XOR compared with `1'bx`.

## Measurements

### A window past the end of the run reads zero
`meas ... avg` clips a window that runs past the end of the transient and returns 0 with no error. A test case with a short run caught it in `supply.ngs`, which now checks the end of the run before it averages.

### An indexed vector inside log10 printed nothing
`log10(differential[0])` gave an empty result in ngspice 45. The CMRR measure uses the one-point vectors directly.

## Runs outside CI

| Run | Result (schematic) |
|---|---|
| `make gmin-check` | see the gmin entry above |
| `make sim BENCH=wakeup CORNER=ss_cold` | OTA input difference at release 0.007 mV (-0.3 V) and -0.024 mV (+0.3 V), `vmid` within 0.054 mV of its final value, `error_mv` 0.056 and 0.354 |
| `make driver-range` | linear from 0.476 V to 1.164 V at ss_cold, against 0.61 V to 1.01 V needed |
| `make crossings` | see the crossings section below, one miss (`noise` at fs, 85 C and 1.62 V) |
| `make sequencer-check` | `en` at 2.503 us, `settle` falls at 22.503 us, `ready` at 42.503 us after `enable`, `ready` falls 2.95 ns after `enable` at every corner |

## CPU time

Measured with `signoff sim ... --corner tt` on this machine, user time of one run.

| Bench | CPU time |
|---|---|
| `gain` | 1.8 s |
| `noise` | 1.7 s |
| `wakeup` (200 us of the whole channel with the sequencer) | 6.5 s for each offset |
| `supply` (240 us) | 6.7 s |
| `burst` (271 us) | 7.9 s |
| `cmrr` (20 samples) | 20 s |
| `offset` (20 samples of the 206 us wake-up) | 112 s |
| `driver_loop` | 2.0 s |
| `driver_step` | 3.1 s |
| `driver_latch` | 2.1 s, 9.8 s for 10 samples |
| `preamp_loop` | 1.8 s |
| `driver_range` (its rows are judged at ss_cold only) | 10.7 s |
| `supply_rejection` | 2.2 s |
| `supply_step` (131 us) | 4.8 s |
| `bias_op` (crossings only) | 1.7 s |

A whole `signoff run signoff/mamey_lead.toml` with the planted fault took 17 s of wall time and 1 min 53 s of CPU time on 8 cores.

With the mismatch rows of the driver and the wake-up, the offset after release and the supply benches, `signoff run -j 2 signoff/mamey_lead.toml` took 6 min 10 s of wall time and 11 min 32 s of CPU time on two cores (SIGNOFF OPEN, with only the pending rows open).

## Benches

### Preamplifier loop bench at half bias
`benches/preamp_loop.sp` fed the OTAs of both modes from one ideal 2 uA source. The two OTA bias diodes shared it, so each OTA ran at half its current, and the amplify-mode unity-gain frequency read 11.3 kHz at tt. Each mode now has a bias block of its own, fed from the bench reference current, with a driver follower at mid-rail on the block's driver output. The amplify-mode unity-gain frequency is 22.1 kHz at tt, and the worse phase margin moved as shown in the table below.

### Transient operating point in the preamplifier loop bench
With the two bias blocks and drivers in place, gmin and source stepping failed at tt, and ngspice fell back to a transient operating point that left the OTA inputs near 0.56 V. The margins read almost the same, so only the printed input voltages showed it. A `.nodeset` at mid-rail on the four OTA inputs lets the operating point converge, with the inputs at 0.899 V. `make crossings` marks every run whose log shows a transient operating point.

### Driver and preamplifier benches on the bias block
`driver_loop`, `driver_step`, `driver_latch` and `driver_range` took the driver's `ib` from an ideal 10 uA source, and `preamp_loop` took the OTA's from an ideal 2 uA source. They now take it from the bias block, fed from the bench reference current, and the block's other output is loaded by an OTA or a driver follower at mid-rail. The figures below are from the schematic, by `signoff sim` of each bench at each corner. The hysteresis is the worst of 10 mismatch samples, as the row takes it.

| Figure | tt, ideal | tt, bias block | ss_cold, ideal | ss_cold, bias block | ff_hot, ideal | ff_hot, bias block |
|---|---|---|---|---|---|---|
| `driver_loop.phase_margin_deg` | 83.15 | 83.15 | 84.56 | 84.57 | 81.68 | 81.67 |
| `driver_loop.ugb_mhz` | 3.378 | 3.371 | 3.656 | 3.590 | 3.000 | 3.032 |
| `driver_step.settle_us` | 1.273 | 1.276 | 1.272 | 1.293 | 1.232 | 1.221 |
| `driver_latch.hysteresis_mv` | 0.029 | 0.031 | 0.026 | 0.029 | 0.031 | 0.033 |
| `driver_range.range_low_v` | 0.420 | 0.420 | 0.476 | 0.472 | 0.376 | 0.376 |
| `driver_range.range_high_v` | 1.372 | 1.372 | 1.164 | 1.148 | over 1.5 | over 1.5 |
| `preamp_loop.phase_margin_deg` | 85.57 | 87.90 | 79.21 | 76.14 | 82.98 | 84.93 |

The preamplifier figures in the ideal columns carry the half bias described above.

### Offset after release
The `offset` bench held the fast-settle reset, but a burst reads the output after release, which adds 100 times the OTA input difference left at release. The bench now runs the wake-up transient with the sequencer acting, with the electrode offset moving from -0.3 V to 0.3 V while the channel is off, and reads out minus `vmid` 200 us after `enable`. The table gives 20 mismatch samples from `signoff sim signoff/mamey_lead.toml offset`. The row is judged at tt alone.

| Corner | Reset held | After release |
|---|---|---|
| tt, range of the samples | -2.63 mV to 3.64 mV | -2.73 mV to 3.62 mV |
| tt, 3 sigma about the mean | 6.18 mV | 6.20 mV |
| ss_cold, range of the samples | | -11.1 mV to 1.5 mV |
| ss_cold, 3 sigma about the mean | | 13.1 mV |
| ff_hot, range of the samples | | -2.50 mV to 3.62 mV |

Each sample costs about 5.6 s of CPU time, so the row adds about 112 s to a whole run.

### One analysis in a deck with the sequencer
A deck that ran `ac` and then `tran` with the sequencer failed in the transient, because the Icarus simulation under d_cosim cannot be started a second time in one ngspice session ("This VVP simulation has already run and can not be reused"). The supply rejection is therefore measured in `supply_rejection` (`ac`, with `en` and `settle` from static levels, as in `gain`), and the supply step in `supply_step` (a transient with the sequencer acting).

### Supply rejection and supply step
`supply_rejection` puts 1 V of ac on `vdd` and prints the rejection of `out` and of out minus `vmid`, referred to the output. `supply_step` steps `vdd` by 50 mV at 100 us, 52.5 us after `ready` rises, and prints the change of out minus `vmid` 10 us and 30 us after the step. The step is down where `vdd` is above 1.8 V (ff_hot) and up elsewhere, so the supply stays within its range. These are datasheet figures with no limit. The table is from `signoff run -j 2 signoff/mamey_lead.toml` on the schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rejection of `out` at 50 Hz (dB) | 5.80 | 5.69 | 5.85 |
| Rejection of `out` at 1 kHz (dB) | 5.82 | 5.70 | 5.86 |
| Rejection of out minus `vmid` at 50 Hz (dB) | 52.6 | 52.7 | 54.6 |
| Rejection of out minus `vmid` at 1 kHz (dB) | 31.7 | 29.6 | 32.6 |
| Error 10 us after a 50 mV step (mV) | 7.63 | 9.34 | 6.87 |
| Error 30 us after a 50 mV step (mV) | 0.52 | 0.91 | 0.35 |

`out` follows half of the supply through `vmid`, so its own rejection is close to 6 dB.

## Crossings

Before the corners count as closed, the shortest bench of each block is run once at the crossings that the specification's ranges allow. Run `make crossings` to repeat it. It writes a copy of the configuration with the crossings added as corners to `build/crossings/`, runs each bench there with `signoff sim`, two at a time and without mismatch, and prints the table below, which it also writes to `build/crossings/table.md`. A figure outside the specification's limit is marked MISS, and a run that fails, prints no figure or falls back to a transient operating point is listed as failed. The target exits with an error while any miss or failure remains.

The sf crossing at -20 C takes high res and cap, and the fs crossing at 85 C low ones, as the slow and fast corners do. `bias_op` is a bench of the crossings alone, which prints the bias sink currents into an OTA and a driver follower and the offset of `vmid` from half the supply.

| Crossing | Process | vdd (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ss_cold_1v98 | ss | 1.98 | -20 | high |
| ss_cold_rc_low | ss | 1.62 | -20 | low |
| ff_hot_rc_high | ff | 1.98 | 85 | high |
| sf_cold_1v62 | sf | 1.62 | -20 | high |
| fs_hot_1v62 | fs | 1.62 | 85 | low |

The figures below are from the schematic, by `make crossings`.

| Figure | Specification's limit | ff_hot_1v62 | ss_cold_1v98 | ss_cold_rc_low | ff_hot_rc_high | sf_cold_1v62 | fs_hot_1v62 |
|---|---|---|---|---|---|---|---|
| `bias_op.ib_ota_ua` | none | 2.039 | 2.042 | 2.013 | 2.061 | 2.013 | 2.038 |
| `bias_op.ib_drv_ua` | none | 9.967 | 10.01 | 9.833 | 10.1 | 9.834 | 9.961 |
| `bias_op.vmid_offset_mv` | none | -0.03848 | -0.9939 | -4.533 | 1.002 | -4.774 | 2.083 |
| `gain.gain_db` | 39.4 to 40.6 | 39.85 | 39.98 | 39.97 | 39.96 | 39.97 | 39.73 |
| `gain.gain_phase_deg` | none | 0.9571 | -0.04965 | -0.03752 | 0.7181 | -0.06253 | 1.037 |
| `preamp_loop.phase_margin_deg` | at least 60 | 83.37 | 91.94 | 71.37 | 90.43 | 90 | 79.68 |
| `preamp_loop.amplify_inp_v` | none | 0.6794 | 0.9915 | 0.8096 | 0.8617 | 0.8095 | 0.6871 |
| `preamp_loop.amplify_inn_v` | none | 0.6795 | 0.9915 | 0.8096 | 0.8618 | 0.8095 | 0.6874 |
| `driver_loop.phase_margin_deg` | at least 55 | 81.58 | 84.66 | 82.07 | 84.3 | 84.3 | 81.7 |
| `driver_loop.ugb_mhz` | at least 2 (stretch) | 2.842 | 3.867 | 3.631 | 2.993 | 3.392 | 2.918 |
| `driver_loop.doublet_ratio` | none | 1.124 | 0.8439 | 1.058 | 0.9006 | 0.9219 | 1.076 |
| `wakeup.error_mv` at -0.3 V | at most 2 | 0.0044 | 0.0105 | 0.0043 | 0.0531 | 0.0221 | 0.003 |
| `wakeup.ota_input_mv` at -0.3 V | none | -0.0909 | -0.0005 | 0.0033 | -0.1119 | 0.0056 | -0.2104 |
| `wakeup.error_mv` at +0.3 V | at most 2 | 0.0044 | 0.0003 | 0.0028 | 0.0189 | 0.0154 | 0.0031 |
| `wakeup.ota_input_mv` at +0.3 V | none | -0.0909 | -0.0015 | 0.0031 | -0.1144 | 0.0033 | -0.2104 |
| `supply.powerdown_ua` | at most 0.5 | 0.05459 |  |  | 0.07458 |  |  |
| `noise.vin_rms_uv` | at most 5 | 4.841 | 4.438 | 4.573 | 4.712 | 4.602 | 5.449 **MISS** |

At ff_hot_1v62 and fs_hot_1v62 the wake-up reads nearly the same at both offsets. The run decks carry the two offsets, and the OTA input difference at release is the same in both, because the reset at 85 C leaves no trace of the offset.

### Noise at fs, 85 C and 1.62 V
The input noise misses the specification's 5 uVrms at fs, 85 C and 1.62 V with low passives (5.449 uVrms). These are also the conditions of an fs_hot corner (fs, 1.62 V, 85 C, low passives), so the `noise` row will fail there once such a corner is in the configuration. The miss follows the low supply. Three further `signoff sim` runs of `noise` on a copy of the crossings configuration gave 5.383 uVrms at fs, 85 C and 1.62 V with high passives, 4.879 uVrms at fs, 85 C and 1.98 V with low passives, and 4.775 uVrms at fs, 27 C and 1.8 V. The OTA inputs sit at 0.688 V there, 0.12 V under `vmid`. The circuit has not been changed for it, and the row stays missed at that crossing.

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

## Input noise with the junctions counted

BSIM4 in ngspice gives the junctions no noise, and on the OTA inputs at 85 C they are the largest source. The `noise` bench now adds, at each input, a noise-only current of 2qI for the junction current and 4kT times the conductance of every junction on that node, and 4kT times the pseudo-resistor's conductance, read from a replica biased at the same node voltages. The replica's conductance includes the channel, whose noise BSIM4 already counts, so the pseudo-resistor term is an upper bound. The entries below are the failures met on the way to 5 uVrms with these sources counted, each from `signoff sim` of the named bench on the schematic.

### Transmission-gate switch too noisy at 85 C
The transmission gate of the first cut puts an nfet_01v8_lvt drain and a pfet_01v8 drain on each OTA input. At 85 C they carry 0.23 pA and 0.16 pA, whose shot noise adds even though their currents cancel. The review of the first cut estimated 9.0 uV at ff_hot with C1 of 100 units. With C1 of 300 units this bench still read 5.29 uV at ff_hot and 5.85 uV at fs_hot. The kit's junctions leak mostly along their field sidewall, and the lvt pfet's sidewall current density is a quarter of the nfet's and a fifth of the regular pfet's. The switch became one pfet_01v8_lvt whose drain is the middle diffusion, so only its two ends face the field.

### Switch well on vdd pulled the inputs up
With the new pfet's well on vdd, its drain junction is reverse biased, and its gmin of 1e-13 to vdd outweighs the ten pseudo-resistor pairs, whose twenty junction gmins in series give 5 fS. The OTA inputs sat at 1.47 V at tt and the gain read 39.57 dB with fH of 1.3 kHz (`gain`). The well now sits on the switch's own side node, `vmid` or `vpre`, so its junction has zero bias and no current to a rail, real or from gmin.

### Zero-bias junction raised fL
At zero bias the switch junction conducts about 0.8 pS at 85 C, and a 0.35 um channel added 0.31 pS more through its off-state leakage. With C2 of one unit fL read 1.22 Hz at ff_hot. L of 1 um brings the channel under 0.1 pS, and C1 of 300 units with C2 of 3 units puts fL at 0.45 Hz at ff_hot and 0.48 Hz at fs_hot. The larger C1 also divides the junction noise referred to the input by three.

### Wake-up with 50 pF of C1
With C1 tripled, the offset step kicks the non-inverting input to 0.23 V while the channel is off, and the 48 kOhm mid-rail could not recharge C1 through the switch in the settle interval. `vmid` was 48 mV from its final value at release at ss_cold and -0.3 V, and the output railed at 1.3 V (`wakeup`). The mid-rail strings were cut to 4 x 0.35/6 (12 kOhm Thevenin, 37 uA), with the header and footer widened to 16/0.5 and 4/0.5, and the switch widened to 6/1. The error at ready then read 1.60 mV, because the release step decays with the preamplifier time constant. Halving the preamplifier load to 12 units raised fH from 30 kHz to 50 kHz, and the error fell to 0.17 mV at ss_cold (`wakeup`), with the preamplifier loop margin still 105 deg or more.

### OTA mirror flicker at twice the current
Most of the remaining noise was the nfet mirrors' flicker (88% at fs_hot). Referred to the input it falls with the current, because the pair is in weak inversion and the mirrors are not, and with the square of L. The kit bins nfet_01v8 only up to L of 20 um, so an L of 30 um failed with "could not find a valid modelname". The tail current was doubled to 16 uA and the nfet mirrors widened to 20/20, which gave 3.7 uV to 4.25 uV over the corners.

### Output headroom at fs_hot
With the doubled current, the burst slope gain read 39.49 dB at fs_hot against 39.93 dB at ss_cold (`burst`). The pfet mirror and its cascode were near triode with a slow pfet at 85 C, and `pcas` left the cascode too little room above the output. The pfet mirror became 80/10 with 32/2 cascodes and the pcas diode 0.84/6, which gave 39.87 dB.

## Large signals and the start

These were found by driving the channel as it is used: 2 mV held for 20 ms at either sign, either electrode moved while off, the bus left at either rail, and the kit's n-well diode on the floating wells. Figures are from `signoff sim` of the named bench on the schematic with the extracted driver.

### Feedback switch forward biased at negative swings
The inverting side's settle switch had its well on `vpre`. When `vpre` swung below `inn`, its drain junction on `inn` conducted at 85 C, and a -2 mV input held 20 ms left `out` 76.6 mV beyond 100 times the input at ff_hot, with the shift still there after the input returned. Both settle switches now have their wells on `vmid`, which the OTA inputs follow in both modes. The `swing` bench then read a sum of 0.62 mV at ff_hot.

### Off switch leaked into the input at fs_hot
With the well on `vmid`, a positive swing forward biases the switch's `vpre` diffusion to its well by 0.2 V. At fs_hot the gate is only 0.6 V above that diffusion, and the off channel under forward body bias carried enough current into `inn` to move `out` 38 mV on the positive swing and leave it there (`swing` sum 32.0 mV). The switch became a T: the input switch sees `vmid` on its well and its middle node, an outer switch of twice the width joins the middle node to `vpre`, and a small shunt holds the middle node at `vmid` while settle is low. The sum fell to 1.05 mV at fs_hot.

### A T on one side only left an offset
With the T on the inverting input and one switch on the other, the two released different charges at the end of settle. At fs_hot the OTA inputs differed by 0.59 mV at release and `out` sat 18 mV below `vmid` at 200 us (`wakeup`). Both inputs now have the same T, and `out` sits 0.65 mV below `vmid` there.

### The T slowed the settle at ss_cold
A 6 um input switch and a 12 um outer one conduct as one switch of 4 um. At ss_cold with -0.3 V the output was still 6 mV from its final value when settle fell, and the model, whose settle rate comes from a block bench, missed the transistors' wake-up time by 19.8% (`model`). A 48 um outer switch made the release kick larger, and the error at ready read 2.0 mV at ss_cold. A 9 um input switch, whose drain is still the middle diffusion with the same two ends facing the field, and an 18 um outer one conduct as one switch of 6 um. The model then agrees within 0.64% at ss_cold, and the error at ready reads 0.68 mV there, against 0.20 mV with the single 6 um switch, because the wider T releases a larger kick.

### vmid rests near vdd in power-down
In power-down the inverting T's middle node sits at `vpre`, which rests near `vdd`, and the T's shunt joins it to `vmid`, whose own leakage paths carry only fA. With an lvt shunt `vmid` sat at 1.79 V at tt in the model bench's power-down deck. A regular-Vt pfet shunt with its well on the middle node brings that deck to 0.48 V at 19 us, but the operating point at the start of `wakeup` still puts `vmid` at 1.79 V at tt, against 0.34 V with the shunts taken out and 0.87 V in the cut before the T. An nfet_01v8_lvt shunt gave 1.52 V and 0.88 mV of `vmid` error at release at ff_hot, so the regular-Vt pfet stays. An electrode step of +0.6 V while off then kicks `vmid` to 2.3 V at tt, 0.5 V above the supply, before `en` pulls it down (`make plots`, wake-up curve). No row sees it and the wake-up rows hold, but the power-down level of `vmid` is a balance of leakages in any form of this circuit, and a step of the other sign from a low level takes it below ground in the same way. A defined level for `vmid` in power-down would cost supply current and was not built.

### A switch well on vmid weakened the DC feedback
With the inverting input switch's well on `vmid`, its junction joined `inn` to `vmid`, beside the pseudo-resistor that feeds `inn` from `vpre`. At tt that junction's gmin outweighs the pseudo-resistor's, so the DC feedback fell to about 5% and the OTA offset reached the output twentyfold. Two of 20 mismatch samples of `cmrr` then had no operating point and fell back to a transient one with `vpre` at the rail, which read 41 dB. The input switch's well now sits on the first middle node of its pseudo-resistor, within 10 mV of the input over the whole swing, where its junction conducts in parallel with the first pair instead of to `vmid`. fL at 85 C fell from 0.49 Hz to 0.06 Hz, because the switch junction no longer bridges the whole pseudo-resistor.

### Operating points that needed more Newton steps
With the switch wells on the pseudo-resistors, one or two of the 20 mismatch samples of `cmrr` at tt still ended the default 100 Newton steps without an operating point, and ngspice's transient fallback left the pA nodes unsettled. The configuration allows 400 steps (`itl1`), and every sample then converges by Newton's method (`cmrr`, 93.2 dB worst).

### The planted pseudo-resistor fault no longer failed
Once the switch junction stopped bridging the pseudo-resistor, the planted fault that left five of the ten pairs in the chain was no longer caught by `model_band_low` (`signoff run` with the switch wells on `vmid`), and a version that left two pairs read 0.32 Hz at fs_hot, under the 0.5 Hz row (`model` with the wells on the first middle node). Pairs drawn with pfet_01v8_lvt devices raised fL so far that the model bench, which takes the midband at 20 Hz, found no band edge at ff_hot, and signoff counts a row without a value as an error rather than a miss. The planted fault is now the pairs drawn with L of 0.3 um in place of 1 um, which raises fL to 5.3 Hz at fs_hot and 1.4 Hz at ff_hot (`model`).

### The swing sum counted the drift after the wake-up
The output still drifts towards its own operating point for seconds after the release, by about 1 mV over the 60 ms of the bench at fs_hot. Added over both polarities it read as 1.5 mV to 1.8 mV of sum. The bench now runs a third channel with no input and takes its drift off the other two, so the sum shows only what is not linear.

### The OTA output took the bus at en
In power-down the OTA output rests near `vdd`, and the driver, enabled with `en`, followed it 44 us before `ready`. `out` rose up to 0.71 V above its final value and the supply peaked at 0.78 mA. The sequencer gained the output `drive`, 10 clocks after `en`, which enables the driver once the OTA, a follower of `vmid` during settle, has pulled its output down. The driver then moves the bus from wherever another driver left it straight to `vmid`, and `wakeup` reads an excursion of 27 mV to 85 mV past the band between the start and final levels over the four corners, with the bus left at 0 V or at `vdd` and either electrode moved, and a supply peak of at most 0.82 mA (`signoff run`).

### n-well leakage of the floating wells
With the kit's n-well diode on every floating well of the preamplifier, each pseudo-resistor well leaks about 0.16 pA at 85 C. The wells draw it through the pseudo-resistor from its driven end, and the OTA inputs sag to about 40 mV: `gain` read 35.70 dB at fs_hot and 37.77 dB at ff_hot. Holding each well from a stronger tap chain restores the gain at 85 C, but then the first junction of each pseudo-resistor adds its full thermal noise to the input (5.03 uV at fs_hot), and at -20 C the diodes' gmin to ground pulls the taps down (33.76 dB at ss_cold). The three attempts are recorded in `doc/attempts/preamp_well_diodes.md`. The diodes are not in the netlist that is signed off, and `signoff/pending` lists them.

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

### Class-A current under mismatch
The voltage amplifier multiplies the offset between its own pair and the first stage by about 8.5, and the small lvt loads MD3/MD4 and MX3/MX4 add their own, for about 36 mV at `fa` minus `fb` (1 sigma, schematic at tt). The feedforward pair then turns tail3 away from MF1, and MA's current, set only by the 1:12 sink mirror, spread by 31% (1 sigma) around 57.7 uA. In the worst samples gm2/CL fell, and the doublet's slow tail took the settling to 1.75 us. MBS now feeds 1 uA from the `ib` mirror into MND1, which adds about 12 uA to MA and leaves gmf alone, so the zero stays on the output pole. 2 uA settled faster still, but it lowered the top of the follower range at ss_cold to 1.084 V, and the bus overshot 104.7 mV when the driver took it from `vdd` at wake-up, against the own row's 100 mV. The record of this change is Driver settling under mismatch, sections Attempt 1 and Attempt 2.

## Sequencer

### A plain synchronizer keeps the channel on the bus
A low `enable` that waits for the two-flop synchronizer leaves `ready` high and the driver on the bus for up to 3 us. A copy of the logic built that way read 2904 ns in `benches/sequencer_cosim.sp`. The low level of `enable` now clears the synchronizer and the state machine asynchronously, for 2.95 ns.

### Icarus and unknown outputs
`$isunknown` returned 1 for a concatenation of known bits in Icarus 13, so the testbench uses a reduction XOR compared with `1'bx`.

### Unknown outputs when enable starts low
The reset test in Icarus starts the sequencer from unknown state. With `enable` low from time zero, asserting `rst_n` left every output unknown until the first clock edge, because the flops clear on a falling edge of `rst_n & enable`, which was already low and never fell. A continuous assignment of that clear settled at time zero before the flops waited on it. The clear is now assigned in `always_comb`, which runs once at time zero after the flops have started, so they see its fall. The reset test then counts no unknown output, `tests/sequencer_tb.sv` still passes 32 of 32, and Yosys still maps every register to an asynchronous reset.

### drive clamped to the end of settle
The first RTL with `drive` raised it at the fall of `settle` whenever `DRIVE_CYCLES` was not below `RESET_CYCLES`, so a copy built with counts of 3, 5 and 6 raised `drive` 3 clocks after `en` instead of 6. `tests/sequencer_tb.sv` caught it on that copy (105 of 112 checks passed, the 7 misses all on that edge). With 3, 5 and the default of 10, `drive` would have had to rise after `ready`, so the counts contradicted each other. `drive` now rises `DRIVE_CYCLES` clocks after `en`, in the wait state when that comes after `settle`, and a `DRIVE_CYCLES` outside 1 to `RESET_CYCLES` plus `READY_CYCLES` minus 1 stops elaboration. The shipped counts of 30, 14 and 10 behave as before. The testbench runs the shipped counts, 3, 5 and 6, and 3, 5 and 3 side by side, and passes 112 of 112 checks.

### Runt low pulse on enable
`enable` clears every flip-flop asynchronously, with no minimum width. In the RTL every flop clears at once, and through d_cosim the input bridge has one threshold at vdd/2 and passes any pulse under it. A plain ngspice run of `spice/sequencer.spice` alone at 1.8 V (outside CI) with the sequencer in ready and `enable` dipped below 0.9 V for seven widths from about 10 ps to 310 ps dropped `ready` and `en` each time, and both were still low 0.9 us later. In silicon a pulse near the flip-flops' own minimum can clear some flops and not others. The kit's minimum pulse width on the clear pins of dfrtp_1 and dfstp_1, the two flip-flops of the routed sequencer, is 0.37 ns and 0.34 ns at ss, 100 C and 1.60 V with fast edges, and the release of the clear reaches the flip-flops 1.07 ns after the `enable` pin at the slow corner. Every state now returns to power-down at the next clock while the synchronized request is low, so any pulse that clears the synchronizer is enough. The testbench forces the two synchronizer flops low for 300 ns with `enable` high in ready, in settle before `drive` and in the wait, and checks power-down at the next clock and a full wake-up after it. The datasheet asks for 10 ns below vdd/2, the delay to which the constraints bound the clear path, and more than the flip-flops' minimum and the whole clear path together (1.4 ns at the slow corner). Note that OpenSTA on the routed netlist finds no path from a falling `enable` through the clear pins to the outputs and times only the release of the clear, so the 3 ns fall of `ready` comes from d_cosim and is not timed on the routed netlist.

### Parasitics at the timing corners
The flow's own SPEF is extracted with the platform's nominal rules, and the first `flow` bench read it at both corners. Each corner is now extracted in OpenROAD from the routed database with the kit's OpenRCX rules, maximum RC for the slow corner and minimum RC for the fast. On the routed sequencer with `drive` (`sh flow/run_flow.sh` on this cut, no routing or antenna violation), the worst hold slack read 0.5790 ns at the slow corner and 0.1063 ns at the fast corner, against 0.5786 ns and 0.1070 ns with the nominal SPEF of the same layout (OpenSTA by hand with `flow/timing.tcl`). The block is small, so the wires move the slack by less than a picosecond. With a full SPEF, OpenSTA reports two drivers without parasitics: the output of `clkload0`, a load buffer that clock-tree synthesis adds with its output left open, and the LO pin of the tie cell that holds the first synchronizer flop's D input high. Neither output has a net to extract. A SPEF cut to one net gave 56 such drivers and still a slack, so `flow/figures.py` now fails on more than the two known ones, on any partially annotated driver, on a count that disagrees with its list and on a log whose parasitics are not those of its corner.

## Measurements

### A window past the end of the run reads zero
`meas ... avg` clips a window that runs past the end of the transient and returns 0 with no error. A test case with a short run caught it in `supply.ngs`, which now checks the end of the run before it averages.

### An indexed vector inside log10 printed nothing
`log10(differential[0])` gave an empty result in ngspice 45. The CMRR measure uses the one-point vectors directly.

## Runs outside CI

These ran on the first cut, with the schematic of every block, except where a row says otherwise.

| Run | Result |
|---|---|
| `make gmin-check` | see the gmin entry above. Rerun after the input noise was closed, still with the driver's schematic: at tt, gmin of 1e-12 gives 39.925 dB and 3.83 uV, 1e-13 gives 39.927 dB and 3.82 uV, and 1e-14 falls back to a transient operating point (-46.9 dB) |
| `make sim BENCH=wakeup CORNER=ss_cold` | OTA input difference at release 0.007 mV (-0.3 V) and -0.024 mV (+0.3 V), `vmid` within 0.054 mV of its final value, `error_mv` 0.056 and 0.354 |
| `make driver-range` | linear from 0.476 V to 1.164 V at ss_cold, against 0.61 V to 1.01 V needed |
| `make crossings` | on the first cut, one miss (`noise` at fs, 85 C and 1.62 V). Rerun after the input noise was closed, with the extracted driver: one miss (`wakeup` at sf, -20 C and 1.62 V), see the crossings section below. Rerun on this cut: no miss |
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
| `swing` (62 ms of three channels with the clock stopped after the wake-up) | about 70 s |

The table above is from the first cut. C1 of 300 units and the extracted driver make each run of the channel slower: after those changes `make test` on a clean clone, with both configurations and their faults, took 3 min 23 s of wall time and 23 min of CPU time on 8 cores (`.ci/run` with an empty HOME). With the model bench (about 2.5 CPU minutes at each corner, and four more corners for the shortened pseudo-resistor fault), the logic bench and the OpenROAD flow of the sequencer (about 2 minutes), `.ci/run` on a clean clone with an empty HOME took 14 min 7 s of wall time and 85 min of CPU time on 8 cores, and ended SIGNOFF PASS on both configurations. With the `swing` bench, the wake-up rows over both electrodes and bus levels (12 wake-ups at each corner) and the fL row under mismatch, one `signoff run signoff/mamey_lead.toml` took 9 min 43 s of wall time and 61 min of CPU time on 8 cores, and `signoff run signoff/driver.toml` 12 s.

## Schematics

### Port order taken from the drawing
The first wired bias drawing netlisted as `.subckt bias iref en vdd vss ib_ota ib_drv`. Without a symbol, xschem orders the ports of a cell by the order of its pin instances in the file, and with a symbol beside the schematic it takes the order of the symbol's pins. The pins of every schematic and symbol under `xschem/` now follow the subcircuit order, and you must keep that order when you edit either file.

### Operating point moved with the element order
The first wired cells gave the same elements as before in another order, and `signoff sim signoff/mamey_lead.toml gain --corner tt` read the OTA inputs at 0.89876 V instead of 0.89867 V and fL at 0.005501 Hz instead of 0.0055068 Hz (gain 39.968 dB in both, schematic). The OTA inputs hang on the pseudo-resistors, so the solver holds their operating point only loosely, and the order of the matrix moves it. Each of the four cells moved it on its own. The instances of every schematic are now in the order of the old netlist, the netlists equal the old ones apart from the path comment, and `gain` and `driver_loop` at tt give the same figures to the last printed digit. Keep the instance order when you redraw a cell.

### Pin current read through an ideal bus source
A development run of the model bench's power-down deck with the bus held at vdd/2 by an ideal source, after the driver had fought it while awake, read 4.2 uA leaving the pin at tt, and a copy at fs_hot read 10 uA at 100 us and 0.9 uA at 100 us when only the stop time was changed. A real current of that size would move a bus held through 10 kOhm by 9 mV to 100 mV. The same deck with 10 kOhm in place of the ideal source read the bus 0.0002 mV from vdd/2 at fs_hot, and a copy of `burst` with the other driver at vdd/2 and then vdd/4 read at most 0.0008 mV at tt, ss_cold, ff_hot and fs_hot (`signoff sim`, schematic with the extracted driver). So no pin current of that size flows once a real bus source is in place. The reading through the ideal source moved with the stop time of the run, which points to the integration of the 200 pF bus capacitor against a source of zero impedance, but that cause was not pursued further. The benches hold the bus through 10 kOhm, and the pin leakage in power-down reads at most 0.2 nA at 0 V, vdd/4, vdd/2 and vdd.

## Driver layout

The driver is drawn by `layout/driver.tcl` from the PDK's own Magic device generators, and `make layout` writes `build/layout/driver.gds`. `signoff run signoff/driver.toml` checks it (KLayout and Magic DRC, LVS, extraction with capacitance only) and judges the phase margin on the extracted netlist at tt, ss_cold, ff_hot and fs_hot. The picture `doc/driver_layout.png` is made by `make layout-png`.

The devices stand in four rows above one another: the bias row at the bottom, then the input row, the pfet row and the output row, with the Miller capacitor on top and the cascode bias divider on the right. The input, pfet and output rows hold the whole feedforward path (M3/M4 and MC3/MC4, the VA loads, MF1/MF2 and the MS strip), so fa and fb cross only two row pitches and ns stays inside the output row. Each device or strip has its own guard ring, the rings of a row sit on one m1 rail, and every net rises on short m3 stubs to an m4 track of its row and meets the other rows on an m3 trunk in the corridor on the left.

| Group | Drawn as |
|---|---|
| M1/M2, M3/M4, MC3/MC4, MF1/MF2 | four units each, common centroid (ABBA) |
| MD3, MD4, MX3, MX4 | one strip of twelve 0.5 um fingers, common centroid: MX3 MD4 MX4 MD3 MD3 MD4 MD4 MD3 MD3 MX4 MD4 MX3 |
| ML1/ML2 | one strip of four 0.6 um fingers, common centroid: ML1 ML2 ML2 ML1 |
| MBD, MBN, MT3 | one strip of sixteen 4 um fingers, interleaved by drain column |
| MND, MT1, MT2, MNL | one strip of fifty 0.77 um fingers (13, 10, 13 and 14), interleaved by drain column |
| MS with MND1 | one strip of twenty-six 1 um fingers, MND1 on the two middle fingers around one drain |
| MA | forty 10 um fingers with 1 um drain and source straps |
| MBS | one 2 um finger left of MA, on MA's ring rail and n-well |

Every group has a dummy at each end. In a strip the fingers share the diffusion, the sources drop to the ring in m1, the gate contacts are only on top, and each drain column is wired to its own device. The VA load strip cuts its gate bar between fingers on fa and on fb, and each piece is tied to a drain column of its own net.

MA's drain and source straps are 1 um of m2 with a via column on every finger column. Every drain column rises through via arrays to a 1.2 um out track in m4, and every fourth source column to a 1.2 um vdd track, which also meets MA's guard ring at both ends. The vdd, vss and out trunks are 1.2 um wide.

### Shared guard ring sides refused by Magic
The first placement let neighbouring devices share one ring side. Magic's full DRC reported 548 errors where two cells' tap contacts overlapped, wherever the neighbours differed in height, and KLayout saw nothing wrong there. The rings now stand 0.5 um apart, a parent m1 rail on the ring bottoms joins them, and a parent n-well covers each pfet group, so the gaps stay in the well.

### Feedforward pole lowered by the coupling of fa and fb
In the first extraction fa and fb ran on neighbouring m4 tracks in all three rows and on neighbouring trunks, with 10.5 fF between them and 34 fF on each. Because they swing in antiphase, the coupling counts twice. `signoff sim signoff/driver.toml driver_loop --corner tt` gave a feedforward pole of 13.4 MHz (21 MHz to 25 MHz on the schematic) and a phase margin of 78.3 deg. A copy of that run's deck, run by hand, located the loss:

| Capacitors removed from the extracted netlist | Feedforward pole | Phase margin |
|---|---|---|
| none | 13.4 MHz | 78.3 deg |
| those on fa and fb | 20.8 MHz | 83.1 deg |
| those on ns | 14.6 MHz | 79.3 deg |
| those on c3 and c4 | 14.0 MHz | 78.8 deg |

The tracks of quiet nets now separate fa from fb in every row, the v1 trunk runs between their trunks, and the cascodes moved next to the corridor, which shortens the fa and fb tracks of the input row. The coupling fell to 1.6 fF and the total to 30 fF on each, and the feedforward pole rose to 15.1 MHz at tt with a phase margin of 79.9 deg (extracted layout, same command).

### Extracted driver figures
The table below is from `signoff run signoff/mamey_lead.toml` of this cut, on the layout with MBS at 1 uA. The ranges are those of the 10 mismatch samples.

| Corner | Phase margin | Phase margin, mismatch | Unity-gain bandwidth | Feedforward pole | 0.1% settling | Settling, mismatch |
|---|---|---|---|---|---|---|
| tt | 80.7 deg | 78.7 to 81.3 deg | 3.32 MHz | 16.1 MHz | 1.11 us | 0.92 to 1.25 us |
| ss_cold | 82.3 deg | 79.1 to 83.4 deg | 3.37 MHz | 17.1 MHz | 1.13 us | 0.90 to 1.22 us |
| ff_hot | 79.2 deg | 77.8 to 79.4 deg | 3.11 MHz | 14.9 MHz | 1.08 us | 0.91 to 1.21 us |
| fs_hot | 78.9 deg | 77.4 to 79.2 deg | 2.84 MHz | 13.5 MHz | 1.16 us | 0.96 to 1.27 us |

The follower range at ss_cold is 0.480 V to 1.108 V, and the hysteresis of the feedforward amplifier is 0.037 to 0.048 mV over tt, ss_cold and ff_hot (same run). The top of the range was 1.252 V before MBS and 1.084 V with 2 uA. MA needs more gate drive for its higher current, and `v1` sits lower at mid-rail, but how that moves the top of the range was not traced.

`signoff run signoff/driver.toml` of this cut read a phase margin of 80.64, 82.29, 79.19 and 78.88 deg at tt, ss_cold, ff_hot and fs_hot, an area of 8928.5 um2, and ended SIGNOFF PASS with the planted diode-via fault caught by LVS.

Note that Magic also extracts about 200 fF between out and v1 next to the two MIM units, about 5% of Cc.

### Output path with wire resistance
A copy of `signoff/driver.toml` with `parasitics = "rc"` in its library section (run as `signoff run build/driver_rc.toml` on the redrawn layout, before MBS was added) ended SIGNOFF PASS. Its phase margins were 80.26, 81.66, 79.07 and 78.79 deg at tt, ss_cold, ff_hot and fs_hot, within 0.02 deg of the capacitance-only run. The resistance was computed from the extracted resistor network of the tt run's netlist, with 1 A into the pin.

| Path | All 40 fingers of MA tied together | One finger alone |
|---|---|---|
| vdd pin to the sources of MA | 5.8 Ohm | 31.2 to 31.8 Ohm |
| out pin to the drains of MA | 3.7 Ohm | 29.1 to 29.9 Ohm |

The one-finger figure is mostly the finger's own contact column. The design review measured 26 Ohm and 23 Ohm on the earlier layout with an RC extraction, by a method that is not recorded, so these figures are not compared with those.

### Settling under mismatch and its 1.6 us aim
With 20% held under the 2 us limit, the worst mismatch sample must settle within 1.6 us. The redrawn layout without MBS settled in 1.62 us to 1.75 us in the worst sample at each corner. The slow part of those steps was the doublet at the output pole, made slow by MA's lower current in samples where the voltage amplifier's offset steered tail3 away from MF1 (Driver, section Class-A current under mismatch). With MBS at 1 uA the worst sample settles in 1.21 us to 1.27 us at every corner (`signoff run`). The feedforward pole was not the cause. It spreads only from 14.3 MHz to 16.4 MHz over the samples at tt, and fa and fb still carry about 29 fF each and ns 26 fF. The active supply current at tt is 193.4 uA, against 177.7 uA before MBS and 202.4 uA with 2 uA, and the power-down current at ff_hot stays at 0.105 uA (`signoff run`).

### Strip devices placed off their contacts
A strip is drawn without its bottom gate contacts, which makes the generator's cell 0.31 um (nfet) or 0.35 um (pfet) shorter below the device. The script first took the device centre as the centre of the cell, and the gate bars and drain vias of every strip missed their contacts, so each finger's gate came out as a net of its own. The device centre is now the cell centre less half of that difference.

### Finger width rounded by the generator
The nfet mirror was first drawn with 0.765 um fingers, which would keep all four devices within 1% of their sizes. The generator rounds the width to 0.01 um, so the fingers came out 0.77 um and LVS read MT1 at 7.7 um against 7.6 um. On that grid only 0.45 um and 0.63 um fingers keep all four devices within 1% of 10, 7.6, 10 and 10.8 um, with 85 and 61 fingers against 50 for 0.77 um. The strip kept 0.77 um fingers, and MT1 is now 7.7 um in the schematic (ten fingers), which raises the first-stage tail current by 1.3%. MND and MT2 (13 fingers, 10.01 um) and MNL (14 fingers, 10.78 um) stay within 0.2% of their schematic sizes.

### Sink strip not on out, and spacing at the MND1 tie
The first extraction of the MS strip left all its drains apart from out, because its m2 strap had no stubs to the out track. The stubs were added. Magic and KLayout then reported m1 and m2 spacing errors where the ns gate via stood one column from the tie of MND1, and an m2 notch where the tie's pad stood out of its jog. The gate via moved to column 10 and the jog is now as tall as the via pad.

### Mismatch samples of the channel with the extracted driver
With the extracted driver, samples 8 and 18 of the 20 in `cmrr` at tt do not find an operating point. ngspice falls back to a transient operating point, the channel then has a differential gain of -23 dB and -19 dB, and `cmrr.cmrr_db` reads 42.0 dB (`signoff sim signoff/mamey_lead.toml cmrr --corner tt`). The same samples with the driver's schematic converge and give 86.9 dB at worst, with or without the former wire-load estimates, so the removal of those estimates is not the cause. The cause is not found yet.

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

The figures below are from the schematic with the driver's extracted layout, by `make crossings` after the input noise was closed with the junctions counted. An earlier run on the first cut, before that change, missed the noise at fs_hot_1v62 (5.449 uVrms, plain .noise), which led to the fs_hot corner of the configuration.

| Figure | Specification's limit | ff_hot_1v62 | ss_cold_1v98 | ss_cold_rc_low | ff_hot_rc_high | sf_cold_1v62 | fs_hot_1v62 |
|---|---|---|---|---|---|---|---|
| `bias_op.ib_ota_ua` | none | 2.039 | 2.042 | 2.013 | 2.061 | 2.013 | 2.038 |
| `bias_op.ib_drv_ua` | none | 9.975 | 10.02 | 9.844 | 10.1 | 9.845 | 9.969 |
| `bias_op.vmid_offset_mv` | none | -0.5195 | -1.36 | -4.927 | 0.6744 | -4.598 | 0.7839 |
| `gain.gain_db` | 39.4 to 40.6 | 39.89 | 39.94 | 39.92 | 39.93 | 39.94 | 39.89 |
| `gain.gain_phase_deg` | none | 1.286 | 0.05784 | 0.08628 | 0.9626 | 0.05146 | 1.372 |
| `preamp_loop.phase_margin_deg` | at least 60 | 108.4 | 100.6 | 104.3 | 113.6 | 114.3 | 109.3 |
| `preamp_loop.amplify_inp_v` | none | 0.8099 | 0.9893 | 0.8094 | 0.9899 | 0.8093 | 0.8099 |
| `preamp_loop.amplify_inn_v` | none | 0.81 | 0.9893 | 0.8094 | 0.99 | 0.8093 | 0.8102 |
| `driver_loop.phase_margin_deg` | at least 55 | 79.07 | 81.18 | 79.03 | 81.25 | 81.81 | 78.79 |
| `driver_loop.ugb_mhz` | at least 2 (stretch) | 3.001 | 3.856 | 3.61 | 3.165 | 3.51 | 2.961 |
| `driver_loop.doublet_ratio` | none | 1.004 | 0.8099 | 1.006 | 0.8115 | 0.862 | 0.9876 |
| `wakeup.error_mv` at -0.3 V | at most 2 | 0.0131 | 0.0245 | 0.0094 | 0.0226 | 5.815 **MISS** | 0.0149 |
| `wakeup.ota_input_mv` at -0.3 V | none | -0.1695 | -0.0149 | 0.0059 | -0.197 | 4.368 | -0.3283 |
| `wakeup.error_mv` at +0.3 V | at most 2 | 0.0132 | 0.0298 | 0.0108 | 0.0477 | 0.1638 | 0.015 |
| `wakeup.ota_input_mv` at +0.3 V | none | -0.1703 | -0.0293 | -0.0047 | -0.2328 | -0.0801 | -0.3288 |
| `supply.powerdown_ua` | at most 0.5 | 0.08305 |  |  | 0.1048 |  |  |
| `noise.vin_rms_uv` | at most 5 | 4.139 | 3.606 | 3.691 | 4.063 | 3.734 | 4.248 |

### Rerun with the T-switches, `drive` and the driver's ns bias
`make crossings` on this cut, with the schematic and the driver's extracted layout, found no miss and no failed run. The error at ready reached 1.09 mV at ff, 85 C, 1.98 V with high passives and 1.05 mV at sf, -20 C, 1.62 V, against 0.68 mV at most at the four corners of the configuration, because the wider T releases a larger kick.

| Figure | Specification's limit | ff_hot_1v62 | ss_cold_1v98 | ss_cold_rc_low | ff_hot_rc_high | sf_cold_1v62 | fs_hot_1v62 |
|---|---|---|---|---|---|---|---|
| `bias_op.ib_ota_ua` | none | 2.039 | 2.042 | 2.013 | 2.061 | 2.013 | 2.038 |
| `bias_op.ib_drv_ua` | none | 9.975 | 10.02 | 9.844 | 10.1 | 9.845 | 9.969 |
| `bias_op.vmid_offset_mv` | none | -0.5195 | -1.36 | -4.927 | 0.6744 | -4.598 | 0.7839 |
| `gain.gain_db` | 39.4 to 40.6 | 39.94 | 39.97 | 39.97 | 39.97 | 39.97 | 39.94 |
| `gain.gain_phase_deg` | none | 0.1106 | -0.02568 | -0.02237 | 0.07164 | -0.03218 | 0.1318 |
| `preamp_loop.phase_margin_deg` | at least 60 | 108.2 | 101 | 104.3 | 113.6 | 114.1 | 109.1 |
| `preamp_loop.amplify_inp_v` | none | 0.81 | 0.9893 | 0.8094 | 0.99 | 0.8093 | 0.81 |
| `preamp_loop.amplify_inn_v` | none | 0.8101 | 0.9893 | 0.8094 | 0.9901 | 0.8093 | 0.8103 |
| `driver_loop.phase_margin_deg` | at least 55 | 79.2 | 82.28 | 79.29 | 82.11 | 82.67 | 78.88 |
| `driver_loop.ugb_mhz` | at least 2 (stretch) | 2.894 | 3.658 | 3.426 | 3.054 | 3.334 | 2.844 |
| `driver_loop.doublet_ratio` | none | 1.051 | 0.8536 | 1.057 | 0.8504 | 0.8938 | 1.045 |
| `wakeup.error_mv` at -0.3 V | at most 2 | 0.4199 | 0.6067 | 0.301 | 1.087 | 1.003 | 0.4762 |
| `wakeup.ota_input_mv` at -0.3 V | none | -0.1348 | 0.0489 | 0.0551 | -0.2179 | 0.06 | -0.2909 |
| `wakeup.error_mv` at +0.3 V | at most 2 | 0.421 | 0.6127 | 0.3057 | 1.089 | 1.05 | 0.4773 |
| `wakeup.ota_input_mv` at +0.3 V | none | -0.1348 | 0.0497 | 0.058 | -0.2179 | 0.0561 | -0.2909 |
| `supply.powerdown_ua` | at most 0.5 | 0.08308 |  |  | 0.1049 |  |  |
| `noise.vin_rms_uv` | at most 5 | 4.153 | 3.606 | 3.691 | 4.071 | 3.734 | 4.262 |

### Wake-up at sf, -20 C and 1.62 V
The wake-up misses the specification's 2 mV at sf, -20 C and 1.62 V with -0.3 V of electrode offset (5.815 mV), with the OTA input difference at release at 4.4 mV. The offset step kicks the non-inverting input to 0.15 V while the channel is off. The fast-settle switch is one lvt pfet, whose drive at that input is the mid-rail voltage less its threshold, and a slow pfet at -20 C leaves it about 2 uA for 50 pF of C1. The OTA follows the low input in its follower mode and pulls `vpre` to 0.02 V, where the inverting side's switch barely conducts either, so both inputs are still 8 mV from `vmid` 5 us before release (a copy of `wakeup` that writes its waveforms, run with `signoff sim` at that crossing). The transmission gate of the first cut passed here but missed the noise. A wider switch raises fL over 0.5 Hz at fs_hot through its junction area, and a longer settle interval would push `ready` past 50 us, so the case was listed in `signoff/pending` in that cut.

The settle interval was then lengthened at the expense of the wait, which leaves `ready` before 50 us. With `RESET_CYCLES` of 30 and `READY_CYCLES` of 14, `settle` falls 32.5 us and `ready` rises 46.5 us after `enable`. A copy of the sequencer built with 26 and 16 read 1.64 mV at this crossing, 28 and 14 read 1.21 mV, 30 and 12 read 0.74 mV, and 30 and 14 read 0.46 mV (`signoff sim` of `wakeup` on the crossings configuration, `--samples 0`, schematic with the extracted driver). With 30 and 14 the OTA input difference at release is 0.17 mV and `vmid` is 0.16 mV from its final value. The kick at release now has 14 us to decay instead of 20 us, so the error at `ready` grows at the other corners, to at most 0.20 mV at ss_cold and 0.13 mV at tt. Under 10 mismatch samples at this crossing, 30 and 12 read at most 1.44 mV (20 and 20 read up to 47 mV). The wake-up runs at all six crossings were repeated with 30 and 14:

| Crossing | error_mv at -0.3 V | error_mv at +0.3 V |
|---|---|---|
| ff_hot_1v62 | 0.097 | 0.097 |
| ss_cold_1v98 | 0.169 | 0.169 |
| ss_cold_rc_low | 0.085 | 0.085 |
| ff_hot_rc_high | 0.253 | 0.254 |
| sf_cold_1v62 | 0.460 | 0.329 |
| fs_hot_1v62 | 0.106 | 0.107 |


### A runt clear of the synchronizer left the channel on the bus
The channel bench forces `request_meta` and `request` low for 400 ns with `enable` held high, once in ready and once in settle after `drive`, which is what a runt low pulse on `enable` does when it clears the synchronizer and not the state register. On the sequencer before `drive` (the commit before it, compiled with a copy of the bench in which the driver is enabled by `en`), the state register stayed in ready and in settle, `en` and `out_driven` stayed high at the next clock, and the wake-up that followed skipped the synchronizer. That copy counted 60 failures in 391 checks: 13 in the two runt cases, one where the settle case was reached in the wrong state, and 46 from the missing `drive` itself. With every state falling back to power-down at the next clock while `request` is low, the same cases pass, and `tests/faults/sequencer_lost_sync_stage.patch` applied to a copy still gives 66 failures in 442 checks.

### Bus conflict counted at the reset
The first run of the channel bench with the bus resolved from `out_driven` counted one conflict on each channel at 0.1 us. The bench armed its checks at the same instant as it asserted `rst_n`, while the models still showed the sequencer's unknown `drive` as an unknown `out_driven`. The bench now arms them 1 ns after the reset.

### A wait on a function's result never woke
The first bus bench waited for `drive` and `ready` through a function that picks the channel, and stopped on its watchdog at 2 ms with one check made. Icarus does not wake a `wait` on the result of a function call, so the bench waits on the signals themselves.

## Real-number model

The model (`model/channel_model.sv`) takes its parameters from `model/model_bench.py`, the command bench `model` of `signoff/mamey_lead.toml`, which also compares its wake-up time with that of the transistors. Its equations, parameters and records are described in `doc/model_records.md`.

### Wake-up time and its band
The wake-up time is the time from the rise of `enable` at 5 us until `out` stays within 2 mV of its own value 200 us after `enable`, the wake-up accuracy of the specification. A waveform may cross the band edge many times, and the wake-up time is the time of its last entry. `model/measure.py` measures it with one function for both waveforms. In both runs the bus starts at 0 V. In ngspice the other driver of `benches/fixture.spice` holds it at 0 V through 10 kOhm until `enable`, and in Icarus `model/channel_bus.sv` holds it from 0 V until the model's driver takes it.

The driver takes the bus at `drive`, 12.5 us after `enable`, once the preamplifier output follows `vmid`, and the output enters the band within about 1 us. It leaves the band on the kick of the fast-settle release at 37.5 us and enters it for the last time about 5 us later, so the wake-up time is 37.4 us to 38.2 us at every corner and offset, and it includes the release settling below. The transistor waveforms cross the band edge 3 or 5 times after `enable` and the model's 3 or 5 times (runs recorded in Channel model, section Wake-up against the transistors). The bench prints the crossings of each waveform (`crossings_model_neg` and so on) and exits with an error when a waveform is inside the band at `enable` or has not stayed in it for the last 50 us.

An earlier definition timed `out` into a band of 0.7 V, because the driver then took the bus at `en` and followed the OTA output down from near `vdd`, which overshot the final value by up to 605 mV. That band saw only the first rise of the bus, and the design review (Review of the signed-off cut) found the model and the transistors 82% apart in their time to reach 2 mV at tt. With the driver enabled by `drive`, the bus rises once to its final value, and the 2 mV band is used.

### Driver delay timed from drive
The `settle` deck of the bench had the channel's `drive` net without a source once the port was added, so it was given its own source, rising at 15 us, 10 us after `en` as in the sequence. `driver_delay_s` is now timed from the rise of `drive`, and the 10 mV step for `driver_tau_s` moved from 15 us to 20 us, after the driver has taken the bus. The supply current in fast-settle is averaged from 21 us. At tt the delay reads 0.597 us against 0.629 us from `en`, and the slew 2.26 V/us against 2.52 V/us, because the driver now starts with its bias already settled and its input at `vmid`.

### Driver start 10 ns late
The first model with `drive` raised `out_driven` 0.510 us after `drive` with a delay of 0.5 us in the known-answer parameters, one 10 ns step late. The step that should land on the end of the delay compared times in seconds, and the rounding put it a few femtoseconds short. The model keeps the time of the rise of `drive` in ns and allows 1 ps, and `tests/test_channel_model.py` holds the delay to 5 ns.

### Release settling time
The bench also compares model and transistors on the settling after the fast-settle release, in the same two wake-up runs. The release settling time is the time from the fall of `settle` until `out` stays within 2 mV of its own value 200 us after `enable`, the wake-up accuracy of the specification. With RESET_CYCLES of 30 and READY_CYCLES of 14 in `rtl/sequencer.sv`, `settle` falls 32.5 us and `ready` rises 46.5 us after `enable`. The fall of `settle` is taken at half its swing from the sequencer waveform of each run, and the bench fails when either run lacks it. Before the release the output is already inside the band, and it leaves the band on the kick of the fast-settle switches. `model/measure.py` therefore counts the crossings of the band edge from the peak of the kick, with the same function for both waveforms. The bench prints them (`release_crossings_model_neg` and so on) and fails unless each is exactly one. `release_error_pct` is the worse over both offsets of 100 |t_model - t_transistor| / t_transistor.

### Input capacitors recharge at a limited rate
The first model recharged C1 with one time constant, taken at 63% of the recovery from a 0.6 V electrode step in fast-settle. At ss_cold that gave 4.6 us, which by the model's equations leaves about 8 mV on the input at release (0.6 V times e to the -20/4.6), and the model's output went to ground after release. The bench then stopped with "output is inside the band at enable" (`signoff sim` of the development copy at ss_cold). The transistor recovery is rate-limited for a large step (0.061 V/us at ss_cold, the current of the lvt pfet switch into 50 pF) and exponential near the end. The model now limits the rate of C1's charge to `settle_slew_v_per_s` and takes `settle_tau_s` from the tail, between 10% and 3.7% of the step.

### Follower loop open near ground
At ss_cold with -0.3 V the offset step leaves the non-inverting input at 0.22 V when `en` rises, under the inverting input, which C1 holds at 0.81 V. The OTA output falls to ground, where the inverting side's switch no longer conducts, so the follower loop stays open until the non-inverting input passes the inverting one at 11.5 us (transistor waveform of the first development run). The model sends the follower output to ground while its input is under `preamp_low_v`, which the bench reads as the input at which the loop closes again after the 0.6 V step in its fast-settle bench.

### Slew lag taken for an open loop
The first reading of `preamp_low_v` counted any lag of the follower over 50 mV as an open loop. At tt the OTA slews at 0.45 V/us behind an input that falls at 0.6 V/us, so it read 0.654 V, the model held its follower at ground for 3 us, and `wakeup_error_pct` read 105.7% at tt. An open loop is now recognised only where the follower output is under 0.1 V with its input more than 0.1 V above it, which gives 0 V at tt, ff_hot and fs_hot and 0.570 V at ss_cold.

### Unknown controls at time 0
The model's first step ran in amplify mode while the sequencer's outputs were still unknown, which set the preamplifier output to `vmid` in place of its power-down level (1.98 V at ff_hot). The driver then rose with the OTA at 0.26 V/us, and `wakeup_error_pct` read 19.7% at ff_hot. Unknown `en` and `settle` now count as power-down and fast-settle, the sequencer's reset state.

### vmid holds in power-down
At ff_hot `vmid` did not move toward its power-down level in the 140 us after `en` fell (it held 0.988 V), so the exponential fit of its collapse had no decay to measure and the bench stopped. Where the node does not move toward its power-down level, the bench now sets `vmid_off_tau_s` to 1 s and prints it. The wake-up comparison starts from power-down at time 0 and does not depend on this parameter.

### Release kick read at its spike
The model first took `release_kick_v` as the peak of vpre in the 1 us after the release in its `settle` bench and let it decay with 1/(2 pi `fh_hz`). At fs_hot the release settling then read 5.81 us on the model against 5.05 us on the transistors, 15.0% apart (first `signoff sim` run of the comparison, extracted driver). The transistor vpre holds a faster spike for about 0.5 us after the release, which the driver does not pass to `out`, and then decays with 3.05 us. Taken back to the release, that tail starts 10.4 mV from its final value, whereas the peak read 12.9 mV. The bench now fits the tail of vpre from 1 us to 5 us after the release and takes `release_tau_s` and `release_kick_v` from the fit. The model lets the kick decay with `release_tau_s` apart from the signal path. At fs_hot the tail time constant is close to 1/(2 pi `fh_hz`) (3.05 us against 3.06 us), so most of the gain came from the kick, and `release_error_pct` fell to 2.1% at fs_hot.

### Kick taken against the amplify level
The first fit measured the kick from the final amplify-mode value of vpre. At ss_cold the `settle` bench releases 19 us after the end of its 0.6 V step, while the input capacitors are still recharging, and after the release the preamplifier multiplies that residue by its gain. vpre thus rests 50.4 mV under its final value before the release, the fit read `release_kick_v` as -42.5 mV, and the model's release settling read 11.48 us against 5.02 us on the transistors (128.8%, `signoff sim` at ss_cold). The model carries this residue in its own C1 state, so the kick is now the start of the fitted tail above the mean of vpre in the 0.5 us before the release, which is 8.0 mV at ss_cold. With it `release_error_pct` is 13.2% at ss_cold and at most 1.02% at the other corners (runs recorded in Channel model, section Release settling against the transistors). At ss_cold the model's two offsets differ in the opposite sense to those of the transistors, and the model's C1 charge at the release has not been compared with the transistors.


# mamey-lead datasheet

mamey-lead is a duty-cycled biopotential channel for a SKY130 microcontroller. It takes one ECG or EMG electrode pair, amplifies the difference by +100 (out minus `vmid` is 100 times elp minus eln) over 0.5 Hz to 150 Hz and more, and drives the result onto the microcontroller's shared ADC input, which carries 200 pF of bus, pin and anti-aliasing capacitor. The output is valid within 50 us of `enable`, and the driver is high-impedance in power-down, so another block can use the same ADC input while the channel sleeps.

Use it where a biopotential is sampled in bursts: firmware raises `enable`, waits for `ready`, takes its samples and lowers `enable` again. Between bursts the analog blocks draw at most 0.25 uA at 85 C, with `iref` excluded. The sequencer is not counted, and with its 1 MHz clock running it draws more than the analog blocks, so the whole channel draws more than 0.25 uA at 85 C. The electrodes may carry up to plus or minus 300 mV of DC offset, which the input capacitors block, and the fast-settle reset removes the offset's charge at every wake-up, so no long AC-coupling settling is seen after `ready`.

## Block diagram

```
           10k    C1
 eln ──/\/\──||──┬── C2, pseudo-resistor, settle switch ──┐
                  └──[- ota]──────────────────────────────┴── vpre ──►[+ driver]──┬── out (ADC bus, 200 pF)
                  ┌──[+    ]                                           [-       ]◄──┘
 elp ──/\/\──||──┴── C2, pseudo-resistor, settle switch ── vmid
           10k    C1
 iref ──► bias ──► ib_ota, ib_drv            midrail ──► vmid
 clk, rst_n, enable ──► sequencer ──► en, settle to the blocks, ready to the MCU
```

The preamplifier is a capacitive-feedback amplifier with C1 of 300 MIM unit cells and C2 of three, so its gain is set by a ratio of equal cells. Pseudo-resistors of ten series pfet pairs bias the OTA inputs and set the low band edge. Each input has a fast-settle switch shaped as a T of lvt pfets: the inner pfet's well sits on the first middle node of the pseudo-resistor, within 10 mV of the input, and the middle node of the T is held at `vmid` while the switch is open, so no junction on an input is forward biased and no off channel leaks into it anywhere in the output swing. The OTA is a cascoded current-mirror amplifier with a large pfet_01v8_lvt input pair. The mid-rail generator is a pair of res_high_po strings with a header, a footer and MIM decoupling. The output driver is a two-stage amplifier with gain-enhanced feedforward path compensation (Chan and Chen, Gain-Enhanced Feedforward Path Compensation Technique for Pole-Zero Cancellation at Heavy Capacitive Loads, IEEE Transactions on Circuits and Systems II, 2003), in unity gain, with a slew transistor and power-down clamps on every gate that drives the pin. Every bias current comes from the 2 uA reference `iref` through the bias block.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 V to 1.98 V, -20 C to 85 C |
| `iref` | input | 2 uA reference current, from a source that does not load `vdd` |
| `elp`, `eln` | input | electrode pair, each with up to 10 kOhm of source resistance and up to plus or minus 300 mV of DC offset |
| `out` | output | to the shared ADC input, 200 pF, high impedance in power-down |
| `clk` | input | 1 MHz clock |
| `rst_n` | input | asynchronous reset, active low |
| `enable` | input | wake request from firmware, asynchronous to `clk` |
| `ready` | output | high while `out` is valid |

`en`, `drive` and `settle` run from the sequencer to the analog blocks and are not IP ports. The output rests at `vmid`, which is half of `vdd` within a few mV, so the ADC sees the signal as out minus `vmid` or against a reference that tracks `vdd`.

## Operation

### Power-down
While `enable` is low, `en` and `drive` are low and `settle` is high. Every block clamps its bias gates to the rails, the mid-rail strings are off, and the driver holds the gates of its output, feedforward and slew devices at their off rails. The pin then leaks less than 1 nA at any bus level between 0 V and `vdd`, so another driver may hold the bus. The OTA output and `vmid` rest near `vdd` (1.79 V at tt), a balance of leakages, and the driver does not follow them, because it stays off until `drive`.

### Wake-up
The rising edge of `enable` passes a two-flop synchronizer, then `en` rises and releases every bias. `settle` stays high for `RESET_CYCLES` clocks. During that time the OTA is a follower of `vmid` and both input capacitors charge to the electrode offset through the fast-settle switches. `drive` rises `DRIVE_CYCLES` clocks after `en`, once the OTA output follows `vmid`, and the driver then takes the bus. `settle` then falls, the preamplifier returns to its gain of 100, and the small charge kick of the release decays with the preamplifier's upper band edge. `ready` rises `READY_CYCLES` clocks later.

| Event after the rise of `enable` (1 MHz clock) | Time |
|---|---|
| `en` rises | 2 to 3 clocks, 2.5 us in the benches |
| `drive` rises, the driver takes the bus | `DRIVE_CYCLES` (10) clocks after `en`, 12.5 us |
| `settle` falls | `RESET_CYCLES` (30) clocks after `en`, 32.5 us |
| `ready` rises | `READY_CYCLES` (14) clocks after `settle` falls, 46.5 us |
| Output within 2 mV of its settled value | about 42 us, before `ready`, at every corner |

The three counts are parameters of `rtl/sequencer.sv`. The time at which the output enters 2 mV for the last time is from the `model` bench (transistor wake-up, 42.0 us to 42.3 us over the four corners and both offsets). Settle needs more than 20 clocks on a slow pfet at -20 C and 1.62 V, where the fast-settle switch recharges C1 slowly after a full offset swing, and the kick of the release must decay to well under 2 mV before `ready`, so 30 and 14 keep both inside 50 us. The rising edge of `enable` may arrive at any time, because only the synchronizer sees it.

### Disable and bus release
A low `enable` clears the synchronizer and the state machine at once, without waiting for a clock, so `ready`, `drive` and `en` fall within about 3 ns and the driver lets go of the bus. Another driver may take the bus as soon as `en` is low. In the burst bench it does so within 10 ns, through 10 kOhm, and the bus is read 50 us later. A disable of any length restarts the full sequence at the next rise of `enable`, and `rst_n` clears the sequencer in any state.

## Electrical characteristics

The figures below are from one `signoff run signoff/mamey_lead.toml` of this release, at the three corners of the specification and at fs_hot, a crossing of its ranges that the configuration adds. The bias block, the mid-rail generator, the OTA and the preamplifier are simulated from their schematics with junction areas and estimated wire loads, and the driver from its extracted layout. Min and max are over the four corners, and typ is tt. Mismatch rows give the range of their samples, and rows over several cases the range of the cases.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |
| fs_hot | fs | 1.62 V | 85 C | low |

| Parameter | Condition | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Midband gain | elp to out, 20 Hz, 200 pF | 39.937 | 39.964 | 39.969 | 39.4 to 40.6 | dB |
| Gain in a burst | slope of a 1 mV ramp after `ready` | 39.913 | 39.964 | 39.970 | 39.4 to 40.6 | dB |
| Linearity | sum of the departures from 100 times a 2 mV input of either sign, held 20 ms and after its return | 0.10 | 0.10 | 1.15 | 2 at most | mV |
| Low band edge fL | -3 dB, from the model bench's ac run | 0.0010 | 0.0012 | 0.056 | 0.5 at most | Hz |
| Low band edge fL, 10 mismatch samples | fs_hot | 0.056 | | 0.059 | 0.5 at most | Hz |
| High band edge fH | -3 dB, from the model bench's ac run | 41.4 | 48.7 | 53.2 | 5 at least | kHz |
| Input noise | 0.5 Hz to 150 Hz, `.noise` with the junction noise added | 3.68 | 3.83 | 4.26 | 5 at most | uVrms |
| Wake-up error | out at 50 us and at `ready` against 200 us, offsets of -0.3 V and +0.3 V on elp, and again on eln | 0.48 | 0.50 | 0.68 | 2 at most | mV |
| Wake-up error, 10 mismatch samples | ss_cold and ff_hot, both offsets | 0.47 | | 0.90 | 2 at most | mV |
| Excursion at wake-up | `out` beyond its level at `enable` and at 200 us, either electrode moved, bus left at 0 V or `vdd` | 27.1 | 66.5 | 84.7 | 100 at most | mV |
| Peak supply current at wake-up | same cases | 0.26 | 0.60 | 0.82 | none | mA |
| Active supply current | tt | | 193.4 | | 300 at most | uA |
| Power-down supply current | ff_hot, `iref` excluded, analog blocks alone, clocked sequencer not counted | | | 0.105 | 0.5 at most | uA |
| Bus error after power-down | another driver holds the bus at 0 V, then at `vdd`, through 10 kOhm | 0.0004 | 0.0008 | 0.0020 | 1 at most | mV |
| CMRR | 50 Hz, 20 mismatch samples at tt | 90.9 | | 113.3 | 70 at least (stretch) | dB |
| Output offset from `vmid` | after release, 3 sigma of 20 mismatch samples at tt | | 6.9 | | none | mV |
| Driver phase margin | unity gain into 200 pF | 78.9 | 80.7 | 82.3 | 55 at least | deg |
| Driver phase margin, 10 mismatch samples | every corner | 77.4 | | 83.4 | 55 at least | deg |
| Driver settling | 50 mV step to 0.1%, 200 pF | 1.08 | 1.11 | 1.16 | 2 at most | us |
| Driver settling, 10 mismatch samples | every corner | 0.90 | | 1.27 | 2 at most | us |
| Driver unity-gain bandwidth | 200 pF | 2.84 | 3.32 | 3.37 | 2 at least (stretch) | MHz |
| Driver follower range | within 2 mV of its mid-rail error, ss_cold | 0.480 | | 1.108 | 0.61 to 1.01 covered | V |
| Feedforward amplifier hysteresis | 10 mismatch samples at tt, ss_cold and ff_hot | 0.037 | | 0.048 | 1 at most | mV |
| Preamplifier loop phase margin | worse of amplify and fast-settle | 107.2 | 107.2 | 110.6 | 60 at least | deg |
| `ready` fall after `enable` falls | sequencer through d_cosim | 2.95 | 2.95 | 2.95 | 100 at most | ns |
| `en` fall after `enable` falls | sequencer through d_cosim | 3.14 | 3.14 | 3.14 | 100 at most | ns |
| `drive` fall after `enable` falls | sequencer through d_cosim | 2.88 | 2.88 | 2.88 | 100 at most | ns |

The low band edge at tt and ss_cold is set by ngspice's gmin of 1e-13 S, which the configuration puts across every junction of the pseudo-resistors, and not by the devices, whose own conductance there is orders of magnitude smaller. The 0.049 Hz at ff_hot and 0.056 Hz at fs_hot are set by the devices. In silicon, fL at room temperature and below will lie well under the figures printed for tt and ss_cold.

The linearity figure adds the departures of a positive and a negative 2 mV input, each from 100 times the input, after the drift of a third channel with no input is taken off. The high-pass droop of each is about 1 mV at tt and 5 mV at fs_hot and cancels in the sum, so the sum shows what is not linear. It is largest at fs_hot, where 0.2 V above `vmid` is near the top of the driver's range on a 1.62 V supply.

The excursion and the peak supply current come from the `wakeup` bench. The driver takes the bus at `drive` and moves it from wherever another driver left it straight to `vmid`, so the excursion counts only how far `out` goes beyond the band between its level at `enable` and its value at 200 us. The largest, 84.7 mV, is at ss_cold with the bus left at `vdd`, where the driver pulls down from above the top of its follower range.

The preamplifier is simulated without the n-well diodes of its floating pseudo-resistor wells. The kit's n-well diode leaks about 0.16 pA for each such well at 85 C, which is more than the pseudo-resistors conduct, and with the diodes in the netlist the OTA inputs sag to about 40 mV and the gain reads 35.7 dB at fs_hot. The hot-corner figures above therefore hold only if the wells leak far less than the kit's model says. This is open, and the attempts to close it are recorded in `doc/attempts/preamp_well_diodes.md`.

The bus error through 10 kOhm is at most 0.002 mV, so the pin carries at most 0.2 nA in power-down at either rail. A run of the burst bench outside CI with the other driver holding the bus at vdd/2 and then at vdd/4 read at most 0.0008 mV at tt, ss_cold, ff_hot and fs_hot (`signoff sim` of a copy of `benches/burst.sp`, schematic with the extracted driver).

The noise of the clocked wake-up is not simulated, because ngspice's devices are silent in transient. The noise figure is from `.noise` in amplify mode with the reset open. BSIM4 in ngspice gives the junctions no noise, so the noise bench adds the shot and thermal noise of the junctions on the OTA inputs from its own operating point.

`signoff run signoff/driver.toml` judges the drawn driver alone, with DRC in KLayout and Magic, LVS, capacitance extraction and its phase margin into 200 pF with a bench reference in place of the bias block, at the same four corners. In this release the margin read 80.64 deg at tt, 82.29 deg at ss_cold, 79.19 deg at ff_hot and 78.88 deg at fs_hot, and the run ends SIGNOFF PASS.

## Supply rejection and supply-step recovery

`vmid` is a ladder from `vdd`, so `out` follows half of any supply change and its own rejection is about 5.8 dB. Read out against `vmid`, or with an ADC reference that tracks `vdd`, the channel rejects the supply as in the table below (`supply_rejection` and `supply_step`, stretch rows of the same run, schematic with the extracted driver). The supply step is 50 mV during a burst.

| Figure | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Rejection of out minus `vmid`, 50 Hz (dB) | 53.3 | 54.0 | 58.4 | 43.5 |
| Rejection of out minus `vmid`, 1 kHz (dB) | 39.8 | 34.4 | 40.7 | 38.4 |
| Rejection of out, 50 Hz and 1 kHz (dB) | 5.8 | 5.7 | 5.9 | 5.7 |
| out minus `vmid`, 10 us after the step (mV) | 1.08 | 2.25 | 0.86 | 0.83 |
| out minus `vmid`, 30 us after the step (mV) | 0.10 | 0.09 | 0.08 | 0.26 |

A supply step during a burst is therefore seen for about 30 us. Keep `vdd` quiet during a burst, or discard the samples of the following 30 us.

## Channel model

`model/channel_model.sv` is a real-number SystemVerilog model of the channel for chip simulations, and runs in Icarus. Its ports are those of the channel with the sequencer outside it: `elp`, `eln`, `vdd`, `iref` and the bus level `bus` as reals, `en`, `drive` and `settle` as logic, and `vmid`, `out`, `leak` and `idd` as reals, with `out_driven` high while the driver holds the bus. `idd` is the supply current of the analog blocks, without the sequencer. Time is in ns, voltages in V and currents in A. The model never drives the bus itself. Your testbench resolves it from the `out` of the one model whose `out_driven` is high and otherwise holds its charge, moved by the `leak` outputs (`model/channel_bus.sv` does this for two models and counts two drivers at once, or an unknown `out_driven`, as a conflict). A model's `out` follows `bus` while it does not drive, and its driver starts from the bus level it finds when it takes the bus, `driver_delay_s` after `drive` rises. It carries the gain of C1/C2 with its finite loop gain, the band edges, the output offset, the fast-settle reset and the kick of its release, the mid-rail start-up, the driver's delay, slew and settling into 200 pF, the supply current in each state and the high-impedance output in power-down. The equations are in `doc/model_records.md`.

You give its parameters as `name value` lines in a file named by `+model_params=FILE`. A missing or garbled file stops the simulation. Without the plusarg the model takes the tt parameters, whose table `model/defaults.py` types out from the parameter file of the tt run. The `model` bench of `signoff/mamey_lead.toml` extracts them at each corner from block benches of the channel, simulated through the corner's models with the driver's extracted netlist, and writes the file. A few of them, from the `model` bench of `signoff run signoff/mamey_lead.toml` of this release:

| Parameter | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Midband gain `gain_midband` | 99.57 | 99.61 | 99.60 | 99.24 |
| Low band edge `fl_hz` (Hz) | 0.0012 | 0.0010 | 0.049 | 0.056 |
| High band edge `fh_hz` (kHz) | 48.7 | 41.4 | 53.2 | 51.0 |
| Fast-settle time constant `settle_tau_s` (us) | 1.51 | 2.32 | 1.20 | 1.27 |
| Release kick `release_kick_v` (mV) | 35.7 | 24.7 | 51.3 | 41.4 |
| Release decay `release_tau_s` (us) | 3.27 | 3.84 | 2.98 | 3.11 |
| Driver delay after `drive` `driver_delay_s` (us) | 0.59 | 0.76 | 0.48 | 0.52 |
| Driver slew `driver_slew_v_per_s` (V/us) | 2.26 | 1.81 | 2.67 | 2.22 |
| Driver time constant `driver_tau_s` (ns) | 120 | 116 | 106 | 116 |
| Active current `idd_amp_a` (uA) | 193.4 | 173.9 | 210.5 | 195.6 |
| Power-down current of the analog blocks, without the sequencer, `idd_off_a` (nA) | 0.58 | 0.03 | 114 | 243 |

The same bench runs the model's wake-up with the sequencer in Icarus and the transistor channel's wake-up in ngspice, at both electrode offsets, with the offset moved from the opposite extreme while the channel is off and the bus held at 0 V until `enable`. It compares them on two times, each measured by one function for both waveforms:

- The wake-up time is the time from the rise of `enable` until `out` stays within 2 mV of its value 200 us after `enable`, the time of its last entry into that band. The driver takes the bus at `drive`, 12.5 us after `enable`, and the output leaves the band again on the release kick, so this time ends after the fall of `settle`.
- The release settling time is the time from the fall of `settle` until `out` stays within 2 mV of its value 200 us after `enable`. Every waveform crosses the 2 mV band edge once after the peak of the release kick.

| Corner | Wake-up, model and transistors, -0.3 V (us) | +0.3 V (us) | `wakeup_error_pct` | Release settling, -0.3 V (us) | +0.3 V (us) | `release_error_pct` |
|---|---|---|---|---|---|---|
| tt | 42.039 and 41.984 | 42.039 and 41.989 | 0.13 | 9.53 and 9.48 | 9.53 and 9.48 | 0.59 |
| ss_cold | 42.399 and 42.252 | 42.118 and 42.338 | 0.52 | 9.89 and 9.75 | 9.61 and 9.83 | 2.23 |
| ff_hot | 42.285 and 42.328 | 42.285 and 42.332 | 0.11 | 9.78 and 9.82 | 9.78 and 9.83 | 0.47 |
| fs_hot | 42.062 and 42.040 | 42.062 and 42.048 | 0.05 | 9.56 and 9.53 | 9.56 and 9.54 | 0.23 |

These figures are from the `model` bench of `signoff run signoff/mamey_lead.toml` of this release, the transistor times from the schematic with the extracted driver. The specification holds the wake-up time to 15%, and the project holds the release settling time to the same. The bench also prints `default_difference_pct`, the largest relative difference of the extracted parameters from the model's defaults: 0.000% at tt, and 99.5% to 100% at the other corners (`preamp_low_v` at ss_cold, `idd_off_a` hot), so pass the corner's parameter file when you simulate another corner.

Records too long for the transistors run on the model with its tt parameters and are not CI rows. `make model-flatness` drives a 1 s sine at each frequency from 0.5 Hz to 150 Hz and reads the gain within 0.0001 dB of its 20 Hz value (39.963 dB). `make model-bursts` runs 40 bursts with `enable` toggled at random intervals from a fixed seed and reads a worst error at `ready` of 0.51 mV, with `out_driven` low throughout every power-down (both with the tt parameters of this cut). Both are in `doc/model_records.md`.

## Sequencer implementation

The sequencer is synthesisable SystemVerilog (`rtl/sequencer.sv`). `DRIVE_CYCLES` may lie between 1 and `RESET_CYCLES` plus `READY_CYCLES` minus 1, so that `drive` rises at least one clock after `en` and one clock before `ready`, and any other value stops elaboration. `make flow` runs the sequencer through the stock OpenROAD flow scripts on the sky130hd cells (`flow/config.mk`, `flow/sequencer.sdc`), with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views, since the kit has none at 1.98 V. The `flow` bench of the channel configuration then extracts the routed design with OpenRCX, with the kit's maximum RC rules for the slow corner and its minimum RC rules for the fast corner, and times each corner with OpenSTA on its own parasitics and a 5% derate. It fails when a timing log reports more drivers without parasitics than the two that have no net to extract (the clock-tree load buffer and the unused output of a tie cell). It also counts the router's DRC and antenna violations. The figures below are from `sh flow/run_flow.sh` on this cut.

| Figure | Value |
|---|---|
| Cells | 50 (11 flip-flops, 28 gates, 1 inverter, 4 clock buffers, 6 repair buffers) and 16 tap cells |
| Cell area | 600.6 um2 in a 60 um by 60 um block, 41% utilization with the tap cells |
| Routing and antenna violations | 0 |
| Worst slack, slow corner, maximum RC | 0.579 ns (hold) |
| Worst slack, fast corner, minimum RC | 0.106 ns (hold) |

The clock period is 1 us, so setup never binds. `rst_n` and `enable` reach only the asynchronous clears, and their release is free of the clock because the synchronizer's first stage takes any metastability, so the constraints bound them to 10 ns and leave out their hold checks.

Hold `enable` below vdd/2 for at least 10 ns to put the channel into power-down. Every flip-flop of the sequencer clears while `enable` is low, and a shorter pulse that clears the synchronizer but not the state flip-flops still returns the channel to power-down at the next clock edge, within 1 us. A pulse that clears neither may leave the channel on.

The `logic` bench drives the channel model from the sequencer and checks `en`, `drive`, `settle` and `ready` against the model's output: `ready` is high only while the bus is driven and within 2 mV of a reference model that stays awake, the counts are exact, `drive` rises DRIVE_CYCLES clocks after `en` and falls with it, `out_driven` follows `drive` after the driver delay, a short disable drops `ready` and `en` within 100 ns and restarts the sequence, and `enable` and `rst_n` dropped in every state return it to power-down. A forced low on the synchronizer alone for 400 ns, with `enable` held high (what a runt low pulse on `enable` can do), returns the sequencer to power-down at the next clock and lets go of the bus, and the wake-up that follows is clean. A second bench runs two sequencers and two channel models on one bus in alternating bursts, and checks that each burst reads its own channel and that each release leaves its level on the bus for the other driver to start from. `sh logic/logic_bench.sh` made 442 checks (393 in the channel bench and 49 in the bus bench) with 0 failures. A reset test in Icarus starts five sequencers from unknown state and found no unknown output after reset.

## Area

The driver is drawn in Magic and occupies 8928.5 um2. M1/M2, M3/M4, MC3/MC4 and MF1/MF2 are common-centroid units, the voltage amplifier loads and the first-stage loads are common-centroid fingers of one strip each, the bias mirrors are interleaved fingers of equal width, and MND1 sits in the middle of the sink strip MS. Its picture is `doc/driver_layout.png`, made by `make layout-png` from the GDS that `layout/driver.tcl` writes. The sequencer takes 60 um by 60 um as routed by the flow.

The other blocks are not drawn. The capacitor arrays set their size: the unit cells alone cover 0.053 mm2 (618 MIM cells of 9 um by 9 um in the preamplifier and four of 25 um by 25 um in the mid-rail generator), before spacing and routing.

## Views delivered

| View | Files |
|---|---|
| Schematics and symbols | `xschem/bias.sch`, `midrail.sch`, `ota.sch`, `driver.sch`, each with its `.sym` |
| SPICE | `spice/preamp.spice` (with `spice/preamp_caps.spice`, typed out by `spice/preamp_caps.py`), `spice/channel.spice`, `spice/sequencer.spice` (the sequencer through d_cosim) |
| Layout | `layout/driver.tcl`, a Magic script that `make layout` runs to write `build/layout/driver.gds` |
| Extracted netlist | `signoff run signoff/driver.toml` and `signoff extract signoff/driver.toml driver` build it from the layout into `build/` |
| RTL | `rtl/sequencer.sv`, synthesisable SystemVerilog |
| Sequencer layout | `flow/`, which runs the stock OpenROAD flow on sky130hd into `build/flow/` |
| Model | `model/channel_model.sv`, with its parameter extraction in `model/model_bench.py` |

No GDS, waveform or extraction output is delivered. Each is built from these sources.

## Running the checks

You need ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with its flow scripts, Yosys, Python 3, make, the SKY130 kit under `$PDK_ROOT` and the sign-off tool `signoff`.

| Command | What it does |
|---|---|
| `make` | builds everything and runs the wake-up and burst benches at the typical corner |
| `make test` | what CI runs: the build, every measurement test, the RTL and logic benches, and `signoff run` on both configurations |
| `make sim BENCH=wakeup CORNER=ss_cold` | one bench at one corner |
| `make model-flatness`, `make model-bursts` | the long records on the model |
| `make crossings` | the shortest bench of each block at six crossings of the ranges |
| `make flow` | the sequencer through the OpenROAD flow |
| `make plots` | the curves below, from `signoff sim` runs of the benches |

`signoff run` ends with its verdict, and only SIGNOFF PASS is signed off.

## Curves

The curves are drawn by `doc/plots.py` (`make plots`) from `signoff sim` runs of copies of the benches that also write their waveforms, on the schematic with the extracted driver.

![Gain against frequency](plots/gain.png)

Gain from the electrode pair to `out` at tt, ss_cold and ff_hot (`gain` bench). The shaded band is 0.5 Hz to 150 Hz.

![Input noise density](plots/noise.png)

Input-referred noise density from `.noise`, with the junction noise added, at the four corners (`noise` bench).

![Wake-up at both offsets](plots/wakeup.png)

Wake-up at tt with the electrode offset moved from the opposite extreme while the channel was off (`wakeup` bench). Top, `out`, `vmid`, `settle` and `ready`; bottom, `out` against its value 200 us after `enable`, with the 2 mV band shaded and the 50 us point marked. The output leaves the band at the release of `settle` and is back within 0.2 mV by `ready`.

![Driver loop gain and step](plots/driver.png)

Driver loop gain into 200 pF (left) and its response to a 50 mV step (right) at tt (`driver_loop` and `driver_step` benches).

![Driver layout](driver_layout.png)

The driver layout: bias, input, pfet and output rows from the bottom, the Miller capacitor on top and the bias divider on the right.

# mamey-lead

mamey-lead is a duty-cycled biopotential channel for a SKY130 microcontroller. It takes one ECG or EMG electrode pair, amplifies the difference by +100 (out minus vmid is 100 times elp minus eln), and drives the result onto the shared ADC input, which carries 200 pF of bus, pin and anti-aliasing capacitor. Firmware raises `enable`, waits for `ready`, takes a burst of samples and lowers `enable` again. The output is settled within 50 us of `enable`, and the driver is high-impedance in power-down, so another block can drive the same ADC input.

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

The output driver is a two-stage amplifier with gain-enhanced feedforward path compensation after Chan and Chen (Gain-Enhanced Feedforward Path Compensation Technique for Pole-Zero Cancellation at Heavy Capacitive Loads, IEEE Transactions on Circuits and Systems II, 2003, Sections IV and V). A wide-band voltage amplifier with cascodes and cross-coupled negative-impedance loads drives a feedforward transconductor, which places a left-half-plane zero on the output pole of the 200 pF load, so a Miller capacitor of 4 pF is enough. The driver is drawn in Magic and occupies 8928.5 um2 (`doc/driver_layout.png`). The preamplifier is a capacitive-feedback amplifier after Harrison and Charles (A Low-Power Low-Noise CMOS Amplifier for Neural Recording Applications, IEEE Journal of Solid-State Circuits, 2003). Its C1 of about 50 pF (300 MIM units) and one lvt pfet on each OTA input, whose drain faces the field only at its two ends, keep the shot and thermal noise of the input junctions at 85 C inside the noise budget. That pfet is the inner half of a T-shaped fast-settle switch whose middle node is held at `vmid` while open, so no junction on an input is forward biased and no off channel leaks into it over the whole output swing.

## Results

The datasheet for integrators is [`doc/datasheet.md`](doc/datasheet.md), with the ports, the wake-up timing, the figures over the corners, the model and the main curves. The figures below come from one `signoff run signoff/mamey_lead.toml` of this cut, which ended SIGNOFF PASS with 33 of 33 rows met and 3 of 3 planted faults caught. The driver is simulated from its extracted layout, and the bias, mid-rail and OTA from their schematics (netlisted from xschem with junction areas and estimated wire loads) with the SPICE levels above them. The model rows compare the real-number model with those same netlists. The corner fs_hot (fs, 1.62 V, 85 C, low passives) is a crossing of the specification's ranges that the configuration adds to the three locked corners. A limit marked stretch gates nothing, and rows marked own are the project's additions to the specification's. A range is the least and the greatest of the mismatch samples or of the cases named.

| Figure | Limit | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Midband gain at 20 Hz (`gain.gain_db`) | 39.4 to 40.6 dB | 39.964 | 39.969 | 39.967 | 39.937 |
| Input noise, 0.5 Hz to 150 Hz, junctions counted (`noise.vin_rms_uv`) | 5 uVrms at most | 3.83 | 3.68 | 4.16 | 4.26 |
| Wake-up error, worse of 50 us and `ready`, both offsets (`wakeup.error_mv`) | 2 mV at most | 0.50 | 0.68 | 0.49 | 0.48 |
| Wake-up error with the offset step on eln (`wakeup.error_mv`) | 2 mV at most, own | 0.50 | 0.67 | 0.49 | 0.48 |
| Wake-up error, 10 mismatch samples (`wakeup.error_mv`) | 2 mV at most, own | | 0.63 to 0.90 | 0.47 to 0.65 | |
| Excursion of `out` at wake-up, either electrode, bus left at 0 V or vdd (`wakeup.excursion_mv`) | 100 mV at most, own | 39.1 to 66.5 | 27.1 to 84.7 | 57.2 to 59.0 | 45.6 to 59.3 |
| Sum of the departures from 100 times a 2 mV input of either sign (`swing.sum_mv`) | 2 mV at most, own | 0.10 | 0.33 | 0.19 | 1.15 |
| Active supply current (`supply.active_ua`) | 300 uA at most, tt | 193.4 | | | |
| Power-down supply current, bus at 0 V and at vdd, analog blocks alone, sequencer not counted (`supply.powerdown_ua`) | 0.5 uA at most, ff_hot | | | 0.105 | |
| Burst slope gain (`burst.gain_db`) | 39.4 to 40.6 dB | 39.964 | 39.970 | 39.963 | 39.913 |
| Bus error after power-down (`burst.release_mv`) | 1 mV at most | 0.0008 | 0.0004 | 0.0020 | 0.0005 |
| Driver phase margin into 200 pF (`driver_loop.phase_margin_deg`) | 55 deg at least | 80.7 | 82.3 | 79.2 | 78.9 |
| Driver phase margin, 10 mismatch samples | 55 deg at least, own | 78.7 to 81.3 | 79.1 to 83.4 | 77.8 to 79.4 | 77.4 to 79.2 |
| Driver 0.1% settling of 50 mV (`driver_step.settle_us`) | 2 us at most | 1.11 | 1.13 | 1.08 | 1.16 |
| Driver settling, 10 mismatch samples | 2 us at most, own | 0.92 to 1.25 | 0.90 to 1.22 | 0.91 to 1.21 | 0.96 to 1.27 |
| Driver unity-gain bandwidth (`driver_loop.ugb_mhz`) | 2 MHz at least, stretch | 3.32 | 3.37 | 3.11 | 2.84 |
| Preamplifier loop phase margin (`preamp_loop.phase_margin_deg`) | 60 deg at least | 107.2 | 110.6 | 107.4 | 109.1 |
| Feedforward amplifier hysteresis, 10 mismatch samples (`driver_latch.hysteresis_mv`) | 1 mV at most | 0.040 to 0.044 | 0.037 to 0.041 | 0.044 to 0.048 | |
| CMRR at 50 Hz, 20 mismatch samples (`cmrr.cmrr_db`) | 70 dB at least, stretch | 90.9 to 113.3 | | | |
| Output offset after release, 3 sigma of 20 mismatch samples (`offset.output_mv`) | none, stretch | 6.9 | | | |
| Model wake-up time against the transistors (`model.wakeup_error_pct`) | 15% at most | 0.13 | 0.52 | 0.11 | 0.05 |
| Model settling after the release, against the transistors (`model.release_error_pct`) | 15% at most, own | 0.59 | 2.23 | 0.47 | 0.23 |
| Low band edge from the model bench (`model.fl_hz`) | 0.5 Hz at most, own | 0.0012 | 0.0010 | 0.049 | 0.056 |
| Low band edge, 10 mismatch samples (`gain.fl_hz`) | 0.5 Hz at most, own | | | | 0.056 to 0.059 |
| High band edge from the model bench (`model.fh_hz`) | 5 kHz at least, own | 48.7 kHz | 41.4 kHz | 53.2 kHz | 51.0 kHz |
| `ready`, `en` and `drive` after `enable` falls in a short disable (`sequencer_cosim`) | 100 ns at most, own | 2.95, 3.14 and 2.88 ns | same | same | same |
| Driver follower range (`driver_range.range_low_v`, `range_high_v`) | 0.61 V to 1.01 V at ss_cold, own | | 0.480 to 1.108 | | |
| Supply rejection of out minus vmid, 50 Hz and 1 kHz (`supply_rejection`) | none, stretch | 53.3 and 39.8 dB | 54.0 and 34.4 dB | 58.4 and 40.7 dB | 43.5 and 38.4 dB |
| Out minus vmid after a 50 mV supply step, 10 us and 30 us later (`supply_step`) | none, stretch | 1.08 and 0.10 mV | 2.25 and 0.09 mV | 0.86 and 0.08 mV | 0.83 and 0.26 mV |

The low band edge at tt and ss_cold is set by ngspice's gmin of 1e-13 S across the pseudo-resistors' junctions, not by the devices, whose own conductance there is far smaller. At 85 C the devices set it.

The preamplifier is simulated without the n-well diodes of its floating pseudo-resistor wells. With the kit's n-well diode on each of them, the wells leak about 0.16 pA each at 85 C and pull the OTA inputs down to about 40 mV, and the gain reads 35.7 dB at fs_hot. This is open in `signoff/pending`, and the attempts to close it are in `doc/attempts/preamp_well_diodes.md`.

The sequencer's rows run once, with no process corner. The logic benches around the model made 442 checks with no failure (393 in the channel bench and 49 in the two-channel bus bench), the reset test in Icarus found no unknown output, and the sequencer routed by the stock OpenROAD flow on sky130hd has no routing or antenna violation. Timed with a 5% derate on parasitics extracted with the kit's maximum RC rules at the slow corner and its minimum RC rules at the fast corner, its worst slack is 0.579 ns and 0.106 ns, both on hold.

`out` itself follows half of any supply change through `vmid`, so its own rejection is about 5.8 dB at every corner. The ADC sees the difference only where its reference tracks the supply.

The noise figure comes from `.noise` in amplify mode with the fast-settle reset open. BSIM4 in ngspice gives the junctions no noise, so the `noise` bench adds a noise-only current at each OTA input: 2qI for the junction current and 4kT times the conductance of the settle switch's input junction, both read from the operating point less the gmin that ngspice adds, and 4kT times the conductance of a pseudo-resistor replica biased at the same node voltages. ngspice's devices are silent in transient, so the noise of the clocked wake-up is not simulated.

`signoff run signoff/driver.toml` judges the drawn driver alone: DRC clean in KLayout and Magic, an LVS match, extraction of capacitance only, and its phase margin over the four corners with a bench reference in place of the bias block. In this cut it read 80.64, 82.29, 79.19 and 78.88 deg at tt, ss_cold, ff_hot and fs_hot, its layout covers 8928.5 um2, and it ends SIGNOFF PASS.

Four planted faults are caught: a bias clamp of the wrong polarity by the gain row, a missing diode via in the driver layout by LVS, pseudo-resistor pairs drawn with 0.3 um in place of 1 um by the model's low band edge, and a lost synchronizer stage by the logic bench. `signoff/pending`, which `make test` prints, lists what is still open.

## Commands

You need a machine with ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, Yosys, Python 3, make and the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`), and the sign-off tool `signoff`.

| Command | What it does |
|---|---|
| `make` | Builds the netlists, the driver layout, the sequencer and the model, then runs the wake-up and burst benches at the typical corner and prints their figures |
| `make test` | What CI runs: the build, the check of the generated MIM arrays, the sequencer and logic benches, the measurement tests, `signoff run signoff/mamey_lead.toml` and `signoff run signoff/driver.toml` |

`signoff` is the project's sign-off tool, and the project needs it. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, and `make test` passes on it. SIGNOFF FAIL and SIGNOFF ERROR fail the build.

Further targets are `make sim BENCH=wakeup CORNER=ss_cold` (one bench at one corner), `make driver-range` (the driver follower swept from 0.3 V to 1.5 V at ss_cold), `make sequencer-check` (the sequencer alone through d_cosim at every corner), `make gmin-check` (gain and noise with gmin a decade above and below the configuration's), `make crossings` (the shortest bench of each block at six crossings of the supply, temperature and process ranges), `make flow` (the sequencer through the OpenROAD flow), `make model-flatness` and `make model-bursts` (long records on the model), `make layout-png` (the picture of the driver layout, which needs `$PYTHON_EXE` with the klayout module) and `make plots` (the datasheet's curves, with matplotlib from PyPI in `build/venv`). Their results are recorded in `doc/design_notes.md`, `doc/model_records.md` and the datasheet.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 V to 1.98 V, -20 C to 85 C |
| `iref` | input | 2 uA reference current, from its own rail |
| `elp`, `eln` | input | electrode pair, up to plus or minus 300 mV of DC offset |
| `out` | output | to the shared ADC input, high impedance in power-down |
| `clk` | input | 1 MHz clock |
| `rst_n` | input | asynchronous reset, active low |
| `enable` | input | wake request from firmware |
| `ready` | output | high while the output is valid |

## Wake-up sequence

The sequencer (`rtl/sequencer.sv`) holds `settle` high and `en` and `drive` low while `enable` is low. The rising edge of `enable` passes a two-flop synchronizer, then `en` rises and releases the bias of every block. `drive` enables the driver `DRIVE_CYCLES` clocks after `en`, once the OTA, a follower of `vmid` while `settle` is high, has pulled its output from the level it rested at in power-down, so the bus is taken there. `settle` stays high for `RESET_CYCLES` clocks, which charges C1 to the electrode offset, and `ready` rises `READY_CYCLES` clocks after `settle` falls. The counts default to 10, 30 and 14, so at 1 MHz `en` rises 2.5 us after `enable`, the driver takes the bus at 12.5 us, `settle` falls at 32.5 us and `ready` rises at 46.5 us. A low `enable` clears the synchronizer and the state machine at once, like `rst_n`, so `ready` falls and the driver lets go of the bus within a few nanoseconds, and every state returns to power-down at the next clock while the synchronized request is low.

In the benches the sequencer runs in Icarus through ngspice's d_cosim (`spice/sequencer.spice`). Its outputs reach the blocks through bridges with 1.5 ns edges and 1 kOhm of source resistance.

## Blocks

| Block | Source | Content |
|---|---|---|
| `bias` | `xschem/bias.sch`, `bias.sym` | nfet diode for `iref`, 1:1 sink to the OTA and 5:1 sink to the driver, gate clamp in power-down |
| `midrail` | `xschem/midrail.sch`, `midrail.sym` | two equal res_high_po strings (12 kOhm Thevenin), pfet header, nfet footer, 5 pF MIM decoupling |
| `ota` | `xschem/ota.sch`, `ota.sym` | cascoded current-mirror OTA, 80/3.2 pfet_01v8_lvt input pair, 16 uA tail |
| `preamp` | `spice/preamp.spice`, with the MIM arrays typed out by `spice/preamp_caps.py` | C1 of 300 unit cells and C2 of three, ten-pair pseudo-resistors, a T of lvt pfets per input as the fast-settle switch, with the input pfet's well on the pseudo-resistor's first middle node |
| `driver` | `xschem/driver.sch`, `driver.sym`, `layout/driver.tcl` | two-stage driver with gain-enhanced feedforward path compensation, slew transistor, power-down clamps, drawn in Magic |
| `channel` | `spice/channel.spice` | all blocks, the driver in unity gain |
| `sequencer` | `rtl/sequencer.sv`, `spice/sequencer.spice` | wake-up sequence, run through d_cosim |

The four leaf cells are drawn xschem schematics with a symbol each, and the SPICE files are hand-written. `spice/preamp_caps.py` types out the MIM arrays, and `make test` checks that `spice/preamp_caps.spice` equals what it writes.

The driver layout is built by `layout/driver.tcl` from the kit's Magic device generators (`make layout` writes `build/layout/driver.gds`). M1/M2, M3/M4, MC3/MC4 and MF1/MF2 are split into four units each in common centroid. The voltage amplifier loads (MD3, MD4, MX3, MX4) and the first-stage loads (ML1, ML2) are common-centroid fingers of one strip each, the bias mirrors (MBD, MBN, MT3 and MND, MT1, MT2, MNL) are interleaved fingers of equal width in one strip each, MND1 takes the two middle fingers of the sink strip MS, and every matched group has a dummy at each end. `doc/design_notes.md` lists every group as drawn. The channel configuration simulates the extracted driver in every bench that holds it.

The benches are plain ngspice decks under `benches/`. Their measurements are in `benches/measure/`, and `tests/cases/` holds known-answer cases for them. The planted faults are patches under `tests/faults/`. The design review is in `doc/design_review.rst` and the failures met during design, with their causes and fixes, in `doc/design_notes.md`.

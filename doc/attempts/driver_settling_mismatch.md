# Driver settling under mismatch

The driver must settle a 50 mV step into 200 pF to 0.1% within 2 us, and the design aims at 1.6 us or less in the worst of 10 mismatch samples at every corner. Before this record, the redrawn layout settled in 1.73, 1.75, 1.62 and 1.69 us at tt, ss_cold, ff_hot and fs_hot in its worst sample, and the schematic in 1.50, 1.50, 1.43 and 1.50 us.

## What sets the worst sample

On the extracted layout the worst sample at every corner is sample 4, and its falling step settles 0.4 us to 0.8 us sooner than its rising step. In sample 4 at tt (extracted), `out` overshoots by 6.2 mV 0.3 us after the step and then decays with a time constant of about 0.3 us, and `v1` and the difference of `fa` and `fb` decay with it. That is the doublet at the output pole gm2/CL. The slewing is over 0.2 us after the step, and the feedforward pole moves only from 14.3 to 16.4 MHz over the samples at tt and does not order them.

The operating point orders them. At rest, `fa` minus `fb` reads -55.6 mV in sample 4 against -1.4 mV without mismatch, and `ns` 0.676 V against 0.715 V. The voltage amplifier multiplies the offset between its own pair and the first stage by about 8.5 at tt, so the feedforward pair turns most of tail3 away from MF1. The sink mirror and MA then run at less current, gm2/CL falls, and the doublet ratio reads 1.23. Over the 10 samples at tt the settling broadly rises as `ns` falls, and the worst schematic sample at tt also has the lowest `ns`.

A copy of the schematic's tt deck with a 1 mV source in series with each gate gives the share of each device. With the kit's mismatch coefficients, the largest are:

| Devices | Area of each | Offset at fa minus fb, 1 sigma each |
|---|---|---|
| M3, M4 | 10 um2 | 14.6 mV |
| MD3, MD4 | 2 um2 | 13.7 mV |
| ML1, ML2 | 2.4 um2 | 10.7 and 9.9 mV |
| MX3, MX4 | 1 um2 | 9.6 mV |
| M1, M2 | 40 um2 | 7.3 mV |

Together they give 36 mV at `fa` minus `fb` and 31% of MA's 57.7 uA at tt, 1 sigma. Halving that by area would take four times the area of every device above and would load fa and fb, which already hold the feedforward pole at 13 to 17 MHz. An ideal 2 uA source into `ns`, added to copies of all 44 extracted `driver_step` decks at the four corners, brought the worst sample to 1.17, 1.17, 1.15 and 1.20 us. These diagnostic runs were made by hand with ngspice and the start-up settings that `signoff` writes, and an unchanged deck gave the same figure as `signoff sim`.

## Attempt 1: a bias source into ns

MBS, a pfet_01v8 of 4/1 (the size of one finger of the pfet mirror) with its gate on `ib`, feeds 2 uA into the sink mirror's diode MND1. Through the 1:12 mirror MA runs about 24 uA higher at every sample, so gm2/CL and the doublet stay fast whatever share of tail3 the offset gives MF1. gmf, gm1 and Av are unchanged, so the zero still sits on the output pole at nominal, and the unity-gain frequency stays gm1/Cc. MBS is off in power-down, because MKIB pulls `ib` to `vdd`. In the layout MBS stands in the output row left of MA and shares its ring rail and n-well. `ib` reaches it on a new track of that row, and the `ns` track is 5 um longer (26 fF on `ns` against 24 fF).

Worst settling of 10 mismatch samples, in us:

| View | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Schematic, before | 1.50 | 1.50 | 1.43 | 1.50 |
| Schematic, attempt 1 | 1.13 | 1.13 | 1.09 | 1.14 |
| Extracted, before | 1.73 | 1.75 | 1.62 | 1.69 |
| Extracted, attempt 1 | 1.11 | 1.11 | 1.09 | 1.14 |

The figures come from `signoff sim signoff/mamey_lead.toml driver_step driver_loop --corner C --samples 10`, with `--schematic` for the schematic rows. The aim is met at every corner.

The other driver rows stay met:

| Row | Schematic | Extracted |
|---|---|---|
| Phase margin, tt, ss_cold, ff_hot, fs_hot | 83.8, 85.7, 81.9, 82.1 deg | 80.8, 82.6, 79.2, 78.9 deg |
| Phase margin, 10 samples | 80.1 to 87.2 deg | 77.0 to 83.7 deg |
| Settling, tt, ss_cold, ff_hot, fs_hot | 1.02, 1.02, 0.99, 1.04 us | 1.04, 1.06, 1.01, 1.08 us |
| Unity-gain bandwidth, tt, ss_cold, ff_hot, fs_hot | 3.37, 3.43, 3.12, 3.07 MHz | 3.31, 3.36, 3.11, 2.85 MHz |
| Hysteresis, 10 samples at tt, ss_cold and ff_hot | 0.021 to 0.031 mV | 0.037 to 0.048 mV |
| Follower range at ss_cold | 0.476 to 1.080 V | 0.480 to 1.084 V |

The hysteresis is from `driver_latch --corner tt,ss_cold,ff_hot --samples 10` and the range from `driver_range --corner ss_cold`. `signoff run signoff/driver.toml` read a phase margin of 80.82, 82.60, 79.22 and 78.89 deg at tt, ss_cold, ff_hot and fs_hot, an area of 8928.5 um2, no DRC error, an LVS match, and ended SIGNOFF PASS with the missing diode via fault caught by LVS.

The change costs supply current and range. `signoff sim signoff/mamey_lead.toml supply --corner tt,ff_hot` read 202.4 uA active at tt (177.7 uA before) and 0.105 uA in power-down at ff_hot. The top of the follower range at ss_cold fell from 1.252 V to 1.084 V on the extracted layout, 74 mV above the 1.01 V needed. MA needs more gate drive at its higher current, and `v1` sits 17 mV lower at mid-rail (schematic at ss_cold), but the fall of the range was not traced further.

## Attempt 2: half the bias source

In the whole channel run that followed, attempt 1 failed the project's own wake-up excursion row. With the bus left at `vdd` by another driver and -0.3 V of offset at ss_cold, `out` fell 104.7 mV below its final value when the driver took the bus, against 100 mV (`signoff run signoff/mamey_lead.toml`). The driver follows its input only below the top of its range, 1.084 V there, so it pulls the bus down with its loop open for longer and overshoots. MBS became a pfet_01v8 of 2/1, which feeds 1 uA into `ns` and MA about 12 uA more.

| Figure, extracted | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Worst settling of 10 mismatch samples (us) | 1.25 | 1.22 | 1.21 | 1.27 |

The follower range at ss_cold reads 0.480 V to 1.108 V, the excursion in that case 84.6 mV, and the phase margin at fs_hot 78.9 deg, 77.4 deg in its worst mismatch sample (`signoff sim` of `driver_step`, `driver_range`, `wakeup` and `driver_loop`, one corner at a time). The aim is met at every corner, and attempt 2 is kept.

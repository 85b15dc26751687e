# n-well diodes of the preamplifier's floating wells

Every pseudo-resistor pair of the preamplifier sits in an n-well on its own middle node, and the kit's pfet model has no diode from that well to the substrate. The kit's `sky130_fd_pr__model__parasitic__diode_ps2nw` gives that diode. It is not in the combined library that the benches load, so each run below took it from the kit's parasitics folder through the `[spice] include` key of a copy of `signoff/mamey_lead.toml`, with both junction scale factors at 1 (the kit sets them per process corner in its own library only). Well sizes were estimated from the devices: 3.0 um by 2.4 um for a pseudo-resistor pair with its tap, 4.0 um by 4.2 um for a switch.

A plain ngspice run of one such diode at 85 C and 0.9 V of reverse bias, with gmin of 1e-20, gives 0.16 pA for a well of 7.2 um2 and 10.8 um of perimeter. At -20 C it gives under 1e-18 A. The pseudo-resistor needs about 2 TOhm for fL of 0.5 Hz, so at 85 C one well's leakage alone is worth about 0.3 V across it.

The diodes are not in the signed-off netlist. The row `preamp_well_diodes` of `signoff/pending` names this record.

## Attempt 0: diodes on the wells as drawn

Each middle node got a diode of 7.2 um2 and 10.8 um, and each switch well one of 16.8 um2 and 16.4 um. `signoff sim` of `gain` on the schematic:

| Corner | OTA inputs | Gain at 20 Hz | fL | fH |
|---|---|---|---|---|
| fs_hot | 0.032 V and 0.044 V | 35.70 dB | 0.30 Hz | 2.07 kHz |
| ff_hot | 0.038 V and 0.041 V | 37.77 dB | 0.10 Hz | 2.38 kHz |

The ten wells of each chain draw their leakage through the chain from its driven end, and the input end, which can supply no direct current, follows the sagging middle nodes down to about 40 mV. The OTA's input pair leaves its range and the gain row fails at both hot corners.

## Attempt 1: wells held by a tap chain

The ten pairs between `inn` and `vpre` each sat in a well of their own, tied to the matching middle node of a second chain of ten lvt pairs (L = 4, W = 0.42) from `vmid` to `vpre`. That chain conducts about 2.7 nS a pair at ff_hot, so the wells' leakage moves its taps by about 2 mV, and every well follows the local level of the pseudo-resistor. The pairs between `inp` and `vmid` shared one well on `vmid`. Each tap got one diode for its two wells (24.8 um2 and 36 um), and the shared well one of 36 um2 and 28 um.

| Corner | OTA inputs | vpre | Gain | fL | Noise |
|---|---|---|---|---|---|
| tt | 0.899 V | 0.899 V | 39.87 dB | 0.022 Hz | not run |
| ss_cold | 0.806 V | 1.28 V | 33.76 dB | 0.13 Hz | not run |
| ff_hot | 0.991 V | not printed | 39.96 dB | 0.12 Hz | 4.88 uV |
| fs_hot | 0.811 V | not printed | 39.93 dB | 0.17 Hz | 5.03 uV |

The hot corners hold their gain and their fL falls to a third. Two rows still fail:
- Noise at fs_hot reads 5.03 uV against 5 uV. The first diffusion of each pseudo-resistor now has its junction to a well held at the input's level, so its whole conductance, 7.3 pS at fs_hot against 1.2 pS before, adds thermal noise at the input. A regular pfet's junction at 85 C is set by its sidewall along the field, about 6.4 pS per um in a plain ngspice run, and an lvt pfet's is about five times lower.
- Gain at ss_cold reads 33.76 dB. ngspice puts gmin (1e-13 S in this configuration) across every diode, so each tap has 0.1 pS to ground. At -20 C the tap chain conducts about 3 fS a pair, and the taps fall to 0.03 V in the middle of the chain. vpre rises 0.47 V to balance, and the OTA loses gain there.

## Attempt 2: one shared well for the tap chain

The tap chain's twenty devices shared one well (119 um2 and 44 um), so only the ten pseudo-resistor wells kept a diode on the taps. ss_cold still read 33.68 dB with vpre at 1.28 V, tt 39.90 dB with vpre at 1.18 V, and fs_hot 39.92 dB with fL of 0.17 Hz. The diodes on the taps still carry gmin to ground, and nothing on the taps conducts more than gmin at -20 C.

## Attempt 3: lower gmin

Attempt 1 with gmin of 1e-14, 1e-15 and 1e-16 in a copy of the configuration:

| gmin | ss_cold | tt |
|---|---|---|
| 1e-14 | 37.57 dB, vpre 1.22 V | 39.96 dB |
| 1e-15 | -66.2 dB, `inp` at 1.10 V | 39.96 dB, fL 0.0003 Hz |
| 1e-16 | -65.6 dB, `inp` at 1.11 V | 39.96 dB |

Below 1e-14 the operating point at -20 C is set by currents of a few fA (the OTA's gate current among them) against pseudo-resistors of about 1e-17 S, and the inputs leave their range. The netlist without diodes does the same at 1e-16 (`inp` 0.91 V, `inn` 0.71 V, gain -46 dB), so the ac benches' operating point at the cold corner needs gmin near 1e-13 in any form of the circuit.

## Where this leaves the design

At 85 C the wells of a floating-well pseudo-resistor leak more than the pseudo-resistor conducts, in this kit's models. Holding the wells from a stronger chain works at the hot corners, and then needs less junction sidewall on the input nodes (lvt devices or inner diffusions for the first pair) to win back the noise. The cold corner needs an operating point for the ac benches that does not rest on gmin, for example one taken from the reset state of a transient. Neither was built here.

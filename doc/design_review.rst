Design review
=============

The plan was read against the specification by reviewers who had no part in it.
They worked concrete cases through it by hand (headroom, range, stability and
start-up at the worst corner, the sequencer's edge cases, the CPU time of the
longest run) and reported only faults that they could show. R1 to R8 came from
the first reading and C1 to C4 from a second one. R9 to R15 came from a review
of the first transistor cut, which simulated it at the corners, at the
crossings of the specification's ranges and under mismatch. R16 to R27 came
from a review of the signed-off cut, which drove it as it is used: large
signals of both signs, either electrode moved while off, the wake-up
waveform itself, two channels on one bus, a runt ``enable``, and the layout
against its documents. Each row names the
test or run that covers it and its result in this cut, with the run that made
it. Where a result says extracted, the driver was simulated from its extracted
layout and the other blocks from their schematics. ``signoff run`` means one
run of ``signoff/mamey_lead.toml`` on this cut unless another configuration
is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - When ``en`` falls only the bias gates are clamped. The class-A, feedforward
       and slew gates hold their active levels on Cc, so the driver keeps
       driving the shared bus.
     - high
     - The driver clamps the class-A, feedforward and slew gates to their off
       rails while ``en`` is low.
     - ``burst.release_mv`` at every corner. Met: at most 0.0020 mV at ff_hot, with the bus at 0 V and at vdd (``signoff run``, extracted).
   * - R2
     - Wide or low-Vt devices on ``out`` leak tens to hundreds of nA into the
       shared bus at ff_hot.
     - high
     - Regular-Vt devices with L of 0.5 um or more on ``out``, and a pin leakage
       budget of 50 nA for any bus level.
     - ``burst.release_mv`` and ``supply.powerdown_ua`` with the bus held at
       0 V and at vdd. Met: ``powerdown_ua`` 0.105 uA at ff_hot, the worse of the two bus levels (``signoff run``, extracted).
   * - R3
     - ngspice's default gmin of 1 pS outweighs the pseudo-resistors, so the
       OTA inputs sit near a rail, fL comes from gmin and the noise reads low.
     - high
     - The configuration lowers gmin, and ``gain`` prints the OTA input
       voltages.
     - ``gain`` and ``noise`` at two gmin values a decade apart (``make
       gmin-check``). At tt, gmin of 1e-12 gives 39.925 dB and 3.83 uV and 1e-13 gives 39.927 dB and 3.82 uV, with the inputs within 1 mV of ``vmid``. At 1e-14 the operating point does not converge and ngspice falls back to a transient one, which reads -46.9 dB, so the configuration keeps 1e-13 (``make gmin-check``, schematic, before the driver was drawn). The ``noise`` bench subtracts gmin from every junction current and conductance that it reads.
   * - R4
     - Fast-settle switches at mid-rail barely conduct at ss_cold, so C1 does
       not charge during ``settle``.
     - high
     - Matched nfet_01v8_lvt switches sized for a time constant of at most
       2.5 us at ss_cold. Since R9, one pfet_01v8_lvt per input with no body
       effect, and a mid-rail of 12 kOhm for C1 of 50 pF. Since R16, a T of
       lvt pfets of 9/1 and 18/1, which conducts as one of 6/1.
     - ``wakeup`` prints the OTA input difference at release. At the four corners it is at most 0.29 mV, and the wake-up error at most 0.68 mV (``signoff run``, extracted). At the crossing sf, -20 C, 1.62 V with -0.3 V of offset the switch was too weak for a settle interval of 20 cycles: 4.4 mV at release and 5.8 mV of wake-up error (``make crossings``). With 30 settle cycles and 14 wait cycles it reads 0.17 mV at release and 0.46 mV of error (``signoff sim`` of ``wakeup`` at that crossing, extracted). With the T-switches of R16 it reads 0.06 mV at release and 1.00 mV of error, and 1.09 mV at the worst crossing, ff at 85 C and 1.98 V with high passives (``make crossings``, extracted).
   * - R5
     - The driver's input range misses vmid plus or minus 0.2 V at ss_cold.
     - medium
     - nfet_01v8_lvt input pairs with pfet_01v8_lvt loads in both the first
       stage and the feedforward amplifier.
     - ``make driver-range`` sweeps the follower from 0.3 V to 1.5 V at
       ss_cold, and the rows ``driver_range_low`` and ``driver_range_high``
       hold it to 0.61 V and 1.01 V there. The follower stays within 2 mV of its mid-rail error from 0.480 V to 1.108 V at ss_cold, which covers 0.61 V to 1.01 V (``signoff run``, extracted).
   * - R6
     - With the feedforward pole at 1.73 fu the phase margin has no room for
       the low cap corner, the doublet and the wiring.
     - medium
     - Feedforward pole at 3 fu or more, and 65 deg on the schematic.
     - ``driver_loop`` prints the feedforward pole and the doublet beside the
       phase margin. On the extracted driver the phase margin is 78.9 deg to 82.3 deg and the feedforward pole 13.5 MHz to 17.1 MHz, 4.8 to 5.1 times the unity-gain frequency, over the four corners (``signoff run``, extracted).
   * - R7
     - elp fed the side fed back to ``vpre``, so the channel inverted.
     - medium
     - elp drives the side referenced to ``vmid``, for a gain of +100.
     - ``gain`` prints the phase at 20 Hz and ``burst`` prints no gain for a
       falling slope. Met: phase at 20 Hz within 0.14 deg of 0 at every corner, and a positive burst slope of 39.91 dB to 39.97 dB (``signoff run``, extracted). The measure cases include an inverting channel.
   * - R8
     - The midrail settling was planned without C1 of the non-inverting side,
       which loads ``vmid`` during ``settle``.
     - medium
     - Allow 12 us, and require ``vmid`` within 0.5 mV of its final value at
       release.
     - ``wakeup`` prints ``vmid`` and its error at release. ``vmid`` is within 0.25 mV of its final value at release at tt, ss_cold and fs_hot, and 0.52 mV at ff_hot (0.57 mV in its worst mismatch sample), against the plan's 0.5 mV. The cause at ff_hot has not been found. The wake-up error that the rule protects is 0.49 mV there (``signoff run``, extracted).
   * - C1
     - ngspice starts the transient with the electrode offset already stored
       on C1, so the runs at -0.3 V and 0.3 V repeat the 0 V run and the reset
       never acquires an offset.
     - high
     - ``wakeup`` and ``burst`` start at the opposite offset extreme and step
       to the tested one while the channel is off, 2 us before ``enable``.
     - ``wakeup`` at both offsets. Held for the plan. With the step, the first transistor cut failed at ss_cold and +0.3 V (67 mV), which led to the transmission-gate switch and faster mid-rail. Now at most 0.68 mV, and 0.90 mV over 10 mismatch samples at ss_cold (``signoff run``, extracted).
   * - C2
     - After a short disable, ``ready`` stays high and the driver stays on the
       bus for up to 3 us, because the low level of ``enable`` waits for the
       synchronizer.
     - high
     - A low ``enable`` clears the synchronizer and the state machine at once.
       Only its rising edge is synchronized.
     - ``tests/sequencer_tb.sv`` (short disable), and the rows
       ``short_disable_ready`` and ``short_disable_release`` on
       ``benches/sequencer_cosim.sp`` at every corner. Held for the plan and fixed in the logic: ``ready`` falls 2.95 ns after ``enable`` in ``sequencer_cosim`` at every corner (``make sequencer-check``), and the testbench passes 32 of 32 checks. A copy of the logic with a plain synchronizer read 2904 ns and failed the testbench. The testbench now makes 112 checks.
   * - C3
     - Power-down is checked only with the bus at 0 V, where a conducting
       nfet sink has no drain voltage.
     - high
     - ``burst`` and ``supply`` hold the bus at 0 V and then at vdd through
       10 kOhm, and print the worse value.
     - ``burst.release_mv`` and ``supply.powerdown_ua``. Held for the plan. Both benches now read both levels. ``release_mv`` is at most 0.0020 mV and ``powerdown_ua`` 0.105 uA (``signoff run``, extracted).
   * - C4
     - ``ready`` rises about 8 us before the point at which settling is
       checked, so the first samples can be off by more than the limit.
     - medium
     - ``wakeup`` prints the larger of the errors at the rise of ``ready`` and
       at 50 us.
     - ``wakeup.error_mv``. Held for the plan. The error was at most 0.17 mV with ``READY_CYCLES`` of 20. The settle interval later took 30 cycles for the sf crossing (R4), and ``READY_CYCLES`` became 14, which puts ``ready`` at 46.5 us. The error at ``ready`` is then at most 0.68 mV at ss_cold (``signoff run``, extracted).
   * - R9
     - ngspice's .noise leaves the junction currents at the OTA inputs silent.
       Counted, they moved the noise at ff_hot from 4.77 uV to about 9 uV.
     - high
     - The ``noise`` bench adds 2qI and 4kT g for the switch junctions and 4kT
       g for a pseudo-resistor replica at each input. The transmission gate
       became one lvt pfet, C1 300 units and C2 three, and the OTA runs at
       twice the current. Since R16 that pfet is the inner half of a T.
     - ``noise`` at every corner, with known-answer cases for the junction
       noise measure (a known current and a known conductance on 10 pF, each
       input alone, and a missing input). Met: 3.68 uV to 4.26 uV over the four
       corners (``signoff run``, extracted). The crossings are in the design
       notes.
   * - R10
     - Plain .noise read 5.41 uV at fs, 85 C, 1.62 V.
     - high
     - The OTA's mirror flicker was halved by its current, and fs_hot is a
       corner of the configuration.
     - Every row at fs_hot in every CI run. Met: noise 4.26 uV and gain
       39.94 dB there (``signoff run``, extracted).
   * - R11
     - The leaf schematics had no wires, and the OTA and driver were typed
       out by scripts.
     - medium
     - The four leaves are drawn as wired schematics with symbols, and the
       scripts are gone.
     - The netlists written from the drawings were compared with the former
       ones as sorted element lines and were equal, and ``gain`` and
       ``driver_loop`` at tt gave the same figures. The sizes were changed
       afterwards for R9.
   * - R12
     - ``out`` follows the supply through ``vmid``, and out minus vmid
       rejected the supply by 52 dB at 50 Hz and 30 dB at 1 kHz.
     - medium
     - Report the rejection and the supply-step recovery in the datasheet.
     - ``supply_rejection`` and ``supply_step`` at every corner, rows without
       a limit. Out minus vmid rejects 43.6 dB to 58.1 dB at 50 Hz and
       34.4 dB to 40.7 dB at 1 kHz, and a 50 mV step leaves 0.83 mV to
       2.25 mV after 10 us and at most 0.26 mV after 30 us (``signoff run``,
       extracted). The datasheet gives both.
   * - R13
     - ``offset`` took the offset in the reset state.
     - low
     - Take it 200 us after ``enable`` of a wake-up, after release.
     - ``offset`` with 20 samples at tt: 3 sigma of 6.9 mV (``signoff run``,
       extracted).
   * - R14
     - The driver and preamplifier benches fed ``ib`` from ideal currents.
     - low
     - Feed every block bench through the bias block from the bench
       reference current.
     - ``driver_loop``, ``driver_step``, ``driver_latch``, ``driver_range``
       and ``preamp_loop`` take their bias from the bias block, loaded by its
       next stage. ``preamp_loop`` still takes ``vmid`` from a stand-in of
       0.9 V through 50 kOhm. The driver's own configuration judges the driver
       alone with a bench reference sink, because it holds only the drawn cell.
   * - R15
     - The driver's bandwidth had little room under mismatch.
     - low
     - Hold the spread on the extracted driver.
     - Rows of 10 mismatch samples at every corner on the extracted driver:
       phase margin 77.4 deg to 83.4 deg and settling 0.90 us to 1.27 us
       (``signoff run``, extracted). The unity-gain bandwidth under mismatch
       has no row.
   * - R16
     - The inverting settle switch had its well on ``vpre``, so its drain
       junction on ``inn`` conducted whenever ``vpre`` swung below ``inn``. A
       -2 mV input held 20 ms moved ``out`` 76.6 mV beyond 100 times the
       input at ff_hot, and the shift stayed.
     - high
     - Each settle switch became a T of lvt pfets. The input pfet's well sits
       on the first middle node of its pseudo-resistor, within 10 mV of the
       input, and a shunt holds the T's middle node at ``vmid`` while it is
       open, so no junction on an input is forward biased and no off channel
       leaks into it under forward body bias.
     - The ``swing`` bench (plus and minus 2 mV over 20 ms, held 20 ms,
       back over 20 ms, with a third channel's drift taken off) and the own
       row ``swing_linearity`` at every corner. Met: a sum of 0.10, 0.33,
       0.19 and 1.15 mV at tt, ss_cold, ff_hot and fs_hot against 2 mV
       (``signoff run``, extracted). A well on ``vmid`` alone read 0.62 mV at
       ff_hot but 32.0 mV at fs_hot, from the off channel, which led to the T.
       Noise stays at 4.26 uV at most, and the error at ready at sf, -20 C,
       1.62 V reads 1.05 mV (``make crossings``).
   * - R17
     - ``wakeup_error_pct`` timed ``out`` into a 0.7 V band and saw only the
       bus's first rise.
     - high
     - Both waveforms are timed from ``enable`` to their last entry into
       plus or minus 2 mV of their own value at 200 us, by one function.
     - ``model`` at every corner and both offsets, with measure cases for a
       band entered several times and never. Met: 0.13, 0.52, 0.11 and
       0.05% against 15%, and release settling 0.23 to 2.23% (``signoff
       run``, extracted).
   * - R18
     - The model held ``out`` as a driven real in power-down, so two models
       could not share a bus.
     - high
     - The model takes the bus level as an input, follows it while off and
       starts its driver from it. ``model/channel_bus.sv`` resolves the bus
       from each model's ``out_driven``.
     - A bench of two sequencers and two channel models alternating on one
       bus, in the ``logic`` figures: 49 checks with no failure, of 442 in
       all (``signoff run``). Overlapping enables are not covered.
   * - R19
     - The driver followed the OTA output, which rests near ``vdd`` in
       power-down, from ``en`` on, and ``out`` peaked up to 0.71 V over its
       final value.
     - medium
     - The sequencer output ``drive`` enables the driver 10 clocks after
       ``en``, when the OTA follows ``vmid``. The datasheet states when the
       bus is taken.
     - ``wakeup`` prints the excursion of ``out`` beyond the band between its
       level at ``enable`` and at 200 us, and the peak supply current, with
       the bus left at 0 V or ``vdd`` and either electrode moved; own row
       ``wakeup_excursion``. Met: at most 84.7 mV (ss_cold, bus at ``vdd``)
       against 100 mV, and a peak supply of at most 0.82 mA (``signoff
       run``, extracted).
   * - R20
     - No bench moved ``eln``.
     - medium
     - ``wakeup`` steps either electrode, by the parameter
       ``moved_electrode``.
     - Own row ``wakeup_eln`` at every corner and both offsets. Met: at most
       0.67 mV (``signoff run``, extracted).
   * - R21
     - The kit's pfet has no n-well diode, so the floating wells of the
       preamplifier had no leakage or capacitance to the substrate.
     - medium
     - Add the kit's n-well diode with its drawn area to every floating
       well.
     - Open, in ``signoff/pending``. With the diodes each pseudo-resistor
       well leaks 0.16 pA at 85 C, the OTA inputs sag to about 40 mV and the
       gain reads 35.70 dB at fs_hot (``signoff sim`` of ``gain``). Holding
       the wells from a tap chain met the gain at 85 C but read 5.03 uV of
       noise at fs_hot, and the diodes' gmin pulled the taps down at
       ss_cold (33.76 dB). The three attempts are in
       ``doc/attempts/preamp_well_diodes.md``. The switch wells are no longer
       floating.
   * - R22
     - A runt low pulse on ``enable`` that cleared only the synchronizer left
       the sequencer in ready.
     - medium
     - Every state returns to power-down at the next clock while the
       synchronized request is low. The datasheet gives a minimum low width
       of 10 ns.
     - ``tests/sequencer_tb.sv`` forces the synchronizer low in ready, in
       settle and in the wait (112 checks, 0 failures), and the channel bench
       of ``logic`` does the same around the model. On the sequencer before
       the change that bench failed 13 runt checks.
   * - R23
     - The flow timed nominal parasitics at both corners and printed a slack
       for a design without parasitics.
     - low
     - Extract with the kit's maximum RC rules for the slow corner and its
       minimum for the fast one, and fail on more unannotated drivers than
       the two that have no net to extract.
     - ``flow`` and six new cases of ``tests/run_flow_cases.py``. Met: 0
       violations, 0.579 ns and 0.106 ns of slack, both hold (``signoff
       run``).
   * - R24
     - Matched groups of the drawn driver were not drawn as the documents
       said.
     - low
     - Load pairs in common-centroid strips, mirrors interleaved with equal
       fingers, MND1 inside the sink strip, and the documents worded as
       drawn.
     - LVS and the driver rows under mismatch. ``signoff run
       signoff/driver.toml`` ends SIGNOFF PASS. The groups as drawn are
       listed in the design notes.
   * - R25
     - The layout lowered the feedforward pole 37%, and settling under
       mismatch reached 1.89 us.
     - low
     - The feedforward devices placed in adjacent rows, and a 1 uA bias
       source MBS into ``ns`` that keeps the output stage's current in every
       mismatch sample.
     - ``driver_step`` under 10 samples at every corner. Met: at most 1.25,
       1.22, 1.21 and 1.27 us against the 1.6 us aim and the 2 us limit
       (``signoff run``, extracted). The attempts are in
       ``doc/attempts/driver_settling_mismatch.md``.
   * - R26
     - The output stage's supply and output straps were 0.26 um to 0.33 um.
     - low
     - Straps of 1 um and more with via arrays, MA's ring fed from both
       ends.
     - An RC extraction of the driver, recorded in the design notes: 5.8 Ohm
       from the ``vdd`` pin and 3.7 Ohm from the ``out`` pin to MA's fingers,
       and a phase margin within 0.02 deg of the capacitance-only figure.
       That run was made before MBS was added. The sink strip's own strap on
       ``out`` is still 0.26 um.
   * - R27
     - fL at tt and ss_cold is set by gmin, and fL at fs_hot had 2% of margin.
     - low
     - The datasheet says which fL figures gmin sets, and an own row holds fL
       under mismatch at fs_hot.
     - Own row ``band_low_mismatch``. Met: 0.056 to 0.059 Hz over 10 samples
       at fs_hot (``signoff run``). With the switch junction off the
       feedback path, fL at 85 C fell from 0.49 Hz to 0.06 Hz.
   * - R28
     - The datasheet gave the power-down current as the whole channel's, but
       the clocked sequencer is not counted in it.
     - low
     - The documents say that the figure covers the analog blocks alone.
     - No bench or run: only the documents changed.

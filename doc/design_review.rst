Design review
=============

The plan was read twice by reviewers who had no part in it, once before any circuit existed and
once after the first blocks had been measured. Each finding below was shown on a concrete case.
The table keeps the case, how much it matters, what the design does about it, and the bench or
test that covers it. Bench names are those of ``signoff/adc.toml``; logic testbenches are in
``tests/rtl`` and run under ``make test``.

First reading of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At +7/8 of full scale the slow edge stalls in its first starved cell, tap_y never
       toggles, and a phase flip-flop alone keeps the previous bit (code 768 for 512).
     - blocks ramp, SINAD
     - The bit is the settled level after a collapse and phase only when the lap limit fired.
     - comparator_energy (+-64 LSB and +-0.88 V, both orders), adc_ramp at +-7/8,
       tb_adc_logic
   * - R2
     - Inputs assigned by cell index give each edge four starved falls on each input, so the
       drift is zero at any input.
     - blocks every comparator row
     - vinp on c1 c3 c5 c7 c8 c10 c12 c14, vinm on the rest, listed in epc_ring.
     - comparator_energy: +64 and -64 LSB give opposite bits
   * - R3
     - Each edge is timed by eight devices of its own input, so sigma_os is sigma_VT/2, and
       0.24 um2 starving devices give 4.0 mV.
     - blocks offset_sigma
     - Starving devices of W·L 0.66 um2 for a 2.5 mV target.
     - comparator_offset, 30 samples at each corner
   * - R4
     - Starving gates on the top plates are depleted below about 0.3 V and inverted above, a
       75 fF step sampled with the input (1.1 to 1.6 LSB bow).
     - blocks model agreement, risks SINAD
     - Channels cut while tracking (foot at vdd, every ring node high), arm released after
       both switch gates are low.
     - sampling (charge_nonlinearity_lsb, budget 0.25 LSB), adc_ramp
   * - R5
     - With L = 16 the energy ratio at fast_hot is 8.4 to 9.5.
     - blocks energy_ratio
     - L = 24, lap time 1.1 to 2.2 ns, starving overdrive below 0.45 V at fast_hot.
     - comparator_energy at three corners and at ff, 85 C, 1.08 V
   * - R6
     - A synchronous 5-bit lap counter needs 1.056 ns against a 1.1 ns lap at the slow
       library with derate.
     - risks setup slack
     - Johnson counter of 12 flops, cleared while the window is closed.
     - tb_lap_limit at a 1.1 ns lap; flow slack rows once the flow exists
   * - R7
     - At fast_hot the top plate of the side at 0 V leaks 2.7 LSB through its switch in hold.
     - risks ramp at fast_hot
     - A dummy switch of the same size from each top plate to the other input.
     - switch (droop_lsb at fast_hot, budget 0.25 LSB)
   * - R8
     - After a full-scale decision the reset edge needs 31 to 73 ns at slow_cold to pull down
       cells whose starving gates sit at 0.25 V.
     - risks the range ends
     - A reset device on every ring node, on while start is low.
     - comparator_energy (+-0.88 V followed by +-64 LSB), adc_ramp at slow_cold
   * - R9
     - A frame that opens with track right after reset samples on uncharged boost
       capacitors.
     - risks SINAD
     - Reset holds track, arm and start low, valid stays low for the first frame, and every
       converter bench drops its first conversion.
     - tb_adc_logic (valid after reset), adc_power, adc_ramp
   * - R10
     - The lift group moving on the sampling edge leaks charge through the switch that opens
       last (about 1 LSB at the tone peaks).
     - risks model agreement
     - The lift moves on track_late, five delay gates after track.
     - sampling, adc_ramp at +-7/8
   * - R11
     - Offset by bisection, a model that repeats it and the power run exceed 400
       core-minutes.
     - risks the CI limit
     - Offset from the drift at +-1 LSB, lumped arrays in comparator benches.
     - run-time table in the README
   * - R12
     - The noise estimate of a ring run to collapse ignores the lap limit.
     - minor
     - The estimate integrates L laps.
     - comparator_noise, with a unit test of the estimate
   * - R13
     - A bootstrapped switch puts more than vdd across some devices.
     - minor
     - Budget of 1.65 V on gate-source, gate-drain and drain-source at vdd 1.32 V.
     - switch (max_device_v)

Second reading, after the first measurements
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - At fast_hot with a 1 LSB residue the limit fires at lap 24, start falls, and a counter
       cleared from start drops halt, so the bit is the reset ring's level.
     - blocks model agreement
     - lap_limit is cleared only while the window is closed; halt holds start low until the
       closing edge has taken phase.
     - tb_lap_limit, tb_adc_logic, comparator_energy at +-0.5 LSB at every corner,
       adc_ramp at +-0.5 LSB
   * - R15
     - A top-plate parasitic of 5% gives a span of +-0.95 V; +0.97 V reads 1023. The first
       converter was 1.9% short.
     - blocks the input range
     - The compensation group of R18.
     - adc_ramp (code centres of 2 and 1021 must not read 0 or 1023), sampling
       (span_error_pct at each corner)
   * - R16
     - Arm released on the sampling edge grounds the feet while the boosted gates still
       conduct, and cells in the reset pattern pull their starving drains low.
     - risks ramp and SINAD
     - Every ring node is high while disarmed, and arm waits for track_late.
     - sampling (charge_nonlinearity_lsb), adc_ramp
   * - R17
     - Cutting the energy a lap alone to 0.15 pJ with 0.38 pJ fixed lowers the ratio to 6.8
       at ff, 85 C, 1.08 V.
     - blocks energy_ratio
     - Both the energy a lap and the fixed energy at most 0.15 pJ at tt.
     - comparator_energy (energy_lap_fj, energy_fixed_fj) at three corners and the crossing
   * - R18
     - A group sized from the conversion-state parasitic overcompensates to +-1.02 V, and one
       sized exactly at tt is short at another corner.
     - blocks the range at a corner
     - The group is sized at the corner where C_track/C_arr is largest.
     - sampling (span_error_pct, budget 0 to +1%) at three corners, adc_ramp
   * - R19
     - Arm and the compensation group have no edge of their own in half-cycle 2, and the
       driver has no third state.
     - risks ramp
     - track_late releases arm, the lift and the group together; botc has its own input
       switch and three-state driver.
     - sampling, adc_ramp
   * - R20
     - The bench table sums to about 390 core-minutes, and a model fault aimed at
       model_agreement cannot fail because the model reads the same weights.
     - blocks the CI aim and the fault check
     - Leaner ring, converter runs of at most ten conversions, the CDAC fault aimed at dnl.
     - README run-time table; the fault entry when the model exists
   * - R21
     - A 9-point SINAD falls below 50 dB only at about 3.7 LSB of error.
     - weak functional row
     - Each code within 1 LSB of the ideal quantizer of the fitted sine, one sample within
       0.5 LSB of mid-scale.
     - adc_power (fit_code_error_lsb, midscale_sample_lsb)
   * - R22
     - The first converter drew 36.5 to 39.4 pJ a conversion at tt, 37.7 uW.
     - blocks power
     - Energy a lap and fixed energy each at most 0.15 pJ.
     - adc_power at tt
   * - R23
     - One conversion cost 7.5 core-minutes at reltol 1e-4.
     - blocks CI time
     - Converter decks at reltol 1e-3 after a recorded comparison, at most ten conversions.
     - README run-time table

Review of the compensation group as built
-----------------------------------------

The plan's group returned to a fixed level after tracking. A group that never switches with the
DAC attenuates input and DAC alike, so its term cancels from the span. The group was therefore
built from 12 (now 13) of the units of bot1, the MSB's ground half, on their own net botc: it
follows its own input while tracking, is driven to vss after track_late, and from then on
switches with bot1. One reviewer, given the specification and the changed plan only, worked the
following cases by reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - At slow_cold (1.08 V) the group's transmission gate has vtn + |vtp| near 1.29 V, so
       between about 0.42 and 0.60 V neither device conducts. botc lags a -1 dBFS tone by
       about 40 mV near each zero crossing, about 1 LSB differential, and no CI bench sees it.
     - risks SNDR at slow_cold
     - The input switch of the group is a bootstrap_switch, as the sampling switches are.
     - sampling at slow_cold (span and held levels); one adc_power tone at slow_cold, outside CI
       (the note on the slow_cold tone: SINAD 66.1 dB, every code on the fitted sine)
   * - R25
     - botc's units are part of bot1's measured weight but hold no input charge, so a model
       that takes its gain from the weights alone is off by the span error (1.6 LSB at
       +-7/8 at tt, 2.1 at slow_cold).
     - blocks model agreement
     - The model takes the sampling gain (span) from the same-corner sampling bench.
     - model_agreement, once the model exists (pending)
   * - R26
     - The worst sizing corner is slow transistors with bcs capacitors, not fast_hot: with 12
       units the span is +0.05% to -0.002% there.
     - risks the span at a crossing
     - 13 units (bot1 keeps 115), about +0.2% at that crossing and +0.5 to +0.8% elsewhere by
       hand.
     - sampling (span_error_pct) at three corners; the crossings are run outside CI (listed)
   * - R27
     - When track_late rises the gate conducts while the driver still holds botc for an
       inverter and a delay gate, drawing about 0.2 mA from the input.
     - minor
     - The driver's enable is the AND of lateb and its delayed copy, so it lets go at once.
     - sampling (compensation_gap_ns)
   * - R28
     - If ctl_p0 and ctl_n0 were low while tracking, bot0 would rise to vref for five gate
       delays before track_late.
     - minor
     - Already so: the track state holds both high.
     - tb_adc_logic (plates in the track state while tracking)
   * - R29
     - The plan's text still says the group returns to a fixed level.
     - minor
     - The project's notes describe the group as built.
     - none needed

Cases worked and found to hold: the charge balance with the group inside bot1 at every code;
the gate's charge and the driver's kick, which land on botc after the sampling instant;
driver settling of botc; DNL with bot1 split into two nets, as long as the weights bench steps
botc with bot1; the first frame after reset; and kT/C at every corner.

Review of the phase arbiter
---------------------------

At ff, 85 C, 1.08 V the phase flip-flop, clocked through a gate on tap_y and fed straight from
tap_x, read the -0.5 LSB slot wrong, because its skew was as large as the drift that 0.5 LSB
builds over 24 laps. It was replaced by an arbiter of two cross-coupled NANDs on the taps and an
SR latch, and the preset on start was dropped. One reviewer, given the specification and the
changed plan only, worked the following cases by reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R30
     - Halt comes from the 24th rise of tap_y, and start reaches the NANDs only after the lap
       buffers, the counter's flop, the AND gate and the start buffer (about 0.8 ns at
       slow_cold against 0.6 ns for the five stages the edges need to pass the NANDs). The
       edges in flight then meet the reset devices and can dip one tap, so a latch that keeps
       listening takes a race set by the reset.
     - risks ramp and model agreement
     - The latch holds while start is low. The energy bench delays start by a kit delay gate
       standing for the counter, since the counter runs as RTL with no delay.
     - comparator_energy at three corners (every bit right); the listening latch also read
       every bit right at slow_cold and fast_hot with the delay, so the case was not shown
       by simulation
   * - R31
     - The energy ratio at ff, 85 C, 1.08 V is 7.98 against the limit of 10, because the low
       supply slows the rise while the starved current stays, so the 64 LSB comparison takes
       about two laps.
     - blocks energy_ratio at a crossing
     - Not fixed. Stronger pull-ups raise F at tt above its budget, and a weaker foot makes
       the slow_cold lap longer than 2.2 ns (attempts H1 to H18 in the ring's notes).
     - comparator_energy at the crossing, run outside CI; listed as unmet
   * - R32
     - The text of the change gave phase as the set-side output through an inverter, which
       would invert every lap-limited bit.
     - minor
     - The netlist takes phase from the clear side (phase is high when tap_x wins).
     - comparator_energy at +-0.5 LSB reads phase directly

Cases worked and found to hold: the arbiter compares the edge of nand1 at c11 with that of
nand2 at c3 in every lap, so the race of lap 24 carries the drift at the limit; both signs give
opposite latch states; an early collapse, including a tap that never falls, forces the right
winner; the next slot needs no preset, because phase is read only after 24 races; arming never
moves the taps; an exact tie has about 10 ns to resolve at slow_cold; the first conversion
after power-up is dropped; and the two taps carry equal loads.

Review of the converter in CI
-----------------------------

The converter in CI was read again (the ring, cell, NAND, sampler, switch, compensation group
and core netlists, the offset, energy and converter benches, the pending list and the CI
script), and the offset and energy decks were run at several integration settings (R33 to R37).
One fresh reviewer then read the specification, the plan and the corners-and-layout work
against its budgets (R38 to R42).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - With no mismatch at tt the offset deck drifted 0.4 to 0.7 ps a lap at +-0.25 LSB at
       reltol 1e-3 and 4.35 ps at reltol 1e-5 with a 2 ps maximum step. Loose integration
       makes the edges look locked over about +-1 LSB.
     - blocks offset_sigma, energy_ratio
     - Every bench that times edges runs at a setting whose figure moves less than 2% to
       the next tighter step (gear, reltol 1e-3, 5 ps maximum step).
     - the tolerance sweep in the note on integration settings; comparator_offset and
       comparator_energy at that setting
   * - R34
     - Six tt samples at the converged setting gave sigma 9.1 mV, while the starving devices
       account for about 2.5 mV. The minimum switching device sits above the starving device
       as a cascode and leaves it unsaturated, so its threshold moves the starving current
       nearly one for one.
     - blocks offset_sigma
     - Split by device class at slow_cold (ring notes), then the ring resized as listed there.
     - offset_sigma at three corners, extracted
   * - R35
     - Drift per LSB is 17.4 ps a lap at 0.25 LSB and 7.9 at 2 LSB, so a trip point
       extrapolated from +-1 LSB is biased for a sample several LSB off.
     - risks offset_sigma
     - The offset bench searches for the trip point with a secant on the drift and reads
       the drift within a few LSB of the trip point.
     - comparator_offset; the search against fine steps on a sample more than 5 LSB off
       (note on integration settings)
   * - R36
     - At ff, 85 C, 1.08 V the energy ratio was 7.95 at the converged setting, because the
       low supply slows the unstarved rise while the starved current stays.
     - blocks energy_ratio at a crossing
     - Not met. The resized ring (wider switch and pull-up) raised it to 9.85 on the
       schematic, and the drawn ring reads 8.96; listed as unmet after the H and O attempts
       in the ring notes.
     - project row energy_ratio_crossing (fast_hot at vdd 1.08)
   * - R37
     - adc_ramp, adc_ends, sampling and switch reached their start only through ngspice's
       transient fallback, which can leave a latch or a boost node undefined.
     - risks every converter row
     - Start values (.ic) on the top plates, the arbiter and the phase latch in switch,
       sampling and the converter frame, with the reason in each deck; the operating points
       then converge without the fallback at tt, slow_cold and fast_hot (truncated copies of
       the converter decks, whole runs of switch and sampling).
     - the logs of adc_ramp, adc_power, sampling and switch
   * - R38
     - slow_cold read 1.23 to 1.94 times tt, so a ring sized for 3.2 mV at tt reads 3.9 to
       6.2 mV at slow_cold, and the drawn ring renumbers its devices and so draws its
       mismatch anew.
     - blocks offset_sigma
     - The split and the sizing are done at slow_cold, and the row is run on the schematic
       and on the extraction.
     - offset_sigma at three corners, schematic and extracted
   * - R39
     - The offset fix slows the ring: 0.6 um switching devices gave 2.05 ns at tt and about
       3 ns at slow_cold, where 24 laps do not fit the window.
     - blocks offset_sigma against the lap window
     - The lap floor is 0.8 ns, and each class's effect on lap time and drift gain is
       tabulated beside its offset share (ring notes). The drawn ring laps in 2.00 ns at
       slow_cold and 1.35 ns at fast_hot.
     - comparator_energy's lap time at three corners and the crossing
   * - R40
     - At a 2 ps maximum step the 190 ns offset deck costs about 260 s a sample, 225 to 390
       core-minutes for the row.
     - blocks the CI time
     - A 5 ps maximum step, shown converged, and a secant search of four short
       comparisons, 45 to 65 s of one core a sample.
     - the note on integration settings and the README's run-time table
   * - R41
     - comparator_noise wrote decks around epc_cell, which the flat extraction does not
       have, and LVS of the ring needs epc_cell and epc_nand.
     - blocks the noise row on the extraction
     - The noise bench biases cell c1 inside the ring it is given (xc1_mid in the
       extraction, xc1.mid in the schematic) and prints which netlist it read; the ring's
       configuration lists epc_cell and epc_nand as schematics.
     - signoff/epc_ring.toml: lvs and the noise row
   * - R42
     - Once the ring is extracted a slip in its schematic only breaks LVS, no row judged
       comparator_energy's bit_errors, and a fault on offset_sigma reruns 90 converged runs.
     - weak planted faults
     - The layout fault is a wiring slip in the layout script (fails lvs); the circuit fault
       is a misplaced dummy in the switch, which stays schematic (fails droop); a project
       row holds bit_errors at 0 at every corner.
     - the [[fault]] entries of signoff/epc_ring.toml and signoff/adc.toml

Review of the resized ring
--------------------------

The ring was resized after the split by device class (switching NMOS 0.8/0.2 um, starving
NMOS 1.1/0.87 um, pull-up 0.8/0.13 um, NAND input pull-up 1.2/0.13 um, NAND stack 1.0/0.13
um, foot 1.0/0.2 um). One fresh reviewer, given the specification, the plan and the change
only, worked the following cases by reading and by hand. R43 to R46 are kept for the model and
logic work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R47
     - The split reads 4.7 mV at slow_cold on the schematic. The devices that load the ring
       nodes (switching, pull-up, NAND) give about 4.0 mV on their own, and lowering them
       needs gate area, which the lap window turns into current and so into power. About
       3.1 mV (a 95% pass of a 30-sample sigma) would cost some 60 uW.
     - blocks offset_sigma
     - None within the power row by sizing alone. The row stays open with its best figure
       and the attempts in the ring notes (O1 to O9 and the earlier H and A series).
     - offset_sigma at three corners, extracted; the split in the ring notes
   * - R48
     - At ff, 85 C, 1.08 V the energy ratio is 9.85 on the schematic, and F at tt (272 fJ)
       is above what that crossing allows (about 263 fJ at e = 207 fJ).
     - blocks energy_ratio at a crossing
     - The NAND's start-side pull-up, which acts only at injection and reset, went back to
       0.4 um. The drawn ring still reads below 10 there (listed).
     - energy_ratio_crossing (fast_hot at vdd 1.08)
   * - R49
     - The split and the drift gain rest on gear, reltol 1e-3 and a 5 ps maximum step, not
       shown converged for the split's small probes.
     - risks the split's figures
     - The 5 ps step holds the drift within 2% of a 2.5 ps step at tt, fast_hot and
       slow_cold on the same deck (the note on integration settings); the split's probes use
       the same drift measure over twelve laps. A tighter step was not run on the split
       itself.
     - the note on integration settings
   * - R50
     - The schematic lap at slow_cold was 2.1 ns with a 0.9/0.2 um foot, a 5% margin for the
       drawn wiring, and 24 laps at 2.3 ns overrun the 53 ns budget.
     - risks the lap window
     - The 1.0/0.2 um foot; the drawn ring laps in 2.00 ns at slow_cold.
     - comparator_energy's lap time at three corners, extracted

Review of the model and logic plan
----------------------------------

One fresh reviewer read the plan for the real-number model, the logic flow and the datasheet
before they were built, and worked the following cases by reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R43
     - Sign-off writes a corner header only for command benches. A post script of the
       adc_ramp deck that simulates the blocks for the model's parameters finds no device
       models, exits non-zero and voids the run, so model_agreement and the met ramp row
       both fail at every corner.
     - blocks ramp and model_agreement
     - adc_ramp is a command bench of the same name (scripts/adc_ramp.py). It writes the
       converter deck and the block decks with the corner's header and netlist, runs the
       model on the converter's own sampled inputs, prints ramp_error_lsb and
       model_error_lsb, and exits non-zero on any failed simulation or measure.
     - ramp and model_agreement at three corners
   * - R44
     - Running the sampling circuit (about 3 minutes), a converged trip search, the weights
       and the noise in each of the 30 sndr runs costs 115 to 170 core-minutes, while span
       and offset only scale or shift a -1 dBFS record with about 59 LSB of headroom.
     - risks the CI budget
     - Each model run takes the sample's weights, array capacitance (kT/C), noise and the
       trip point of the short offset search, about 1.3 core-minutes. The span is taken as
       exactly 1.00 V there. The sampling gain and offset enter in adc_ramp's comparison,
       where an input-range error would show as a disagreement near the ends.
     - the run-time table of the README
   * - R45
     - With clk at 62.5 ns on both edges and lap at 0.8 ns and nothing relating them, the
       timer treats them as synchronous and gives the halt-to-bit path about 0.05 ns, so
       both setup rows fail by about 1 ns. The clear of the lap flops by window gets the
       same recovery check, and clear arcs are not timed by default.
     - blocks the setup rows
     - The two clocks are asynchronous in the flow's constraints and the clear arcs are
       timed. The margin between the lap limit and the closing clock edge (24 laps at up to
       2.2 ns against the 62.5 ns window) belongs to the frame and is shown by
       comparator_energy's lap time and the converter benches.
     - logic_flow's four slack rows; comparator_energy's lap time
   * - R46
     - A one-unit slip in an MSB half moves the mid-scale carry by about 1 LSB. dnl catches
       it, but the model's SNDR at slow_cold falls only from about 59.9 to 58.3 dB, and not
       below 54 dB until about three units.
     - a fault aimed at the wrong row goes uncaught
     - The CDAC fault (tests/faults/cdac_slip.patch, one unit of bot0 wired to vss) is
       aimed at dnl. One model run under the patch is recorded in the note on the CDAC
       slip with the model figures that it moves. The model's DNL and INL for the
       datasheet come from a ramp over every code, because a 4096-point tone leaves codes
       empty.
     - the cdac_slip fault entry (fails dnl); the note on the CDAC slip

Review of the margin and cost plan
----------------------------------

One fresh reviewer read the specification and the plan's section on margin and cost, and worked
the following cases by reading and by hand. R51 and R55 concern CI and the model and are
answered here; R52 to R54 concern the comparator and stay with its resizing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R51
     - About 52 conversions take three quarters of 341 core-minutes. Folding the range-end
       and mid-scale conversions into the ramp and dropping the 42 frame buffers (at most
       28% of a conversion) still leaves about 235 core-minutes, 118 minutes on 2 cores
       with perfect packing.
     - CI does not land on a 2-core machine
     - The ramp's eight code centres include 2, 511, 512 and 1021, so adc_ends is gone and
       its rows read adc_ramp. The frame's buffers are a model fitted to sg13g2_buf_1 at
       each corner (the note on the frame drivers), which cut a conversion by 40 to 44%
       with every code unchanged. adc_ramp runs its block runs beside its converter deck.
       What remains over 200 core-minutes stands in signoff/pending with the measured total.
     - the README's CI table from a clean-clone ``.ci/run`` under /usr/bin/time; the
       frame_driver rows at three corners
   * - R55
     - At fast_hot the transistors read the +-7/8 points one code nearer mid-scale than the
       model, a gain about 0.2% lower, which would be 1 to 2 LSB at the code centres of 2
       and 1021 once the ramp reaches them.
     - risks model_agreement
     - The model's gain came from the held level, read with the plates far apart, while a
       conversion compares the charge that is left once the plates are back near balance.
       adc_ramp now takes the gain and offset of the sampled charge read near balance, from
       its own sampling run with frames at the code centres of 2 and 1021. On the new
       points that moved the model to 7, 8 and 6 equal codes of 8 at tt, slow_cold and
       fast_hot (the note on the model gain).
     - model_agreement and the count model_equal_codes at three corners on the new ramp

Review of the comparator margin
-------------------------------

R52 to R54 of the margin review concern the comparator and are answered by the lower comparator
common mode, the compact ring layout and the energy split by net (the ring note, sections on the
margin levers and on where the energy goes; the note on the ring layout).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R52
     - While armed with start low the NANDs set the reset pattern alone, so reset devices placed
       only where the pattern needs them would leave c0, c2 ... c14 low after a lap-limited
       comparison, with their pull-downs ending at the foot. At the foot's vdd in track their
       starving gates would then conduct from the top plate over the upper input range, about
       0.5 LSB of charge that depends on the previous bit.
     - sampled charge the model cannot carry
     - Every inverter output keeps a device that holds it high while disarmed (run-gated
       pull-ups on the odd nodes and y1, y2, arm_i-gated pull-ups on the even nodes), all at
       the kit minimum.
     - the sampling bench's charge figure with the ring entering track after a lap-limited
       race and after a collapse of each sign (the note on the ring state at track)
   * - R53
     - A 3.2 mV split by more or wider starving devices at the same current density needs about
       2.2 times the gate area on each top plate, beyond 3% of C_total, and moves C_track; a
       0.3% span shortfall moves the code centre of 1021 to 1023.
     - risks span and range_ends
     - The offset comes from the starving devices' gm/I at a lower gate voltage instead of from
       area: 1.8/0.64 um at 0.65 V (W·L 1.15 um2, 20% more gate area than 1.1/0.87 um) splits
       3.28 mV at slow_cold against 4.50 mV. botc was resized at the corner where
       C_track/C_arr is largest (23 units, was 22), and span, range ends and the charge figure
       were rerun at three corners and at the passives crossings.
     - span and range_ends at three corners; the array section of the crossings record
   * - R54
     - run, arm_i and hold carry about 0.07 pJ of the 0.2 pJ that extraction added to a
       comparison's fixed energy, so removing them whole lifts the crossing only to about 10.5.
     - energy_ratio_crossing stays below 10
     - The split by net showed that most of the extraction's extra fixed energy is spent after
       start falls, while run and hold swing slowly and the edges in flight run on. The compact
       floorplan puts run, hold and arm_i on their own layers with their drivers at the fold of
       each net (run 31.4 to 10.5 fF, hold 13.5 to 7.6 fF, arm_i 31.0 to 9.6 fF), which cut F
       at tt from 492 to 362 fJ on the old sizes.
     - energy_ratio_crossing; the ring note's energy split

Review of the lower comparator common mode
------------------------------------------

The comparator common mode was lowered from 0.75 V to about 0.65 V: bot5 and bot7 (the ground
halves of bits 2 and 3, 48 units a side) hold vref while tracking and fall to vss with the lift,
so the net lift is 80 of 512 units, and the starving devices became 1.8/0.64 um. One fresh
reviewer read the specification and the changed plan alone and worked these cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R56
     - The plan's crossing figure is a schematic one (10.84). Scaled by today's extraction loss
       (8.96 against 9.90) it gives about 9.8 on the extracted ring.
     - energy_ratio_crossing stays below 10
     - The row is judged on the extracted ring only. With the compact floorplan the extracted
       ring reads 10.27 at ff, 85 C, 1.08 V (the ring note, margin levers).
     - energy_ratio_crossing
   * - R57
     - At track_late vref delivers 88 unit-volts a side where it delivered 64, and bot5 and
       bot7 are recharged to vref in every track phase, about a sixth more reference charge a
       conversion.
     - risks the power row
     - None needed if the power row holds; the power bench integrates the vref current.
     - power at tt (adc_power)
   * - R58
     - The drop path from track_late was one gate (nor2b) driving 32 or 16 units, the lift path
       two (or2) driving 128. A drop that finishes first takes a plate sampled at 0 V to about
       -94 mV, which forward-biases the sampling switch's junction while it holds.
     - sampled charge lost at the range end
     - The drop is an and2 of ctl and an inverted track_late, one stage more than the lift, so
       the lift always leads. The switch bench models the 128-unit lift and the 48-unit drop as
       separate capacitors with their own drivers, the drop a gate delay later.
     - device_voltage and droop (switch bench); range_ends at three corners
   * - R59
     - TRACK_PLATES in sar_ctrl and in the model still lists bot5 and bot7 at vss in track,
       while the core holds them at vref. The differential is unaffected, but an absolute
       plate voltage read from the model is 0.094 V too high, and the side-to-side mismatch of
       the 48-unit groups is not a separate term.
     - bookkeeping
     - Not mended. The logic's track state is unchanged and the core makes the drop, so the
       model carries it inside held_offset, which the sampling run inside adc_ramp measures
       with the drop made. No check reads an absolute plate voltage from the model.
     - model_agreement at three corners

Cases the reviewer could not decide from the two documents, each with the bench that decides it:
the range ends at slow_cold, where the cells on a plate near 0.15 V are far below threshold
(adc_ramp's code centres of 2 and 1021 and the energy bench's +-0.88 V comparisons); the extracted
lap at slow_cold against the window (comparator_energy); noise and the offset at tt and fast_hot
(noise and offset_sigma rows); the sampled gate charge of the larger starving devices
(charge_nonlinearity); kickback through the larger overlap (the converter benches drive the
gates through the arrays, not through sources).

Found by the first CI run after the change, not by the review: the switch bench's droop frame (one
input at 0 V) no longer tells the planted switch_dummy fault from the design (0.223 against 0.243
LSB at fast_hot), because the lower plates shrink the leakage that the fault doubles more than the
difference that the dummy leaves. The fault stands in signoff/pending (the note on the switch dummy
at 0.65 V).

Found later at the ff, 85 C, 1.08 V crossing: offset sigma 4.68 mV, as the drift gain falls at
low supply. Wider cell pull-ups and NAND devices give 3.15 mV (row offset_sigma_crossing).

Found later in the documents: the span row gave the sampled charge's span as the converter's. The
adc_ramp codes at the code centres of 2 and 1021 give +0.69 / +0.99 / +0.39%, now given beside it.

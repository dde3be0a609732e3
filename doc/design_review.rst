===================
SIBRO design review
===================

1 Method
========

The plan was reviewed before design work in three readings of the specification
and the plan, each looking for one kind of failure (ordinary operation, limits
with errors and mode changes, and budgets), with cases worked by hand at the
four corners; the SIBRO design review records the eight faults that they found.
A second reading of the plan, in which nothing was simulated, added the three
cases of findings 9 to 11. Sections 3 and 4 keep the later reviews. Each finding is kept below with its failing case,
severity, fix and the test or run that covers it. No limit of the specification
was eased.

2 Findings
==========

The table lists every finding. A test named as pending is not built yet and
stands in the sign-off pending list. The make targets are recorded runs outside
CI, described in the SIBRO recorded verification.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Test buffer too weak
     - p1 against the mean of the four ports is half the group amplitude, so
       a 300 mV tank gives the divider about 0.1 V through unity followers.
     - serious
     - Resistively loaded gain stage of at least 2.5 up to 41 GHz after the
       followers.
     - osc_low, osc_mid and osc_high print the divider-input amplitude
       (div_in_mv). make chain lowers iref until the high-band tank reads
       300 mV and checks the ratio behind it.
   * - 2
     - Divider with no start state
     - With no reset the first divided edge falls 1 to 256 cycles after start,
       and a free-running static divider reads a dead tank as a frequency.
     - serious
     - Reset from rst_n, level-shifted into the vtest domain, holds div_clk
       low. The chain gives no edge with no input: a peak detector on the
       divider input holds the first stage in reset while the input is still
       (design failure 10).
     - div_start (first edge 128 cycles after release at 18.2 and 36 GHz, no
       edge at rest) and system.
   * - 3
     - No level shift into cml2cmos
     - Divider outputs sit at 1.85 to 2.75 V, so a thin-oxide input would see
       2.75 V, and div_clk floats at threshold with vtest absent.
     - serious
     - AC coupling into a converter biased from vdd with an offset that rests
       div_clk low.
     - make supply_order: each supply first by 1 us and tst toggled, with
       gate and Vce stress and div_clk while idle.
   * - 4
     - High band tunes past the tested range
     - The high band reaches 37 to 39 GHz, past the 36 GHz divider run, and a
       16-bit count wraps above a 44,900-cycle gate.
     - serious
     - div_clk timed at 6.2 ns, buffer and divider budgeted for 16 to 41 GHz,
       17-bit count.
     - make div_range (16 and 41 GHz), and the flow bench with div_clk at
       6.2 ns (SIBRO datasheet, section 8). The counter's testbench reads a
       65,535-cycle gate at 16.3 and 39.4 GHz without a wrap.
   * - 5
     - Base line and tail do not fit under vdd at slow_cold
     - Vbe of 0.98 V plus 0.15 V of tail leaves 10 mV at 1.14 V, so the tail
       falls into triode and the amplitude to about 220 mV.
     - serious
     - Cores near 0.5 mA per emitter, replica with its collector at vdd, low-drop
       pMOS pass device, 50 mV margin in the headroom sum.
     - bias_dc (line margin and each tail's Vds), osc_* at slow_cold.
   * - 6
     - Varactor ratio and loss
     - A short-channel varactor has a Q of 3 to 11 at 35 GHz, which the kit's
       default rfmode=0 leaves out.
     - serious
     - rfmode=1 on every varactor, Q of at least 25, ratio 2.2, tails sized for
       a tank Q of 9.
     - varactor_ac (C and Q against vtune at the three band centres).
   * - 7
     - Equation (3) of the tri-band reference past its pole
     - At a coupling of 0.558 the last term of the expansion-mode equation has
       changed sign.
     - serious
     - L_exp taken from the lumped model's inductance matrix.
     - coil_ac, with rows that fail at 1% off in L or 5% off in Q.
   * - 8
     - Bias current over its budget
     - A replica at core density draws about 1 mA in the high band.
     - moderate
     - Budgets of 1.2 mA for bias and 7 mA for the core.
     - idd (high band, test mode off).
   * - 9
     - Band codes and sel bit order undefined
     - With sel read in reverse, low selects 23.9 GHz and the system run still
       sees one edge in 17.3 ns.
     - serious
     - One band table of code, sel bit, core and frequency. The oscillator,
       tuning and system benches select the band through sibro_ctrl and fail
       when the tank frequency lies outside the selected band.
     - osc_*, tune_* and system.
   * - 10
     - System run cannot see the counter register an edge
     - count and done need a whole gate on the 10 ns clock, so a bench that
       counts div_clk edges reads 1 with the counter held in reset.
     - serious
     - The low two bits of the div_clk-domain Gray count are brought out as
       edge_lsb[1:0]. edges_registered is decoded from them, and they must read
       0 during reset.
     - system.
   * - 11
     - Extracted varactors lose rfmode=1
     - Layout extraction writes terminals and geometry only, so the varactors
       run with the kit's default and the tank Q rises from about 9 to 12.
     - serious
     - Every varactor is a plainly named instance with rfmode=1 on it. The step
       that puts rfmode=1 back after extraction, fails on any varactor without
       it and compares extracted and schematic Q is part of the drawn core.
     - layout/rfmode.py, which fails on a varactor finger without rfmode=1,
       and the varactor_layout row (extracted against schematic Q).

3 Review of the first cut
=========================

The landed first cut was read from a clean-clone CI run, with one whole-circuit
rerun at slow_cold in which the divider's inner nodes were saved. Its findings
are listed below, numbered on from section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Divider input detector never fires at slow
     - div at slow with 150 mV of 36 GHz: s1p-s1n sits at its reset level for
       the whole run, and at typ stage 1 is released about 27 input cycles
       late (first edge 157 cycles after reset release in system).
     - serious
     - A detector that answers to the input's AC amplitude, with a threshold
       that holds over temperature.
     - div, div_start and system at every corner.
   * - 13
     - Detector half releases stage 1 at slow_cold
     - system at slow_cold: the detector's switch gate reaches 0.9 V, hold1
       stays near 0.8 V, and stage 1 passes the input through instead of
       dividing, so no edge is registered.
     - serious
     - The detector drives its switch rail to rail.
     - system at slow_cold.
   * - 14
     - Detector fired by a static offset
     - system at slow_cold before the tank starts: a 0.17 V settling offset of
       the buffer lifts pk 70 mV above ref, so a dead tank with a mismatch
       offset would release stage 1 and count its free-running frequency.
     - serious
     - Detect AC amplitude only.
     - div_start with static offsets of 0, 50 and 100 mV and no input, and the
       ratio's mismatch samples.
   * - 15
     - Buffer gain at 41 GHz short at slow
     - buffer_tran reads 1.58 at slow and 2.22 at slow_cold against 2.5.
     - serious
     - The gain stage's bandwidth at wcs and 125 C.
     - buffer_tran at every corner (buffer_gain_41g).
   * - 16
     - CI over its CPU time
     - The whole run took 304 CPU minutes, past the 120-minute CI limit on a
       2-core machine, because every tank bench simulated the whole macro.
     - serious
     - Tank benches carry the oscillator, the buffer, the divider's input
       stage with one stage behind it, and the control logic that selects the
       band. The whole macro runs in system alone.
     - The user time of .ci/run, recorded in the README.

4 Review of the next work
=========================

One reading of the specification, the plan, the locked limits and the work
planned after the first cut looked for what that work would leave broken.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A model row cannot catch a circuit slip
     - A coarse section drawn at half size raises the model's mid-band
       frequency by 8.5% in the model and in the extracted run alike, so the
       agreement row stays under 2%.
     - serious
     - Own rows on the model's tuning-end frequencies against the band
       windows at every corner, and the model-moving fault named on one of
       them.
     - The model bench, its rows model_low_bottom to model_high_top and the
       fault coarse_half_size, caught by model_low_bottom in CI.
   * - 18
     - Trimmed tank benches would lose the band decoder
     - With sel driven directly, a decoder that swaps codes 01 and 10 passes
       every tank bench, the low-band system run, the counts and the reset
       test.
     - serious
     - The tank benches keep selecting the band through sibro_ctrl in
       d_cosim, and the counter's bench checks sel, tst and div_rst for every
       band code.
     - osc_*, tune_* and idd select through sibro_ctrl, and the counter's
       testbench checks sel, tst and div_rst for all four band codes.
   * - 19
     - CI budget leaves no room for the model and flow
     - The corners at 150 CPU minutes leave nothing for the model bench at
       four corners, its fault, the counter's benches and the flow.
     - moderate
     - 110 CPU minutes after the corners and the drawn core, and a model
       bench of at most 2 CPU minutes a corner.
     - The user time of .ci/run, recorded in the README.
   * - 20
     - An own row out of reach blocks the release
     - varactor_q_high reads 10.1 against 25 at the kit's best rfmode=1
       geometry, with one attempt recorded.
     - moderate
     - Three recorded attempts and the row's out_of_reach records, and the
       high band's tank Q of about 6.5 stated in the datasheet.
     - varactor_q (every geometry and connection tried) and varactor_ac.
   * - 21
     - A dying ring reads as coverage
     - A tuning run started from an initial condition at a loop gain of 0.9
       decays with a 1.1 ns time constant and still reads about 150 mV in a
       1 ns window.
     - serious
     - At each tuning end the tank must hold at least 300 mV in two
       successive windows, the second no more than 2% below the first.
     - tune_low, tune_mid and tune_high.

5 Review of the redesigned input detection
==========================================

The divider's input section (bias, reset, detector and stage 1) was reviewed
before it landed by one reader who had only the specification and the chain's
part of the plan. Thirty-nine transients of the whole divider (without the
converter, counting sign changes of outp - outn) were run at typ, slow,
slow_cold and fast, with a fixed-seed mismatch set of 60 runs of the input
section at slow, 57 of which converged. That set ran with the earlier stage-1
latch. div_start itself, transient noise, parasitics and mismatch at the other
corners were not run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Power-up and tst rise release stage 1 with no input
     - With no input, g stays high for 3.7 to 5.2 ns after the supplies ramp.
       With tst rising after rst is released, outp - outn changes sign 7 to
       61 times, and 68 to 79 times with vdd 5 ns ahead of vtest.
     - serious
     - An arm timer, 37 fF charged by a 10 uA mirror of ibias and emptied
       while tst is low, gates a release latch in the vdd domain. The mean
       filter's caps return to vtest, the filter is 5 kohm, and a 200 kohm
       resistor takes g low while the comparator is under-biased.
     - div_start at four corners: no edge with no input after a release
       during the detector's settling, with tst late or with vtest late.
   * - 23
     - div_start's release cases do not test the detector at 125 C
     - At slow and slow_cold rel1 rises before the late input starts, and
       the idle cases leave about 0.2 ns against g falling at slow_cold.
     - moderate
     - Start the input at least 3 ns after the release and require rel1 to
       stay low until then.
     - div_start releases the reset at 1.5 ns and starts the input at
       4.8 ns; a toggle of stage 1 before the input fails the post.
   * - 24
     - Release takes 12 to 129 input cycles
     - From a 150 mV step, rel1 rises after 0.77 ns (fast, 16 GHz) to
       3.15 ns (slow, 41 GHz). The rectifier settles within 0.25 ns and the
       comparator's o1 slews at about 0.4 V/ns.
     - serious
     - A 32 kohm resistor from o1 to pa limits the first stage's swing, and
       the pair went to 10 um. The release is latched, so g only has to cross
       the thick-oxide inverter once.
     - div_start release_cycles, pending (detector_release).
   * - 25
     - Threshold near 150 mV at 125 C
     - The trip amplitude is 62 to 69 mV at -40 C, 77 to 83 mV at typ and
       101 to 116 mV at slow. At slow and 41 GHz a 150 mV input gives -42 mV
       at the comparator against +61 mV at rest.
     - serious
     - A lower trip ratio, checked with finding 26. A ratio of 1.3 fired
       the detector with no input during settling at typ and slow, so it
       stays at 1.5.
     - Pending (detector_threshold_hot).
   * - 26
     - Mismatch can fire the detector at rest or keep it off at 150 mV
     - At slow the comparator input spreads by 16 to 20 mV sd, and 3 of 29
       and 5 of 28 seeds had not fired within 5.5 ns at 0 and 100 mV offset.
     - serious
     - Several common-centroid units for each rectifier and replica npn,
       and a mismatch case at slow with 100 mV offset.
     - Pending (detector_mismatch).
   * - 27
     - Hold followers past the npn13G2 Vce limit
     - xqy and xqy1 carry 2.5 to 2.9 V once the hold lines fall.
     - serious
     - A thick-oxide nMOS follower sits 0.95 to 1.03 V below vtest, under
       the clock highs (design failures, entry 45). The npn13G2 diode stays
       biased at 25 uA, and a thick-oxide pMOS passes its level to the line.
     - make supply_order (commit 86a4d8e): the hold-line npn see only their
       Vbe, but stage 2's clock follower reaches 1.70 V at typ and 1.86 V at
       fast, pending (divider_npn_vce).
   * - 28
     - Thin-oxide replica drain above the core supply
     - The drain of xmnt settles at 1.38 to 1.65 V and peaks at 2.18 V with
       vtest after vdd.
     - moderate
     - A thick-oxide cascode xmct on xmnt, its gate two thick-oxide Vgs
       above ground.
     - DC runs of the input section at four corners (drain at 0.72 to
       0.87 V). supply_order does not probe a MOS drain, pending
       (bias_replica_overstress).
   * - 29
     - No hysteresis in the release
     - At slow g takes about 1.1 ns from 0.3 to 2 V. Noise near the
       threshold could re-hold stage 1 inside a count gate.
     - moderate
     - An SR latch of kit CMOS in the vdd domain, set by det once armed and
       cleared while run is low, drives rel1.
     - div and div_start at four corners.
   * - 30
     - Stale latch netlist in the build
     - The divide-by-2 netlist did not follow an edit of the latch, so the
       runs above used the earlier stage-1 tail.
     - moderate
     - The Makefile makes every divide-by-2 netlist depend on the latch.
     - make netlists.

The reviewer found sound the rest state with no input at every corner with 0
and 100 mV offset (g below 6 uV, hold1 at 1.47 to 1.97 V), the offset
cancellation without mismatch (under 1 mV at rest), the full drive of the
switch once fired (g at 2.08 to 2.65 V) and the held chain with vtest 5 ns
ahead of vdd.

6 Review of the drawn core and of the test-path plan
====================================================

The drawn core was read from a clean-clone CI run, the make targets' records
and a few reruns, and the plan for the test path was read with the last CI
run's figures and a few operating points, both against the test path's purpose:
a production tester that reads the tank through the counter. Each finding
below names the run that covers it. Findings 43 (the drawn front's pins) and
44 (the FoM with one band's power) are not taken up here.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Test-path npn13G2 above 1.6 V in steady test mode
     - make supply_order read stage 2's clock follower at 1.70 V (typ) and 1.86 V (fast), and the npn13G2v reset devices at 2.21 V (fast).
     - serious
     - The followers of each divide-by-2 share a collector resistor from vtest (design failures, entry 54); own rows test_path_vce and test_path_vce_hv.
     - entry at four corners (commit 889b0d9): 1.15 to 1.38 V and 1.24 to 1.79 V. make supply_order (commit 27ad4be with its bench changes, each corner's largest tank): 1.19 to 1.56 V and 1.23 to 1.80 V at four corners, both orders (SIBRO recorded verification, section 7.3).
   * - 32
     - The release depends on the buffer's common mode
     - Behind the real buffer at slow_cold a 300 mV tank never released stage 1 (make chain).
     - serious
     - An AC-coupled limiter replaces the detector (design failures, entries 51 to 53); the release rows drive the real buffer from the tank pins.
     - release at four corners (commit 889b0d9): 1.3 to 3.0 cycles. make chain (commit 0392a69): 256 at four corners behind a 297 to 307 mV tank, slow_cold included (SIBRO recorded verification, section 7.2).
   * - 33
     - The first edge comes late
     - Stage 1 first toggled 18 to 84 cycles after the input started, about 295 at slow and 41 GHz.
     - serious
     - The limiter clocks stage 1 from the first cycle; own rows release_18g2, release_36g and release_41g, at most 8 cycles.
     - release at four corners (commit 889b0d9), worst 2.99 cycles at slow and 41 GHz; make div_range reads 256 at 41 GHz at every corner.
   * - 34
     - A row's text claims more than its post measures
     - divider_start_18g2 said "from reset release" but counts from stage 1's first toggle.
     - moderate
     - The rows' text now says "from stage 1's first toggle"; the latency from the reset release is printed as release_ns.
     - div_start prints release_ns_18g2 and release_ns_36g (figures in the datasheet's results table); make release_phase steps the release through eight input phases, pending (divider_start_phase).
   * - 35
     - A slow start reads as a small tank
     - An osc post read its amplitude in a window that could still hold the ramp.
     - moderate
     - Every osc and tune post rejects a tank that moves by more than 2% between its last two windows, and prints startup_ns.
     - tests/test_post_tank.py; osc_low, osc_mid and osc_high.
   * - 36
     - Transistors outside the leaves
     - The divider's input section was 98 device cards of hand-written SPICE, and two copies of the divide-by-2.
     - moderate
     - Leaves sibro_divbias, sibro_divctl, sibro_divlim and one sibro_div2 with its sizes as instance parameters; spice/sibro_divider.spice only places them.
     - make netlists; every bench of the divider.
   * - 37
     - Tables say schematic where the core is extracted
     - signoff labels every bench of a models configuration "on the schematic".
     - moderate
     - The results tables carry a netlist column written from a table of the benches; a row whose bench names no netlist stops the tables.
     - tests/test_results.py; the README's and the datasheet's tables.
   * - 38
     - Crossings left failing
     - slow_bcs: stage 6 or 8 out of turn, buffer_gain_41g 2.20; fast_wcs: osc_mid stopped on a timestep.
     - serious
     - A divider bias that tracks its load resistor and VT: not built.
     - make crossings (commit 38d7582): osc_mid now runs at fast_wcs; slow_bcs pending (crossing_divider_hot, crossing_buffer_gain, divider_bias_ptat).
   * - 39
     - A release bound from the reset release cannot hold the 128
     - Stage 1 starts 11 to 12 cycles after the reset release by design, so counting from it would read 139 or more.
     - serious
     - The 8-cycle rows run from input start with the reset long released; release_ns is printed with its budget in the datasheet.
     - release and div_start.
   * - 40
     - The Vce row would sit in a bench that cannot show the overstress
     - The div bench has no buffer, one tst rise, no input and 150 mV.
     - serious
     - The entry bench: real buffer, the corner's largest tank at the tank pins, tst raised with div_rst following, four corners.
     - entry (about 40 to 75 CPU seconds a corner).
   * - 41
     - The planned benches overrun the CI budget
     - About 172 CPU minutes by the plan's figures.
     - serious
     - An idle-only mismatch deck (divider_idle), one power-up for the three release frequencies, and each new bench's CPU time stated.
     - The README's CI figures: 108.7 CPU minutes for the clean-clone .ci/run of commit dfa7010 on 8 cores, and 183.2 and 123.7 in two runs of 52f5fac; pending (ci_cpu_budget).
   * - 42
     - startup_ns and the growth check fail as first defined
     - At fast the tank reached 90% before the kick; at slow the high band still rose 20% at 7 ns.
     - moderate
     - startup_ns from the enabling event, osc runs past the slowest 90% point plus two windows, 2% between the last two windows.
     - osc_low, osc_mid and osc_high at four corners in CI.
   * - 45
     - The test path has no wire loads
     - The buffer, divider, converter and bias schematics carried none.
     - moderate
     - Ideal capacitors at about 0.1 fF/um on the signal nodes of every undrawn test-path leaf, each with its route beside it; the port route stays with the tank budget.
     - Every bench of the test path; pending (buffer_port_wire_load).
   * - 46
     - Phase-noise estimate omits the tail current's noise
     - fast: mirror flicker noise, 558 pA/rtHz at 109 MHz/mA, gives -87.0 dBc/Hz
     - serious
     - FM term in the model; degenerated mirrors at 400 uA and 1.6 mA
     - model, four corners: -93.4 to -96.9 dBc/Hz
   * - 47
     - Early first divider edges after a release
     - slow, one mismatch sample at 36 and 17.5 GHz: early first edge, short next interval
     - moderate
     - None in the circuit; the datasheet says first edges do not measure frequency
     - No bench

7 Found sound
=============

The reviewers found sound the port groups, the cancellation of the base drive
in the off modes, the mode values and tail currents at Q 12, the loss model
(about 2 ohm per winding and 633 ohm per port), the peak Vce of active and off
cores, the varactor gate stress, divider Vce at 2.75 V, the Gray-code crossing
and the CI time.

================
SIBRO datasheet
================

1 Description
=============

SIBRO is a tri-band LC VCO hard macro on IHP SG13G2. A lumped model of one
multimode coil with outer, inner and centre windings sets three bands. Each band
has its own cross-coupled npn13G2 core wired to the coil's four ports in the
polarity groups of its mode, and the band is chosen by enabling that core's tail
alone. The bases of a group are tied and AC-coupled from the ports of the other
group, so an enabled core gives negative conductance to its own mode only. MOS
varactors on the active core tune coarsely, and the varactors of the off cores
tune finely. A test buffer, a divide-by-256 CML chain on the 2.5 V test supply and
an AC-coupled converter give div_clk, which the on-macro counter measures against
a 100 MHz reference. Nothing is trimmed, so every figure is untrimmed.

2 Pins
======

The macro's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 56

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd
     - supply
     - 1.14 to 1.32 V
     - core supply, fed to the coil's centre-winding tap
   * - vtest
     - supply
     - 2.25 to 2.75 V
     - test supply of the buffer and the divider chain
   * - vss
     - ground
     -
     - ground and substrate
   * - iref
     - input
     - vdd
     - 100 uA reference current into the macro
   * - vtune
     - input
     - 0.1 V to vdd - 0.1 V
     - coarse tuning of the active core, frequency rises with vtune
   * - vfine
     - input
     - 0 to vdd
     - fine tuning on the off cores' varactors, at most a quarter of vtune's effect
   * - band[1:0]
     - input
     - vdd CMOS
     - band select, section 3
   * - test_en
     - input
     - vdd CMOS
     - powers the buffer, divider and converter
   * - clk_ref
     - input
     - vdd CMOS
     - 100 MHz counter reference
   * - rst_n
     - input
     - vdd CMOS
     - asynchronous reset of the counter, holds the divider in reset
   * - start
     - input
     - vdd CMOS
     - a rising edge opens a counter gate
   * - gate[15:0]
     - input
     - vdd CMOS
     - gate length in clk_ref cycles
   * - count[16:0]
     - output
     - vdd CMOS
     - divided edges counted over the last gate
   * - done
     - output
     - vdd CMOS
     - high once the gate has closed, until the next start
   * - edge_lsb[1:0]
     - output
     - vdd CMOS
     - low two bits of the div_clk-domain Gray edge count, for test
   * - div_clk
     - output
     - vdd CMOS
     - tank frequency divided by 256, low when idle

3 Band selection
================

The band code selects one core, and with it one coil mode. The table below is the
only definition of the band codes, and the control logic, the bias block and
every bench follow it.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 14 12 12 14

   * - band[1:0]
     - sel bit
     - Core
     - Coil mode
     - Group A
     - Group B
     - Centre
   * - 00
     - sel[0]
     - core_even
     - even
     - p1, p2
     - p3, p4
     - 18.50 GHz
   * - 01
     - sel[1]
     - core_exp
     - expansion
     - p1, p4
     - p2, p3
     - 23.90 GHz
   * - 10
     - sel[2]
     - core_odd
     - odd
     - p1, p3
     - p2, p4
     - 34.75 GHz
   * - 11
     - none
     - all off
     -
     -
     -
     - divider held in reset

Each mode inductance is set by the tank capacitance that a port carries when
its band sits at its centre, so that the band is centred on the extracted core.
The budget is stated for each band, because the modes load the drawn core
differently. The odd mode, in which neighbouring ports swing in antiphase,
needs 7.0 fF more than the even mode.
The coil model gives the mode inductances below between the joined groups, each
with a Q of 12 at its band centre, and python3 -m sibro.coil solves the model's
elements from the table. The outer and inner windings are 400 pH each with a
coupling of 0.569, above the 0.51 of the coils of the tri-band reference
(S. Oh and J. Oh, "Miniaturized mmWave Tri-Band VCO Using Self- and
Mutual-Mode-Controlled Inductor", section II), and this coupling is a property
of the model. The expansion-mode value comes from the model's inductance matrix.

.. list-table::
   :header-rows: 1

   * - Mode
     - Centre
     - Tank capacitance per port
     - Inductance
     - Q
   * - even
     - 18.50 GHz
     - 235.9 fF
     - 313.7 pH
     - 12
   * - expansion
     - 23.90 GHz
     - 237.5 fF
     - 186.7 pH
     - 12
   * - odd
     - 34.75 GHz
     - 242.9 fF
     - 86.4 pH
     - 12

The tuning curves of the three bands at the four corners are shown below. The
lines come from the behavioural model (section 9), fitted at each corner on the
extracted core, and the points are the tuning ends of the extracted-core
transistor runs (tune_low, tune_mid and tune_high). The grey bands are the
specification's windows. The model's curves come from signoff sim of the model
bench at commit 86a4d8e, and the points from the clean-clone CI run of the
same commit.

.. figure:: tuning.png

   Tuning curves from the model (lines) and tuning ends from the extracted
   core's transistor runs (points), at typ, slow, slow_cold and fast.

4 Electrical characteristics
============================

Every row of the specification and of the project's own configuration is
listed, with the run that made its figures. The table between the results
markers is written by python3 -m sibro.results from the run's spec folder. A row
that reads "not measured" has a corner at which its bench gave no figure; the
sign-off pending list says which corner and why.

.. figure:: system_typ.png

   Whole-circuit run at typ (system bench, schematic test path and logic with
   the extracted core, commit 86a4d8e): low-band start-up after the 3 ns kick,
   rst_n rising at 4 ns, the chain released once its arm timer has run, the
   first divided edge and the counter's edge_lsb[0] registering it.

.. results-begin

From the signoff runs of signoff/sibro.toml and signoff/sibro_cores.toml in .ci/run on a clean clone of commit af35520, 2026-12-26, with the drawn core extracted in every bench that places it. Worst is over every corner and sample that the row is judged at, and the margin is its distance inside the nearer limit, in the row's unit.

.. list-table::
   :header-rows: 1
   :widths: 16 18 8 18 8 20 12

   * - Row
     - Limit
     - typ
     - Worst (where)
     - Margin
     - Netlist
     - Status
   * - low_band_bottom
     - at most 18.2 GHz
     - 17.92
     - 18.012 (fast)
     - 0.188
     - extracted core, rest schematic
     - met
   * - low_band_top
     - at least 18.8 GHz
     - 19.3
     - 18.974 (slow)
     - 0.174
     - extracted core, rest schematic
     - met
   * - mid_band_bottom
     - at most 23.5 GHz
     - 23.15
     - 23.334 (fast)
     - 0.166
     - extracted core, rest schematic
     - met
   * - mid_band_top
     - at least 24.3 GHz
     - 24.89
     - 24.434 (slow)
     - 0.134
     - extracted core, rest schematic
     - met
   * - high_band_bottom
     - at most 34.3 GHz
     - 33.67
     - 33.99 (fast)
     - 0.31
     - extracted core, rest schematic
     - met
   * - high_band_top
     - at least 35.2 GHz
     - 36.13
     - 35.471 (slow)
     - 0.271
     - extracted core, rest schematic
     - met
   * - mid_band_bottom_stretch
     - at most 23 GHz
     - 23.15
     - 23.334 (fast)
     - -0.334
     - extracted core, rest schematic
     - missed (stretch)
   * - mid_band_top_stretch
     - at least 24.5 GHz
     - 24.89
     - 24.434 (slow)
     - -0.066
     - extracted core, rest schematic
     - missed (stretch)
   * - startup_low
     - at least 300 mV
     - 686.2
     - 577.66 (slow_cold)
     - 277.7
     - extracted core, rest schematic
     - met
   * - startup_mid
     - at least 300 mV
     - 706.9
     - 596.69 (slow_cold)
     - 296.7
     - extracted core, rest schematic
     - met
   * - startup_high
     - at least 300 mV
     - 719.4
     - 543.91 (slow)
     - 243.9
     - extracted core, rest schematic
     - met
   * - startup_mid_mismatch
     - at least 300 mV
     - 706.9
     - 697.88 (typ sample 6)
     - 397.9
     - extracted core, rest schematic
     - met
   * - vce_low
     - at most 1.6 V
     - 1.044
     - 1.0918 (fast)
     - 0.5082
     - extracted core, rest schematic
     - met
   * - vce_mid
     - at most 1.6 V
     - 1.09
     - 1.1346 (fast)
     - 0.4654
     - extracted core, rest schematic
     - met
   * - vce_high
     - at most 1.6 V
     - 1.17
     - 1.2194 (fast)
     - 0.3806
     - extracted core, rest schematic
     - met
   * - core_current
     - at most 10 mA
     - 9.228
     - 9.2276 (typ)
     - 0.7724
     - extracted core, rest schematic
     - met
   * - divider_ratio
     - at least 256, at most 256 cycles
     - 256
     - 256 (typ)
     - 0
     - schematic
     - met
   * - divider_ratio_mismatch
     - at least 256, at most 256 cycles
     - 256
     - 256 (typ sample 1)
     - 0
     - schematic
     - met
   * - phase_noise
     - at most -92 dBc/Hz
     - -95.34
     - -93.435 (fast)
     - 1.435
     - model
     - met
   * - phase_noise_stretch
     - at most -98 dBc/Hz
     - -95.34
     - -95.341 (typ)
     - -2.659
     - model
     - missed (stretch)
   * - model_agreement
     - at most 2 %
     - 0.01075
     - 0.055633 (slow)
     - 1.944
     - model
     - met
   * - function_typ
     - at least 1, at most 1 edges
     - 1
     - 1 (typ)
     - 0
     - extracted core, rest schematic, counter RTL
     - met
   * - function
     - at least 1, at most 1 edges
     - 1
     - 1 (typ)
     - 0
     - extracted core, rest schematic, counter RTL
     - met
   * - counter_low
     - at most 1 counts
     - 0.4971
     - 0.4971 (typ)
     - 0.5029
     - counter RTL
     - met
   * - counter_mid
     - at most 1 counts
     - 0.6205
     - 0.6205 (typ)
     - 0.3795
     - counter RTL
     - met
   * - counter_high
     - at most 1 counts
     - 0.9348
     - 0.9348 (typ)
     - 0.0652
     - counter RTL
     - met
   * - logic_bench
     - at most 0 failures
     - 0
     - 0 (typ)
     - 0
     - counter RTL
     - met
   * - logic_reset
     - at most 0 outputs
     - 0
     - 0 (typ)
     - 0
     - counter RTL
     - met
   * - flow_route
     - at most 0 violations
     - 0
     - 0 (typ)
     - 0
     - routed counter
     - met
   * - flow_derate
     - at least 5 %
     - 5
     - 5 (typ)
     - 0
     - routed counter
     - met
   * - flow_setup_slow
     - at least 0 ns
     - 2.795
     - 2.7954 (typ)
     - 2.795
     - routed counter
     - met
   * - flow_hold_slow
     - at least 0 ns
     - 0.2539
     - 0.2539 (typ)
     - 0.2539
     - routed counter
     - met
   * - flow_setup_fast
     - at least 0 ns
     - 4.814
     - 4.814 (typ)
     - 4.814
     - routed counter
     - met
   * - flow_hold_fast
     - at least 0 ns
     - 0.1058
     - 0.1058 (typ)
     - 0.1058
     - routed counter
     - met
   * - cores_startup_mid
     - at least 300 mV
     - 710.5
     - 601.78 (slow_cold)
     - 301.8
     - extracted core
     - met
   * - coil_l_low
     - at least 310.56, at most 316.84 pH
     - 313.7
     - 313.74 (typ)
     - 3.1
     - coil model
     - met
   * - coil_l_mid
     - at least 184.83, at most 188.57 pH
     - 186.7
     - 186.72 (typ)
     - 1.85
     - coil model
     - met
   * - coil_l_high
     - at least 85.54, at most 87.26 pH
     - 86.36
     - 86.358 (typ)
     - 0.818
     - coil model
     - met
   * - coil_q_low
     - at least 11.4, at most 12.6
     - 12
     - 12 (typ)
     - 0.6
     - coil model
     - met
   * - coil_q_mid
     - at least 11.4, at most 12.6
     - 12
     - 12 (typ)
     - 0.6
     - coil model
     - met
   * - coil_q_high
     - at least 11.4, at most 12.6
     - 12
     - 12 (typ)
     - 0.6
     - coil model
     - met
   * - varactor_q_high
     - at least 25
     - 9.972
     - 9.6221 (fast)
     - -15.38
     - schematic
     - missed
   * - varactor_layout_q
     - at least 0.9, at most 1.2
     - 1.107
     - 1.1098 (slow)
     - 0.0902
     - extracted core against schematic
     - met
   * - bias_line_drop
     - at most 30 mV
     - 1.004
     - 3.8386 (slow)
     - 26.16
     - extracted core, rest schematic
     - met
   * - bias_tail_low
     - at least 0.15 V
     - 0.3624
     - 0.24926 (slow_cold)
     - 0.09926
     - extracted core, rest schematic
     - met
   * - bias_tail_mid
     - at least 0.15 V
     - 0.3496
     - 0.2392 (slow_cold)
     - 0.0892
     - extracted core, rest schematic
     - met
   * - bias_tail_high
     - at least 0.15 V
     - 0.3193
     - 0.21516 (slow_cold)
     - 0.06516
     - extracted core, rest schematic
     - met
   * - divider_input_low
     - at least 150 mV
     - 577.7
     - 491.84 (slow_cold)
     - 341.8
     - extracted core, rest schematic
     - met
   * - divider_input_mid
     - at least 150 mV
     - 565.8
     - 473.75 (slow)
     - 323.8
     - extracted core, rest schematic
     - met
   * - divider_input_high
     - at least 150 mV
     - 538.9
     - 411.54 (slow)
     - 261.5
     - extracted core, rest schematic
     - met
   * - buffer_gain_16g
     - at least 2.5
     - 6.572
     - 4.7266 (slow)
     - 2.227
     - schematic
     - met
   * - buffer_gain_41g
     - at least 2.5
     - 4.578
     - 2.6236 (slow)
     - 0.1236
     - schematic
     - met
   * - divider_start_18g2
     - at least 128, at most 128 cycles
     - 128
     - 128 (typ)
     - 0
     - schematic
     - met
   * - divider_start_36g
     - at least 128, at most 128 cycles
     - 128
     - 128 (typ)
     - 0
     - schematic
     - met
   * - divider_idle
     - at most 0 edges
     - 0
     - 0 (typ)
     - 0
     - schematic
     - met
   * - divider_idle_mismatch
     - at most 0 edges
     - 0
     - 0 (slow sample 1)
     - 0
     - schematic
     - met
   * - release_18g2
     - at most 8 cycles
     - 1.427
     - 1.5898 (slow)
     - 6.41
     - schematic
     - met
   * - release_36g
     - at most 8 cycles
     - 1.802
     - 2.0949 (slow)
     - 5.905
     - schematic
     - met
   * - release_41g
     - at most 8 cycles
     - 1.876
     - 2.9913 (slow)
     - 5.009
     - schematic
     - met
   * - test_path_vce
     - at most 1.6 V
     - 1.285
     - 1.3792 (fast)
     - 0.2208
     - schematic
     - met
   * - test_path_vce_hv
     - at most 2.2 V
     - 1.555
     - 1.7967 (fast)
     - 0.4033
     - schematic
     - met
   * - test_current
     - at most 30 mA
     - 23.01
     - 29.487 (fast)
     - 0.513
     - extracted core, rest schematic, counter RTL
     - met
   * - model_low_bottom
     - at most 18.2 GHz
     - 17.93
     - 18.005 (fast)
     - 0.195
     - model
     - met
   * - model_low_top
     - at least 18.8 GHz
     - 19.27
     - 18.988 (slow)
     - 0.188
     - model
     - met
   * - model_mid_bottom
     - at most 23.5 GHz
     - 23.18
     - 23.318 (fast)
     - 0.182
     - model
     - met
   * - model_mid_top
     - at least 24.3 GHz
     - 24.9
     - 24.48 (slow)
     - 0.18
     - model
     - met
   * - model_high_bottom
     - at most 34.3 GHz
     - 33.71
     - 33.935 (fast)
     - 0.365
     - model
     - met
   * - model_high_top
     - at least 35.2 GHz
     - 36.15
     - 35.542 (slow)
     - 0.342
     - model
     - met

.. results-end

5 Counter
=========

5.1 Reading
-----------

A rising edge on start opens a gate of gate[15:0] clk_ref cycles. The counter
samples its synchronised Gray edge count at the gate's open and close and
reports the difference on count[16:0]. done rises on the (gate + 3)th clk_ref
edge after start and falls when the next gate opens. Seventeen bits hold a
65,535-cycle gate at 41 GHz. div_clk may run with a period down to 6.2 ns.

The counter counts whole div_clk edges, and div_clk is the tank divided by 256,
so a gate of G cycles reads the tank in steps of 25.6 GHz / G. At the
production gate of 1,024 cycles (10.24 us) a reading N means a tank frequency
of N x 25 MHz. The quantisation error is less than one step, so the tank
frequency lies within 25 MHz of N x 25 MHz, plus the tank frequency times the
relative error of the 100 MHz reference.

A second rising edge on start while a gate is open opens it again from that
edge. A start held high through reset opens one gate when rst_n is released,
because the start synchroniser leaves reset low. Asserting rst_n clears count
and done at once and ends an open gate, which then never closes. A zero gate
raises done three clk_ref edges after start, with a zero count.

5.2 Testbench
-------------

The self-checking testbench runs sibro_ctrl in Icarus with clk_ref at 100 MHz
and a model of the divider chain. The model holds div_clk low while div_rst is
high, and after the release gives the tank frequency divided by 256, with the
first rising edge 128 tank cycles after it. The reset release and every start
are delayed from the clk_ref grid by 0.01 to 9.99 ns, drawn with a fixed seed,
so the phase of div_clk is unrelated to the reference. Each band is read at
vtune 0.1 V, vdd / 2 and vdd - 0.1 V, at the model's frequencies for the
corner, and a reading passes within one count of the tank frequency.

The cases and their results are given in the table below. They come from
python3 -m sibro.counter bench --ghz 17.91 18.5 19.1 23.17 23.9 24.91 34.2
34.75 35.6 at commit ede3554, which takes the nine tank frequencies from the
command line in place of the model's. All 33 checks passed.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - Case
     - Stimulus
     - Check
     - Result
   * - Band decode
     - band 00 to 11, with test_en and rst_n at both levels
     - sel as in section 3, tst high for test_en high and band not 11, div_rst
       high for rst_n low or tst low
     - 16 of 16 passed
   * - Low band
     - 17.91, 18.5 and 19.1 GHz, 1,024-cycle gate
     - reading within one count
     - 717, 740 and 764, worst error 0.60 count
   * - Mid band
     - 23.17, 23.9 and 24.91 GHz, 1,024-cycle gate
     - reading within one count
     - 927, 956 and 997, worst error 0.60 count
   * - High band
     - 34.2, 34.75 and 35.6 GHz, 1,024-cycle gate
     - reading within one count
     - 1,368, 1,390 and 1,424, worst error 0.00 count
   * - Longest gate
     - 16.3 and 39.4 GHz, 65,535-cycle gate
     - reading within one count, so the 17-bit count does not wrap
     - 41,728 and 100,862, errors 0.64 and 0.46 count
   * - Zero gate
     - gate 0 at 23.9 GHz
     - done 3 edges after start, count 0
     - passed
   * - Start through reset
     - start high before and after the release of rst_n, 18.5 GHz
     - one gate over three gate lengths, reading within one count
     - one gate, 740
   * - Start while open
     - a second start about 310 cycles into a gate, 23.9 GHz
     - done 1,027 edges after the second start, reading within one count
     - 1,027 edges, 956
   * - Reset mid-gate
     - rst_n asserted 500 cycles into a gate, 34.75 GHz
     - count and done cleared, div_rst high and div_clk low at once, no done
       over two gate lengths, the next gate within one count
     - passed, 1,390

The testbench prints the worst error of each band in counts
(counter.error_low_counts, counter.error_mid_counts, counter.error_high_counts)
and the number of failed checks (counter.failures).

5.3 Reset
---------

The reset test starts sibro_ctrl from power-up with band and gate floating (z)
and every other input unknown (x). When rst_n is asserted every input is
driven, as a tester would. From 1 ps later each of the 25 output bits is
checked at every change and every clk_ref edge, while the counter is reset,
released, run through a gate at each band code, a zero gate and a reset
mid-gate. At power-up 22 bits are unknown. sel is not, because the decoder's
default case takes a floating band to 000 in simulation. After rst_n is asserted none is (reset.unknown_outputs = 0, from
python3 -m sibro.counter reset at commit ede3554).

6 Test mode and start-up
========================

With test_en high and a valid band, tst biases the buffer, the divider and the
converter. While rst_n is low, band is 11 or tst is low, the divider is held in
reset and div_clk stays low. The whole chain also waits for an arm timer, a
15 fF capacitor charged from a mirror of ibias once tst, vtest and the bias are
up, so that no latch is let go while its tail current is still rising. The hold
line of stages 2 to 8 falls first and stage 1's follows through a 20 kohm,
37 fF delay, so stages 2 to 8 are released before stage 1. With nominal
devices the first div_clk edge comes 128 input cycles after stage 1's first
toggle. At slow with mismatch a sample was seen failing this. The held outputs
of the later stages had decayed towards balance before stage 1 was let go, so
the first edge came early and the next interval was short before the chain
settled to 256. The first edges after a release therefore do not measure the
frequency. The reading over a gate opened as section 5 describes is not
affected.

Stage 1 is clocked by a limiter (sibro_divlim): an input pair on 2 mA, AC-coupled
through 80 fF with a 3 mV built-in offset, and a cross-coupled pair whose tail
is a 2.0 kohm resistor. While the input is still, whatever its static offset,
the cross pair latches the output in the state that the offset picks, so stage
1 never sees the balanced clock on which a CML divider free-runs. A running
input of 150 mV overdrives the latch. The resistor's current rises as Vbe falls,
which keeps the latch's loop gain above 1 at 125 C, where a sink that tracks
the tails did not latch (design failures, entry 53).

Two figures describe the start. From the reset release with the tank already
running, as a tester applies them, stage 1 first toggles after release_ns, whose
budget is 2.5 ns. From the start of an input with the reset long released,
stage 1 must toggle within 8 input cycles (rows release_18g2, release_36g and
release_41g, driven through the buffer from the tank pins at 300 mV in each
band's mode pattern). With no input the chain gives no edge over 10 ns after
the release at a static offset of 0, 50 or 100 mV at the divider input, with
tst rising after the release, or with vtest after vdd (divider_idle). The
figures of these rows are in the results table of section 4, with the run that
made them. Because stage 1 leaves its reset over about 0.15 ns while the
input runs, the first edge can come a count early when the release meets the
input at an unlucky phase; make release_phase steps the release through eight
phases of 36 GHz and records how many miss (SIBRO recorded verification), and
the sign-off pending list keeps it open.

The chain is one divide-by-2 leaf (sibro_div2) on one parametrised latch,
placed eight times with sizes tapered by the rate each stage sees, as the table
below gives; a finger carries about 40 uA at typ, and each load grows as its
tail shrinks, so stages 2 to 8 each swing about 150 mV a side. Each stage's clock followers share a collector resistor from
vtest, which keeps their Vce at or below 1.6 V on entering test mode (row
test_path_vce). With either supply first by 1 us and tst toggled, make
supply_order (commit 27ad4be with its bench changes, each corner's largest
tank, schematic test path) read at most 1.556 V on an npn13G2 and 1.796 V on
an npn13G2v of the test path at four corners.

.. list-table::
   :header-rows: 1

   * - Stages
     - Input
     - Latch tail
     - Load
     - Follower sinks
     - Follower collector
   * - 1
     - 16 to 41 GHz
     - 24 fingers, about 0.96 mA
     - 0.85 um rppd, 290 ohm
     - 16 fingers, about 0.64 mA each
     - 150 ohm
   * - 2
     - up to 20.5 GHz
     - 12 fingers, about 0.48 mA
     - 1 um rppd, 335 ohm
     - 4 fingers
     - 500 ohm
   * - 3
     - up to 10.3 GHz
     - 8 fingers
     - 1.5 um rppd, 480 ohm
     - 4 fingers
     - 500 ohm
   * - 4
     - up to 5.1 GHz
     - 6 fingers
     - 2 um rppd, 630 ohm
     - 2 fingers
     - 500 ohm
   * - 5
     - up to 2.6 GHz
     - 4 fingers
     - 3 um rppd, 930 ohm
     - 2 fingers
     - 500 ohm
   * - 6 to 8
     - up to 1.3 GHz
     - 3 fingers
     - 4 um rppd, 1.2 kohm
     - 1 finger
     - 500 ohm

The converter's coupled inputs are clamped to vss while tst is low, and the
clamps and a hold switch on the comparator output engage within 0.5 ns of tst
falling, before the divider's outputs rise towards vtest. When tst rises, a
copy of the converter's own tail bias charges a 31 fF capacitor, and the clamps
and the output gate are released when it passes the inverter threshold. The
delay therefore counts from the bias and holds when tst comes up together with
vdd. It is 2.5 ns from tst at fast, 3.2 ns at typ and 5.0 ns at slow_cold
(supply_order, commit fc6e07f). The input pair's well is held at vss by
195 kohm while vdd is absent. div_clk has a duty of 47% at typ (div, commit
fc6e07f).

Each cascode emitter of the buffer's gain stage has a Vbe-multiplier clamp to
the pair's tail, set near 1.5 Vbe. It is off at the standing point and takes
the bleed current while its side of the pair is switched off, or while the
tail has no headroom during a vtest ramp, so that the pair's Vce stays below
1.6 V. In a transient of the buffer alone at 18.5 GHz it lowered the
differential swing behind a 0.6 V tank by about 10% and left the swing behind
a 0.3 V tank unchanged.

The benches start the oscillator with a stated 10 uA, 10 ps current pulse into
p1 at 3 ns, because ngspice devices make no noise in a transient.

7 Drawn core
============

7.1 Floorplan
-------------

The three cores, their varactor networks and their fourteen tail units are
drawn as one cell, sibro_cores, by layout/sibro_cores.tcl in Magic. The
npn13G2 (Nx = 2) and the rppd bias feeds are the kit's PCells, kept exactly as
drawn, and the MOS devices and MIM capacitors come from Magic's generators for
the kit. The cell is 76.9 um wide and 136.0 um tall (10,454 um2 of bounding
box). Its ports are labelled on metal in the top cell. The tank ports p1 to p4
are TopMetal1 stripes, 1.8 um wide at a 9.5 um pitch, which end at the top edge
that faces the coil. Every other port ends at the bottom edge.

Each stripe runs down one column, and the column holds everything of the
design that sits on its port. From the top edge down, the column carries nine
varactor rows (one finger of each fine section, then two rows of 12 fingers
for each coarse section), one npn13G2 of each core with its collector
stacked straight up to the stripe, and below each npn13G2 the coupling
capacitor whose top plate is the stripe. The control bars of the varactor rows
run across all four columns to the control lines on the right, where the six
decoupling capacitors stand. The core rows (even, expansion, odd from the top)
each carry two base lines and one emitter line across the columns. The tail
units fill seven rows below the cores, two units to a row, and feed the
emitter lines through risers on both sides.

.. figure:: layout_cores.png

   The drawn core (make picture, from the layout of commit 06903d2).
   Varactor rows at the top edge, core rows, tail units at the bottom,
   decoupling capacitors and control lines on the right.

7.2 Matching
------------

Every port sees the same column, so each core reaches p1 to p4 with equal
wiring and the base drive of the cores that are off still cancels. The four
transistors of a core lie in one row and differ only in which base line their
base and capacitor take. The expansion core's groups (p1, p4 and p2, p3) sit
in common centroid. The port order fixes the rest, so the odd core's groups
alternate and the even core's groups lie side by side. The two base lines of a core are antiphase, so they run 1.9 um
apart, which leaves 9.2 fF of wiring on each base with 1.6 fF between the two.
The tail units of each core share one row centroid in the tail array, and
every core has units on both sides of it. The emitter lines are doubled on
metals 3 and 4 between the stripes and fed from both ends. The outer ports p1 and p4
couple to one neighbour only, so their capacitance to vss is 1.6 fF higher
than that of p2 and p3, while every port's total is within 0.2 fF of the
others.

7.3 Extraction
--------------

`make extract` runs `signoff extract` and then layout/rfmode.py, which puts
rfmode=1 on every varactor finger, checks the 300 fingers against the
schematic port by port and section by section, and merges parallel fingers of
equal nets and geometry into one card with m. The kit's post-layout MOS model
leaves the gate fringe and part of the overlap to the extractor, and Magic
extracts neither, so the RF netlist keeps the kit's pre-layout estimate of
them (design failures, entry 20).

The extracted wiring on each tank port is given below, from the signoff run of
signoff/sibro_cores.toml at commit 6cede77. The 28-finger coarse sections of
commit a0aa96c gave 31.7 to 32.0 fF.

.. list-table::
   :header-rows: 1

   * - Wiring of each port to
     - p1 and p4
     - p2 and p3
   * - vss
     - 11.8 fF
     - 10.1 fF
   * - the coarse control lines
     - 8.8 fF
     - 8.8 fF
   * - the fine control lines
     - 1.7 fF
     - 1.7 fF
   * - the tails
     - 2.9 fF
     - 2.9 fF
   * - the neighbouring ports
     - 1.6 fF
     - 3.2 fF
   * - the base lines and others
     - 2.5 to 2.6 fF
     - 2.7 fF
   * - total
     - 29.2 to 29.4 fF
     - 29.4 fF

The varactor_layout bench drives the extracted core and its schematic side by
side in the even mode, with every core off and the coarse sections at 0.1 V.
At typ and 34.75 GHz the extracted port reads 315.2 fF with a Q of 13.9, and
the schematic port reads 286.5 fF with a Q of 12.6, a Q ratio of 1.11
(signoff sim of varactor_layout at typ, commit 6cede77). A netlist without
rfmode reads 2.6. The own row varactor_layout_q holds the ratio between 0.9
and 1.2.

The high-band tank Q is therefore about 6.4, the coil's 12 in parallel with
the extracted port's 13.9 (1/Q = 1/12 + 1/13.9), and not the 9 that the tank
budget assumed. The coarse varactor reaches only 9.6 to 10.2 at 34.75 GHz with
rfmode=1 (varactor_ac, four corners, clean-clone run of commit 906d298), against
the 25 of its own row, which stays open with three recorded attempts. The high
band still starts with at least 505.8 mV (osc_high, slow, same run).

7.4 Extracted core against the schematic
----------------------------------------

The extracted core starts in the mid band at every corner with the coil model,
the bias block and sel1 driven through a kit buffer cell. The figures below
come from cores_mid (vtune at vdd/2) in the signoff run of
signoff/sibro_cores.toml at commit 6cede77, which passes the sign-off's DRC and
LVS, the row and both faults.

.. list-table::
   :header-rows: 1

   * - Corner
     - amp_mv
     - freq_ghz
   * - typ
     - 687.6
     - 24.21
   * - slow
     - 585.1
     - 23.98
   * - slow_cold
     - 545.3
     - 24.22
   * - fast
     - 819.5
     - 24.25

The whole-macro benches of signoff/sibro.toml simulate the extracted core. The
tables below give their figures at every corner (signoff sim of each bench at
each corner, commit 6cede77). The tuning ends are given first.

.. list-table::
   :header-rows: 1

   * - Corner
     - Low band
     - Mid band
     - High band
   * - typ
     - 17.91 to 19.30 GHz
     - 23.17 to 24.91 GHz
     - 33.70 to 36.15 GHz
   * - slow
     - 17.76 to 18.99 GHz
     - 22.91 to 24.46 GHz
     - 33.25 to 35.51 GHz
   * - slow_cold
     - 17.79 to 19.09 GHz
     - 22.99 to 24.63 GHz
     - 33.41 to 35.78 GHz
   * - fast
     - 17.99 to 19.53 GHz
     - 23.36 to 25.24 GHz
     - 34.00 to 36.52 GHz

Every band covers its window at every corner with no wire load on the route
to the buffer's taps. With the 5 fF estimate on each port, the three band tops
at slow fall below their limits (signoff/pending, buffer_port_wire_load).
Without it, the closest ends are the mid
band's bottom at fast and top at slow, 0.6% inside the window, and the high
band's ends at fast and slow, 0.9% inside.

The steady amplitude after power-up and the peak Vce of the oscillator benches
are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - osc_low amp_mv
     - osc_mid amp_mv
     - osc_high amp_mv
     - Highest vce_peak_v
   * - typ
     - 664.4
     - 685.3
     - 703.5
     - 1.17
   * - slow
     - 589.2
     - 580.2
     - 528.6
     - 1.06
   * - slow_cold
     - 516.5
     - 535.6
     - 528.6
     - 1.14
   * - fast
     - 787.4
     - 815.2
     - 866.2
     - 1.25

With 10 mismatch samples at typ, the osc_mid runs give 697.9 to 723.8 mV
(clean-clone CI run of commit abef3ae). A sample that stopped on a
timestep too small in the buffer's cascode at commit 6cede77 (design failures,
entry 33) runs through after the buffer's cascode clamps and the divider's
rework. Which of the two changes cleared it was not tested.

The core draws 9.23 mA in the high band at typ (idd, clean-clone CI run of
commit abef3ae), of which the bias block takes 2.6 mA: its mirrors run at
400 uA and 1.6 mA for their noise (section 9.2), and the test reference copy at
100 uA. The tail Vds is least at slow_cold, 0.215 V in the high band (bias_dc,
same run). The varactor gate sees at most 1.60 V, at the high band's top end
at fast (tune_high, same run).

8 Counter layout
================

The control logic of rtl/sibro_ctrl.sv is synthesised, placed and routed by
the stock OpenROAD flow on the kit's standard cells (`make flow`, which runs
python3 -m sibro.flow on the settings in flow/). div_clk is timed at 6.2 ns
and clk_ref at 10 ns. The routed layout is then timed at the slow (1.08 V,
125 C) and the fast (1.32 V, -40 C) Liberty corner, each loaded alone, with
parasitics extracted from the routed wires and their capacitance scaled by
1.12 at slow and 0.88 at fast. A derate of 5% applies early and late to every
cell and net delay, and the flow reads it back from the ratio of the worst
paths' arrivals with and without it.

The two clocks are unrelated, so the paths between them and from the ports
are bounded rather than timed against a clock. The bounds are given below.
Clock latency is left out of each, and none of these paths has a hold check.

.. list-table::
   :header-rows: 1

   * - Paths
     - Bound
   * - Gray edge count into the first synchroniser stage
     - 6.2 ns
   * - rst_n, band and test_en to every endpoint
     - 6.2 ns
   * - start and gate to the clk_ref registers
     - 10 ns
   * - registers to count, done and edge_lsb
     - 6.2 ns

The 6.2 ns bound on the Gray count keeps the 17 bits within one div_clk
period of each other at the first synchroniser stage. gate must be steady from
the rise of start until done is set.

The implementation figures below come from make flow at commit e8d89fb. The
run took 122 s of user CPU time and 8 s of system time on one thread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Standard cells, fillers aside
     - 748, of which 141 registers and 40 clock buffers
   * - Cell area
     - 13,626 um2
   * - Die
     - 200 x 200 um, core 160 x 155 um, 55% used
   * - Detailed-route violations
     - 0
   * - Gray count into the first stage, slow
     - at most 0.33 ns against 6.2 ns

The worst slack at each corner is given below. The worst setup path ends at
edges[16], the top bit of the binary edge count, and the worst hold path
ends at the second stage of the reset synchroniser.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
   * - slow
     - 2.795 ns
     - 0.254 ns
   * - fast
     - 4.814 ns
     - 0.106 ns

9 Behavioural model
===================

The behavioural model (sibro/model.py) gives the tank frequency of each band
against vtune, the phase noise at 1 MHz offset from 23.9 GHz, and the counter's
reading. It is fitted at one corner from block simulations that it runs at that
corner on the extracted core, so every model figure belongs to the corner and
the netlist that signoff hands it. The model bench (model in
signoff/sibro.toml) fits the model, runs the mid band as transistors and prints
the figures of section 9.4.

9.1 Frequency
-------------

Each band is a parallel tank between its two port groups, and its frequency is
solved from

.. math::

   f = \frac{1}{2\pi\sqrt{L_{mode}(f)\,C(v_{tune}, f)}}

L_mode(f) comes from the coil's admittance between its joined groups, as on
the coil_ac bench, from 0.7 to 1.4 times the band centre. At the band centres
it reads 313.74, 186.72 and 86.36 pH, the values of section 3.

C comes from two runs of the extracted core with the bias block and the
buffer's taps, with the test path off and vfine at vdd/2.

- An AC run with the ports held at vdd and driven in the band's mode gives the
  small-signal capacitance between the groups, C_ss, at 15 vtune points. They
  cover the tuning range and 0.7 V beyond each end, which the port swing
  reaches.
- A transient of the cores on the coil, driven by a 0.6 V peak sinusoid between
  the joined groups at the band centre with vtune at vdd/2, gives the cores'
  large-signal conductance G and capacitance over the last 3 of 15 cycles. The
  coil stays in place because it sets the ports' common mode, which carries the
  tail's second harmonic. Driven from ideal port sources instead, the core gave
  about 10% more fundamental current at typ.

The varactor sees a port swing as a swing of vtune of the opposite sign, so C_ss
is averaged over the swing as a describing function, and the cores' remaining
large-signal capacitance, taken from the driven run, is added as a constant
dC_core.

.. math::

   C(v_{tune}) = \frac{1}{\pi}\int_0^{2\pi} C_{ss}\left(v_{tune} - \frac{A}{2}\cos\theta\right)\sin^2\theta\,d\theta + \Delta C_{core}

The tail limits the fundamental current, so the amplitude between the groups is
A = -G A0 / G_coil with A0 = 0.6 V. In driven runs at typ this current changed
by about 1% from 0.55 to 0.85 V. Note that C_ss alone would not do, because it
counts the core transistors at their balanced current. At typ and 0.6 V it reads
247.6 fF against 236.0 fF driven, which would place the mid band 2.4% low.

9.2 Phase noise
---------------

ngspice has no periodic noise analysis and its devices are silent in transient,
so the phase noise is an estimate from .noise. The model solves the vtune that
puts the mid band at 23.9 GHz, and a .noise run of the cores on the coil at the
active core's operating point there refers every source to one current between
the groups through a noiseless probe. This gives the tank's noise current
density S_i. The same deck with iref at zero, so that every tail is off, gives
the loss G_tank of the coil and the cores, and the tank Q is 2 pi f0 C / G_tank.
The estimate is Leeson's expression with the noise factor taken from .noise.

.. math::

   \mathcal{L}(\Delta f) = 10\log_{10}\left[\frac{2FkT}{P_s}\left(\frac{f_0}{2Q\,\Delta f}\right)^2\right],
   \quad F = \frac{S_i}{4kT\,G_{tank}},\quad P_s = \frac{A^2}{2R},\quad R = \frac{Q}{2\pi f_0 C}

With F taken this way, Q and T cancel, and the expression equals
S_i / (4 C^2 A^2 (2 pi df)^2), the result of the impulse sensitivity function for
a sinusoidal tank. The estimate leaves out two effects of opposite sign. At the
operating point the core transistors carry their balanced current throughout,
while in oscillation they switch, so their noise is counted in full. The tail's
noise near 2 f0, which a switching pair folds onto the carrier, is common mode
at the operating point and is not counted.

The tail current also carries the flicker noise of the bias mirrors and the
tail units at the offset itself, and the tank's frequency moves with that
current, through the amplitude that the varactors average over and through the
cores' own capacitance. The estimate adds this as narrowband FM. A second
.noise run at the same point reads the noise of the active core's collector
current at 1 MHz through an ammeter in the coil's centre tap, and S_I sums the
sources of the bias block and the MOS devices of the cores, that is the
mirrors, their resistors and the tail units. Two transients of the cores on the
coil from a kick, with iref 5% below and above 100 uA, give the pushing
K = df/dI, where I is the collector current at each run's operating point, at
which the .noise run reads it too. The two terms add in power.

.. math::

   \mathcal{L}_{tail}(\Delta f) = 10\log_{10}\frac{K^2 S_I}{2\,\Delta f^2},
   \qquad
   \mathcal{L} = 10\log_{10}\left(10^{\mathcal{L}_{Leeson}/10} + 10^{\mathcal{L}_{tail}/10}\right)

The flicker noise of the core transistors, which the switching pair
upconverts, is not counted.

The kit's rppd and rsil are Verilog-A resistors (r3_cmc), so their noise in
.noise is checked at every run. A lone rppd of the base-feed size in the noise
deck must give 0.9 to 1.1 times 4kT Re(Z), with Z from an AC run of the same
node at 23.9 GHz, and the macro's poly resistors must have a share of the tank
noise above zero. The bench fails otherwise. The lone rppd read 1.000 and the
share 4.5 to 12.7% at the four corners, most of it from the active core's two
base feeds.

9.3 Counter reading
-------------------

Over a gate of g cycles of the 100 MHz reference the counter reads
N = floor(f g / (256 x 100 MHz)), so at the production gate of 1,024 cycles a
count stands for 25 MHz. An edge counter can read one count more where the gate
holds a further divided edge. The model's functions below serve the counter's
testbench, which must run as a command bench with cell = "sibro_cores".

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - model.fit_from_env()
     - the model fitted at the corner in SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP, with its block simulations run in SIGNOFF_DIR
   * - m.frequency_hz(band, vtune)
     - tank frequency in Hz, band "low", "mid" or "high"
   * - m.vdd
     - core supply of the corner in V
   * - model.counter_count(f, gate_cycles)
     - the reading N
   * - model.count_range(f, gate_cycles)
     - the least and greatest reading
   * - model.count_frequency(N, gate_cycles)
     - the frequency that a reading stands for

9.4 Figures
-----------

The figures below come from ``signoff sim signoff/sibro.toml model --corner
CORNER`` at each corner (commit abef3ae), which fits the model and runs the
extracted mid band as transistors at 0.6 V tuning for 2.5 ns from a 100 fC kick.
The transistor frequency is read over the last 1 ns. The model's tuning ends
are given first, at vtune 0.1 V and vdd - 0.1 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Low band
     - Mid band
     - High band
   * - typ
     - 17.93 to 19.27 GHz
     - 23.18 to 24.90 GHz
     - 33.71 to 36.15 GHz
   * - slow
     - 17.79 to 18.99 GHz
     - 22.94 to 24.48 GHz
     - 33.36 to 35.54 GHz
   * - slow_cold
     - 17.85 to 19.12 GHz
     - 23.07 to 24.71 GHz
     - 33.55 to 35.86 GHz
   * - fast
     - 18.00 to 19.47 GHz
     - 23.32 to 25.23 GHz
     - 33.94 to 36.64 GHz

Every band covers its window at every corner in the model, and the own rows
model_low_bottom to model_high_top hold these ends to the windows. The ends lie
within 0.6% of those of the transistor tuning benches in section 7.4. The
closest ends are the mid band's top at slow, 24.48 against 24.3 GHz, and its
bottom at fast, 23.32 against 23.5 GHz.

The agreement with the transistors is given below, with the CPU time of each
run (/usr/bin/time, user and system).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model at 0.6 V
     - Transistors
     - mid_error_pct
     - Amplitude, model and transistors
     - CPU time
   * - typ
     - 23.965 GHz
     - 23.963 GHz
     - 0.011
     - 667 and 671 mV
     - 137 s
   * - slow
     - 23.820 GHz
     - 23.806 GHz
     - 0.056
     - 589 and 589 mV
     - 146 s
   * - slow_cold
     - 24.123 GHz
     - 24.127 GHz
     - 0.016
     - 646 and 620 mV
     - 130 s
   * - fast
     - 23.818 GHz
     - 23.820 GHz
     - 0.010
     - 748 and 741 mV
     - 142 s

The phase-noise estimate at 1 MHz from 23.9 GHz is given below by its two
terms: Leeson's from the tank noise at the carrier, and the tail current's FM
term from its noise S_I at 1 MHz and the pushing K.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q
     - F
     - Leeson term
     - sqrt(S_I)
     - K
     - Tail term
     - pn_1mhz_dbc
   * - typ
     - 7.70
     - 7.95
     - -98.12 dBc/Hz
     - 210 pA/rtHz
     - 79.0 MHz/mA
     - -98.60 dBc/Hz
     - -95.35
   * - slow
     - 8.24
     - 6.17
     - -97.21 dBc/Hz
     - 199 pA/rtHz
     - -25.4 MHz/mA
     - -108.94 dBc/Hz
     - -96.93
   * - slow_cold
     - 7.53
     - 8.35
     - -98.64 dBc/Hz
     - 249 pA/rtHz
     - 51.3 MHz/mA
     - -100.89 dBc/Hz
     - -96.61
   * - fast
     - 7.57
     - 11.30
     - -98.62 dBc/Hz
     - 215 pA/rtHz
     - 116.6 MHz/mA
     - -95.01 dBc/Hz
     - -93.44

The phase noise meets -92 dBc/Hz at every corner, least at fast, where the
pushing is largest. The -98 dBc/Hz stretch at typ is missed. The tank's
frequency rises with its current at three corners, as the larger swing lowers
the varactors' average capacitance, and falls at slow, where the cores' own
capacitance wins. The model's amplitude is 4.2% above the transistors' at
slow_cold, which makes Leeson's term there about 0.4 dB low.

The tail noise comes from the bias block's mirrors, each on a source resistor
that drops 0.15 V, and from the tail units. In the model's tail noise run at
fast (clean-clone CI run of commit a27fd12) the largest shares are the tail
gate diode (105 pA/rtHz), the reference diode and its resistor (97 and 76
pA/rtHz) and the pMOS diode (82 pA/rtHz), of 215 pA/rtHz in all. Design
failures, entry 71, gives the noise before the mirrors were degenerated.

The planted fault coarse_half_size draws every coarse varactor section at half
size in the schematic and the layout alike. The model then places the low band
at 21.14 to 22.19 GHz at typ, which model_low_bottom catches at every corner,
while model_agreement still reads 0.24%, because the model fits itself from the
same extracted core as the transistor run. The mid band no longer reaches
23.9 GHz, so the bench prints no phase noise and its rows fail for want of a
figure.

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

The coil model gives the mode inductances below between the joined groups, each
with a Q of 12 at its band centre. The outer and inner windings are 380 pH each
with a coupling of 0.558, above the 0.51 of the coils of the tri-band reference
(S. Oh and J. Oh, "Miniaturized mmWave Tri-Band VCO Using Self- and
Mutual-Mode-Controlled Inductor", section II), and this coupling is a property
of the model. The expansion-mode value comes from the model's inductance matrix.

.. list-table::
   :header-rows: 1

   * - Mode
     - Inductance
     - Q
     - Centre
   * - even
     - 296 pH
     - 12
     - 18.50 GHz
   * - expansion
     - 177 pH
     - 12
     - 23.90 GHz
   * - odd
     - 84 pH
     - 12
     - 34.75 GHz

4 Electrical characteristics
============================

Every row of the specification and of the project's own configuration is
listed, with the run that made its figures. The table between the results
markers is written by python3 -m sibro.results from the run's spec folder. A row
that reads "not measured" has a corner at which its bench gave no figure; the
sign-off pending list says which corner and why. Rows of the model, the
counter's benches and its flow are not built yet.

.. figure:: system_typ.png

   Whole-circuit run at typ (system bench): low-band start-up after the 3 ns
   kick, reset release at 4 ns, the first divided edge and the counter's
   edge_lsb[0] registering it.

.. results-begin

From signoff run signoff/sibro.toml in .ci/run on a clean clone of commit d247b2c, 2026-12-23, on the schematic netlists. Worst is over every corner and sample that the row is judged at.

.. list-table::
   :header-rows: 1
   :widths: 18 22 10 22 28

   * - Row
     - Limit
     - typ
     - Worst (where)
     - Status
   * - low_band_bottom
     - at most 18.2 GHz
     - 17.83
     - 17.862 (fast)
     - met on the schematic
   * - low_band_top
     - at least 18.8 GHz
     - 19.34
     - 19.055 (slow)
     - met on the schematic
   * - mid_band_bottom
     - at most 23.5 GHz
     - 23.07
     - 23.169 (fast)
     - met on the schematic
   * - mid_band_top
     - at least 24.3 GHz
     - 25.02
     - 24.591 (slow)
     - met on the schematic
   * - high_band_bottom
     - at most 34.3 GHz
     - 33.25
     - 33.487 (fast)
     - met on the schematic
   * - high_band_top
     - at least 35.2 GHz
     - 36.07
     - 35.397 (slow)
     - met on the schematic
   * - mid_band_bottom_stretch
     - at most 23 GHz
     - 23.07
     - 23.169 (fast)
     - missed on the schematic (stretch)
   * - mid_band_top_stretch
     - at least 24.5 GHz
     - 25.02
     - 24.591 (slow)
     - met on the schematic (stretch)
   * - startup_low
     - at least 300 mV
     - 601.9
     - 473 (slow_cold)
     - met on the schematic
   * - startup_mid
     - at least 300 mV
     - 604.6
     - 476.74 (slow_cold)
     - met on the schematic
   * - startup_high
     - at least 300 mV
     - 532.1
     - 411.5 (slow_cold)
     - met on the schematic
   * - startup_mid_mismatch
     - at least 300 mV
     - 604.6
     - 591.71 (typ sample 6)
     - met on the schematic
   * - vce_low
     - at most 1.6 V
     - 1.004
     - 1.0603 (fast)
     - met on the schematic
   * - vce_mid
     - at most 1.6 V
     - 1.038
     - 1.0865 (fast)
     - met on the schematic
   * - vce_high
     - at most 1.6 V
     - 1.07
     - 1.1283 (fast)
     - met on the schematic
   * - core_current
     - at most 10 mA
     - 6.733
     - 6.7334 (typ)
     - met on the schematic
   * - divider_ratio
     - at least 256, at most 256 cycles
     - 256
     - -
     - not measured
   * - divider_ratio_mismatch
     - at least 256, at most 256 cycles
     - 256
     - 256 (typ sample 1)
     - met on the schematic
   * - phase_noise
     - at most -92 dBc/Hz
     - -
     - -
     - not measured
   * - phase_noise_stretch
     - at most -98 dBc/Hz
     - -
     - -
     - not measured (stretch)
   * - model_agreement
     - at most 2 %
     - -
     - -
     - not measured
   * - function_typ
     - at least 1, at most 1 edges
     - 1
     - 1 (typ)
     - met on the schematic
   * - function
     - at least 1, at most 1 edges
     - 1
     - 0 (slow)
     - missed on the schematic
   * - counter_low
     - at most 1 counts
     - -
     - -
     - not measured
   * - counter_mid
     - at most 1 counts
     - -
     - -
     - not measured
   * - counter_high
     - at most 1 counts
     - -
     - -
     - not measured
   * - logic_bench
     - at most 0 failures
     - -
     - -
     - not measured
   * - logic_reset
     - at most 0 outputs
     - -
     - -
     - not measured
   * - flow_route
     - at most 0 violations
     - -
     - -
     - not measured
   * - flow_derate
     - at least 5 %
     - -
     - -
     - not measured
   * - flow_setup_slow
     - at least 0 ns
     - -
     - -
     - not measured
   * - flow_hold_slow
     - at least 0 ns
     - -
     - -
     - not measured
   * - flow_setup_fast
     - at least 0 ns
     - -
     - -
     - not measured
   * - flow_hold_fast
     - at least 0 ns
     - -
     - -
     - not measured
   * - coil_l_low
     - at least 293.04, at most 298.96 pH
     - 296
     - 296 (typ)
     - met
   * - coil_l_mid
     - at least 175.23, at most 178.77 pH
     - 177
     - 177 (typ)
     - met
   * - coil_l_high
     - at least 83.16, at most 84.84 pH
     - 84
     - 84 (typ)
     - met
   * - coil_q_low
     - at least 11.4, at most 12.6
     - 12
     - 12 (typ)
     - met
   * - coil_q_mid
     - at least 11.4, at most 12.6
     - 12
     - 12 (typ)
     - met
   * - coil_q_high
     - at least 11.4, at most 12.6
     - 12
     - 12 (typ)
     - met
   * - varactor_q_high
     - at least 25
     - 10.12
     - 9.759 (fast)
     - missed on the schematic
   * - bias_line_drop
     - at most 30 mV
     - 0.8456
     - 3.1132 (slow)
     - met on the schematic
   * - bias_tail_low
     - at least 0.15 V
     - 0.3625
     - 0.25399 (slow_cold)
     - met on the schematic
   * - bias_tail_mid
     - at least 0.15 V
     - 0.3498
     - 0.2449 (slow_cold)
     - met on the schematic
   * - bias_tail_high
     - at least 0.15 V
     - 0.3288
     - 0.23089 (slow_cold)
     - met on the schematic
   * - divider_input_low
     - at least 150 mV
     - 405.5
     - 283.21 (slow_cold)
     - met on the schematic
   * - divider_input_mid
     - at least 150 mV
     - 399
     - 267.9 (slow)
     - met on the schematic
   * - divider_input_high
     - at least 150 mV
     - 355.5
     - 207.16 (slow)
     - met on the schematic
   * - buffer_gain_16g
     - at least 2.5
     - 4.038
     - 2.8921 (slow)
     - met on the schematic
   * - buffer_gain_41g
     - at least 2.5
     - 2.761
     - 1.5799 (slow)
     - missed on the schematic
   * - divider_start_18g2
     - at least 128, at most 128 cycles
     - 128
     - -
     - not measured
   * - divider_start_36g
     - at least 128, at most 128 cycles
     - 128
     - -
     - not measured
   * - divider_idle
     - at most 0 edges
     - 0
     - -
     - not measured
   * - test_current
     - at most 30 mA
     - 22.18
     - 27.674 (fast)
     - met on the schematic

.. results-end

5 Counter
=========

A rising edge on start opens a gate of gate[15:0] clk_ref cycles. The counter
samples its synchronised Gray edge count at the gate's open and close and
reports the difference on count[16:0], with done high. With the production gate
of 1,024 cycles (10.24 us) a reading N means a tank frequency of N x 25 MHz, and
the quantisation error is one count, 25 MHz. Seventeen bits hold a 65,535-cycle
gate at 41 GHz. div_clk may run with a period down to 6.2 ns.

6 Test mode and start-up
========================

With test_en high and a valid band, tst biases the buffer, the divider and the
converter. While rst_n is low, band is 11 or tst is low, the divider is held in
reset and div_clk stays low. After the divider's reset is released its first
stage starts on the next input cycle, and div_clk rises 128 input cycles later
(div_start, at 18.2 and 36 GHz). Seen from rst_n, the reset path and the
converter add about 1.6 ns: the whole-circuit run at typ shows the first
divided edge 157 tank cycles after rst_n rises (system bench, typ, the run named
in section 4). The first stage is held in reset while the divider's input is
still, so the chain gives no edge with no input and a dead tank reads zero.

The benches start the oscillator with a stated 10 uA, 10 ps current pulse into
p1 at 3 ns, because ngspice devices make no noise in a transient.

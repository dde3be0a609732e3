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

DATASHEET_TABLE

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
reset and div_clk stays low. After rst_n rises the first divided edge comes 128
tank cycles later, once the divider's input is running. The chain gives no edge
with no input.

The benches start the oscillator with a stated 10 uA, 10 ps current pulse into
p1 at 3 ns, because ngspice devices make no noise in a transient.

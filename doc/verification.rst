===========================
SIBRO recorded verification
===========================

1 Recorded runs
===============

The locked rows are judged in CI at the four corners of the specification. The
runs below take too long for CI, so each is a make target that calls
``signoff sim`` once a corner, with the kit's corner models and the cells'
netlists loaded as in CI, and writes its record to runs/TARGET.txt. The
benches and their own rows are in runs/sibro_runs.toml and the crossing
corners in crossings/sibro_crossings.toml. Both include signoff/sibro.toml
whole, so every cell, bench and locked row is the sign-off one, and neither
sits in signoff/, where CI would run it. A record's first line names the
command, the time and the commit, and the record lists every figure, the
result of every row at every corner and the CPU time of each call. Every run
uses one core (``JOBS=1``) except supply_order, whose two benches ran side by
side (``JOBS=2``).

The targets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 40

   * - Target
     - Benches
     - Corners
     - Checks
   * - div_range
     - div_range
     - typ, slow, slow_cold, fast
     - 256 input cycles between divided edges at 16 and 41 GHz
   * - release_phase
     - release_phase
     - typ, slow, slow_cold, fast
     - first div_clk edge 128 cycles of 36 GHz after stage 1's first toggle,
       with the reset released at each eighth of the input period (printed,
       with the number of phases that miss)
   * - chain
     - chain
     - typ, slow, slow_cold, fast
     - tank within 10 mV of 300 mV after the iref search, 256 tank cycles
       between divided edges behind it
   * - supply_order
     - supply_vdd_first, supply_vtest_first
     - typ, slow, slow_cold, fast
     - thin-oxide gate voltage at most 1.65 V, npn13G2 Vce at most 1.6 V and
       npn13G2v Vce at most 2.2 V, no div_clk rise while idle or without
       vtest, div_clk below 10% of vdd without vtest
   * - band_change
     - band_change
     - typ, slow_cold
     - new band at 300 mV within 6 ns of the band change, old mode below
       30 mV 6 to 8 ns after it
   * - crossings
     - coil_ac, varactor_ac, bias_dc, osc_mid, buffer_tran, div, div_start
     - fast_hot_low, slow_bcs, fast_wcs
     - every row of the sign-off configuration that these benches print

2 Divider over the tuning range
===============================

The tank's tuning ends at the four corners lie between about 17.8 GHz and
38 GHz, with 5% added to the highest end. div_range drives the divider, loaded
by sibro_cml2cmos and a logic input, exactly as the div bench does (150 mV
peak through 160 ohm of rppd), at 16 GHz and at 41 GHz, which enclose that
range. The 16 GHz run holds about 500 input cycles after the reset release and
the 41 GHz run about 615, and the ratio
is measured by tracing every div_clk edge back through the chain to the input
cycle that caused it.

3 Chain behind a 300 mV tank
============================

The chain bench runs sibro_vco in the high band, where the buffer has its
least gain, with the buffer, divider and converter behind it. Lowering iref
lowers the tank amplitude, and also the bias of the test path, so the test
path takes its own 100 uA mirror and only the tank is weakened. The deck
searches iref in three runs of 11 ns with the chain in reset (one scaled step
and two secant steps), then runs 29.5 ns at the last iref with the reset
released at 12 ns, about 600 tank cycles before the end (480 in the records up to
commit 889b0d9; design failures, entry 69). The post reads the
tank and divider-input amplitudes after the release and the ratio. The
search lines of each corner are kept in the record.

4 Supply order
==============

Each order is one run of 1.066 us. The first supply ramps up over 10 ns at
0, the second at 1 us. The test path is enabled 15 ns before the second
supply with the divider in reset, the reset is released 4 ns after the second
supply is up, and tst is then taken low for 15 ns, high for 10 ns and low
again, with the reset following tst as sibro_ctrl drives it. The run holds the
buffer, divider, converter and the real bias block, with the kit's
sg13g2_buf_2 on vdd in place of sibro_ctrl's output cells, and the coil ports
driven like a low-band tank through 100 ohm at the corner's largest amplitude
(0.87 V at fast, 0.70 V at typ, 0.60 V at slow, 0.53 V at slow_cold, as in
the entry bench); records before commit 38d7582 drove 600 mV at every corner. The cores are left out,
because a running VCO costs several times the test path per ns.

The figures cover every thin-oxide MOS of the buffer, divider and converter
(gate against source and against drain) and every npn13G2 and npn13G2v of
the buffer, divider and bias block, over the whole run. The nodes that they
need are found from the netlists before each run, so a changed block is
covered without an edit. A div_clk rise counts against the chain while vtest
is below 10% of its value, or while tst is low or the divider is in reset,
from 2 ns after the chain goes idle (an edge already in the converter belongs
to the running chain). The post fails when the ports do not swing in an idle
span.

5 Band change
=============

band_change runs sibro_vco with sibro_ctrl in d_cosim and no test path. The
band code is low from power-up, mid at 9 ns, high at 17 ns and low again at
25 ns, set on the tester pins. Because ngspice devices make no noise and the
decaying old mode is orthogonal to the new one, the bench gives the new mode
the oscillator benches' 10 uA, 10 ps kick into p1, 1 ns after each change.
The start time runs from the change of the band pins to the end of the first
tank cycle of the new band that reaches 300 mV. The residue is half the span
of the old band's group difference from 6 to 8 ns after the change.

6 Crossing corners
==================

The specification's ranges allow corners that the four sign-off corners do
not hold. Slow and cold is the sign-off corner slow_cold. The others are
given below, and each block's shortest bench is run once at each of them.
coil_ac has no corner dependence and is run at each corner only because it
costs a second.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Resistors and capacitors
     - HBT
     - vtest
   * - fast_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
     - bcs
     - 2.25 V
   * - slow_bcs
     - ss
     - 1.14 V
     - 125 C
     - bcs
     - wcs
     - 2.25 V
   * - fast_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
     - bcs
     - 2.75 V

make crossings_divider runs only buffer_tran, div and div_start at these
corners, for a change to the test path, and writes runs/crossings_divider.txt.

7 Results
=========

Every figure below is from the schematic netlists of the test path (with the
extracted core where a bench places the cores), in the record that its target
wrote at the commit and on the date that the record's first line names. A
row that gave no value failed. All records below were made on the limiter
and the tapered chain (design failures, entries 51 to 70): div_range at
commit 6674b18, crossings at 38d7582, release_phase at 889b0d9, chain at
0392a69 and supply_order at the commit that its first line names. The CI
benches release, entry and divider_idle cover the same ground on every
commit at the four corners: the release from a 300 mV tank through the real
buffer, the transistors' Vce on entering test mode with each corner's
largest tank, and the still chain.

7.1 Divider over the tuning range
---------------------------------

make div_range (commit 38d7582 with the changes that commit 6674b18 made,
the limiter and the tapered chain, 24.0 CPU minutes) read 256 at 16 and
41 GHz at every corner. Its first record on the limiter gave no ratio at
41 GHz at slow and slow_cold, because the 500 cycles of that run held only one
div_clk rise once the release and the converter were counted (design
failures, entry 67); the run now holds about 615 cycles. With the detector
(commit 4c76037), slow at 41 GHz gave no ratio because stage 1 was released
about 295 cycles late.

.. list-table::
   :header-rows: 1

   * - Corner
     - 16 GHz
     - 41 GHz
     - Result
   * - typ
     - 256
     - 256
     - PASS
   * - slow
     - 256
     - 256
     - PASS
   * - slow_cold
     - 256
     - 256
     - PASS
   * - fast
     - 256
     - 256
     - PASS

7.2 Chain behind a 300 mV tank
------------------------------

make chain (runs/chain.txt, at commit 0392a69 with local changes only to the
Makefile and the supply-order bench, committed as 27ad4be: the limiter, the
tapered chain and the 29.5 ns final run; 110.7 CPU minutes, the four corners
side by side) searched iref in four steps at a reltol of 1e-3 and ran
the chain behind the tank that the search reached. Every corner divided by
256, slow_cold included, where the detector of commit 4c76037 had never
released stage 1. The netlist is the extracted core with the test path as
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - iref
     - Tank
     - Divider input
     - Ratio
     - Result
   * - typ
     - 43.9 uA
     - 299.1 mV
     - 458.3 mV
     - 256
     - PASS
   * - slow
     - 65.0 uA
     - 296.5 mV
     - 358.0 mV
     - 256
     - PASS
   * - slow_cold
     - 58.5 uA
     - 307.3 mV
     - 414.2 mV
     - 256
     - PASS
   * - fast
     - 30.5 uA
     - 299.6 mV
     - 491.9 mV
     - 256
     - PASS

7.3 Supply order
----------------

make supply_order (runs/supply_order.txt, commit 27ad4be with the bench
changes of design failures entry 70, 132.8 CPU minutes, the four corners side
by side with two benches each) passed its 36 checks. The ports swing at each
corner's largest tank amplitude (0.70 V at typ, 0.60 V at slow, 0.53 V at
slow_cold and 0.87 V at fast), through 100 ohm, and the test path is
schematic with the real bias block. div_clk without vtest stayed below 0.05%
of vdd at every corner, and it gave no edge while the chain was idle or vtest
was absent. The largest npn13G2 Vce is in the buffer, on its pair xbuf.xq5
or its tail source xbuf.xq11, in every order at every corner but one: at
fast with vdd first it is stage 2's clock follower xdiv.xs2.xq2 at 1.479 V; the records of
commit 86a4d8e read 1.70 V (typ) and 1.86 V (fast) there, before the
followers' shared collector resistors. The largest npn13G2v Vce is the reset
switch xdiv.xin.xctl.xq1, 1.796 V at fast against 2.21 V before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Order
     - Thin-oxide gate
     - npn13G2 Vce
     - npn13G2v Vce
     - Quiet edges
     - Result
   * - typ
     - vdd first
     - 1.280 V
     - 1.327 V
     - 1.579 V
     - 0
     - PASS
   * - typ
     - vtest first
     - 1.280 V
     - 1.444 V
     - 1.577 V
     - 0
     - PASS
   * - slow
     - vdd first
     - 1.215 V
     - 1.191 V
     - 1.233 V
     - 0
     - PASS
   * - slow
     - vtest first
     - 1.215 V
     - 1.435 V
     - 1.233 V
     - 0
     - PASS
   * - slow_cold
     - vdd first
     - 1.256 V
     - 1.411 V
     - 1.410 V
     - 0
     - PASS
   * - slow_cold
     - vtest first
     - 1.255 V
     - 1.391 V
     - 1.400 V
     - 0
     - PASS
   * - fast
     - vdd first
     - 1.405 V
     - 1.479 V
     - 1.796 V
     - 0
     - PASS
   * - fast
     - vtest first
     - 1.405 V
     - 1.556 V
     - 1.796 V
     - 0
     - PASS

7.4 Band change
---------------

The start times and the new band's amplitude 6 to 8 ns after each change from
make band_change (commit 4c76037, 19.8 CPU minutes) are given below. The old
mode's residue was at most 0.98 mV at every change against 30 mV, and every
row passed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Change
     - Start
     - Amplitude
   * - typ
     - low to mid
     - 2.17 ns
     - 693 mV
   * - typ
     - mid to high
     - 3.26 ns
     - 709 mV
   * - typ
     - high to low
     - 1.94 ns
     - 680 mV
   * - slow_cold
     - low to mid
     - 4.13 ns
     - 583 mV
   * - slow_cold
     - mid to high
     - 5.07 ns
     - 605 mV
   * - slow_cold
     - high to low
     - 3.68 ns
     - 563 mV

7.5 Crossing corners
--------------------

make crossings (commit 38d7582, the limiter and the tapered chain, 16.3 CPU
minutes) judged 19 rows at each of the three crossing corners, and 50 of the
57 were met. The rows that missed or gave no value are given below. osc_mid now runs at
fast_wcs (841 mV, start-up 1.54 ns), and at fast_hot_low the first edge comes
128 cycles after stage 1's first toggle, where the detector gave 88. At
slow_bcs stages 6 to 8 follow their clock on both edges, so the chain gives no
ratio (design failures, entry 68). The earlier record (commit 4c76037) had
stage 6 or 8 toggling out of turn there, buffer_gain_41g at 2.20, and osc_mid
stopping on a timestep too small at fast_wcs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Figure
   * - slow_bcs
     - divider_ratio, divider_start_18g2, divider_start_36g
     - no value, stages 6 to 8 follow their clock
   * - slow_bcs
     - buffer_gain_41g
     - 2.24 (at least 2.5)
   * - every corner
     - varactor_q_high
     - 9.61 to 10.19 (at least 25, out of reach)


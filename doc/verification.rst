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
range. Each run holds 500 input cycles after the reset release, and the ratio
is measured by tracing every div_clk edge back through the chain to the input
cycle that caused it.

3 Chain behind a 300 mV tank
============================

The chain bench runs sibro_vco in the high band, where the buffer has its
least gain, with the buffer, divider and converter behind it. Lowering iref
lowers the tank amplitude, and also the bias of the test path, so the test
path takes its own 100 uA mirror and only the tank is weakened. The deck
searches iref in three runs of 11 ns with the chain in reset (one scaled step
and two secant steps), then runs 26 ns at the last iref with the reset
released at 12 ns, about 480 tank cycles before the end. The post reads the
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
driven like a 600 mV low-band tank through 100 ohm. The cores are left out,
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

Every figure below is from the schematic netlists, in the record that its
target wrote at the commit and on the date that the record's first line
names. The supply-order, band-change and crossing records were made before the
divider's rework, and their divider figures are of the earlier cut.
A row that gave no value failed.

7.1 Divider over the tuning range
---------------------------------

The divider's ratio from make div_range (commit f9a325b, 15.3 CPU minutes) is
given below. At commit ca19f7f, before the divider's rework (design failures,
entries 41 and 42), stage 1 was never released at slow and both runs there
gave no value.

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

The chain was rerun after the divider's rework, with the four corners of make
chain started at once (commit 15471c2, 114.6 CPU minutes). At typ, slow_cold
and fast ngspice had not finished its iref search and final run within the
30-minute time-out of signoff sim, so those corners gave no value. At slow,
where the earlier cut gave no div_clk edge, the chain divided by 256, but the
search stopped at 74.0 uA with the tank at 354.1 mV and 406.6 mV at the
divider, outside the 290 to 310 mV window.

At commit ca19f7f, before the rework, the search reached the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - iref
     - Tank
     - Divider input
     - Ratio
     - Result
   * - typ
     - 59.3 uA
     - 298.9 mV
     - 310.7 mV
     - 256
     - PASS
   * - slow
     - 80.1 uA
     - 297.2 mV
     - 222.8 mV
     - no value
     - FAIL, no div_clk edge (failure 29)
   * - slow_cold
     - 73.3 uA
     - 306.0 mV
     - 243.9 mV
     - 256
     - PASS
   * - fast
     - 45.1 uA
     - 299.7 mV
     - 378.1 mV
     - 256
     - PASS

Those corners took 13 to 22 CPU minutes each.

7.3 Supply order
----------------

The largest stresses and the div_clk figures from make supply_order (commit
fc6e07f, 45.8 CPU minutes) are given below. div_clk without vtest stayed below
0.05% of vdd at every corner, and it gave no edge while the chain was idle or
vtest was absent in either order.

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
     - 1.441 V
     - 2.567 V
     - 1.846 V
     - 0
     - FAIL, Vce
   * - typ
     - vtest first
     - 1.441 V
     - 2.566 V
     - 1.848 V
     - 0
     - FAIL, Vce
   * - slow
     - vdd first
     - 1.458 V
     - 2.335 V
     - 1.562 V
     - 0
     - FAIL, Vce
   * - slow
     - vtest first
     - 1.459 V
     - 2.327 V
     - 1.562 V
     - 0
     - FAIL, Vce
   * - slow_cold
     - vdd first
     - 1.386 V
     - 2.326 V
     - 1.843 V
     - 0
     - FAIL, Vce
   * - slow_cold
     - vtest first
     - 1.386 V
     - 2.329 V
     - 1.846 V
     - 0
     - FAIL, Vce
   * - fast
     - vdd first
     - 1.420 V
     - 2.853 V
     - 2.029 V
     - 0
     - FAIL, Vce
   * - fast
     - vtest first
     - 1.504 V
     - 2.865 V
     - 2.030 V
     - 0
     - FAIL, Vce

The largest gate voltage is in the divider's input section (xmnt, and xis1 at
fast with vtest first), below the 1.65 V limit. The largest Vce is on the
hold-line followers xqy and xqy1 at every corner (failure 25), so the Vce rows
still fail. The next largest npn13G2 Vce is on the stage-1 clock follower
xs1.xq2, which reaches 1.641 V at fast with vtest first and 1.591 V with vdd
first, when the buffer's full output swing pulls its base about 0.8 V below
vtest as the tank starts (failure 40).

The test path's own figures, read from the same runs, are given below. The
converter column is the largest thin-oxide gate voltage in sibro_cml2cmos, the
buffer column the largest npn13G2 Vce in sibro_buffer, and the delay runs from
tst rising through vdd/2 with vdd up to the converter's enable.

.. list-table::
   :header-rows: 1

   * - Corner
     - Converter gate
     - Buffer Vce
     - Enable delay
   * - typ
     - 1.253 V (xm23, vdd first)
     - 1.346 V (xq6, vdd first)
     - 3.2 ns
   * - slow
     - 1.165 V (xm23, vdd first)
     - 1.239 V (xq5, vdd first)
     - 4.5 ns
   * - slow_cold
     - 1.219 V (xm31, vtest first)
     - 1.451 V (xq6, vdd first)
     - 5.0 ns
   * - fast
     - 1.397 V (xm23, vdd first)
     - 1.409 V (xq6, vdd first)
     - 2.5 ns

7.4 Band change
---------------

The start times and the new band's amplitude 6 to 8 ns after each change from
make band_change (commit ca19f7f, 16.9 CPU minutes) are given below. The old
mode's residue was below 1 nV at every change, and every row passed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Change
     - Start
     - New amplitude
   * - typ
     - low to mid
     - 1.96 ns
     - 593 mV
   * - typ
     - mid to high
     - 3.03 ns
     - 517 mV
   * - typ
     - high to low
     - 1.78 ns
     - 596 mV
   * - slow_cold
     - low to mid
     - 3.76 ns
     - 505 mV
   * - slow_cold
     - mid to high
     - 5.26 ns
     - 457 mV
   * - slow_cold
     - high to low
     - 3.46 ns
     - 499 mV

7.5 Crossing corners
--------------------

make crossings (commit ca19f7f, 49.2 CPU minutes) judged 60 rows, 20 at each
corner. The rows that missed are given below. Every other row met its limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Figure
   * - fast_hot_low
     - divider_ratio, divider_start_18g2, divider_start_36g, divider_idle
     - no value, div_clk never rises (failure 29)
   * - fast_hot_low
     - varactor_q_high
     - 9.75 (at least 25, as at every corner)
   * - fast_hot_low
     - bias_line_drop
     - 0.83 mV, not judged by signoff
   * - slow_bcs
     - divider_ratio, divider_start_18g2, divider_start_36g, divider_idle
     - no value, stage 1 never toggles (failure 29)
   * - slow_bcs
     - varactor_q_high
     - 10.34
   * - slow_bcs
     - buffer_gain_41g
     - 1.42 (failure 30)
   * - fast_wcs
     - varactor_q_high
     - 9.76
   * - fast_wcs
     - bias_line_drop
     - 0.20 mV, not judged by signoff

signoff does not judge bias_line_drop where the bench prints a drop below
1 mV, because it takes such a figure for one printed without its prefix. Both
figures meet 30 mV. The osc_mid bench gave 642 mV at fast_hot_low, 506 mV at
slow_bcs and 715 mV at fast_wcs, with the divider input at 238 mV or more.

7.6 Divider and buffer at the crossing corners
----------------------------------------------

make crossings_divider (commit 15471c2, after the divider's rework) gave the
rows below. The divider still fails at both 125 C corners with bcs resistors,
where the latch swing is smallest, and the buffer's gain at 41 GHz at slow_bcs
rose from 1.42 to 2.17 with the lighter load but stays below 2.5. At fast_wcs
div_start stopped in the supply ramp on a timestep too small. Every miss is
listed in the sign-off pending list.

.. list-table::
   :header-rows: 1

   * - Corner
     - Met
     - Missed or no value
   * - fast_hot_low
     - buffer_gain_16g (7.56), buffer_gain_41g (4.86), divider_start_18g2,
       divider_idle
     - divider_ratio (no value), divider_start_36g (4 cycles)
   * - slow_bcs
     - buffer_gain_16g (4.79)
     - buffer_gain_41g (2.17), divider_ratio, divider_start_18g2,
       divider_start_36g, divider_idle (no value)
   * - fast_wcs
     - divider_ratio (256), buffer_gain_16g (15.5), buffer_gain_41g (10.7)
     - divider_start_18g2, divider_start_36g, divider_idle (no value)

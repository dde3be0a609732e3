div_start: first divided edge and release latency, tank running before the reset release
* ----------------------------------------------------------------------------
* div_start.sp  first edge and release latency in the tester's order
* ----------------------------------------------------------------------------

.include spice/sibro_divider.spice

* The input runs from t0, as a tank runs before the tester releases rst_n,
* and the reset is released at trel, after the arm timer has ended at every
* corner. Stages 2 to 8 leave their reset before stage 1.
.param fin=18.2g amp=0.15 t0=2n trel=7n

.include benches/div_start.spice

.control
set num_threads=1
* A 1 Tohm shunt on every node draws a few pA, and kept ngspice from
* stopping with a time step too small as a latch leaves its reset.
option method=gear reltol=1e-3 rshunt=1e12
save v(inp) v(inn) v(rst) v(div_clk) v(dp) v(dn)
+ v(xdiv.s1p) v(xdiv.s1n) v(xdiv.s2p) v(xdiv.s2n) v(xdiv.s3p) v(xdiv.s3n)
+ v(xdiv.s4p) v(xdiv.s4n) v(xdiv.s5p) v(xdiv.s5n) v(xdiv.s6p) v(xdiv.s6n)
+ v(xdiv.s7p) v(xdiv.s7n)

* Stage 1 first toggles up to 1.8 ns after the release, 128 cycles of 18.2 GHz
* take 7 ns more, and the converter up to 1.1 ns (slow_cold); the run leaves
* about 1 ns beyond that
tran 1p 18n 0 2p uic
write start_18g2.raw

alterparam fin=36g
reset
* 128 cycles of 36 GHz take 3.6 ns
tran 1p 14.5n 0 2p uic
write start_36g.raw
.endc

.end

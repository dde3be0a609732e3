release_phase: first divided edge against the input's phase at the reset release
* ----------------------------------------------------------------------------
* release_phase.sp  div_start at 36 GHz, the reset released at eight phases
* ----------------------------------------------------------------------------
*
* Stage 1 leaves its reset over about 0.15 ns while the input runs, so where
* the input stands at the release decides whether its first cycles are runts.
* The release steps through one input period in eighths.

.include spice/sibro_divider.spice

.param fin=36g amp=0.15 t0=2n trel=7n

.include benches/div_start.spice

.control
set num_threads=1
* the options of div_start
option method=gear reltol=1e-3 rshunt=1e12
save v(inp) v(inn) v(rst) v(div_clk) v(dp) v(dn)
+ v(xdiv.s1p) v(xdiv.s1n) v(xdiv.s2p) v(xdiv.s2n) v(xdiv.s3p) v(xdiv.s3n)
+ v(xdiv.s4p) v(xdiv.s4n) v(xdiv.s5p) v(xdiv.s5n) v(xdiv.s6p) v(xdiv.s6n)
+ v(xdiv.s7p) v(xdiv.s7n)

alterparam trel=7.000000e-09
reset
tran 1p 14.5n 0 2p uic
write release_phase_0.raw
alterparam trel=7.003472e-09
reset
tran 1p 14.5n 0 2p uic
write release_phase_1.raw
alterparam trel=7.006944e-09
reset
tran 1p 14.5n 0 2p uic
write release_phase_2.raw
alterparam trel=7.010417e-09
reset
tran 1p 14.5n 0 2p uic
write release_phase_3.raw
alterparam trel=7.013889e-09
reset
tran 1p 14.5n 0 2p uic
write release_phase_4.raw
alterparam trel=7.017361e-09
reset
tran 1p 14.5n 0 2p uic
write release_phase_5.raw
alterparam trel=7.020833e-09
reset
tran 1p 14.5n 0 2p uic
write release_phase_6.raw
alterparam trel=7.024306e-09
reset
tran 1p 14.5n 0 2p uic
write release_phase_7.raw
.endc

.end

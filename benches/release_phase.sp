release_phase: first divided edge against the input's phase at the reset release
* ----------------------------------------------------------------------------
* release_phase.sp  div_start at 36 GHz, the reset released at eight phases
* ----------------------------------------------------------------------------
*
* Stage 1 leaves its reset over about 0.15 ns while the input runs, so where
* the input stands at the release decides whether its first cycles are runts.
* The release steps through one input period in eighths.

.include spice/sibro_divider.spice

.param fin=36g amp=0.15 t0=2n eighth=0 trel={7n + eighth / 8 / fin}

.include benches/div_start.spice

.control
set num_threads=1
* the options of div_start
option method=gear reltol=1e-3 rshunt=1e12
save v(inp) v(inn) v(rst) v(div_clk) v(dp) v(dn)
+ v(xdiv.s1p) v(xdiv.s1n) v(xdiv.s2p) v(xdiv.s2n) v(xdiv.s3p) v(xdiv.s3n)
+ v(xdiv.s4p) v(xdiv.s4n) v(xdiv.s5p) v(xdiv.s5n) v(xdiv.s6p) v(xdiv.s6n)
+ v(xdiv.s7p) v(xdiv.s7n)

* release k at 7 ns plus k eighths of the input period, k = 0 to 7
let eighth = 0
while eighth < 8
  alterparam eighth = $&eighth
  reset
  tran 1p 14.5n 0 2p uic
  write release_phase_{$&eighth}.raw
  let eighth = eighth + 1
end
.endc

.end

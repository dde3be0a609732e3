osc_low: power-up start-up of the low band (core_even, even mode)
* ---------------------------------------------------------------------------
* osc_low.sp  power-up start-up in test mode, low band
* ---------------------------------------------------------------------------

.include spice/sibro_vco.spice
.include spice/sibro_divider.spice
.include spice/sibro_logic.spice

.param band0=0 band1=0 test_en=1 vtune_step=1 retune_step=1
+ retune_at=1 rst_at=4n kick=10u kick_at=3n clk_at=1
.include benches/tank_fixture.spice

.control
set num_threads=1

* ngspice cuts the truncation tolerance trtol from 7 to 1 in any circuit
* that holds an XSPICE device, which here only selects the band. xtrtol
* keeps the default, which halves the run. Gear integration, because the
* trapezoidal rule stopped on a timestep too small in the buffer as the
* divider's input stage was released. A reltol of 1e-3 halves the run
* again and reads the steady swing about 1% low (osc_mid, typ).
set xtrtol=7
option method=gear reltol=1e-3

* At fast a step ended 21 fs short of the run's end, and a buffer npn13G2
* converged on no step from there to that breakpoint. A 1 Tohm shunt on
* every node, as in the whole-circuit run, takes the run through
* (osc_low, fast).
option rshunt=1e12

* The run stops two 0.5 ns windows and some margin after the tank's 90%
* point, which comes latest at slow, near 5.1 ns.
tran 1p 7n 0 2p
write osc_low.raw v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
+ v(xdut.xvco.xcores.tail0) v(xdut.xvco.xcores.tail1) v(xdut.xvco.xcores.tail2)
+ v(xdut.bufp) v(xdut.bufn) v(vdd) v(band0) v(band1)
.endc

.end

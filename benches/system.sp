system: whole circuit, low band in test mode, counter in d_cosim
* ---------------------------------------------------------------------------
* system.sp  start-up, first divided edge and its count
* ---------------------------------------------------------------------------

.include spice/sibro.spice

* rst_n rises at 4 ns, once the tank has settled, so the first divided
* edge comes 128 tank cycles later and the second after the run.
.param band0=0 band1=0 test_en=1 vtune_step=1 retune_step=1 retune_at=1
+ rst_at=4n kick=10u kick_at=3n clk_at=2n
.include benches/sibro_fixture.spice

.control
set num_threads=1

* ngspice cuts trtol from 7 to 1 in any circuit that holds an XSPICE device.
* xtrtol restores a looser trtol, with the same first divided edge and count
* as under trtol 1. Gear with a reltol of 1e-3 gave the same figures as the
* trapezoidal rule at 1e-4 in 80% of the time (slow_cold), where the
* trapezoidal rule at 1e-3 stopped on a timestep too small. At an xtrtol of 7,
* and later of 5, runs stopped on a timestep too small in an npn13G2 of a core
* or the buffer at a breakpoint (the kick, the div_rst edge, a clk_ref edge).
* At 3, with a 1 Tohm shunt on every node, the typical and fast runs that had
* stopped ran through, with about 15% more steps.
set xtrtol=3
option method=gear reltol=1e-3 rshunt=1e12
tran 1p 17.5n
write system.raw v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
+ v(rst_n) v(div_clk) v(edge0) v(edge1) i(vsup_vtest)
.endc

.end

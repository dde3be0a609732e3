tune_low: tuning ends of the low band (core_even, even mode)
* ---------------------------------------------------------------------------
* tune_low.sp  frequency at both tuning ends, low band
* ---------------------------------------------------------------------------

.include spice/sibro_vco.spice
.include spice/sibro_divider.spice
.include spice/sibro_logic.spice

* A 100 fC kick into p1 at 3 ns, after power-up, starts the tank near its
* final swing, and the post checks that the swing holds at each end. vtune
* sits at vdd - 0.1 V to 5.6 ns and then at 0.1 V, the direction in which
* the coarse line settles faster. The d_cosim counter can't be started
* again after a reset, so both ends share one run.
.param band0=0 band1=0 test_en=0 vtune_step=2 retune_step=0
+ retune_at=5.6n rst_at=4n kick=10m kick_at=3n clk_at=1
.include benches/tank_fixture.spice

.control
set num_threads=1

* ngspice cuts the truncation tolerance trtol from 7 to 1 in any circuit
* that holds an XSPICE device, which here only selects the band. xtrtol
* keeps the default, and trapezoidal integration leaves the tank undamped:
* against trtol 1 and gear the mid band moved by 0.04% in half the time.
set xtrtol=7
option method=trap
tran 1p 9.2n 0 2p
write tune_low.raw v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.xvco.coarse0)
.endc

.end

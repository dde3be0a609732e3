tune_high: tuning ends of the high band (core_odd, odd mode)
* ---------------------------------------------------------------------------
* tune_high.sp  frequency at both tuning ends, high band
* ---------------------------------------------------------------------------

.include spice/sibro.spice

.param band0=0 band1=1 test_en=0 vtune_step=0 retune_step=2 retune_at=8n
+ rst_at=4n
.include benches/sibro_fixture.spice

.control
set num_threads=1
option method=gear

* vtune at 0.1 V to 8 ns, then at vdd - 0.1 V. The d_cosim counter can't be
* started again after a reset, so both ends share one run.
tran 1p 12n 0 1p
write tune_high.raw v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.xvco.coarse2)
.endc

.end

tune_mid: tuning ends of the mid band (core_exp, expansion mode)
* ---------------------------------------------------------------------------
* tune_mid.sp  frequency at both tuning ends, mid band
* ---------------------------------------------------------------------------

.include spice/sibro.spice

.param band0=1 band1=0 test_en=0 vtune_step=0 retune_step=2 retune_at=8n
+ rst_at=4n
.include benches/sibro_fixture.spice

.control
set num_threads=1
option method=gear

* vtune at 0.1 V to 8 ns, then at vdd - 0.1 V. The d_cosim counter can't be
* started again after a reset, so both ends share one run.
tran 1p 12n 0 1p
write tune_mid.raw v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.xvco.coarse1)
.endc

.end

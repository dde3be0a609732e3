osc_high: power-up start-up of the high band (core_odd, odd mode)
* ---------------------------------------------------------------------------
* osc_high.sp  power-up start-up in test mode, high band
* ---------------------------------------------------------------------------

.include spice/sibro.spice

.param band0=0 band1=1 test_en=1 vtune_step=1 retune_step=1 retune_at=1
+ rst_at=4n
.include benches/sibro_fixture.spice

.control
set num_threads=1
option method=gear
tran 1p 10n 0 1p
write osc_high.raw v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
+ v(xdut.xvco.xcores.tail0) v(xdut.xvco.xcores.tail1) v(xdut.xvco.xcores.tail2)
+ v(xdut.bufp) v(xdut.bufn)
.endc

.end

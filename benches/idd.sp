idd: core-supply current, high band, test mode off
* ---------------------------------------------------------------------------
* idd.sp  core-supply current outside test mode
* ---------------------------------------------------------------------------

.include spice/sibro.spice

.param band0=0 band1=1 test_en=0 vtune_step=1 retune_step=1 retune_at=1
+ rst_at=4n
.include benches/sibro_fixture.spice

.control
set num_threads=1
option method=gear
tran 1p 8n 0 1p
write idd.raw i(vsup_vdd) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
.endc

.end

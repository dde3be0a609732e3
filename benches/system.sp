system: whole circuit, low band in test mode, counter in d_cosim
* ---------------------------------------------------------------------------
* system.sp  start-up, first divided edge and its count
* ---------------------------------------------------------------------------

.include spice/sibro.spice

* rst_n rises at 4 ns, once the tank has settled, so the first divided
* edge comes 128 tank cycles later and the second after the run.
.param band0=0 band1=0 test_en=1 vtune_step=1 retune_step=1 retune_at=1
+ rst_at=4n
.include benches/sibro_fixture.spice

.control
set num_threads=1
option method=gear
tran 1p 17.5n
write system.raw v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
+ v(rst_n) v(div_clk) v(edge0) v(edge1) i(vsup_vtest)
.endc

.end

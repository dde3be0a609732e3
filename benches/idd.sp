idd: core-supply current, high band, test mode off
* ---------------------------------------------------------------------------
* idd.sp  core-supply current outside test mode
* ---------------------------------------------------------------------------

.include spice/sibro_vco.spice
.include spice/sibro_divider.spice
.include spice/sibro_logic.spice

* started by a 100 fC kick into p1 at 3 ns, after power-up
.param band0=0 band1=1 test_en=0 vtune_step=1 retune_step=1
+ retune_at=1 rst_at=4n kick=10m kick_at=3n clk_at=1
.include benches/tank_fixture.spice

.control
set num_threads=1

* ngspice cuts the truncation tolerance trtol from 7 to 1 in any circuit
* that holds an XSPICE device, which here only selects the band. xtrtol
* keeps the default, which halves the run. The supply current needs no
* tighter reltol than 1e-3.
set xtrtol=7
option method=gear reltol=1e-3
tran 1p 5.5n 0 1p
write idd.raw i(vsup_vdd) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4)
.endc

.end

supply_vtest_first: vtest up 1 us before vdd, then tst toggled
* ---------------------------------------------------------------------------
* supply_vtest_first.sp  vtest first by 1 us, tst toggled
* ---------------------------------------------------------------------------

.include spice/sibro_divider.spice
.include build/runs/supply_order_probes.spice

.param vdd_at=1u vtest_at=0 tank_at=1.011u
.include benches/supply_order.spice

* The step limit is left at 50 ps for the quiet wait. The truncation error
* control holds the step near 1 ps while the ports swing. A 1 Tohm shunt on
* every node is added because ngspice stopped with a time step too small in
* the npn13G2v of a latch released at -40 C, and it draws a few pA.
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
tran 50p 1.066u
write supply_vtest_first.raw
.endc

.end

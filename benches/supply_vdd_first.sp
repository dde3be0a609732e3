supply_vdd_first: vdd up 1 us before vtest, then tst toggled
* ---------------------------------------------------------------------------
* supply_vdd_first.sp  vdd first by 1 us, tst toggled
* ---------------------------------------------------------------------------

.include spice/sibro_divider.spice
.include build/runs/supply_order_probes.spice

.param vdd_at=0 vtest_at=1u tank_at=0.986u
.include benches/supply_order.spice

* The step limit is left at 50 ps for the quiet wait. The truncation error
* control holds the step near 1 ps while the ports swing. A 1 Tohm shunt on
* every node is added because ngspice stopped with a time step too small in
* the npn13G2v of a latch released at -40 C, and it draws a few pA.
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
tran 50p 1.066u
write supply_vdd_first.raw
.endc

.end

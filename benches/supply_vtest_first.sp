supply_vtest_first: vtest up 1 us before vdd, then tst toggled
* ---------------------------------------------------------------------------
* supply_vtest_first.sp  vtest first by 1 us, tst toggled
* ---------------------------------------------------------------------------

.include spice/sibro_divider.spice
.include build/runs/supply_order_probes.spice

.param vdd_at=1u vtest_at=0 tank_at=1.011u
.include benches/supply_order.spice

* The step is held at most 5 ps. With a 50 ps limit the truncation error
* control let the Gear steps grow to a few ps between port swings, and
* ngspice stopped with a time step too small in a buffer follower at slow
* and a stage-8 latch at fast while tst switched; a larger Newton limit
* (itl4 = 100) and trapezoidal steps each passed one of the two. A 1 Tohm
* shunt on every node is added because ngspice stopped with a time step too
* small in the npn13G2v of a latch released at -40 C, and it draws a few pA.
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
tran 50p 1.066u 0 5p
write supply_vtest_first.raw
.endc

.end

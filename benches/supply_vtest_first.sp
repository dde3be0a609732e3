supply_vtest_first: vtest up 1 us before vdd, then tst toggled
* ---------------------------------------------------------------------------
* supply_vtest_first.sp  vtest first by 1 us, tst toggled
* ---------------------------------------------------------------------------

.include spice/sibro_divider.spice
.include build/runs/supply_order_probes.spice

.param vdd_at=1u vtest_at=0 tank_at=1.011u
.include benches/supply_order.spice

* step limit and shunt: see benches/supply_order.spice
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
tran 50p 1.066u 0 5p
write supply_vtest_first.raw
.endc

.end

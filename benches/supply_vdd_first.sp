supply_vdd_first: vdd up 1 us before vtest, then tst toggled
* ---------------------------------------------------------------------------
* supply_vdd_first.sp  vdd first by 1 us, tst toggled
* ---------------------------------------------------------------------------

.include spice/sibro_divider.spice
.include build/runs/supply_order_probes.spice

.param vdd_at=0 vtest_at=1u tank_at=0.986u
.include benches/supply_order.spice

* step limit and shunt: see benches/supply_order.spice
.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
tran 50p 1.066u 0 5p
write supply_vdd_first.raw
.endc

.end

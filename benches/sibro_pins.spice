* ---------------------------------------------------------------------------
* sibro_pins.spice  supplies, reference and tester pins
* ---------------------------------------------------------------------------
*
* The including deck sets band0, band1 and test_en (0 or 1), vtune_step
* (0, 1 or 2 for 0.1 V, mid-range and vdd - 0.1 V), retune_step and
* retune_at (where vtune moves to later), rst_at (release of rst_n), clk_at
* (first clk_ref edge), and kick and kick_at (the start-up kick).

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

* The supplies ramp over 1 ns and rst_n rises in 500 ps. With 100 ps edges,
* three of ten mismatch samples of the mid band stopped on a timestep too
* small in an npn13G2 of the buffer or the input detector, right at the end
* of the supply ramp or of the rst_n edge (osc_mid, typ).

vsup_vdd   vdd   0 pwl(0 0 1n {vdd})
vsup_vtest vtest 0 pwl(0 0 1n {vtest})
iiref      0 iref  pwl(0 0 100p 100u)

.param vtune_first={0.1 + vtune_step * (vdd - 0.2) / 2}
.param vtune_then={0.1 + retune_step * (vdd - 0.2) / 2}
vvtune     vtune_src 0 pwl(0 0 100p {vtune_first}
+          {retune_at} {vtune_first} {retune_at + 100p} {vtune_then})
vvfine     vfine_src 0 pwl(0 0 100p {vdd / 2})
xr_vtune   vtune_src vtune 0 rsil w=1u l=6u
xr_vfine   vfine_src vfine 0 rsil w=1u l=6u

* ---------------------------------------------------------------------------
* Tester pins, about 50 ohm each
* ---------------------------------------------------------------------------

* A 1,024-cycle gate that is not started, so the counter sits ready.
vpin_band0 band0_src   0 pwl(0 0 100p {band0 * vdd})
vpin_band1 band1_src   0 pwl(0 0 100p {band1 * vdd})
vpin_test  test_en_src 0 pwl(0 0 100p {test_en * vdd})
vpin_high  pin_high    0 pwl(0 0 100p {vdd})
xr_band0   band0_src   band0   0 rsil w=1u l=6u
xr_band1   band1_src   band1   0 rsil w=1u l=6u
xr_test_en test_en_src test_en 0 rsil w=1u l=6u
xr_gate10  pin_high    gate10  0 rsil w=1u l=6u
xr_start   0           start   0 rsil w=1u l=6u
xr_gate0   0           gate0   0 rsil w=1u l=6u
xr_gate1   0           gate1   0 rsil w=1u l=6u
xr_gate2   0           gate2   0 rsil w=1u l=6u
xr_gate3   0           gate3   0 rsil w=1u l=6u
xr_gate4   0           gate4   0 rsil w=1u l=6u
xr_gate5   0           gate5   0 rsil w=1u l=6u
xr_gate6   0           gate6   0 rsil w=1u l=6u
xr_gate7   0           gate7   0 rsil w=1u l=6u
xr_gate8   0           gate8   0 rsil w=1u l=6u
xr_gate9   0           gate9   0 rsil w=1u l=6u
xr_gate11  0           gate11  0 rsil w=1u l=6u
xr_gate12  0           gate12  0 rsil w=1u l=6u
xr_gate13  0           gate13  0 rsil w=1u l=6u
xr_gate14  0           gate14  0 rsil w=1u l=6u
xr_gate15  0           gate15  0 rsil w=1u l=6u

vclk       clk_src 0 pulse(0 {vdd} {clk_at} 100p 100p 4.9n 10n)
vrst       rst_src 0 pwl(0 0 {rst_at} 0 {rst_at + 500p} {vdd})
xr_clk_ref clk_src clk_ref 0 rsil w=1u l=6u
xr_rst_n   rst_src rst_n   0 rsil w=1u l=6u

* ---------------------------------------------------------------------------
* Start-up kick
* ---------------------------------------------------------------------------

* ngspice devices are silent in transient, so a current pulse of kick
* amperes for 10 ps is driven into p1 at kick_at. From power-up the kick
* must come once the tails and the cores' bias have settled (3 ns), because
* an earlier one dies away before the cores have their full gain.
ikick 0 xdut.p1 pwl(0 0 {kick_at} 0 {kick_at + 1p} {kick} {kick_at + 11p} {kick}
+ {kick_at + 12p} 0)

* ---------------------------------------------------------------------------
* sibro_fixture.spice  supplies, tester pins and kick around the macro
* ---------------------------------------------------------------------------
*
* The including deck sets band0, band1 and test_en (0 or 1), vtune_step
* (0, 1 or 2 for 0.1 V, mid-range and vdd - 0.1 V), retune_step and
* retune_at (where vtune moves to later), and rst_at (release of rst_n).

* ---------------------------------------------------------------------------
* Supplies and reference, ramped from zero in 100 ps
* ---------------------------------------------------------------------------

vsup_vdd   vdd   0 pwl(0 0 100p {vdd})
vsup_vtest vtest 0 pwl(0 0 100p {vtest})
iiref      0 iref  pwl(0 0 100p 100u)

vvtune     vtune_src 0 pwl(0 0 100p {0.1 + vtune_step * (vdd - 0.2) / 2}
+          {retune_at} {0.1 + vtune_step * (vdd - 0.2) / 2}
+          {retune_at + 100p} {0.1 + retune_step * (vdd - 0.2) / 2})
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

vclk       clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vrst       rst_src 0 pwl(0 0 {rst_at} 0 {rst_at + 100p} {vdd})
xr_clk_ref clk_src clk_ref 0 rsil w=1u l=6u
xr_rst_n   rst_src rst_n   0 rsil w=1u l=6u

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------

xdut vdd vtest 0 iref vtune vfine band0 band1 test_en clk_ref rst_n start
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+ gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15
+ count0 count1 count2 count3 count4 count5 count6 count7 count8
+ count9 count10 count11 count12 count13 count14 count15 count16
+ done edge0 edge1 div_clk sibro

* pin wiring, 10 fF each
xc_count0  count0  0 cap_cmim w=2.6u l=2.6u
xc_count1  count1  0 cap_cmim w=2.6u l=2.6u
xc_count2  count2  0 cap_cmim w=2.6u l=2.6u
xc_count3  count3  0 cap_cmim w=2.6u l=2.6u
xc_count4  count4  0 cap_cmim w=2.6u l=2.6u
xc_count5  count5  0 cap_cmim w=2.6u l=2.6u
xc_count6  count6  0 cap_cmim w=2.6u l=2.6u
xc_count7  count7  0 cap_cmim w=2.6u l=2.6u
xc_count8  count8  0 cap_cmim w=2.6u l=2.6u
xc_count9  count9  0 cap_cmim w=2.6u l=2.6u
xc_count10 count10 0 cap_cmim w=2.6u l=2.6u
xc_count11 count11 0 cap_cmim w=2.6u l=2.6u
xc_count12 count12 0 cap_cmim w=2.6u l=2.6u
xc_count13 count13 0 cap_cmim w=2.6u l=2.6u
xc_count14 count14 0 cap_cmim w=2.6u l=2.6u
xc_count15 count15 0 cap_cmim w=2.6u l=2.6u
xc_count16 count16 0 cap_cmim w=2.6u l=2.6u
xc_done    done    0 cap_cmim w=2.6u l=2.6u
xc_edge0   edge0   0 cap_cmim w=2.6u l=2.6u
xc_edge1   edge1   0 cap_cmim w=2.6u l=2.6u
xc_div_clk div_clk 0 cap_cmim w=2.6u l=2.6u

* Start-up kick: ngspice devices are silent in transient, so a 10 uA,
* 10 ps current pulse is driven into p1 at 3 ns, once the tails and the
* cores' bias have settled. An earlier kick dies away before the cores
* have their full gain.
ikick 0 xdut.p1 pwl(0 0 3n 0 3.001n 10u 3.011n 10u 3.012n 0)

band_change: band code stepped through sibro_ctrl, VCO alone
* ---------------------------------------------------------------------------
* band_change.sp  start of the new band, residue of the old
* ---------------------------------------------------------------------------

.include spice/sibro_vco.spice
.include spice/sibro_logic.spice

* band code low from power-up, mid at 9 ns, high at 17 ns, low at 25 ns
.param change1=9n change2=17n change3=25n edge=100p

* ---------------------------------------------------------------------------
* Supply, reference and tuning
* ---------------------------------------------------------------------------

vsup_vdd   vdd   0 pwl(0 0 100p {vdd})
iiref      0 iref pwl(0 0 100p 100u)

vvtune     vtune_src 0 pwl(0 0 100p {vdd / 2})
vvfine     vfine_src 0 pwl(0 0 100p {vdd / 2})
xr_vtune   vtune_src vtune 0 rsil w=1u l=6u
xr_vfine   vfine_src vfine 0 rsil w=1u l=6u

* ---------------------------------------------------------------------------
* Tester pins, about 50 ohm each
* ---------------------------------------------------------------------------

vpin_band0 band0_src 0 pwl(0 0 {change1} 0 {change1 + edge} {vdd}
+          {change2} {vdd} {change2 + edge} 0)
vpin_band1 band1_src 0 pwl(0 0 {change2} 0 {change2 + edge} {vdd}
+          {change3} {vdd} {change3 + edge} 0)
xr_band0   band0_src band0   0 rsil w=1u l=6u
xr_band1   band1_src band1   0 rsil w=1u l=6u

* test mode off, counter held in reset, no gate
xr_test_en 0 test_en 0 rsil w=1u l=6u
xr_clk_ref 0 clk_ref 0 rsil w=1u l=6u
xr_rst_n   0 rst_n   0 rsil w=1u l=6u
xr_start   0 start   0 rsil w=1u l=6u
xr_div_clk 0 div_clk 0 rsil w=1u l=6u
xr_gate    0 gate    0 rsil w=1u l=6u

* ---------------------------------------------------------------------------
* Control and oscillator
* ---------------------------------------------------------------------------

xlogic  band0 band1 test_en clk_ref rst_n start
+       gate gate gate gate gate gate gate gate
+       gate gate gate gate gate gate gate gate div_clk
+       sel0 sel1 sel2 tst div_rst
+       count0 count1 count2 count3 count4 count5 count6 count7 count8
+       count9 count10 count11 count12 count13 count14 count15 count16
+       done edge0 edge1 vdd 0 sibro_logic

xvco    p1 p2 p3 p4 iref vtune vfine sel0 sel1 sel2 tst ibuf idiv iconv
+       vdd 0 sibro_vco

* idle test-path bias outputs
xrbuf   vdd ibuf   0 rppd w=1e-6 l=7.5e-6
xrdiv   vdd idiv   0 rppd w=1e-6 l=7.5e-6
xrconv  vdd iconv  0 rppd w=1e-6 l=7.5e-6

* A decaying old mode is orthogonal to the new one and ngspice devices make
* no noise, so the new mode gets the power-up benches' 10 uA, 10 ps kick
* into p1, 1 ns after each band change.
ikick   0 p1 pwl(0 0 3n 0 3.001n 10u 3.011n 10u 3.012n 0
+       {change1 + 1n} 0 {change1 + 1.001n} 10u {change1 + 1.011n} 10u {change1 + 1.012n} 0
+       {change2 + 1n} 0 {change2 + 1.001n} 10u {change2 + 1.011n} 10u {change2 + 1.012n} 0
+       {change3 + 1n} 0 {change3 + 1.001n} 10u {change3 + 1.011n} 10u {change3 + 1.012n} 0)

.control
set num_threads=1
option method=gear
tran 1p 33n 0 1p
write band_change.raw v(p1) v(p2) v(p3) v(p4) v(band0) v(band1) v(sel0) v(sel1) v(sel2)
.endc

.end

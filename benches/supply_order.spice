* ---------------------------------------------------------------------------
* supply_order.spice  test path, bias and controls for the supply order
* ---------------------------------------------------------------------------
*
* The including deck sets vdd_at and vtest_at (the start of each supply's
* ramp) and tank_at (the start of the port swing), and saves what its
* figures read.
*
* Both including decks hold the step at most 5 ps. With a 50 ps limit the
* truncation error control let the Gear steps grow to a few ps between port
* swings, and ngspice stopped with a time step too small in a buffer
* follower at slow and a stage-8 latch at fast while tst switched; a larger
* Newton limit (itl4 = 100) and trapezoidal steps each passed one of the
* two. A 1 Tohm shunt on every node is added because ngspice stopped with a
* time step too small in the npn13G2v of a latch released at -40 C, and it
* draws a few pA.

* The test path is run with the real bias block, and the kit's sg13g2_buf_2,
* the cells that drive these pins in the macro, stand in for sibro_ctrl.
* They fall with vdd just as the counter's output cells do. The cores are
* left out and the ports are driven like a running low-band tank, as in
* buffer_tran, because a running VCO costs several times the test path per
* ns and d_cosim puts the whole macro on the sparse solver.
.param ramp=10n fin=18.5g
.param enable=0.985u release=1.014u off1=1.026u on2=1.041u off2=1.051u

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

vsup_vdd   vdd   0 pwl(0 0 {vdd_at + 1p} 0 {vdd_at + ramp} {vdd})
vsup_vtest vtest 0 pwl(0 0 {vtest_at + 1p} 0 {vtest_at + ramp} {vtest})
iiref      0 iref pwl(0 0 {vdd_at + 1p} 0 {vdd_at + ramp} 100u)

vvtune     vtune_src 0 pwl(0 0 {vdd_at + 1p} 0 {vdd_at + ramp} {vdd / 2})
vvfine     vfine_src 0 pwl(0 0 {vdd_at + 1p} 0 {vdd_at + ramp} {vdd / 2})
xr_vtune   vtune_src vtune 0 rsil w=1u l=6u
xr_vfine   vfine_src vfine 0 rsil w=1u l=6u

* ---------------------------------------------------------------------------
* Control outputs
* ---------------------------------------------------------------------------

* The test path is off until 15 ns before the second supply, so that the
* wait holds no oscillation. Then the low band and tst are set with the
* divider in reset, as rst_n low holds it. The reset is released 4 ns after
* the second supply is up, and tst goes low for 15 ns, high for 10 ns and
* low again, with div_rst following it as sibro_ctrl drives it.
vsel0      sel0_in 0 pwl(0 0 {enable} 0 {enable + 100p} {vdd})
vtst       tst_in  0 pwl(0 0 {enable} 0 {enable + 100p} {vdd}
+          {off1} {vdd} {off1 + 100p} 0 {on2} 0 {on2 + 100p} {vdd}
+          {off2} {vdd} {off2 + 100p} 0)
vrst       rst_in  0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0
+          {off1} 0 {off1 + 100p} {vdd} {on2} {vdd} {on2 + 100p} 0
+          {off2} 0 {off2 + 100p} {vdd})
xout_sel0  sel0 sel0_in vdd 0 sg13g2_buf_2
xout_sel1  sel1 0       vdd 0 sg13g2_buf_2
xout_sel2  sel2 0       vdd 0 sg13g2_buf_2
xout_tst   tst  tst_in  vdd 0 sg13g2_buf_2
xout_rst   rst  rst_in  vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Tank ports
* ---------------------------------------------------------------------------

* each port swings half the tank amplitude about vdd, through 100 ohm, from
* tank_at on. The amplitude is the corner's largest tank, as in the entry
* bench (benches/tank_amplitude.spice). The swing opens over 100 ps on
* the envelope env, a source with breakpoints: a swing switched on by a step
* of time had a kink that ngspice could not pass (timestep too small at
* tank_at, vtest first, at slow and fast).
.include benches/tank_amplitude.spice
venv   env 0 pwl(0 0 {tank_at} 0 {tank_at + 100p} 1)
bp1    t1 vdd v = {tank() / 2 * v(env) * sin(2 * pi * fin * (time - tank_at))}
bp2    t2 vdd v = {tank() / 2 * v(env) * sin(2 * pi * fin * (time - tank_at))}
bp3    t3 vdd v = {-tank() / 2 * v(env) * sin(2 * pi * fin * (time - tank_at))}
bp4    t4 vdd v = {-tank() / 2 * v(env) * sin(2 * pi * fin * (time - tank_at))}
xrp1   t1 p1 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xrp2   t2 p2 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xrp3   t3 p3 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xrp4   t4 p4 0 rppd w=2e-6 l=0.5e-6 m=1 b=0

* ---------------------------------------------------------------------------
* Bias and test path, as in the macro
* ---------------------------------------------------------------------------

xbias    iref vtune vfine sel0 sel1 sel2 tst tgate line
+        coarse0 coarse1 coarse2 fine0 fine1 fine2
+        ibuf idiv iconv vdd 0 sibro_bias
xbuf     p1 p2 p3 p4 bufp bufn tst ibuf vtest vdd 0 sibro_buffer
xdiv     bufp bufn rst divp divn idiv tst vtest vdd 0 sibro_divider
xconv    divp divn div_clk tst iconv vdd 0 sibro_cml2cmos
xin_clk  div_clk_in div_clk vdd 0 sg13g2_buf_1
xc_clk   div_clk 0 cap_cmim w=2.6u l=2.6u

.save v(vdd) v(vtest) v(tst) v(rst) v(div_clk) v(p1) v(p2) v(p3) v(p4)

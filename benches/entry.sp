entry: test-mode entry with the tank running at its largest swing
* ----------------------------------------------------------------------------
* entry.sp  device stress on entering test mode, tank running
* ----------------------------------------------------------------------------

.include spice/sibro_divider.spice

* The tank runs in the high band's mode pattern from power-up, at the
* corner's largest amplitude (benches/tank_amplitude.spice). tst rises at
* ton with div_rst following it, as sibro_ctrl drives them with rst_n high,
* and the run ends after the chain's release and 4 ns of dividing.
.param fin=34.75g rport=165 ton=3n

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

* exponential ramps, so no breakpoint stands at the end of a ramp
vsup_vdd   vdd   0 exp(0 {vdd} 0 0.2n 1 1n)
vsup_vtest vtest 0 exp(0 {vtest} 0 0.2n 1 1n)
iiref      0 iref exp(0 100u 0 0.2n 1 1n)
vvtune     vtune 0 {vdd / 2}
vvfine     vfine 0 {vdd / 2}

* ----------------------------------------------------------------------------
* Control outputs
* ----------------------------------------------------------------------------

* The kit's sg13g2_buf_2 cells, which drive these pins in the macro, stand
* in for sibro_ctrl.
vsel2      sel2_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
vtst       tst_in  0 pwl(0 0 {ton} 0 {ton + 100p} {vdd})
vrst       rst_in  0 pwl(0 {vdd} {ton} {vdd} {ton + 100p} 0)
xout_sel0  sel0 0       vdd 0 sg13g2_buf_2
xout_sel1  sel1 0       vdd 0 sg13g2_buf_2
xout_sel2  sel2 sel2_in vdd 0 sg13g2_buf_2
xout_tst   tst  tst_in  vdd 0 sg13g2_buf_2
xout_rst   rst  rst_in  vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Tank ports
* ----------------------------------------------------------------------------

* p1 and p3 against p2 and p4, each through the high band's loss resistance
.include benches/tank_amplitude.spice
bs1    s1 vdd v = {tank() / 2 * sin(2 * pi * fin * time)}
bs2    s2 vdd v = {-tank() / 2 * sin(2 * pi * fin * time)}
xrp1   s1 p1 0 rppd w=2e-6 l=1e-6 m=1 b=0
xrp2   s2 p2 0 rppd w=2e-6 l=1e-6 m=1 b=0
xrp3   s1 p3 0 rppd w=2e-6 l=1e-6 m=1 b=0
xrp4   s2 p4 0 rppd w=2e-6 l=1e-6 m=1 b=0

* ----------------------------------------------------------------------------
* Bias and test path, as in the macro
* ----------------------------------------------------------------------------

xbias    iref vtune vfine sel0 sel1 sel2 tst tgate line
+        coarse0 coarse1 coarse2 fine0 fine1 fine2
+        ibuf idiv iconv vdd 0 sibro_bias
xbuf     p1 p2 p3 p4 bufp bufn tst ibuf vtest vdd 0 sibro_buffer
xdiv     bufp bufn rst divp divn idiv tst vtest vdd 0 sibro_divider
xconv    divp divn div_clk tst iconv vdd 0 sibro_cml2cmos
xin_clk  div_clk_in div_clk vdd 0 sg13g2_buf_1
xc_clk   div_clk 0 cap_cmim w=2.6u l=2.6u

.include build/runs/entry_probes.spice
.save v(vdd) v(vtest) v(tst) v(rst) v(div_clk) v(p1) v(p2) v(p3) v(p4)

* A 1 Tohm shunt on every node draws a few pA. Without it ngspice stopped
* with a time step too small in latches released at -40 C.
.control
set num_threads=1
option method=gear reltol=1e-3 rshunt=1e12
tran 1p 10n 0 2p uic
write entry.raw
.endc

.end

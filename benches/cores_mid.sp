cores_mid: extracted core with the coil model, mid band start-up
* ---------------------------------------------------------------------------
* cores_mid.sp  drawn core on the coil, mid band, from power-up
* ---------------------------------------------------------------------------

.include spice/sibro_coil.spice
.include build/xschem/sibro_bias.spice

* ---------------------------------------------------------------------------
* Supplies, reference and tuning, ramped from zero in 100 ps
* ---------------------------------------------------------------------------

vsup_vdd   vdd       0 pwl(0 0 100p {vdd})
iiref      0 iref      pwl(0 0 100p 100u)
vvtune     vtune_src 0 pwl(0 0 100p {vdd / 2})
vvfine     vfine_src 0 pwl(0 0 100p {vdd / 2})
xr_vtune   vtune_src vtune 0 rsil w=1u l=6u
xr_vfine   vfine_src vfine 0 rsil w=1u l=6u

* ---------------------------------------------------------------------------
* Core select and test mode, through the control logic's output cells
* ---------------------------------------------------------------------------

vpin_on    sel_src 0 pwl(0 0 100p {vdd})
xr_sel     sel_src sel_on 0 rsil w=1u l=6u
xsel0      sel0 0      vdd 0 sg13g2_buf_2
xsel1      sel1 sel_on vdd 0 sg13g2_buf_2
xsel2      sel2 0      vdd 0 sg13g2_buf_2
xtst       tst  0      vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------------------
* Coil, drawn core and bias
* ---------------------------------------------------------------------------

xcoil  p1 p2 p3 p4 vdd  sibro_coil
xdut   p1 p2 p3 p4 line tgate sel0 sel1 sel2
+      coarse0 coarse1 coarse2 fine0 fine1 fine2 vdd 0  sibro_cores
xbias  iref vtune vfine sel0 sel1 sel2 tst tgate line
+      coarse0 coarse1 coarse2 fine0 fine1 fine2
+      ibuf idiv iconv vdd 0  sibro_bias

* test-path bias outputs, idle with tst low, 2 kohm to vdd
xrbuf  vdd ibuf  0 rppd w=1e-6 l=7.5e-6
xrdiv  vdd idiv  0 rppd w=1e-6 l=7.5e-6
xrconv vdd iconv 0 rppd w=1e-6 l=7.5e-6

* Start-up kick: ngspice devices are silent in transient, so a 10 uA,
* 10 ps current pulse is driven into p1 at 3 ns, once the tails have
* settled.
ikick  0 p1 pwl(0 0 3n 0 3.001n 10u 3.011n 10u 3.012n 0)

.control
set num_threads=1
option method=gear
save v(p1) v(p2) v(p3) v(p4) v(vdd) v(sel_on)
tran 1p 7n 0 1p
write cores_mid.raw v(p1) v(p2) v(p3) v(p4) v(vdd) v(sel_on)
.endc

.end

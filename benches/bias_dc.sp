bias_dc: operating point of bias and tails in each band
* ---------------------------------------------------------------------------
* bias_dc.sp  base line and tail headroom per band
* ---------------------------------------------------------------------------

.include spice/sibro_vco.spice

.param band0=1 band1=0 band2=0 test=0
.param vtune_step=1 vfine_set={vdd/2}

* ---------------------------------------------------------------------------
* Supplies and reference, ramped from zero in 100 ps
* ---------------------------------------------------------------------------
vvdd    vdd    0  pwl 0 0 100p {vdd}
vvtest  vtest  0  pwl 0 0 100p {vtest}
iiref   vdd    iref  pwl 0 0 100p 100u

* ---------------------------------------------------------------------------
* Control inputs, 1 kohm source resistance
* ---------------------------------------------------------------------------
vsel0   sel0_src   0  pwl 0 0 100p {band0*vdd}
vsel1   sel1_src   0  pwl 0 0 100p {band1*vdd}
vsel2   sel2_src   0  pwl 0 0 100p {band2*vdd}
vtst    tst_src    0  pwl 0 0 100p {test*vdd}
vtune   vtune_src  0  pwl 0 0 100p {0.1+vtune_step*(vdd-0.2)/2}
vfine   vfine_src  0  pwl 0 0 100p {vfine_set}
xrsel0  sel0_src   sel0   0 rppd w=1e-6 l=3.6e-6
xrsel1  sel1_src   sel1   0 rppd w=1e-6 l=3.6e-6
xrsel2  sel2_src   sel2   0 rppd w=1e-6 l=3.6e-6
xrtst   tst_src    tst    0 rppd w=1e-6 l=3.6e-6
xrtune  vtune_src  vtune  0 rppd w=1e-6 l=3.6e-6
xrfine  vfine_src  vfine  0 rppd w=1e-6 l=3.6e-6

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xvco  p1 p2 p3 p4 iref vtune vfine sel0 sel1 sel2 tst ibuf idiv iconv vdd 0  sibro_vco

* ---------------------------------------------------------------------------
* Bias inputs of buffer, divider and converter, 2 kohm to their supplies
* ---------------------------------------------------------------------------
xrbuf   vtest  ibuf   0 rppd w=1e-6 l=7.5e-6
xrdiv   vtest  idiv   0 rppd w=1e-6 l=7.5e-6
xrconv  vdd    iconv  0 rppd w=1e-6 l=7.5e-6

* The ports are damped by 20 ohm to vdd, which keeps every core standing
* without moving the point, because rounding noise would otherwise grow into
* a swing within a few ns and a running core lifts its emitters.
xrdamp1  vdd  p1  0 rppd w=10e-6 l=0.5e-6
xrdamp2  vdd  p2  0 rppd w=10e-6 l=0.5e-6
xrdamp3  vdd  p3  0 rppd w=10e-6 l=0.5e-6
xrdamp4  vdd  p4  0 rppd w=10e-6 l=0.5e-6

* A short transient stands in for .op, which can fall back silently to a
* transient of its own.
.control
set num_threads=1
option method=gear
tran 5p 4n 0 5p
write bias_low.raw v(vdd) v(xvco.line) v(xvco.xcores.tail0) v(xvco.xcores.tail1) v(xvco.xcores.tail2) v(p1) v(p2) v(p3) v(p4)

alterparam band0=0
alterparam band1=1
reset
tran 5p 4n 0 5p
write bias_mid.raw v(vdd) v(xvco.line) v(xvco.xcores.tail0) v(xvco.xcores.tail1) v(xvco.xcores.tail2) v(p1) v(p2) v(p3) v(p4)

alterparam band1=0
alterparam band2=1
reset
tran 5p 4n 0 5p
write bias_high.raw v(vdd) v(xvco.line) v(xvco.xcores.tail0) v(xvco.xcores.tail1) v(xvco.xcores.tail2) v(p1) v(p2) v(p3) v(p4)
.endc

.end

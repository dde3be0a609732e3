varactor_ac: one varactor network, capacitance and Q per port
* ---------------------------------------------------------------------------
* varactor_ac.sp  C and Q per port against vtune
* ---------------------------------------------------------------------------

.param vtune_step=0

* ---------------------------------------------------------------------------
* Ports at vdd, driven in the even mode so that the control lines are
* virtual grounds as in the tank; the active network's fine section is
* parked at vdd
* ---------------------------------------------------------------------------
vp1  p1  0  dc {vdd} ac 1
vp2  p2  0  dc {vdd} ac 1
vp3  p3  0  dc {vdd} ac 1 180
vp4  p4  0  dc {vdd} ac 1 180
vcoarse  coarse_src  0  {0.1+vtune_step*(vdd-0.2)/2}
vfine    fine_src    0  {vdd}
xrcoarse coarse_src  coarse  0 rppd w=1e-6 l=3.6e-6
xrfine   fine_src    fine    0 rppd w=1e-6 l=3.6e-6

xvar  p1 p2 p3 p4 coarse fine 0  sibro_varactor

.control
set num_threads=1
ac lin 326 18.5e9 34.75e9
write varactor_vtbottom.raw i(vp1)

alterparam vtune_step=1
reset
ac lin 326 18.5e9 34.75e9
write varactor_vtmid.raw i(vp1)

alterparam vtune_step=2
reset
ac lin 326 18.5e9 34.75e9
write varactor_vttop.raw i(vp1)
.endc

.end

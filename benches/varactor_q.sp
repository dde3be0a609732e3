varactor_q: coarse varactor Q at 34.75 GHz for the geometries tried
* ---------------------------------------------------------------------------
* varactor_q.sp  varactor Q against geometry and connection
* ---------------------------------------------------------------------------
*
* Each device sits alone between its own port at vdd and a control line at
* 0.1 V (most capacitance, the tank budget's least Q). The coarse section
* uses the first.

.param vctl=0.1

* ---------------------------------------------------------------------------
* Inversion-mode nMOS, gate on the port
* ---------------------------------------------------------------------------

vctl  ctl 0 {vctl}
va    pa  0 dc {vdd} ac 1
vb    pb  0 dc {vdd} ac 1
vc    pc  0 dc {vdd} ac 1
vd    pd  0 dc {vdd} ac 1
ve    pe  0 dc {vdd} ac 1
vf    pf  0 dc {vdd} ac 1
vg    pg  0 dc {vdd} ac 1
xa    ctl pa ctl 0 sg13_lv_nmos w=1u   l=0.13u ng=1 rfmode=1   $ coarse section's finger
xb    ctl pb ctl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 rfmode=1
xc    ctl pc ctl 0 sg13_lv_nmos w=2u   l=0.13u ng=1 rfmode=1
xd    ctl pd ctl 0 sg13_lv_nmos w=2u   l=0.13u ng=2 rfmode=1
xe    ctl pe ctl 0 sg13_lv_nmos w=1u   l=0.18u ng=1 rfmode=1
xf    ctl pf ctl 0 sg13_lv_nmos w=1u   l=0.25u ng=1 rfmode=1

* ---------------------------------------------------------------------------
* pMOS with source, drain and n-well on the control line
* ---------------------------------------------------------------------------

xg    ctl pg ctl ctl sg13_lv_pmos w=1u l=0.13u ng=1 rfmode=1

.control
set num_threads=1
ac lin 1 34.75e9 34.75e9
let q_w1_l013 = -imag(i(va)) / -real(i(va))
let q_w05_l013 = -imag(i(vb)) / -real(i(vb))
let q_w2_l013 = -imag(i(vc)) / -real(i(vc))
let q_w2_l013_ng2 = -imag(i(vd)) / -real(i(vd))
let q_w1_l018 = -imag(i(ve)) / -real(i(ve))
let q_w1_l025 = -imag(i(vf)) / -real(i(vf))
let q_pmos_well = -imag(i(vg)) / -real(i(vg))
print q_w1_l013 q_w05_l013 q_w2_l013 q_w2_l013_ng2 q_w1_l018 q_w1_l025 q_pmos_well
.endc

.end

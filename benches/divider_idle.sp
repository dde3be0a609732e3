divider_idle: chain at rest with a still input
* ----------------------------------------------------------------------------
* divider_idle.sp  chain at rest with a still input and a static offset
* ----------------------------------------------------------------------------

.include spice/sibro_divider.spice

* The reset is released at 1.5 ns, right after the supply ramp and before
* the arm timer ends, and the input stays still with a static differential
* offset off. tvt and ttst delay vtest and tst.
.param off=0 trel=1.5n tvt=0 ttst=1n

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------

* The held chain has no operating point that ngspice finds reliably, so the
* run starts from zero (uic) and ramps both supplies over 1 ns.
vt     vtest 0 pwl(0 0 {tvt} 0 {tvt+1n} {vtest})
vd     vdd 0 pwl(0 0 1n {vdd})

* control logic outputs through a minimum inverter
vtsti  tsti 0 pwl(0 {vdd} {ttst} {vdd} {ttst+20p} 0)
xtn    tst tsti 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xtp    tst tsti vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
vrsti  rsti 0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
xrn    rst rsti 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xrp    rst rsti vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* bias block stand-in: 100 uA sinks that follow tst
iref   0 nref pwl(0 0 1n 0 1.1n 100u)
xmref  nref nref 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmdiv  idiv nref 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmcnv  iconv nref 0 0 sg13_hv_nmos w=10u l=1u ng=1

* ----------------------------------------------------------------------------
* Still input like the buffer output
* ----------------------------------------------------------------------------

* a common mode 0.18 V below vtest through 160 ohm, with a static
* differential offset off
vsp    sp vtest dc {-0.18+off/2}
vsn    sn vtest dc {-0.18-off/2}
xrsp   sp inp 0 rppd w=1e-6 l=0.35e-6 m=1 b=0
xrsn   sn inn 0 rppd w=1e-6 l=0.35e-6 m=1 b=0

* ----------------------------------------------------------------------------
* Chain, converter and logic load
* ----------------------------------------------------------------------------

xdiv   inp inn rst dp dn idiv tst vtest vdd 0 sibro_divider
xconv  dp dn div_clk tst iconv vdd 0 sibro_cml2cmos
xln    lo div_clk 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xlp    lo div_clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

.control
set num_threads=1
* A 1 Tohm shunt on every node draws a few pA, and kept ngspice from
* stopping with a time step too small as a latch leaves its reset.
option method=gear reltol=1e-3 rshunt=1e12
save v(inp) v(inn) v(rst) v(div_clk) v(xdiv.s1p) v(xdiv.s1n)
+ v(xdiv.xin.lp) v(xdiv.xin.ln)

* 10 ns after the release at three static offsets
tran 1p 12n 0 5p uic
write start_idle_0mv.raw

alterparam off=0.05
reset
tran 1p 12n 0 5p uic
write start_idle_50mv.raw

alterparam off=0.1
reset
tran 1p 12n 0 5p uic
write start_idle_100mv.raw

* tst rising 3.5 ns after the release, then vtest 4 ns after vdd
alterparam off=0
alterparam ttst=5n
reset
tran 1p 12n 0 5p uic
write start_idle_tst_late.raw

alterparam ttst=1n
alterparam tvt=4n
reset
tran 1p 12n 0 5p uic
write start_idle_vtest_late.raw
.endc

.end

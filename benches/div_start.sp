div_start: first divided edge and release latency, tank running before the reset release
* ----------------------------------------------------------------------------
* div_start.sp  first edge and release latency in the tester's order
* ----------------------------------------------------------------------------

.include spice/sibro_divider.spice

* The input runs from t0, as a tank runs before the tester releases rst_n,
* and the reset is released at trel, after the arm timer has ended at every
* corner. Stages 2 to 8 leave their reset before stage 1.
.param fin=18.2g amp=0.15 t0=2n trel=7n

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------

* The held chain has no operating point that ngspice finds reliably, so the
* run starts from zero (uic) and ramps both supplies over 1 ns.
vt     vtest 0 pwl(0 0 1n {vtest})
vd     vdd 0 pwl(0 0 1n {vdd})

* control logic outputs through a minimum inverter
vtsti  tsti 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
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
* Input like the buffer output
* ----------------------------------------------------------------------------

* 150 mV peak between outp and outn, the buffer's budget for a 300 mV tank,
* on a common mode 0.18 V below vtest through 160 ohm
vsp    sp vtest dc -0.18 sin(-0.18 {amp/2} {fin} {t0})
vsn    sn vtest dc -0.18 sin(-0.18 {-amp/2} {fin} {t0})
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
save v(inp) v(inn) v(rst) v(div_clk) v(dp) v(dn)
+ v(xdiv.s1p) v(xdiv.s1n) v(xdiv.s2p) v(xdiv.s2n) v(xdiv.s3p) v(xdiv.s3n)
+ v(xdiv.s4p) v(xdiv.s4n) v(xdiv.s5p) v(xdiv.s5n) v(xdiv.s6p) v(xdiv.s6n)
+ v(xdiv.s7p) v(xdiv.s7n)

* Stage 1 first toggles up to 1.8 ns after the release, 128 cycles of 18.2 GHz
* take 7 ns more, and the converter up to 1.1 ns (slow_cold); the run leaves
* about 1 ns beyond that
tran 1p 18n 0 2p uic
write start_18g2.raw

alterparam fin=36g
reset
* 128 cycles of 36 GHz take 3.6 ns
tran 1p 14.5n 0 2p uic
write start_36g.raw
.endc

.end

div_range: divide-by-256 ratio at the ends of the tank's tuning range
* ----------------------------------------------------------------------------
* div_range.sp  divider ratio at 16 and 41 GHz
* ----------------------------------------------------------------------------

.include spice/sibro_divider.spice

.param fin=16g amp=0.15 t0=4.8n trel={t0+5/fin}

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

* 150 mV peak between outp and outn on a common mode 0.18 V below vtest,
* through 160 ohm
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

* The ratio needs two div_clk edges of one polarity, and the second rise
* comes 384 cycles after stage 1 starts. Stage 1 starts up to 1.8 ns after
* the release (70 cycles at 41 GHz) and the converter adds up to 1.1 ns
* (45 cycles, slow_cold), so the 41 GHz run holds about 615 cycles after the
* release and the 16 GHz run about 500.
.control
set num_threads=1
option method=gear reltol=1e-4
save v(inp) v(inn) v(rst) v(div_clk) v(dp) v(dn)
+ v(xdiv.s1p) v(xdiv.s1n) v(xdiv.s2p) v(xdiv.s2n) v(xdiv.s3p) v(xdiv.s3n)
+ v(xdiv.s4p) v(xdiv.s4n) v(xdiv.s5p) v(xdiv.s5n) v(xdiv.s6p) v(xdiv.s6n)
+ v(xdiv.s7p) v(xdiv.s7n)

* below the lowest tuning end of every corner
tran 1p 36.5n 0 1p uic
write range_16g.raw

* above the highest tuning end plus 5%
alterparam fin=41g
reset
tran 1p 20n 0 1p uic
write range_41g.raw
.endc

.end

* ----------------------------------------------------------------------------
* div_start.spice  chain, converter and sources of the first-edge benches
* ----------------------------------------------------------------------------
*
* The including deck sets fin, amp, t0 (the input's start) and trel (the
* reset release), and includes spice/sibro_divider.spice.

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

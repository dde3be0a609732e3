release: stage 1 release from input start through the buffer, three bursts
* ----------------------------------------------------------------------------
* release.sp  stage 1 release from input start, 18.2, 36 and 41 GHz
* ----------------------------------------------------------------------------

.include spice/sibro_divider.spice

* Each burst is 300 mV peak between the band's port groups and starts at
* zero phase. The reset is released at 2 ns and the chain leaves its reset
* 5 to 6.5 ns later, so every burst starts with the chain long released.
.param vpk=0.15 rlow=310 rhi=165
.param t1=8n t2=10n t3=12n span=0.6n
.param f1=18.2g f2=36g f3=41g

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------

* The front has no operating point that ngspice finds reliably, so the run
* starts from zero (uic) and ramps both supplies over 1 ns.
vt     vtest 0 pwl(0 0 1n {vtest})
vd     vdd 0 pwl(0 0 1n {vdd})

* control logic outputs through a minimum inverter
vtsti  tsti 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
xtn    tst tsti 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xtp    tst tsti vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
vrsti  rsti 0 pwl(0 0 2n 0 2.02n {vdd})
xrn    rst rsti 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xrp    rst rsti vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* bias block stand-in: 100 uA sinks that follow tst
iref   0 nref pwl(0 0 1n 0 1.1n 100u)
xmref  nref nref 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmbuf  ibuf nref 0 0 sg13_hv_nmos w=10u l=1u ng=1
xmdiv  idiv nref 0 0 sg13_hv_nmos w=10u l=1u ng=1

* ----------------------------------------------------------------------------
* Tank ports
* ----------------------------------------------------------------------------

* Three bursts of whole cycles: the low band's pattern (p1 p2 against p3 p4)
* at f1, then the high band's (p1 p3 against p2 p4) at f2 and f3. Each port
* is driven through the tank's loss resistance in the burst's mode, the
* architecture's Rp at a tank Q of 9, which steps while the ports are still.
.param n1={floor(span*f1)} n2={floor(span*f2)} n3={floor(span*f3)}
.func burst(t0, f, n) {(time > t0) * (time < t0 + n / f) * vpk * sin(2 * pi * f * (time - t0))}
bs1    s1 vdd v = {burst(t1, f1, n1) + burst(t2, f2, n2) + burst(t3, f3, n3)}
bs2    s2 vdd v = {burst(t1, f1, n1) - burst(t2, f2, n2) - burst(t3, f3, n3)}
bs3    s3 vdd v = {-burst(t1, f1, n1) + burst(t2, f2, n2) + burst(t3, f3, n3)}
bs4    s4 vdd v = {-burst(t1, f1, n1) - burst(t2, f2, n2) - burst(t3, f3, n3)}
.func rloss(t) {t < (t1 + t2) / 2 ? rlow : rhi}
br1    s1 p1 i = {(v(s1) - v(p1)) / rloss(time)}
br2    s2 p2 i = {(v(s2) - v(p2)) / rloss(time)}
br3    s3 p3 i = {(v(s3) - v(p3)) / rloss(time)}
br4    s4 p4 i = {(v(s4) - v(p4)) / rloss(time)}

* ----------------------------------------------------------------------------
* Buffer, divider input section and stage 2
* ----------------------------------------------------------------------------

xbuf   p1 p2 p3 p4 bufp bufn tst ibuf vtest vdd 0 sibro_buffer
xdin   bufp bufn rst s1p s1n hold nbias nbiasf idiv tst vtest vdd 0
+      sibro_divider_input
xs2    s1n s1p hold s2p s2n nbias nbiasf vtest 0 sibro_div2
+      tailw=60u tailng=12 rload=1e-6 sinkw=24u sinkng=6 rcol=3.6e-6

.control
set num_threads=1
option method=gear reltol=1e-3
save v(p1) v(p2) v(p3) v(p4) v(rst) v(s1p) v(s1n) v(s2p) v(s2n) v(xdin.lp) v(xdin.ln) v(xdin.hold1) v(hold) v(xdin.xlim.ia) v(xdin.xlim.ib) v(bufp) v(bufn)
tran 1p 13n 0 1p uic
write release.raw
.endc

.end

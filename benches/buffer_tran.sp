buffer_tran: test buffer small-signal gain at 16 and 41 GHz
* ----------------------------------------------------------------------------
* buffer_tran.sp  buffer gain at 16 and 41 GHz
* ----------------------------------------------------------------------------

.include spice/sibro_divider.spice

* tank amplitude between the groups, and the sign of each port
.param fin=16g tank=0.02 s1=1 s2=1 s3=-1 s4=-1 t0=1.5n trel=3n

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------

* The divider's input section has no operating point that ngspice finds
* reliably, so the run starts from zero (uic) and ramps both supplies over 1 ns.
vt     vtest 0 pwl(0 0 1n {vtest})
vd     vdd 0 pwl(0 0 1n {vdd})

vtsti  tsti 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
xtn    tst tsti 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xtp    tst tsti vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
vrsti  rsti 0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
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

* each port swings half the tank amplitude about vdd, through 100 ohm
vp1    t1 vdd dc 0 sin(0 {s1*tank/2} {fin} {t0})
vp2    t2 vdd dc 0 sin(0 {s2*tank/2} {fin} {t0})
vp3    t3 vdd dc 0 sin(0 {s3*tank/2} {fin} {t0})
vp4    t4 vdd dc 0 sin(0 {s4*tank/2} {fin} {t0})
xrp1   t1 p1 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xrp2   t2 p2 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xrp3   t3 p3 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xrp4   t4 p4 0 rppd w=2e-6 l=0.5e-6 m=1 b=0

* ----------------------------------------------------------------------------
* Buffer and its load, the divider's input section
* ----------------------------------------------------------------------------

xbuf   p1 p2 p3 p4 outp outn tst ibuf vtest vdd 0 sibro_buffer
xdin   outp outn rst s1p s1n hold nbias nbiasf idiv tst vtest vdd 0
+      sibro_divider_input

.control
set num_threads=1
option method=gear reltol=1e-4
save v(outp) v(outn)

* Steps of up to 1 ps read the gain at 41 GHz about 1% below 0.5 ps steps
* (2.544 against 2.571 at slow), because the amplitude is taken from the
* samples, and the error errs low.
* small-signal gain, 20 mV tank in the low-band grouping
tran 0.5p 6n 0 1p uic
write buffer_gain_16g.raw
alterparam fin=41g
reset
tran 0.5p 6n 0 1p uic
write buffer_gain_41g.raw

.endc

.end

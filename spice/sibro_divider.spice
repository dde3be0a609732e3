* ----------------------------------------------------------------------------
* sibro_divider.spice  divide-by-256 CML chain with reset
* ----------------------------------------------------------------------------

* ============================================================================
* Input section: bias, reset, input detector and stage 1
* ============================================================================

.subckt sibro_divider_input inp inn rst s1p s1n hold nbias nbiasf ibias tst
+ vtest vdd vss

* ----------------------------------------------------------------------------
* Bias lines
* ----------------------------------------------------------------------------

* reference
xmpd   ibias ibias vtest vtest sg13_hv_pmos w=10u l=0.45u ng=1        $ 100 uA from the idiv sink
xrk    ibias vss vss rhigh w=0.5e-6 l=500e-6 m=1 b=0                  $ 1.4 Mohm keeps 1 uA with tst low

* Each gate line is driven by a source follower, because sixteen tails load
* it with more than 1 pF and a plain diode takes tens of ns to charge it. The
* followers are thick-oxide MOS, since they stand across most of vtest.
xmpt   dt ibias vtest vtest sg13_hv_pmos w=3.6u l=0.45u ng=1          $ 36 uA tail reference, the unit current the chain was sized at
xmct   dt gc dtc vss sg13_hv_nmos w=10u l=0.45u ng=2                  $ cascode, holds dtc below vdd
xmnt   dtc nbias vss vss sg13_lv_nmos w=4u l=0.13u ng=1               $ same geometry as the tail unit
xmft   vtest dt nbias vss sg13_hv_nmos w=10u l=0.45u ng=2
xmst   nbias nbias vss vss sg13_lv_nmos w=16u l=0.13u ng=4            $ 200 uA follower load, 1 ns settling

* The cascode gate sits two thick-oxide Vgs above ground, not on vtest, so
* the thin-oxide drain stays near 0.8 V while nbias is still low.
xmpc   gc ibias vtest vtest sg13_hv_pmos w=1u l=0.45u ng=1            $ 10 uA
xmg1   gc gc gm vss sg13_hv_nmos w=2u l=0.45u ng=1
xmg2   gm gm vss vss sg13_hv_nmos w=2u l=0.45u ng=1

xmpf   df ibias vtest vtest sg13_hv_pmos w=5u l=0.45u ng=1            $ 50 uA follower reference
xmnf   df nbiasf vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmff   vtest df nbiasf vss sg13_hv_nmos w=10u l=0.45u ng=2
xmsf   nbiasf nbiasf vss vss sg13_hv_nmos w=16u l=0.45u ng=4

* ----------------------------------------------------------------------------
* Reset level shift
* ----------------------------------------------------------------------------

* run = not rst and tst and armed. The whole chain waits for the arm timer,
* because a latch let go while its tail current is still rising settles in
* either state, and the first edge after the release no longer comes at 128.
xit1   tstn tst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xit2   tstn tst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xno1   no1 rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1                $ three in series
xno2   no2 tstn no1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xno5   run0 armb no2 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xno3   run0 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xno4   run0 tstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xno6   run0 armb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xib1   runb run0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xib2   runb run0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xib3   run runb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xib4   run runb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* Stage 1 is released last, about 0.3 ns after the others. Its clock runs
* during the reset, and its first toggles must meet a stage 2 that already
* has its full tail current.
xrd    run rund vss rppd w=0.5e-6 l=19e-6 m=1 b=0                     $ 10 kohm
xcd    rund vss cap_cmim w=4e-6 l=4e-6                                $ 24 fF, 0.25 ns
xid1   run1b rund vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xid2   run1b rund vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Arm timer
* ----------------------------------------------------------------------------

* The detector settles for a few ns after its bias, vtest or tst comes up,
* and can fire with no input meanwhile. The timer is charged by a mirror of
* ibias, so it runs only while vtest and the bias are both on, and it is
* emptied while tst is low. tstl is made on vtest, because tstn is lost
* along with vdd.
xmtl   tstl ibias vtest vtest sg13_hv_pmos w=1u l=0.45u ng=1          $ 10 uA
xmtd   tstl tst vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmpa   arm ibias vtest vtest sg13_hv_pmos w=1u l=0.45u ng=1           $ 10 uA
xmda   arm tstl vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xca    arm vss cap_cmim w=5e-6 l=5e-6                                 $ 37 fF

* into the vdd domain, thick oxide because arm reaches vtest
xman   armb arm vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmap   armb arm vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xia1   armed armb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xia2   armed armb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Release latch
* ----------------------------------------------------------------------------

* set = det and armed and run
xsp1   setn det vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsp2   setn armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsp3   setn run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsn1   setn det ns1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xsn2   ns1 armed ns2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xsn3   ns2 run vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* q = not (setn and qb), qb = not (q and run), cleared while run is low
xlp1   q setn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlp2   q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln1   q setn nl1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xln2   nl1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlp3   qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlp4   qb run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln3   qb q nl2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xln4   nl2 run vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* rel1 = run delayed and latched
xid3   rel1 run1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xid5   rel1 qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xid4   nr1 run1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2               $ series pair, twice the inverter's width
xid6   rel1 qb nr1 vdd sg13_lv_pmos w=8u l=0.13u ng=2

* ----------------------------------------------------------------------------
* Hold lines
* ----------------------------------------------------------------------------

* The held level is one low-density Vbe below vtest, just above every clock
* high, set by an npn diode that stays biased. A thick-oxide pMOS passes it to
* the line, so no npn is left across vtest once the line falls.
xry    vtest hold0 vss rppd w=0.5e-6 l=38e-6 m=1 b=0                  $ 20 kohm pull-up
xmsw   hold0 run vss vss sg13_hv_nmos w=8u l=0.45u ng=1                $ hold0 fully low against 20 kohm at slow
xmhp   holdg hold0 vtest vtest sg13_hv_pmos w=4u l=0.45u ng=1          $ turns the pass device off ahead of the pull-down
xmhn   holdg hold0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xqy    vtest vtest holdr vss npn13G2 Nx=10                            $ low density, 0.1 V above the clock followers
xmy    holdr nbiasf vss vss sg13_hv_nmos w=2u l=0.45u ng=1            $ 25 uA keeps the diode on
xmpy   hold holdg holdr vtest sg13_hv_pmos w=10u l=0.45u ng=2
xmpl   hold run vss vss sg13_hv_nmos w=10u l=0.45u ng=2               $ 0.5 mA, 0.2 ns release of stages 2 to 8

xry1   vtest hold01 vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xmsw1  hold01 rel1 vss vss sg13_hv_nmos w=8u l=0.45u ng=1
xmhp1  holdg1 hold01 vtest vtest sg13_hv_pmos w=4u l=0.45u ng=1
xmhn1  holdg1 hold01 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xqy1   vtest vtest holdr1 vss npn13G2 Nx=10
xmy1   holdr1 nbiasf vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmpy1  hold1 holdg1 holdr1 vtest sg13_hv_pmos w=10u l=0.45u ng=2
xmpl1  hold1 rel1 vss vss sg13_hv_nmos w=20u l=0.45u ng=4               $ 1 mA, so stage 1 leaves reset within a cycle or two

* ----------------------------------------------------------------------------
* Input detector
* ----------------------------------------------------------------------------

* With a balanced, still input a static CML stage free-runs near 20 GHz at
* its output, so stage 1 is held in reset until the input runs. Two npn on
* the input and a matched pair on the input's mean share one emitter node,
* so a static offset scales both collector currents alike and only the AC
* amplitude moves their ratio, by I0(A/VT).

* input mean for the replica pair
* The caps return to vtest, as the input does, so the supply ramp leaves
* them charged. The filter is kept fast because the replica's base charge
* drags mp and mn while pk falls after power-up, and they must settle to
* about 1 mV before the arm timer ends.
xrmp   inp mp vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0                      $ 5 kohm
xrmn   inn mn vss rppd w=0.5e-6 l=9.5e-6 m=1 b=0
xcmp   vtest mp cap_cmim w=4e-6 l=4e-6                                $ 24 fF, 0.12 ns: 8 percent of 16 GHz left
xcmn   vtest mn cap_cmim w=4e-6 l=4e-6

* rectifier pair and replica pair
xqd1   cd inp pk vss npn13G2 Nx=1
xqd2   cd inn pk vss npn13G2 Nx=1
xqr1   cr mp pk vss npn13G2 Nx=1
xqr2   cr mn pk vss npn13G2 Nx=1
* The emitter cap returns to vtest, so the supply ramp does not charge it
* through the four npn and drive them into saturation.
xcpk   vtest pk cap_cmim w=6e-6 l=6e-6                                $ 54 fF, settles in 1 ns from power-up
xmpk   pk nbiasf vss vss sg13_hv_nmos w=4u l=0.45u ng=1               $ 50 uA

* The replica load is 1.5 times the rectifier load, so the comparator
* turns over where I0(A/VT) = 1.5, at A = 1.35 VT.
xrd1   vtest cd vss rppd w=0.5e-6 l=13.3e-6 m=1 b=0                   $ 7 kohm, 0.35 V at full signal
xrr1   vtest cr vss rppd w=0.5e-6 l=20e-6 m=1 b=0                     $ 10.5 kohm

* comparator: nMOS pair into a pMOS mirror, then a pMOS gain stage
xmc1   pa cd cs vss sg13_hv_nmos w=10u l=0.45u ng=1
xmc2   o1 cr cs vss sg13_hv_nmos w=10u l=0.45u ng=1
xmcs   cs nbiasf vss vss sg13_hv_nmos w=8u l=0.45u ng=2               $ 100 uA
xmc3   pa pa vtest vtest sg13_hv_pmos w=16u l=0.45u ng=2              $ wide, so the pair stays out of triode
xmc4   o1 pa vtest vtest sg13_hv_pmos w=16u l=0.45u ng=2
* The resistor holds o1 within about 0.45 V of pa, so o1 has little to slew
* before the gain stage trips.
xrc    o1 pa vss rppd w=0.5e-6 l=60e-6 m=1 b=0                        $ 32 kohm

* The resistor takes g low while the comparator's bias is still low.
xmc5   g o1 vtest vtest sg13_hv_pmos w=8u l=0.45u ng=1                $ 25 uA at o1 = pa
xmc6   g nbiasf vss vss sg13_hv_nmos w=2u l=0.45u ng=1                $ 25 uA
xrg    g vss vss rhigh w=0.5e-6 l=72e-6 m=1 b=0                       $ 200 kohm

* into the vdd domain, thick oxide because g reaches vtest
xmdn   detb g vss vss sg13_hv_nmos w=4u l=0.45u ng=1                 $ trips near 0.6 V at slow
xmdp   detb g vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
xis1   det detb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xis2   det detb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------

xs1    inp inn hold1 s1p s1n nbias nbiasf vtest vss sibro_div2f

.ends sibro_divider_input

* ============================================================================
* Chain
* ============================================================================

.subckt sibro_divider inp inn rst outp outn ibias tst vtest vdd vss

xin    inp inn rst s1p s1n hold nbias nbiasf ibias tst vtest vdd vss
+      sibro_divider_input

* each stage toggles on the falling edge of the one before, so the chain counts up
xs2    s1n s1p hold s2p s2n nbias nbiasf vtest vss sibro_div2
xs3    s2n s2p hold s3p s3n nbias nbiasf vtest vss sibro_div2
xs4    s3n s3p hold s4p s4n nbias nbiasf vtest vss sibro_div2
xs5    s4n s4p hold s5p s5n nbias nbiasf vtest vss sibro_div2l
xs6    s5n s5p hold s6p s6n nbias nbiasf vtest vss sibro_div2l
xs7    s6n s6p hold s7p s7n nbias nbiasf vtest vss sibro_div2l
xs8    s7n s7p hold outp outn nbias nbiasf vtest vss sibro_div2l

.ends sibro_divider

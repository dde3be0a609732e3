* ----------------------------------------------------------------------------
* sibro_divider.spice  divide-by-256 CML chain with reset
* ----------------------------------------------------------------------------

.subckt sibro_divider inp inn rst outp outn ibias tst vtest vdd vss

* ----------------------------------------------------------------------------
* Bias lines
* ----------------------------------------------------------------------------

* reference
xmpd   ibias ibias vtest vtest sg13_hv_pmos w=10u l=0.45u ng=1        $ 100 uA from the idiv sink
xrk    ibias vss vss rhigh w=0.5e-6 l=500e-6 m=1 b=0                  $ 1.4 Mohm keeps 1 uA with tst low

* Each gate line is driven by a source follower, because sixteen tails load
* it with more than 1 pF and a plain diode takes tens of ns to charge it. The
* followers are thick-oxide MOS, since they stand across most of vtest.
xmpt   dt ibias vtest vtest sg13_hv_pmos w=5u l=0.45u ng=1            $ 50 uA tail reference
xmnt   dt nbias vss vss sg13_lv_nmos w=4u l=0.13u ng=1                $ same geometry as the tail unit
xmft   vtest dt nbias vss sg13_hv_nmos w=10u l=0.45u ng=2
xmst   nbias nbias vss vss sg13_lv_nmos w=16u l=0.13u ng=4            $ 200 uA follower load, 1 ns settling

xmpf   df ibias vtest vtest sg13_hv_pmos w=5u l=0.45u ng=1            $ 50 uA follower reference
xmnf   df nbiasf vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmff   vtest df nbiasf vss sg13_hv_nmos w=10u l=0.45u ng=2
xmsf   nbiasf nbiasf vss vss sg13_hv_nmos w=16u l=0.45u ng=4

* ----------------------------------------------------------------------------
* Reset level shift
* ----------------------------------------------------------------------------

* run = not rst and tst
xit1   tstn tst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xit2   tstn tst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xno1   no1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xno2   run0 tstn no1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xno3   run0 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xno4   run0 tstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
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
xid3   run1 run1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xid4   run1 run1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* hold lines, one low-density Vbe below vtest and so just above every clock high
xry    vtest hold0 vss rppd w=0.5e-6 l=38e-6 m=1 b=0                  $ 20 kohm pull-up
xqy    vtest hold0 hold vss npn13G2 Nx=10                             $ low density, 0.1 V above the clock followers
xmy    hold nbiasf vss vss sg13_hv_nmos w=2u l=0.45u ng=1             $ 25 uA keeps the follower on
xmsw   hold0 run vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmpl   hold run vss vss sg13_hv_nmos w=10u l=0.45u ng=2               $ 0.5 mA, 0.2 ns release of stages 2 to 8

xry1   vtest hold01 vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xqy1   vtest hold01 hold1 vss npn13G2 Nx=10
xmy1   hold1 nbiasf vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmsw1  hold01 run1 sd vss sg13_hv_nmos w=4u l=0.45u ng=1            $ release switch, over the detector's switch xmdet below
xmpl1  hold1 run1 vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* ----------------------------------------------------------------------------
* Input presence
* ----------------------------------------------------------------------------

* With a balanced, still input a static CML stage free-runs near 20 GHz at
* its output, so a dead tank would read as a frequency. Stage 1 is released
* only while a peak detector on the divider input stands above a reference
* taken from the input's mean: the release switch of hold01 has the detector's
* switch in series. With no input stage 1 stays in reset and the chain is still.
xqd1   vtest inp pk vss npn13G2 Nx=1                                  $ peak detector: the higher input charges pk
xqd2   vtest inn pk vss npn13G2 Nx=1
xcpk   pk vss cap_cmim w=18e-6 l=18e-6                                $ 0.49 pF: 6 mV droop over an 18 GHz cycle
xmpk   pk nbiasf vss vss sg13_hv_nmos w=4u l=0.45u ng=1               $ 50 uA, 25 uA a side at rest
xrcp   inp cm vss rppd w=0.5e-6 l=19e-6 m=1 b=0                       $ 10 kohm to the input mean, 20 kohm across the buffer
xrcn   inn cm vss rppd w=0.5e-6 l=19e-6 m=1 b=0
xccm   cm vss cap_cmim w=8e-6 l=8e-6                                  $ 0.1 pF, 0.5 ns with 5 kohm
xqr    vtest cm ref vss npn13G2 Nx=2                                  $ half pk's density: rests 18 mV above pk; 150 mV of input lifts pk about 38 mV
xmr    ref nbiasf vss vss sg13_hv_nmos w=2u l=0.45u ng=1              $ 25 uA

* comparator: a gain stage, then a switch pair that steers 100 uA into a
* pMOS mirror and a resistor to ground, which drives the detector's switch
xqa1   an pk ae vss npn13G2 Nx=1
xqa2   ap ref ae vss npn13G2 Nx=1
xrat   vtest at vss rppd w=0.5e-6 l=19e-6 m=1 b=0                     $ 10 kohm: 0.5 V down, so the switch pair stays out of saturation
xra1   at an vss rppd w=0.5e-6 l=19e-6 m=1 b=0                        $ 10 kohm: gain 9.6, +-18 mV gives +-170 mV
xra2   at ap vss rppd w=0.5e-6 l=19e-6 m=1 b=0
xma    ae nbiasf vss vss sg13_hv_nmos w=4u l=0.45u ng=1               $ 50 uA
xqb1   vtest an be vss npn13G2 Nx=1
xqb2   pd ap be vss npn13G2 Nx=1                                      $ on while the input runs
xmb    be nbiasf vss vss sg13_hv_nmos w=8u l=0.45u ng=2               $ 100 uA
xmpe   pd pd vtest vtest sg13_hv_pmos w=10u l=0.45u ng=1              $ wide: pd about 0.85 V below vtest
xmpg   g pd vtest vtest sg13_hv_pmos w=10u l=0.45u ng=1               $ 100 uA copy
xrg    g vss vss rppd w=0.5e-6 l=28.5e-6 m=1 b=0                      $ 15 kohm: 1.5 V on the switch gate, 0 V at rest
xmdet  sd g vss vss sg13_hv_nmos w=4u l=0.45u ng=1                    $ detector's switch, under the release switch

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------

* each stage toggles on the falling edge of the one before, so the chain counts up
xs1    inp inn hold1 s1p s1n nbias nbiasf vtest vss sibro_div2
xs2    s1n s1p hold s2p s2n nbias nbiasf vtest vss sibro_div2
xs3    s2n s2p hold s3p s3n nbias nbiasf vtest vss sibro_div2
xs4    s3n s3p hold s4p s4n nbias nbiasf vtest vss sibro_div2
xs5    s4n s4p hold s5p s5n nbias nbiasf vtest vss sibro_div2
xs6    s5n s5p hold s6p s6n nbias nbiasf vtest vss sibro_div2
xs7    s6n s6p hold s7p s7n nbias nbiasf vtest vss sibro_div2
xs8    s7n s7p hold outp outn nbias nbiasf vtest vss sibro_div2

.ends

* ----------------------------------------------------------------------------
* sibro_divider.spice  divide-by-256 CML chain with reset
* ----------------------------------------------------------------------------

* ============================================================================
* Input section: bias, reset and release, limiter and stage 1
* ============================================================================

.subckt sibro_divider_input inp inn rst s1p s1n hold nbias nbiasf ibias tst
+ vtest vdd vss

xbias  ibias nbias nbiasf vtest vss sibro_divbias
xctl   rst tst ibias nbiasf hold hold1 vtest vdd vss sibro_divctl
xlim   inp inn lp ln nbiasf vtest vss sibro_divlim

* Stage 1 takes its clock from the limiter at full CML swing. Its followers
* carry 0.6 mA each, because they slew the clock pairs' base charge at 41 GHz,
* and their shared collector resistor is 150 ohm against 500 elsewhere.
xs1    lp ln hold1 s1p s1n nbias nbiasf vtest vss sibro_div2
+      tailw=120u tailng=24 rload=0.85e-6 sinkw=64u sinkng=16 rcol=0.88e-6

.ends sibro_divider_input

* ============================================================================
* Chain
* ============================================================================

.subckt sibro_divider inp inn rst outp outn ibias tst vtest vdd vss

xin    inp inn rst s1p s1n hold nbias nbiasf ibias tst vtest vdd vss
+      sibro_divider_input

* Each stage toggles on the falling edge of the one before, so the chain
* counts up. Tails and followers shrink with the clock rate, and each load
* grows as its tail shrinks, so stages 2 to 8 swing about 150 mV a side: the
* test supply's budget is 30 mA at fast.
*   stage 2, up to 20.5 GHz: 12 tail fingers, 335 ohm, followers 0.16 mA
*   stage 3, up to 10.3 GHz:  8 fingers, 480 ohm, followers 0.16 mA
*   stage 4, up to 5.1 GHz:   6 fingers, 630 ohm, followers 80 uA
*   stage 5, up to 2.6 GHz:   4 fingers, 930 ohm, followers 80 uA
*   stages 6 to 8, up to 1.3 GHz: 3 fingers, 1.2 kohm, followers 40 uA
xs2    s1n s1p hold s2p s2n nbias nbiasf vtest vss sibro_div2
+      tailw=60u tailng=12 rload=1e-6 sinkw=16u sinkng=4 rcol=3.6e-6
xs3    s2n s2p hold s3p s3n nbias nbiasf vtest vss sibro_div2
+      tailw=40u tailng=8 rload=1.5e-6 sinkw=16u sinkng=4 rcol=3.6e-6
xs4    s3n s3p hold s4p s4n nbias nbiasf vtest vss sibro_div2
+      tailw=30u tailng=6 rload=2e-6 sinkw=8u sinkng=2 rcol=3.6e-6
xs5    s4n s4p hold s5p s5n nbias nbiasf vtest vss sibro_div2
+      tailw=20u tailng=4 rload=3e-6 sinkw=8u sinkng=2 rcol=3.6e-6
xs6    s5n s5p hold s6p s6n nbias nbiasf vtest vss sibro_div2
+      tailw=15u tailng=3 rload=4e-6 sinkw=4u sinkng=1 rcol=3.6e-6
xs7    s6n s6p hold s7p s7n nbias nbiasf vtest vss sibro_div2
+      tailw=15u tailng=3 rload=4e-6 sinkw=4u sinkng=1 rcol=3.6e-6
xs8    s7n s7p hold outp outn nbias nbiasf vtest vss sibro_div2
+      tailw=15u tailng=3 rload=4e-6 sinkw=4u sinkng=1 rcol=3.6e-6

.ends sibro_divider

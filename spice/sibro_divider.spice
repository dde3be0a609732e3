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
* counts up. The followers shrink with the clock rate: 0.24 mA at 20 GHz,
* 0.16 mA up to 10 GHz and 80 uA from 5 GHz down. Stages 5 to 8 take half
* the tail and twice the load, to stay inside the test supply's budget.
xs2    s1n s1p hold s2p s2n nbias nbiasf vtest vss sibro_div2
+      tailw=60u tailng=12 rload=1e-6 sinkw=24u sinkng=6 rcol=3.6e-6
xs3    s2n s2p hold s3p s3n nbias nbiasf vtest vss sibro_div2
+      tailw=60u tailng=12 rload=1e-6 sinkw=16u sinkng=4 rcol=3.6e-6
xs4    s3n s3p hold s4p s4n nbias nbiasf vtest vss sibro_div2
+      tailw=60u tailng=12 rload=1e-6 sinkw=16u sinkng=4 rcol=3.6e-6
xs5    s4n s4p hold s5p s5n nbias nbiasf vtest vss sibro_div2
+      tailw=30u tailng=6 rload=2e-6 sinkw=8u sinkng=2 rcol=3.6e-6
xs6    s5n s5p hold s6p s6n nbias nbiasf vtest vss sibro_div2
+      tailw=30u tailng=6 rload=2e-6 sinkw=8u sinkng=2 rcol=3.6e-6
xs7    s6n s6p hold s7p s7n nbias nbiasf vtest vss sibro_div2
+      tailw=30u tailng=6 rload=2e-6 sinkw=8u sinkng=2 rcol=3.6e-6
xs8    s7n s7p hold outp outn nbias nbiasf vtest vss sibro_div2
+      tailw=30u tailng=6 rload=2e-6 sinkw=8u sinkng=2 rcol=3.6e-6

.ends sibro_divider

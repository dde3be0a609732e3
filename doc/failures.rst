===============================
SIBRO design failures and fixes
===============================

Each entry records a failure met while the first cut was built, its cause and
its fix. Figures name the bench and corner that showed them.

1 Varactor Q below the tank budget
==================================

The plan asks for a coarse-section Q of at least 25 at 35 GHz. With rfmode=1 the
kit's MOS model adds a fixed gate resistance and a source and drain resistance
to every device, and no sg13_lv geometry reached more than about 10 at the most
capacitance and 18 at the least (varactor_ac, typ, 34.75 GHz). The varactors use
single-finger w = 1 um, l = 0.13 um devices, which gave the best Q, and the tails
and coupling capacitors were sized for the lower tank Q. The high band runs at a
tank Q near 6.5 instead of 9. The row varactor_q_high stays open.

2 High band did not start
=========================

With 11.8 fF coupling capacitors the base drive of the odd-mode core was only
0.2 of the opposite group, because the Miller capacitance of the base grows as
the drive falls, and the tank read +446 ohm at resonance in an AC run of the
core. The coupling capacitors were raised to 22.8 fF, which gives a large-signal
drive near 0.5.

3 Off-core emitters drew current for many ns
============================================

With the tails off, the emitters of an off core floated and charged the large
tail drains through their own npn13G2, drawing several mA for many ns after
power-up. Each tail unit now has a pMOS that holds an off core's emitters at vdd.

4 Tail gate pumped by the drain
===============================

A small gate switch let the tail drain couple into the gate, so the tails drew
1.7 mA per unit instead of 0.9 mA. The switch became a wide transmission gate
and the tail gate area was reduced.

5 Slow tail-gate settling
=========================

About 8 pF of tail gate charged from 100 to 200 uA took more than 6 ns, so the
cores reached their gain after the start-up kick. The tail units were made
L = 0.25 um and the tail-gate diode carries 400 uA, and the gate settles by
3 ns.

6 Early start-up kick died away
===============================

A kick at 1.5 ns decayed in the whole-circuit run, and oscillation grew only from
numerical residue after about 3.4 ns, because the cores had not reached a loop
gain of one. Every oscillator bench now kicks p1 at 3 ns.

7 Counter read two counts high after a reset
============================================

A gate opened soon after reset read 415 for 412.9 in a d_cosim run. The clk_ref
side of the Gray synchroniser took the synchronised reset, which releases two
reference cycles after the edge counter, so the opening sample read a stale
zero. Those synchroniser stages now take rst_n directly. The Icarus case with
start held through reset release catches it.

8 Bands tuned high with the real buffer
=======================================

The tank benches were first run with a 15 fF stand-in for each buffer tap. The
real tap loads a port with about 2 fF, so the tuning curves moved up by about
2.6% and the mid band's lowest frequency became 23.63 GHz against 23.5 GHz
(tune_mid, typ). The schematic also carried no routing. An estimated wire load of
13 fF on each port was added at the drawn-core level, where it stays until the
drawn core is extracted.

9 d_cosim does not survive a reset
==================================

The tuning benches first ran two transients with alterparam and reset. After the
reset ngspice's d_cosim instance came back with no inputs or outputs, and the
run failed. Both tuning ends now share one transient, with vtune stepped from
0.1 V to vdd - 0.1 V at 8 ns.

10 Divider free-ran with no input
=================================

With a still, balanced input the first CML stage oscillated near 20 GHz at its
output, and div_clk rose 4 times in 10 ns with no input (div_start, typ). A
rest offset on the stage's clock stops it only above about 55 mV, and with
150 mV of 36 GHz input the stage stopped toggling above about 70 mV, so no
offset served both at typ. Two offsets were tried: a 60 mV offset from an
unequal buffer load, and a 62 mV offset on AC-coupled first-stage inputs. The
second failed the 36 GHz start (68 cycles for 128) and 9 of 10 mismatch samples
of the ratio at typ. The fix leaves the clock balanced and holds stage 1 in
reset unless the input runs: a peak detector on the divider input is compared
with a reference from the input's mean, set 18 mV above the detector's rest
level, and the comparator's switch sits under the release switch of stage 1.
A first comparator drove the release line from an npn collector that had no
headroom under the switch, and a second saturated its switch pair into a pMOS
diode; the third, with its first stage's loads taken 0.5 V below vtest, works.

11 Divider bias lines settled in tens of ns
===========================================

Each tail and follower gate line of the divider carries sixteen devices, more
than 1 pF, and a plain diode-connected reference charged it in tens of ns after
tst rose, so the chain was not biased when the reset was released. Each line is
now driven by a thick-oxide source follower from its reference (div_start).

12 First stage toggled into an unbiased second stage
====================================================

The first stage's clock runs during the reset. With all stages released
together, its first toggles could reach a second stage whose tail current had
not yet settled, and the first divided edge would then not fall 128 cycles
after the release. The first stage is now released about 0.3 ns after the
others (div_start).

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

13 Peak detector too weak at 125 C
==================================

An AC-coupled full-wave peak detector compared with a replica at rest rose only
21 mV for 150 mV of 36 GHz at slow, against a threshold of VT ln(1.67), 17 mV.
The coupling capacitors lost 16% of the input, and the npn13G2 area mismatch
of 10% a device gave 3.7 mV of spread. The detector now puts two npn on the
input itself and two on the input's mean, sharing one emitter node, and
compares their collector currents through loads in the ratio 1.5. A static
offset scales both currents alike, and the coupling loss is gone.

14 Detector preamplifier loaded the buffer
==========================================

A 0.6 mA differential preamplifier ahead of the detector tripled its signal,
but its coupled input added about 9 fF to each divider input and cut the
buffer's gain at 41 GHz by about 0.5 (slow). It was removed in favour of the
current-mode rectifier of entry 13, which adds about 3.5 fF.

15 Supply ramp stalled the detector
===================================

With the rectifier's emitter capacitor returned to vss, the 1 ns vtest ramp
charged it with about 0.55 mA through the four npn and drove them into
saturation, and ngspice stopped at the end of the ramp with a time step too
small (buffer_tran, fast). The capacitor now returns to vtest and is 54 fF, so
it settles within 1 ns of power-up.

16 Buffer gain stage in quasi-saturation
========================================

The first buffer's quad ran Nx=1 devices at 1 mA, near high injection with
about 100 ohm of collector resistance, under cascodes whose bases sit at
vtest, so the quad's collector-base voltage was close to zero. The 220 um
bleed pMOS also put a pole near 20 GHz on one cascode emitter. The gain stage
is now a balanced Nx=4 pair, p1 against a capacitor-held mean of the four taps,
with equal resistive bleeds on both cascode emitters, Nx=1 cascodes and
0.29 kohm loads. The tap followers drive 1.6 kohm loads switched off by tst,
because a MOS sink added about 20 fF to each follower output.

17 First stage does not divide at 125 C
=======================================

With the detector releasing stage 1 at slow, its output follows the 36 GHz
input instead of toggling at half of it (543 rising crossings of s1p - s1n in
15 ns), and div_clk never rises (div, slow). The chain's latches are not
changed in this cut, so divider_ratio and the start rows stay open at slow.

18 Slow release edge lost two input cycles
==========================================

At slow_cold the detector's output left the vdd domain through one thick-oxide
inverter driven by a slowly rising comparator output, so stage 1 left its reset
gradually and its first toggle was not counted by stage 2 (first edge at 126
cycles, div_start, slow_cold, 36 GHz). Two thin-oxide inverters now square the
edge before the release gate.

19 Port wiring above its estimate
=================================

The drawn core loads each tank port with 31.7 to 32.0 fF of extracted wiring,
against the 13 fF that the schematic carried until then (signoff run of
signoff/sibro_cores.toml at commit a0aa96c). About 15 fF of it lies in the
varactor fingers themselves, at 0.17 fF a finger, in the poly heads and the
metal 1 gate bar that the kit's model does not hold. The rest is the port
stripes, the collector stacks and the coupling to the emitter lines. Moving
the emitter line's metals 3 and 4 out from under the stripes, narrowing the
stripes to 1.8 um and stacking each collector straight up to its stripe took
it down from 37 fF. Every band now sits 4 to 5% lower, and the mid band reaches
23.93 GHz against 24.3 GHz at typ (tune_mid, extracted core, typ, commit
a0aa96c). The tank
budget must be set again for the drawn load, so the band-top rows stay open.

20 Extracted varactors lost a third of their capacitance
========================================================

The first extracted core ran the mid band 4% above the schematic (cores_mid,
typ, 25.90 GHz against 24.80 GHz). signoff writes every extracted MOS with
pre_layout=0, and the kit's post-layout model then drops the gate fringe and
part of the overlap, which its own extraction would add back. Magic adds
neither, so one finger at vtune 0.1 V fell from 2.88 fF to 2.02 fF and its Q
rose from 9.9 to 13.9 at 34.75 GHz. The RF netlist that layout/rfmode.py
writes keeps the kit's pre-layout estimate on every MOS, and varactor_layout
now reads the extracted port Q within 10% of the schematic's, with the
difference due to the added wiring capacitance.

21 Contact arrays of two cells merged into bars
===============================================

Substrate and well ties painted across a tail row overlapped the ties inside
the tail units. Magic cut each cell's contacts on its own grid, and the
overlapping cuts merged into bars that broke CntB.a1 and CntB.b at 1,729
places. The row now fills only the gaps between units with ties.

22 Tail unit rule errors
========================

The first tail unit placed its substrate ties 0.13 um from the nMOS gates
(pSD.j, 0.3 um), its n-well tie 0.2 um from the pMOS gate ends (Gat.d) and the
gate contacts of its two facing halves 0.16 um apart (Cnt.b, Gat.b). The ties
were moved out and the halves spread to 2.73 um, which leaves the poly heads
0.18 um apart.

23 Decoupling capacitors too close
==================================

The six 10 x 10 um decoupling capacitors were stacked at 11.2 um, which left
their TopMetal1 plates 1.6 um apart against 1.64 um (TM1.b). They were moved
to 11.45 um, and their bottom plates joined by a metal 5 strip on their left
edges; entry 73 gives their present pitch.

24 High band started late on the extracted core
===============================================

The two base lines of each core first ran 0.6 um apart across the whole row,
which put 11.5 fF of wiring and 3.8 fF of antiphase coupling on every base.
The base drive fell, and the high band had only started to grow at the end of
osc_high at slow_cold (15.4 mV against 300 mV). The lines were narrowed to
0.5 um and set 1.9 um apart, which leaves 9.2 fF on a base with 1.6 fF between
the two, and osc_high reads 339 mV there. The kick at 3 ns still decays at that
corner, and the tank only grows from about 7 ns on, so this row has little
margin on the extracted core.

25 Hold-line followers stand across vtest
=========================================

While the chain runs, xmpl and xmpl1 pull the hold lines to ground and the
followers xqy and xqy1 (npn13G2, Nx = 10) keep their collectors on vtest, so
each sees nearly the whole test supply. Their peak Vce is 2.55 to 2.58 V at
typ, 2.28 to 2.29 V at slow and slow_cold and 2.82 to 2.87 V at fast, against
1.6 V (supply_order, both orders). Even npn13G2v
(2.2 V) would not hold at fast. Not fixed yet. The hold line must stop within
1.6 V of vtest, or the follower's collector must sit on a lower rail.

26 Converter nodes driven below ground
======================================

When tst falls, sibro_cml2cmos loses its bias and the steps of the divider
outputs reach its mirror through the AC-coupled input pair. z falls to
about -0.45 V 4 ns after tst falls at typ, which puts 1.64 V across the gate
of the zn inverter (xm13, xm14), and 1.78 V at fast (supply_vdd_first).
When vdd comes up under a present vtest, e falls to -1.1 V, and xm2 sees
1.83 V gate to drain at slow_cold and 1.79 V at fast (supply_vtest_first).
The limit is 1.65 V. Fixed as described in entries 37 and 38.

27 Buffer gain stage past 1.6 V while vtest ramps
=================================================

With vdd up and tst high, the buffer's bias is already on when vtest ramps.
About 7 ns into the 10 ns ramp the gain-stage transistors xq6, xq7 and xq8
reach a Vce of 1.66 V at typ, 1.80 V at slow_cold and 1.77 V at fast
(supply_vdd_first). Fixed as described in entry 34.

28 Runt pulse on div_clk at power-up
====================================

With vtest present and vdd coming up with tst high and the divider in reset,
div_clk rose past vdd/2 for 30 ps at 1010.05 ns at slow (supply_vtest_first),
while div_clk must stay low. The other corners gave no such edge. Fixed as
described in entry 37.

29 Divider stops at 125 C at every process corner
=================================================

At 125 C the divider gives no ratio at 16 and 41 GHz (div_range, slow). At
slow the detector never releases stage 1, whose output stays between -175 and
-103 mV. Behind a 300 mV high-band tank (chain, slow) the larger input of
223 mV releases stage 1, but its output swings only from -177 to +62 mV and
stage 2 onwards toggle out of turn, so div_clk never rises. The crossing
corners fast_hot_low (ff, 125 C) and slow_bcs (ss, 125 C, bcs) fail div and
div_start in the same way, while fast_wcs (ff, -40 C) passes, so the failure
follows temperature, not process. This is the divider_ratio case at slow in the
pending list. Not fixed yet. It waits for the detector and latch rework.

30 Buffer gain at 41 GHz lower with bcs passives
================================================

The buffer's gain at 41 GHz is 1.42 at slow_bcs (ss, 125 C, bcs resistors
and capacitors) against 2.5, below the 1.58 of the slow corner, and its gain
at 16 GHz is 2.50 there (crossings). Not fixed yet. It waits for the buffer
rework of the gain stage's bandwidth.

31 Tail gates settled after the kick
====================================

On the extracted core the high band had not started by the end of osc_high at
slow_cold (0.14 mV against 300 mV), because tgate still rose from 0.51 V at
3 ns to 0.56 V at 5 ns. A transient of the extracted core with the coil and
the bias block alone showed three slow paths at 1.14 V and -40 C. The
reference line ref_p slewed for about 3 ns, because 100 uA charged the
L = 0.5 um gates of the pMOS mirror, and 400 uA charged about 2 pF of tail
gates. With both fixed, the core still drew only 1.4 mA at 3 ns and 3.8 mA at
7 ns against about 4.2 mA once settled. Each unit's transmission gate passes
tgate near 0.55 V from a 1.14 V supply, so both of its halves sat near
threshold, and the tail gates behind them charged for several ns. The
reference branch now carries 200 uA into L = 0.25 um pMOS, the tail gate
diode carries 800 uA in 30 fingers at the tail units' density, and each half
of the switch is 8 um in four fingers. The high band also has a seventh tail
unit, in the slot of the tail array that was free. osc_high now reads 528.6 mV
at slow_cold (commit 6cede77).

32 Tank budget restated for the drawn core
==========================================

Entry 19 left every band 4 to 6% low on the extracted core. Each coarse
section now has 24 fingers a port instead of 28 and each fine section one instead of
three, which takes about 31 fF off a port at the top of the low band. The
fixed capacitance fell with the swing, so the tuning ratio stays near 1.075.
The mode inductances were then set from a tank-capacitance budget for each
band (datasheet section 3), and the odd mode needs 7 fF more than the even
mode. A higher inductance at the same centre raises the coil's parallel
resistance, and fewer fingers lose less, so the tank swings further (osc_mid
at typ 685.3 mV against 616.0 mV at commit a0aa96c). Through vfine the two off
networks now hold two fingers against the 24 of the coarse section, about a
twelfth of vtune's range. Every
band covers its window at every corner, with 0.6% to spare at the mid band's
ends (tune_mid, fast and slow, commit 6cede77).

33 Mid-band oscillator bench stopped at the kick
================================================

With the tank above, the mid band runs at fast before the 3 ns kick arrives,
and osc_mid stopped at the kick's edge on a timestep too small in an
npn13G2 of the expansion core, with steps of up to 1.5 ps. The bench now holds
the step to 1 ps, as osc_low and osc_high do, and passes the kick at every
corner. One of ten mismatch samples at typ still stops, at the divider's reset
release, in the buffer's cascode npn13G2, which saturates on every cycle of
the larger tank (Vce down to 0.04 V at fast). Other steps and tolerances that
pass that sample stop the fast run instead, so the sample stays open until the
buffer keeps its cascodes out of saturation.

34 Buffer pair past 1.6 V whenever one side is off
==================================================

A rerun on the redesigned buffer showed the pair's Vce past 1.6 V in normal
running as well as on the vtest ramp. When one side of the pair is switched
off, nothing sinks the bleed into its cascode emitter, so ca (or cb) rises
towards vtest while the tail stays two Vbe below vtest. A 0.6 V tank at
18.5 GHz gave 1.68 V at typ, 1.77 V at slow_cold and 1.82 V at fast in a
buffer-only transient, and the vtest ramp under a biased buffer gave 1.90 V at
fast (supply_vdd_first), where the pair has no headroom until vtest passes
about 2.1 V. Each cascode emitter now has a Vbe-multiplier clamp to the tail
(an npn13G2 with 26 and 52 kohm, about 1.5 Vbe), which is off at the
standing point and takes the bleed while its side is off. Its 8 fF speed-up
capacitor lets it act within a half cycle. The peak is 1.41 V at fast
(supply_vdd_first) and the differential swing at a 0.6 V tank falls by about
10%.

35 pMOS clamp from the mean was too weak at slow_cold
=====================================================

The first clamp was a thin-oxide pMOS from each cascode emitter to the tail,
gated by the mean node m. It turns on near Vbe plus its threshold above the
tail, which at slow_cold is about 1.65 V (1.646 V on xq5, supply_vtest_first).
With tst low it also pulled the tail up, because the 1% keep-alive sink cannot
take the bleed, and xm5 saw 1.35 V gate to drain at slow_cold with more to
come at fast. It was replaced by the Vbe multiplier of entry 34, which tracks
the pair's own Vbe over temperature.

36 Clamp load cut the buffer's gain at 41 GHz
=============================================

The first Vbe-multiplier clamp, with 15 kohm of divider and no speed-up
capacitor, took 70 uA from each cascode and conducted 10 uA at 125 C, and
the buffer's gain at 41 GHz fell from 2.58 to 2.45 at slow (buffer_tran). A
series resistor in the clamp's collector did not help. The divider was raised
to 78 kohm with the clamp at 1.5 Vbe, and the bleed resistors were raised from
0.51 to 0.55 kohm, which leaves more current in the cascodes and lowers the
output common mode by about 35 mV. The gain at 41 GHz is 2.57 at slow.

37 Converter enable tracked vdd at power-up
===========================================

The converter's clamps and output gate were released by an RC copy of tst
through one inverter. When tst came up with vdd the RC node followed vdd/2
closely enough that the inverter never saw it low, so both were released as
vdd rose, before the divider's outputs had settled (the runt of entry 28).
When tst fell the clamps waited for the same 2 ns delay while the divider's
outputs rose towards vtest, and then pulled the coupled inputs down from about
+1 V, which pushed e, z1 and z below ground (entry 26). The delay capacitor is
now charged by a copy of the converter's own tail bias and emptied while tst
is low, so it counts from the bias and not from vdd. The enable is tst and the
delay together, so the clamps and a new hold switch on z engage within 0.5 ns
of tst falling.

38 Converter well floated below ground without vdd
==================================================

With vtest up and vdd absent the source and well node e of the thick-oxide
input pair had no DC path. The vtest ramp coupled the divider's outputs into
it through the input pair, and e sat between -0.42 and -0.88 V for the whole
microsecond before vdd came up (supply_vtest_first, slow), which left xm2 near
its gate limit when vdd arrived. A 195 kohm resistor now holds e at vss. It
takes about 5 uA of the 100 uA tail.

39 Supply-order runs stopped with a time step too small
=======================================================

With the new buffer, supply_vtest_first stopped at slow at 1011.4 ns in a tap
follower, and a later cut stopped supply_vdd_first at fast at 1043.0 ns in the
npn13G2v reset device of the last latch as it left reset at -40 C. Raising
itl4 to 100 did not help. Both decks now set rshunt=1e12, which puts 1 Tohm
from every node to ground and let the fast run through.

40 Stage-1 clock follower past 1.6 V at fast
============================================

With vtest first at fast, the stage-1 clock follower xdiv.xin.xs1.xq2 reached
a Vce of 1.641 V as the tank started at 1011 ns, and 1.591 V with vdd first
(supply_order, commit fc6e07f). Its collector is on vtest and the buffer's full
swing pulls its base about 0.8 V below vtest, so it carries that swing plus a
Vbe. The pre-redesign record gave 1.589 V with vdd first, so the buffer's clamp
does not cause it. Not fixed yet. It waits for the divider's input rework.

41 Divider stages settled balanced at 125 C
===========================================

At slow the input detector released stage 1, but both latches settled with
equal outputs (s1p and s1n within 3 mV near 2.18 V) and the input's 36 GHz fed
through to the next stage, so div_clk never rose (div, slow). At 125 C rppd
falls and VT rises, so the latch's loop gain at the 0.75 mA tail and 0.7 um
load was near 2, and with the clock followers passing only a third of the
input at 36 GHz the balanced state was stable. Stage 1 is now its own cell,
sibro_div2f, with a 120 um tail and 0.85 um loads on the parametrised latch.
With stage 1 dividing, stage 3 then stayed balanced behind stage 2's 0.25 V
swing and stages 4 to 8 ran free near 18 GHz with 0.13 V (div, slow). The
standard latch's load went from 0.7 to 1 um. A four-stage chain run behind the
detector then divided 16, 36 and 41 GHz from 150 mV at slow, slow_cold, typ and
fast. To stay inside the 30 mA budget of the test supply, stages 5 to 8,
which see at most 2.6 GHz, take the latch at half the tail and twice the load
(sibro_div2l), for the same swing.

42 Test mirrors starved the divider at slow
===========================================

In the whole-circuit run at slow the divider's stages 4 to 8 toggled out of
turn and div_clk never rose (system, slow), although the div bench divided at
slow. The bias block gave the buffer and divider 78 uA instead of 100 uA at
slow, because at 1.14 V on its gate the 5 um thick-oxide cascode left the lv
mirror below it in triode. A four-stage chain run at slow lost stage 4 at
65 uA and was marginal at 80 uA. The cascodes are now 20 um wide, and the
mirrors give 104 uA at slow, 111 uA at typ and 123 uA at fast (DC runs of the
bias block with a pMOS diode load).

43 Whole-circuit run stopped at typ after the divider's rework
==============================================================

With xtrtol at 7 the typical whole-circuit run stopped at 12.9 ns on a
timestep too small in a core npn13G2. An xtrtol of 5 and a reltol of 5e-4
both ran through. The bench now sets xtrtol to 5, which took fewer steps.

44 Input detector fired with no input after its bias came up
============================================================

With no input the detector's output g stayed high for 3.7 to 5.2 ns after the
supplies ramped, and for about 2.8 ns after a late tst, and stage 1 was
released (detector runs of the input section, typ). While tst was low the
comparator ran on the 1 uA of xrk and its gain stage held g high. Once the
bias came up, pk fell by 0.75 V, and the replica's base charge pulled mp and
mn down through their filter resistors. Their caps, returned to vss, were also
charged by the ramp. cd - cr took 3 to 4 ns to settle to its rest level. The
filter caps now return to vtest, the filter resistors are 5 kohm, a 200 kohm
resistor takes g low while the comparator is under-biased, and an arm timer
keeps the release latch from being set until 3.0 to 4.1 ns after the bias
comes up.

45 Thick-oxide nMOS follower cannot drive the hold lines
========================================================

A thick-oxide nMOS follower with its gate on vtest would replace the npn13G2
hold followers, whose Vce reached 2.9 V once the lines fell. At 25 uA its
source sits 0.95 to 1.03 V below vtest, while the clock followers of the stages
peak 0.78 to 0.92 V below vtest, so the held level would fall below the clock
high (DC runs, four corners). The npn13G2 diode now stays biased at its
low-density Vbe below vtest, and a thick-oxide pMOS passes that level to the
line, so the npn sees only its Vbe.

46 Comparator pair in triode with a narrow mirror
=================================================

A first faster comparator used 4 um pMOS mirror devices. They took 1.15 V of
Vsg at 50 uA, which left the nMOS pair 0.16 V of Vds, and the first stage's
gain fell to about 1.5 (detector runs, typ). The mirror is back at 16 um in two
fingers and the pair went to 10 um.

47 Test current over budget after the replica cascode
=====================================================

Once the thick-oxide cascode held the drain of the tail replica xmnt near
0.8 V instead of 1.4 to 1.65 V, the replica lost the channel-length
modulation that had raised its current, nbias rose, and every tail of the
chain took about 26% more. The divider bench drew 16.5 mA from vtest at typ
instead of 13.2 mA, and the whole-circuit run 33.0 mA at fast against the
30 mA budget (system, fast). The chain had been sized and checked at the
lower current, so the replica's reference went from 50 to 40 uA, which gives
the tails their earlier current.

48 Latches let go before their bias had risen
=============================================

With the reset released right after the supply ramp, stages 2 to 8 were let
go while their tail current was still rising and settled in either state, so
the first div_clk edge came 48 cycles after stage 1's first toggle at slow,
and at slow_cold div_clk never rose (div_start, new early-release cases). The
arm timer now gates the whole chain's release, not only stage 1's.

49 Stage 1 left its reset over several cycles
=============================================

The hold line of stage 1 then fell over about 0.4 ns at slow, because the
pass pMOS of the new hold driver stayed on while the pull-down fought it. For
a few cycles of 36 GHz stage 1 toggled with a tenth of its swing, stage 2
missed the first of those edges, and the first div_clk edge came 130 cycles
after stage 1's first toggle (div_start, slow). The switch that pulls the
driver's input low and the inverter that turns the pass device off are wider,
and the pull-down of stage 1's line takes 1 mA, so the line falls within a
cycle or two. Since a release that comes at any phase of a running input can
still leave one runt, the post counts a zero crossing of stage 1 as a toggle
only when the output goes from one full level to the other (at least half its
steady swing on each side). At slow_cold a runt of 45 mV had read as the
first toggle, and the first edge as 130 cycles.

50 Timestep too small at clk_ref edges and short ramps
======================================================

After the divider's input rework, runs that had passed stopped on a timestep
too small in an npn13G2 of the buffer, the input detector or a core, always at
a breakpoint: the end of the 100 ps supply ramp, the rst_n edge at 4 ns, a
clk_ref edge at 7 or 17 ns, or the last point of the run (osc_high at fast,
three of ten mismatch samples of osc_mid at typ, system at typ). A larger
itl4 did not help. The tank benches now hold clk_ref still, since no tank row
reads the counter, the supplies ramp over 1 ns and rst_n rises in 500 ps, and
the whole-circuit run puts a 1 Tohm shunt on every node. Each failing case then
ran through.

51 The input detector released stage 1 too late
===============================================

Stage 1 first toggled 18 to 84 input cycles after a 150 mV input started
(div_start, four corners), about 295 cycles at slow and 41 GHz (make
div_range), and behind the real buffer at slow_cold a 300 mV tank never
released it (make chain): the detector's comparator crossed its threshold
slowly and depended on the buffer's common mode. The detector is gone. An
AC-coupled limiter (sibro_divlim) now clocks stage 1 and latches in a fixed
state while its input is still, so stage 1 can be let go with the reset and
never sees the balanced clock on which it would free-run.

52 The limiter's rest state against its sensitivity
===================================================

A limiter that rests on a built-in offset alone needs a large offset to keep
stage 1 still at 125 C, and a latch that rests firmly needs more input to let
go at 41 GHz. Cross pairs of 18, 20 and 24 fingers, larger built-in offsets,
rsil loads and unequal loads each failed either divider_ratio_mismatch at typ
or the rest state at slow, and a Schmitt trigger, filtered feedback and
coupling at the output were tried and dropped. A 3 mV built-in offset, which
only picks the state, and a 16-finger cross pair passed the ten mismatch
samples at typ; entry 53 gives its tail.

53 The limiter's latch let go at 125 C
======================================

With the cross pair on a 16-finger sink, its current fell to about 0.48 mA at
slow while VT rose by a third, its loop gain came near 1, and the output
rested at 29 mV. Stage 1 then free-ran near 5 GHz with a still tank: one
div_clk edge at slow in divider_idle, and in the release bench stage 1 toggled
at 7.43 ns with still pins. A 20-finger sink fixed the rest state but the
release bench again failed at slow. The cross pair's tail is now an rppd
from its emitters, whose current rises as Vbe falls. At 1.8 kohm (0.8 mA at
typ) one of the ten mismatch samples of div at typ read 316 cycles, as the
stronger latch kept the limiter from following a 150 mV input; at 2.2 kohm
the limiter again did not latch at slow. At 2.0 kohm the output rests at
71 mV at slow, divider_idle reads 0 and the ten mismatch samples read 256.

54 Stage 2's clock follower past 1.6 V on entering test mode
============================================================

With the tank running, raising tst and then releasing div_rst overshot the
tail bias line, and the clock followers, whose collectors sat on vtest, read
up to 1.64 V at fast on xdiv.xs2.xq2 (entry bench). The followers of each
divide-by-2 now share a collector resistor from vtest (500 ohm on stages 2 to
8, 150 ohm on stage 1, where the followers carry 0.6 mA), and the bias
replica's internal node is damped by 30 fF and the tail line decoupled by
0.5 pF: 1.20 to 1.51 V on the npn13G2 and 1.23 to 1.79 V on the npn13G2v at
four corners (entry, commit 144616d).

55 Followers that rectified the clock
=====================================

A divide-by-2 whose two clock followers had unequal sinks or an offset
resistor on one side turned a running clock into a shift of its mean, like
a peak detector, and moved the toggle range. The followers are now
symmetric, and every nbiasf sink is built from the same 4 um finger as the
replica, because sinks of other finger widths did not carry the replica's
current per micron.

56 Timestep too small at the reset devices
==========================================

The latch's reset device, with its collector on vtest, stopped several runs on
a timestep too small when the hold lines fell. The reset is now cascoded (a
second npn13G2 with its base on vtest), a 100 kohm rhigh bleeds its middle
node to the tail, and the entry bench shunts every node with 1 Tohm.

57 A wire load on the tank ports moved the band tops
====================================================

With 5 fF on each of the buffer's four port wires, the tops of all three
bands fell below their limits at slow. tune_mid's fell from 24.43 to 24.17 GHz,
against its 24.3 GHz limit, and the low and high bands' tops also fell below
theirs. The route belongs to the tank budget, so the estimate is not in the
buffer's schematic. It is open until the front is drawn (signoff/pending,
buffer_port_wire_load).

58 A wavering stage-1 transition read as no toggle
==================================================

At slow_cold and 36 GHz the first toggle of stage 1 crossed zero three times
within 7 ps, because stage 1 leaves its reset while the input runs. The post
dropped the three crossings as runts and read 127 cycles where the chain had
counted 128. It now counts an odd run of crossings with no full level between
them as one toggle at its last crossing (tests/test_post_chain.py), and reads
128.

59 Runts of the release sent stage 2 near balance
=================================================

With the resistor-tailed limiter, div_start at slow and 36 GHz read 106 cycles
against 128. Stage 1 leaves its reset over about 0.15 ns, its first cycles
are runts of under 50 mV, stage 2 sat near balance for about 60 ps, and
stages 3 and 4 each took an extra toggle. A stage-1 hold line with twice the
current and half the resistor fell little faster and read 124 at slow, and
at slow_cold div_clk never rose, because its 8 um cascode could not pass
0.8 mA and the line fell by only 0.25 V. With the later changes div_start
reads 128 at every corner, but make release_phase shows the count still
depends on the input's phase at the release. Open (signoff/pending,
divider_start_phase).

60 Test current over budget
===========================

The limiter (2.8 mA) and stage 1's 0.6 mA followers took the test supply to
26.8 mA at typ and 33.2 mA at fast (system, commit 144616d), against the
plan's 30 mA. The tails and followers of stages 3 to 8 now shrink with their
clock rate, each load growing as its tail shrinks (entry 63 gives a cut that
failed): 23.7 mA at typ and 29.3 mA at fast (system, at the commit that made the
change, with the extracted core and the rest schematic).

61 The first-edge bench ended at the converter's edge
=====================================================

At slow_cold the converter takes about 1.0 ns from stage 8's edge to div_clk,
and the 36 GHz run of div_start ended 7 ps after div_clk rose. The 2 fF wire
load on the converter's comparator output made it 58 ps later, and the post
found no div_clk edge at either frequency. The runs now end about 1 ns after
the latest expected edge (18 and 14.5 ns).

62 One mismatch sample of the idle chain free-runs at 125 C
===========================================================

With the 2.0 kohm tail, one of the ten mismatch samples of divider_idle at
slow gave 2 div_clk edges at 0, 50 and 100 mV of static offset, while the
nominal run gives none at four corners. The limiter's rest level at 125 C
(71 mV) leaves too little room for a sample's offsets, and a stronger latch
loses a 150 mV input at typ (entry 53). With the tapered chain of entry 60,
whose devices draw other samples, the ten samples give no edge and the limiter
rests at 61 to 150 mV, so the row is met with a thin margin. A latch current
that tracks VT, as the planned divider bias does, is the fix in view
(signoff/pending, divider_idle_margin).

63 A slower hold line left stages 3 and 4 half reset
====================================================

To save test current, the hold line of stages 2 to 8 was given half its pull-
down current and twice its resistor. At slow it then fell so slowly that
stages 3 and 4 were still partly in reset when stage 1 started, followed both
edges of their clock for a few cycles, and div read 228 cycles at slow. The
hold line keeps its 0.2 mA and 5 kohm; the current is saved in the tails and
followers of stages 3 to 8 instead, which now shrink with their clock rate.

64 A kick on the hold line only moved the release
=================================================

To let stage 1 go within a cycle, a 25 fF capacitor was tried from the delay
inverter's output into stage 1's hold line. The inverter, a 0.5 um device on
a slow RC ramp, then took 0.7 ns to fall, so there was no kick, and the
release came 0.5 ns later. div_start at slow then read 128 at 36 GHz, which
shows only that the count depends on the input's phase at the release. The
capacitor was not kept (signoff/pending, divider_start_phase).

65 The limiter's input pair at 1.61 V with vdd first
====================================================

make supply_order (commit 38d7582) read 1.612 V on the limiter's input pair
xdiv.xin.xlim.xq2 at fast with vdd first, as vtest reached its level: the
input-bias sink's current overshot, the 4 kohm feed dropped the pair's bases
and with them its emitters, while the collectors rose with vtest. The feed is
now 2.2 kohm, so the input level sits 0.18 V below vtest and an overshoot
moves it half as far: the entry bench's worst npn13G2 at fast fell from 1.50
to 1.38 V (the limiter pair had been the worst), and the release at slow and
41 GHz from 4.2 to 3.0 cycles.

66 Time step too small in the supply orders
===========================================

The supply-order runs stopped on a time step too small at slow in the
buffer's tap follower xbuf.xq1, 2 ns after tst rises again (both orders), and
at fast in stage 8's reset cascode xdiv.xs8.x2.xq8 at the end of the vdd ramp
(vtest first), after the divider's taper; at fast with vdd first it stopped
once at a tst edge. A relative tolerance of 1e-3, a 1 Gohm shunt on every
node, and supplies that rise along a raised cosine with no corner each left
the stop where it was. Closed by entry 70.

67 The 41 GHz range run ended before its second edge
====================================================

With the limiter, stage 1 starts up to 1.8 ns after the reset release at
slow, and the converter adds about 1 ns at slow_cold, so the 500 cycles that
div_range ran at 41 GHz held a single div_clk rise at slow and slow_cold and
gave no ratio. The run now holds about 615 cycles, and the record reads 256
at every corner and both frequencies (commit 6674b18).

68 The smallest stages stop dividing at slow_bcs
================================================

At ss, 125 C with bcs resistors, stages 6 to 8 (3 tail fingers, 1.2 kohm)
follow their clock on both edges, so div and div_start give no ratio (make
crossings, commit 38d7582 with the changes that commit 6674b18 made). In a latch of stage 6 the held output decays from
100 to 50 mV within a clock phase and then flips: the swing IR is too small
against 2 VT there. Before the taper, stage 6 or 8 already toggled out of turn
at that corner. Loads of 1.5 kohm, 4-finger tails and a 20% larger hold-line
swing each left the chain failing; the bias that tracks the load resistor and
VT is the fix in view (signoff/pending, crossing_divider_hot).

69 The chain run ended before its second edge
=============================================

make chain (commit 889b0d9) released stage 1 at every corner behind a 300 mV
tank, slow_cold included, where the detector had never released it. But at
slow and slow_cold the 480 tank cycles after the reset release held a single
div_clk rise, for the reason of entry 67, and gave no ratio. The final run
now holds about 600 cycles.

70 The supply-order runs stopped where the port swing began
===========================================================

make supply_order (commit 0392a69) gave no value for vtest first at slow and
fast: ngspice stopped on a timestep too small 10 fs before tank_at, where the
bench's port sources switched their sine on with a unit step of time. The
sine starts at zero, but its slope jumps there, and a kink with no breakpoint
defeated the step control of the Gear integration. The swing now opens over
100 ps on a piecewise-linear envelope, whose corners are breakpoints, and
both runs finish (slow: 1.435 V on the npn13G2, 1.233 V on the npn13G2v;
fast: 1.556 V and 1.796 V). A larger Newton iteration limit (itl4 = 100) had
left both stops where they were. The vdd-first runs at slow and fast stopped
inside a tst edge (entry 66), where the Gear steps had grown to a few ps
between port swings; trapezoidal steps passed fast but stopped earlier at
slow, and a step held at most 5 ps passed both. Both decks now hold the step
at 5 ps, and make supply_order (commit 27ad4be with these bench changes)
recorded 36 of 36 checks at four corners, at 132.8 CPU minutes.

71 Phase noise over -92 dBc/Hz at fast once the tail current's noise counts
===========================================================================

The model's estimate applied Leeson's expression to the tank noise at the
carrier and counted no noise at the offset. The bias mirrors' flicker noise
reaches the tails, and the tank's frequency moves with the tail current, so
that noise becomes FM. With the FM term in the model (commit e76096f, model
bench at four corners) the bias block gave 558 pA/rtHz on the mid band's
collector current at 1 MHz and fast, pushed at 109 MHz/mA, and the estimate
read -87.03 dBc/Hz at fast, -89.72 at typ and -91.92 at slow_cold. The
pMOS diode, 8 um by 0.25 um at 200 uA, gave 382 pA/rtHz of it and the
reference diode 244.

Longer gates alone, the pMOS pair 1 um long and the nMOS pair 2 um, brought
the noise to 275 pA/rtHz, but the pMOS gate followed the 1 ns supply ramp
through its gate-source capacitance, and the tail gate was still settling
3.5 ns after the ramp, past the benches' kick at 3 ns. A capacitor from that
gate to ground held it at the right level at slow_cold and typ, but not at
fast or slow, where it then settled with a 2 ns time constant. Source
resistors of 0.15 V on both mirror pairs at the former currents gave 246
pA/rtHz, but the lower tail current at fast raised the pushing to 126
MHz/mA and the estimate read -92.00 dBc/Hz there. With the pMOS stage at
400 uA and the tail gate diode at 1.6 mA, 1.1 mA more in all, the noise is
199 to 249 pA/rtHz and the estimate -93.44 dBc/Hz at fast, -95.35 at typ,
-96.61 at slow_cold and -96.93 at slow (commit abef3ae). An nMOS pair
0.5 um long settled late at power-up behind its resistors, so it stays at
0.35 um.

The test sinks copied the reference diode. Sinks with the same source
resistors sat at 0.07 V Vds under their cascodes at slow_cold, so a pMOS
copy near 100 uA now feeds a diode of the former reference's size, which the
sinks copy as before. The copy moves by 12% over the corners, from the
drain voltage of the second nMOS, and it is trimmed so that the test current
at fast stays within its 30 mA: 29.49 mA (system, fast) against 29.37 mA.
The sinks give 89, 96, 106 and 123 uA at slow_cold, slow, typ and fast,
against 99, 104, 111 and 122 uA before, so the divider's benches, whose
stand-in gives 100 uA, no longer bound the real sinks at slow and
slow_cold; the whole-circuit run registers its edge at both.

At slow the operating point of the model's low-band AC and driven runs then
failed after minutes of gmin and source stepping, stuck at an off core's
npn13G2. A 1 Tohm shunt on every node cleared the AC run but not the driven
one; a least junction conductance of 0.1 nS clears both, and the model's
decks carry it.

72 Early first divider edges after a release at slow with mismatch
==================================================================

With the tank at 300 mV in the band's mode pattern, driven through the buffer
on the real bias, one mismatch sample at slow gave an early first div_clk edge
at 36 GHz and again at 17.5 GHz, followed by a short interval before the chain
settled to 256 input cycles. Stages 2 to 8 are released before stage 1, and
their held outputs had decayed towards balance by the time stage 1 was let
go. The circuit is unchanged, and the datasheet (section 6) states that the
first edges after a release do not measure the frequency. The reading over a
gate is not affected.

73 Decoupling capacitors' bottom plates too close
=================================================

At an 11.45 um pitch the 11.2 um metal 5 bottom plates of the six decoupling
capacitors stood 0.25 um apart along 10.9 um. Metal 5 lines wider than 10 um
with a parallel run over 10 um need 0.6 um (M5.f), so the five gaps broke the
rule. The sign-off's DRC passed the cell, and so did the kit's KLayout deck
run by hand on it: the deck measures the layer against its own wide part, and
the plates and their joining strip are one polygon that holds that part. The
capacitors now stand at 11.8 um, 0.6 um apart, with the lowest one moved down
so that the top one stays where it was. cores_mid at typ on the extracted
core reads 710.5 mV and 24.212 GHz at both pitches (signoff sim of each).

* ---------------------------------------------------------------------------
* tank_fixture.spice  oscillator, buffer and divider front on the pins
* ---------------------------------------------------------------------------

.include benches/sibro_pins.spice

* ---------------------------------------------------------------------------
* Tank assembly
* ---------------------------------------------------------------------------

* The oscillator with its real loads: the buffer, the divider's input stage
* with one more stage behind it, and the control logic in d_cosim, which
* alone selects the band. The divider's later stages and the converter load
* nothing that a tank row measures, so they are left out. div_clk is held
* low, as the idle chain holds it. The tank benches hold clk_ref low too
* (clk_at past the run), since no tank row reads the counter: each clk_ref
* edge through d_cosim made a breakpoint, and at one of them the high band
* at fast stopped on a timestep too small in the buffer (osc_high, fast).
.subckt sibro_tank vdd vtest vss iref vtune vfine band0 band1 test_en
+ clk_ref rst_n start gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+ gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15

xvco     p1 p2 p3 p4 iref vtune vfine sel0 sel1 sel2 tst ibuf idiv iconv
+        vdd vss sibro_vco
xbuffer  p1 p2 p3 p4 bufp bufn tst ibuf vtest vdd vss sibro_buffer
* With test mode off the buffer's followers are off, so the divider's input
* stage loads nothing that the tank sees and is left out.
.if (test_en == 1)
xdivin   bufp bufn div_rst s1p s1n hold nbias nbiasf idiv tst vtest vdd vss
+        sibro_divider_input
xs2      s1n s1p hold s2p s2n nbias nbiasf vtest vss sibro_div2
.endif
xr_div_clk div_clk vss vss rsil w=1u l=6u

xlogic   band0 band1 test_en clk_ref rst_n start
+        gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+        gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15 div_clk
+        sel0 sel1 sel2 tst div_rst
+        count0 count1 count2 count3 count4 count5 count6 count7 count8
+        count9 count10 count11 count12 count13 count14 count15 count16
+        done edge0 edge1 vdd vss sibro_logic

.ends sibro_tank

xdut vdd vtest 0 iref vtune vfine band0 band1 test_en clk_ref rst_n start
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+ gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15 sibro_tank

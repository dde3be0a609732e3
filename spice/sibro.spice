* ---------------------------------------------------------------------------
* sibro.spice  SIBRO top level, VCO, test path and counter
* ---------------------------------------------------------------------------

.include sibro_vco.spice
.include sibro_divider.spice
.include sibro_logic.spice

.subckt sibro vdd vtest vss iref vtune vfine band0 band1 test_en clk_ref rst_n
+ start gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8 gate9 gate10
+ gate11 gate12 gate13 gate14 gate15 count0 count1 count2 count3 count4
+ count5 count6 count7 count8 count9 count10 count11 count12 count13 count14
+ count15 count16 done edge0 edge1 div_clk

* ---------------------------------------------------------------------------
* Oscillator
* ---------------------------------------------------------------------------

xvco     p1 p2 p3 p4 iref vtune vfine sel0 sel1 sel2 tst ibuf idiv iconv
+        vdd vss sibro_vco

* ---------------------------------------------------------------------------
* Test path
* ---------------------------------------------------------------------------

xbuffer  p1 p2 p3 p4 bufp bufn tst ibuf vtest vdd vss sibro_buffer
xdivider bufp bufn div_rst divp divn idiv tst vtest vdd vss sibro_divider
xconv    divp divn div_clk tst iconv vdd vss sibro_cml2cmos

* ---------------------------------------------------------------------------
* Control and counter
* ---------------------------------------------------------------------------

xlogic   band0 band1 test_en clk_ref rst_n start
+        gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+        gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15 div_clk
+        sel0 sel1 sel2 tst div_rst
+        count0 count1 count2 count3 count4 count5 count6 count7 count8
+        count9 count10 count11 count12 count13 count14 count15 count16
+        done edge0 edge1 vdd vss sibro_logic

.ends sibro

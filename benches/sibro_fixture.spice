* ---------------------------------------------------------------------------
* sibro_fixture.spice  whole macro on its supplies and tester pins
* ---------------------------------------------------------------------------

.include benches/sibro_pins.spice

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------

xdut vdd vtest 0 iref vtune vfine band0 band1 test_en clk_ref rst_n start
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+ gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15
+ count0 count1 count2 count3 count4 count5 count6 count7 count8
+ count9 count10 count11 count12 count13 count14 count15 count16
+ done edge0 edge1 div_clk sibro

* pin wiring, 10 fF each
xc_count0  count0  0 cap_cmim w=2.6u l=2.6u
xc_count1  count1  0 cap_cmim w=2.6u l=2.6u
xc_count2  count2  0 cap_cmim w=2.6u l=2.6u
xc_count3  count3  0 cap_cmim w=2.6u l=2.6u
xc_count4  count4  0 cap_cmim w=2.6u l=2.6u
xc_count5  count5  0 cap_cmim w=2.6u l=2.6u
xc_count6  count6  0 cap_cmim w=2.6u l=2.6u
xc_count7  count7  0 cap_cmim w=2.6u l=2.6u
xc_count8  count8  0 cap_cmim w=2.6u l=2.6u
xc_count9  count9  0 cap_cmim w=2.6u l=2.6u
xc_count10 count10 0 cap_cmim w=2.6u l=2.6u
xc_count11 count11 0 cap_cmim w=2.6u l=2.6u
xc_count12 count12 0 cap_cmim w=2.6u l=2.6u
xc_count13 count13 0 cap_cmim w=2.6u l=2.6u
xc_count14 count14 0 cap_cmim w=2.6u l=2.6u
xc_count15 count15 0 cap_cmim w=2.6u l=2.6u
xc_count16 count16 0 cap_cmim w=2.6u l=2.6u
xc_done    done    0 cap_cmim w=2.6u l=2.6u
xc_edge0   edge0   0 cap_cmim w=2.6u l=2.6u
xc_edge1   edge1   0 cap_cmim w=2.6u l=2.6u
xc_div_clk div_clk 0 cap_cmim w=2.6u l=2.6u

* ---------------------------------------------------------------------------
* sibro_logic.spice  sibro_ctrl in d_cosim, with its pin cells
* ---------------------------------------------------------------------------

.subckt sibro_logic band0 band1 test_en clk_ref rst_n start
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+ gate8 gate9 gate10 gate11 gate12 gate13 gate14 gate15 div_clk
+ sel0 sel1 sel2 tst div_rst
+ count0 count1 count2 count3 count4 count5 count6 count7 count8
+ count9 count10 count11 count12 count13 count14 count15 count16
+ done edge0 edge1 vdd vss

* ---------------------------------------------------------------------------
* Pin cells
* ---------------------------------------------------------------------------

* The pins that face the analog blocks see kit cells, so that div_clk
* carries the load of a counter input and the control outputs have the
* drive of a real cell and follow vdd. The tester pins are bridged
* directly, to keep the whole-circuit run short.
xin_div_clk  div_clk_in  div_clk     vdd vss sg13g2_buf_1
xout_sel0    sel0        sel0_out    vdd vss sg13g2_buf_2
xout_sel1    sel1        sel1_out    vdd vss sg13g2_buf_2
xout_sel2    sel2        sel2_out    vdd vss sg13g2_buf_2
xout_tst     tst         tst_out     vdd vss sg13g2_buf_2
xout_div_rst div_rst     div_rst_out vdd vss sg13g2_buf_2

* ---------------------------------------------------------------------------
* Counter in Icarus
* ---------------------------------------------------------------------------

* Node lists run from the most significant bit of the wrapper's vectors.
* One input threshold, so that a slow edge never reads x, which Verilog
* would take as a second posedge of div_clk or clk_ref.
abridge_in  [band1 band0 test_en clk_ref rst_n start
+ gate15 gate14 gate13 gate12 gate11 gate10
+ gate9 gate8 gate7 gate6 gate5 gate4
+ gate3 gate2 gate1 gate0 div_clk_in ]
+ [d_band1 d_band0 d_test_en d_clk_ref d_rst_n d_start
+ d_gate15 d_gate14 d_gate13 d_gate12 d_gate11 d_gate10
+ d_gate9 d_gate8 d_gate7 d_gate6 d_gate5 d_gate4
+ d_gate3 d_gate2 d_gate1 d_gate0 d_div_clk ] logic_in

actrl [d_band1 d_band0 d_test_en d_clk_ref d_rst_n d_start
+ d_gate15 d_gate14 d_gate13 d_gate12 d_gate11 d_gate10
+ d_gate9 d_gate8 d_gate7 d_gate6 d_gate5 d_gate4
+ d_gate3 d_gate2 d_gate1 d_gate0 d_div_clk ]
+ [d_sel2 d_sel1 d_sel0 d_tst d_div_rst d_count16
+ d_count15 d_count14 d_count13 d_count12 d_count11 d_count10
+ d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_done d_edge1
+ d_edge0 ] sibro_ctrl

abridge_out [d_sel2 d_sel1 d_sel0 d_tst d_div_rst d_count16
+ d_count15 d_count14 d_count13 d_count12 d_count11 d_count10
+ d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_done d_edge1
+ d_edge0 ]
+ [sel2_out sel1_out sel0_out tst_out div_rst_out count16
+ count15 count14 count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4
+ count3 count2 count1 count0 done edge1
+ edge0 ] logic_out

* ---------------------------------------------------------------------------
* Models
* ---------------------------------------------------------------------------

.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=30p t_fall=30p

* The delay is the clock-to-output time of the kit's dfrbp_1 at a light
* load, typical corner.
.model sibro_ctrl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/sibro_ctrl.vvp"] delay=200p

.ends sibro_logic

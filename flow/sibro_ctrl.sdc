# ---------------------------------------------------------------------------
# sibro_ctrl.sdc  clocks and exceptions of the counter
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

# div_clk is the tank divided by 256, so 6.2 ns is 41.3 GHz at the tank.
create_clock -name div_clk -period 6.2  [get_ports div_clk]
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]

# ---------------------------------------------------------------------------
# On-chip variation
# ---------------------------------------------------------------------------

set derate 0.05
set_timing_derate -early -cell_delay -net_delay [expr {1.0 - $derate}]
set_timing_derate -late  -cell_delay -net_delay [expr {1.0 + $derate}]

# ---------------------------------------------------------------------------
# Port environment
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Every port is tied to a clock so that no path goes unchecked. The bounds
# further down replace these relations on every port path.
set_input_delay  0.0 -clock clk_ref [get_ports {rst_n band[*] test_en start gate[*]}]
set_output_delay 0.0 -clock clk_ref [get_ports {count[*] done sel[*] tst div_rst}]
set_output_delay 0.0 -clock div_clk [get_ports {edge_lsb[*]}]

# ---------------------------------------------------------------------------
# Gray count crossing
# ---------------------------------------------------------------------------

# div_clk and clk_ref are unrelated. Each Gray bit is bounded by one div_clk
# period into the first synchroniser stage, so that the 17 bits never differ
# by more than the one bit that moves per div_clk edge.
set_max_delay -ignore_clock_latency 6.2 -from [get_clocks div_clk] -to [get_cells gray_meta*]
set_false_path -hold -from [get_clocks div_clk] -to [get_cells gray_meta*]

# ---------------------------------------------------------------------------
# Asynchronous ports
# ---------------------------------------------------------------------------

# rst_n is asynchronous to both clocks. div_clk stays low for 128 tank cycles
# after its release, and the clk_ref registers either release through
# ref_reset or hold zero across it, so rst_n is bounded rather than timed
# against a clock. band and test_en are static levels into the decode.
set_max_delay -ignore_clock_latency 6.2 -from [get_ports {rst_n band[*] test_en}]
set_false_path -hold -from [get_ports {rst_n band[*] test_en}]

# start enters through a synchroniser, and gate must be steady from the rise
# of start until done, so both are bounded by one clk_ref period.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {start gate[*]}]
set_false_path -hold -from [get_ports {start gate[*]}]

# The tester reads count and done once done is set, and edge_lsb is a
# test view of the div_clk domain, so these outputs are bounded, not clocked.
set_max_delay -ignore_clock_latency 6.2 -to [get_ports {count[*] done edge_lsb[*]}]
set_false_path -hold -to [get_ports {count[*] done edge_lsb[*]}]

# Constraints of lane_logic, read at every step of the flow and by its final timing

# cmos_mux4's first stage at its hclk pin, worst of ss and ff from its block testbench's search
# (doc/blocks.rst): d may arrive 36.7 ps after hclk (ff) and must hold 109.3 ps after it (ss)
set mux4_setup_ns -0.036
set mux4_hold_ns 0.110

current_design lane_logic

# Clocks
# A 64-bit word at 10 Gb/s, and hclk at twice its rate. Both come from one divider outside the
# block, so they rise together.
create_clock -name wclk -period 6.4 -waveform {0 3.2} [get_ports wclk]
create_clock -name hclk -period 3.2 -waveform {0 1.6} [get_ports hclk]

# Divider jitter and the skew between the two clock ports, our own margin
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation, 5% each way on cells and nets (the lane's derate row)
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load at the ports (signoff's port example: buf_4, 10 fF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Duty detector decision, wclk to up at half of vdd from its block testbench with 2 mV at the pads:
# 406 ps at ff (a decision of 0) to 994 ps at ss, 105 C (a decision of 1). The maximum adds 1 ns of
# margin, and the detector bench reads up at that time too. lane_ctrl uses up a word clock later.
set_input_delay -clock wclk -min 0.40 [get_ports up]
set_input_delay -clock wclk -max 2.0 [get_ports up]

# bias_ok has no clock and reaches only control.bias_sync[0], the first stage of its synchroniser.
set_false_path -from [get_ports bias_ok]

# preset and preset_duty are straps, set before reset is released and held in every use (the bench
# start state). They also reach en, duty, tail_en, clk_en and ready through gates, which these
# false paths cover as well.
set_false_path -from [get_ports {preset preset_duty[*]}]

# Register bus and word ports, as a share of the word clock (max 50%, min 10%)
set word_ports [get_ports {reg_addr[*] reg_write reg_wdata[*] tx_data[*] rx_word[*]}]
set_input_delay -clock wclk -max [expr {0.50 * 6.4}] $word_ports
set_input_delay -clock wclk -min [expr {0.10 * 6.4}] $word_ports

set control_outputs [get_ports {reg_rdata[*] ready word_ok en[*] duty[*] tail_en clk_en}]
set_output_delay -clock wclk -max [expr {0.50 * 6.4}] $control_outputs
set_output_delay -clock wclk -min 0.0 $control_outputs

# cmos_mux4 samples d[31:0] on hclk. Its setup and hold times count from its own hclk pin, which we
# take to see hclk when our port does.
set_output_delay -clock hclk -max $mux4_setup_ns [get_ports {d[*]}]
set_output_delay -clock hclk -min [expr {-$mux4_hold_ns}] [get_ports {d[*]}]

# The logic front releases both resets on a falling edge of hclk, a quarter word clock (1.6 ns)
# after wclk rises, with no delay of its own (Icarus). No flop that they reset runs on that edge.
set_input_delay -clock wclk 1.6 [get_ports {rst_n serial_rst_n}]

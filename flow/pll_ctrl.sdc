current_design pll_ctrl

set ref_period 10.0
# ring's top at ff (5.07 GHz) over 16
set div_period 3.15

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# monitor's half-rate clock is an enable on div_clk, timed at the full rate

# 5 % on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossings: gray counts and toggles into two-flop synchronisers, a held word under handshake;
# skew held within the faster clock's period, no hold check across
set_max_delay $div_period -from [get_clocks ref_clk] -to [get_clocks div_clk] -ignore_clock_latency
set_max_delay $div_period -from [get_clocks div_clk] -to [get_clocks ref_clk] -ignore_clock_latency
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# asynchronous reset, synchronised in both domains
set_false_path -from [get_ports rst_n]

# register port and decision in the reference domain
set ref_io [expr {0.2 * $ref_period}]
set_input_delay $ref_io -clock ref_clk [get_ports {reg_addr[*] reg_wdata[*] reg_we decision}]
set_output_delay $ref_io -clock ref_clk [get_ports {reg_rdata[*] lock band[*] fine[*] prop_seg[*] p[*] bias_en}]

# alarms leave from the monitor's domain
set_output_delay [expr {0.2 * $div_period}] -clock div_clk [get_ports {alarm_freq alarm_ref}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

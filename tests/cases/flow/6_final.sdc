###############################################################################
# Created by write_sdc
###############################################################################
current_design cal_sar
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 62.5000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cmp_i}]
set_input_delay 28.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp_i}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cmp_q}]
set_input_delay 28.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp_q}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cmp_clk_en}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp_clk_en}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {half_step}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {half_step}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ready}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {ready}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rf_mute}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {rf_mute}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_i[0]}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_i[0]}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_i[1]}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_i[1]}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_i[2]}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_i[2]}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_i[3]}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_i[3]}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_i[4]}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_i[4]}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_q[0]}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_q[0]}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_q[1]}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_q[1]}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_q[2]}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_q[2]}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_q[3]}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_q[3]}]
set_output_delay -28.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {trim_q[4]}]
set_output_delay 29.7500 -clock [get_clocks {clk}] -max -add_delay [get_ports {trim_q[4]}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {enable}] 62.5000
set_false_path -hold\
    -from [get_ports {enable}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0450 [get_ports {cmp_clk_en}]
set_load -pin_load 0.0450 [get_ports {half_step}]
set_load -pin_load 0.0250 [get_ports {ready}]
set_load -pin_load 0.0250 [get_ports {rf_mute}]
set_load -pin_load 0.0250 [get_ports {trim_i[4]}]
set_load -pin_load 0.0250 [get_ports {trim_i[3]}]
set_load -pin_load 0.0250 [get_ports {trim_i[2]}]
set_load -pin_load 0.0250 [get_ports {trim_i[1]}]
set_load -pin_load 0.0250 [get_ports {trim_i[0]}]
set_load -pin_load 0.0250 [get_ports {trim_q[4]}]
set_load -pin_load 0.0250 [get_ports {trim_q[3]}]
set_load -pin_load 0.0250 [get_ports {trim_q[2]}]
set_load -pin_load 0.0250 [get_ports {trim_q[1]}]
set_load -pin_load 0.0250 [get_ports {trim_q[0]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cmp_i}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cmp_q}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {enable}]
set_input_transition 0.1000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

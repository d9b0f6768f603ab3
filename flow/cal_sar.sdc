# ============================================================================
# cal_sar.sdc : calibration logic against its analog pins
# ============================================================================
current_design cal_sar

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 62.5
set half_period [expr {$clk_period / 2.0}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The calibration clock reaches the pin with 100 ps edges, as in the benches
set_input_transition 0.1 [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Comparator decisions
# ----------------------------------------------------------------------------
# The comparators strobe on clk's rising edge at the pin and resolve slowly
# near threshold: 12.8 ns at 0.2 mV and ss_cold (design failures, section
# 9), longer closer to zero. The registers take the decision at the falling
# edge, so the comparators get the half period less 3.25 ns for the logic.
# Each latch holds its decision until the next strobe, so the earliest
# change is the strobe itself. sg13g2_inv_1 is weaker than the latch's
# 2/1 um output inverter.
set decided [expr {$half_period - 3.25}]

set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {cmp_i cmp_q}]
set_input_delay -clock clk -max $decided [get_ports {cmp_i cmp_q}]
set_input_delay -clock clk -min 0.0  [get_ports {cmp_i cmp_q}]

# ----------------------------------------------------------------------------
# Outputs to the analog blocks
# ----------------------------------------------------------------------------
# Each output drives input inverters of 1/0.5 um (2.3 fF each) and the
# 20 fF of wiring estimated for a net between blocks. half_step and
# cmp_clk_en reach both branches.
set_load 0.025 [get_ports {trim_i[*] trim_q[*] rf_mute ready}]
set_load 0.045 [get_ports {half_step cmp_clk_en}]

# Every output changes at the falling edge. The DAC and IF stage settle
# from then until the next strobe, and the benches that set that settling
# apply the code within 0.1 ns of the edge, so the logic is given 1.5 ns
# of the half period. No output may change before the comparators have
# decided.
set_output_delay -clock clk -max [expr {$half_period - 1.5}] [all_outputs]
set_output_delay -clock clk -min [expr {-$decided}] [all_outputs]

# ----------------------------------------------------------------------------
# Enable
# ----------------------------------------------------------------------------
# enable is asynchronous to clk. Its fall clears every register at once. Its
# rise reaches the state machine through sync_first and run only, and every
# other register holds its cleared value until run rises two falling edges
# after sync_first's release. So no register but sync_first can be upset by
# the release, and sync_first's is resolved by run. The release must still
# reach every clear pin, and the mute and comparator clock gate, within one
# period, well inside those two.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports enable]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports enable]
set_false_path -hold -from [get_ports enable]

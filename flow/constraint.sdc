set clk_period 50.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the mean clock arrival at the registers, as the chip's tree is balanced
# against it. Before the tree is built this is the clock edge at clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# SYNCHRONOUS INPUTS
# These come from the chip's 1.2 V logic on the same clock. Launched at an edge, they settle within
# 40% of the period (clock to output and the wire across the chip) and hold for 1 ns after it.
# rst_n clears the registers asynchronously, but the chip releases it from its own reset synchroniser
# on clk, so it is timed here and keeps its recovery and removal checks.
set synchronous [get_ports {rst_n ramp_run start_code[*] cal_req trim_force trim_in[*] hg_en}]
set_input_delay {*}$outside -max 20.0 $synchronous
set_input_delay {*}$outside -min 1.0 $synchronous

# OUTPUTS
# The level shifters, and the chip's logic that samples these on the next edge, take 40% of the period.
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS COMPARATOR
# cmp_out switches at any time and enters through two synchroniser flops. Its input delay only gives
# the port a clock, and the bound below replaces the setup check, keeping the wire to the first flop
# short against the period.
set_input_delay 0.0 -clock clk [get_ports cmp_out]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports cmp_out]
# The hold check of an asynchronous input is void.
set_false_path -hold -from [get_ports cmp_out]

# ormflux_digital: window clock from the host, PULSE from the channel

current_design ormflux_digital

set clk_period 500
set pulse_period 50
set host_inputs [get_ports {sample range_select window_select[*]}]
set host_outputs [get_ports {count[*] done busy}]
set channel_outputs [get_ports {en range}]

# Clocks
#
# The counter's clock is clk through the clock gate, which passes it on as
# a buffer would and holds its enable to the cell's own setup and hold.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name pulse -period $pulse_period [get_ports pulse]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Both crossings are built for any phase. The Gray code reaches clk only
# through the two-flop synchronizer, and enable from clk only clears and
# releases the Gray counter, whose next value differs from zero in bit 0.
set_clock_groups -asynchronous -group clk -group pulse

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n pwr_ok}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $host_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports pulse]
set_load 0.01 $host_outputs
set_load 0.05 $channel_outputs

# Host side, launched and captured on clk
set_input_delay -clock clk -max 100 $host_inputs
set_input_delay -clock clk -min 2 $host_inputs
set_output_delay -clock clk -max 100 $host_outputs
set_output_delay -clock clk -min 0 $host_outputs

# en and range must settle within the first 400 ns of a cycle
set_output_delay -clock clk -max 100 $channel_outputs
set_output_delay -clock clk -min 0 $channel_outputs

# rst_n and pwr_ok assert at any time and the reset synchronizer takes
# their release into clk, so no path from either pin is timed. They still
# have the delay that check_setup asks of every input, and the synchronized
# reset is timed.
set_input_delay -clock clk 0 [get_ports {rst_n pwr_ok}]
set_false_path -from [get_ports {rst_n pwr_ok}]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# calib at 10 MHz, every delay derated by 5 %
current_design calib

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# The discriminator's pulse can be far shorter than a clock period, so hit clocks the
# capture flop directly. We time it as the clock that it is. The flop is read through a
# two-stage synchroniser and cleared by the clk domain at any phase of a hit, so the two
# clocks are asynchronous and no path between them is timed.
create_clock -name hit -period $clk_period [get_ports hit]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

# rst_n and strobe are synchronised inside, the outputs drive the pixel's buffers
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [get_ports {rst_n strobe}]
set_output_delay $io_delay -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

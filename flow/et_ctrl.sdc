# Port budgets count from the registers' mean clock arrival once the tree is
# built (at_mean_arrival), and from the ideal clock before it.
source /opt/signoff/sdc.tcl

# CLOCKS
# clk_logic is the reference divided by 8, taken at the 600 MHz top of the range.
create_clock -name clk_logic -period 13.33 [get_ports clk_logic]
create_clock -name pclk -period 10.0 [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two clocks meet only through the two-flop synchronisers.
set_clock_groups -asynchronous -group clk_logic -group pclk

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# APB PORTS
# The bridge launches the request from its own pclk flops and samples prdata
# into a register behind its read mux, so it keeps 3 ns of the input side and
# 4 ns of the output side, and a combinational read keeps 3 ns.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set bus [at_mean_arrival pclk]
set_input_delay {*}$bus -max 3.0 $apb_inputs
set_input_delay {*}$bus -min 0.0 $apb_inputs
set_output_delay {*}$bus -max 4.0 $apb_outputs
set_output_delay {*}$bus -min 0.0 $apb_outputs

# ANALOG CONTROLS AND FLAGS
# The analog top resamples start on the reference and takes the other controls
# as levels. Settled within half a logic cycle, they keep every cycle count
# of the sequencer.
set controls [get_ports {band[*] start preset pump_en bias_en lock cal_fail}]
set logic [at_mean_arrival clk_logic]
set_output_delay {*}$logic -max 6.67 $controls
set_output_delay {*}$logic -min 0.0 $controls

# ASYNCHRONOUS INPUTS
# The monitor's outputs and ref_ok reach only the first stage of a two-flop
# synchroniser, and ref_ok also sets the reference loss latch without a clock.
set_false_path -from [get_ports {early inwin harmonic ref_ok}]

# Both resets assert at once and are released by their reset synchronisers.
set_false_path -from [get_ports {rst_n presetn}]

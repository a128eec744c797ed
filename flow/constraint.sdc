current_design puktrim_cal

# CLOCK
# The platform's config.mk reads the period for ABC from this very line
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# pgood and bypass are asynchronous and cmp comes from the comparator latch.
# The outputs drive the analog block's own buffers.
set inputs [get_ports {pgood bypass cmp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.005 $outputs

# Budgets count from the mean clock arrival at the registers, so they
# follow the tree once it is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# seq timing constraints

# slot clock, fs/8
set period 4.444
create_clock -name clk8 -period $period [get_ports clk8]
set_clock_uncertainty 0.05 [get_clocks clk8]

# drivers, loads and limits
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk8]

# The comparator's latch changes dec once a slot, after ckc rises at clk8's fall and the
# decision resolves (1.94 ns at ss with under 1 mV of overdrive). The earliest change is
# taken at ckc's edge itself, since no bench bounds the fastest decision.
set_input_delay {*}$outside -clock_fall -max 1.94 [get_ports dec]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports dec]

# clkgen latches cen in the first half slot, and the filter's and amplifier's resets get
# the same budget
set_output_delay {*}$outside -max [expr {$period / 2}] [get_ports {cen arst frst}]
set_output_delay {*}$outside -min 0.0 [get_ports {cen arst frst}]

# valid and det leave the macro for a register on clk8's next rise
set_output_delay {*}$outside -max 1.0 [get_ports {valid det}]
set_output_delay {*}$outside -min 0.0 [get_ports {valid det}]

# en is asynchronous to clk8: it resets every register and is synchronised before release
set_input_delay {*}$outside 0.0 [get_ports en]
set_max_delay $period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

current_design rumle_ctrl

set period 156.25

# CLOCKS
# The high phase is taken at 55%, the widest duty that the specification allows, because that leaves
# the comparator the shortest low phase.
create_clock -name clk -period $period -waveform [list 0 [expr {0.55 * $period}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.2 [get_ports clk]

# CLKC is the inverted output of an integrated clock gate on the inverted clock, enabled by the
# comparing register, so it falls with CLK in the comparison cycles only. The timer checks the gate's
# enable against its latch. The decision inputs are timed from the falling edge of CLKC, so the gate's
# own delay counts against the decision.
create_generated_clock -name clkc -source [get_ports clk] -combinational [get_ports clkc]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ENVIRONMENT
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 [all_outputs]

# DECISION
# At slow_cold Q settles 21 to 26 ns after CLKC falls for inputs 1 to 15 uV from the trip (design
# notes, "Repeats and memory"), and the wiring adds 1 ns. The SR latch holds the decision through the
# reset phase. Q also enables the clock gates of the DAC lines and the count, whose latches must take
# it before CLK rises.
set decision [get_ports {q qb}]
set_input_delay -clock clkc -clock_fall -max 27.0 $decision
set_input_delay -clock clkc -clock_fall -min 0.5 $decision

# ANALOG OUTPUTS
# The DAC settles while CLK is high. The controller takes 8 ns of that from the CLK pin, because the
# DAC lines pass a clock gate, and the settling testbench steps the DAC 8 ns after the edge. SAMPLE
# gets the same budget.
set analog [get_ports {sample ap[*] bp[*] an[*] bn[*]}]
set_output_delay -clock clk -max [expr {$period - 8.0}] $analog
set_output_delay -clock clk -min 0.0 $analog

# DIGITAL OUTPUTS
# DOUT, DRDY, OVR and TPH pass the power cell's output clamps to the user's logic, which is given
# half a period.
set digital [get_ports {dout[*] drdy ovr tph}]
set_output_delay -clock clk -max [expr {0.5 * $period}] $digital
set_output_delay -clock clk -min 0.0 $digital

# RESET AND STATIC INPUTS
# RSTN is asserted asynchronously by the power cell and released through the controller's two-stage
# synchroniser. TEST_EN, CAP_SEL and REP change only in power-down and the error words are static.
# They keep a bound of one period from the pin and no hold or removal check.
set static [get_ports {rstn test_en cap_sel[*] rep[*] err9[*] err8[*] err7[*] err6[*] err5[*]}]
set_max_delay -ignore_clock_latency $period -from $static
set_false_path -hold -from $static

# Controller constraints

# ORFS reads the synthesis target from clk_period.
set clk_period 1736.1
create_clock -name clk -period $clk_period [get_ports clk]

# Comparator clock, the low phase of clk gated by cmp_en. A combinational generated clock on the gate's output
# keeps OpenSTA from tracing its latency through the cmp_en register.
create_generated_clock -name clk_cmp -source [get_ports clk] -combinational -invert \
    [get_pins clk_cmp_gate/Y]

# drive and load at the analog boundary
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.01 [all_outputs]

# The comparator may take the whole low half of clk less 50 ns, which is left to the decision logic.
set decision_margin 50.0
set_input_delay -clock clk_cmp -max [expr {$clk_period / 2 - $decision_margin}] [get_ports cmp]
set_input_delay -clock clk_cmp -min 0.0 [get_ports cmp]

# The array drivers settle from the clock edge, so the switch controls get 20 ns from it.
set drive_budget 20.0
set drive_outputs [get_ports {s_outer s_inner rst_hi rst_lo rst_cm trim* hi* lo* nhold data* valid cal_done}]
set_output_delay -clock clk -max [expr {$clk_period - $drive_budget}] $drive_outputs
set_output_delay -clock clk -min 0.0 $drive_outputs

# rst_n is asynchronous and released through the synchroniser, so only its assertion is bounded.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Sequencer timing constraints
set clock_period 2000.0
set port_budget [expr {0.2 * $clock_period}]

# Sample clock
create_clock -name clk -period $clock_period [get_ports clk]

# Find the gate that drives SCLK
# The output buffer that the flow adds, and any repair buffer, are stepped
# over, so the name holds at every stage of the flow.
proc sclk_gate_output {} {
    set net [get_nets sclk]
    for {set step 0} {$step < 8} {incr step} {
        set driver [get_pins -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} {
            error "sclk_gate_output: net [get_full_name $net] has [llength $driver] drivers"
        }
        set cell [get_cells -of_objects $driver]
        if {![string match "sg13g2_buf_*" [get_property $cell ref_name]]} {
            return $driver
        }
        set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
    }
    error "sclk_gate_output: no gate found behind the buffers on SCLK"
}

# Clock the gate's output as SCLK
# Without it, OpenSTA can trace the gated clock's late latency through the
# enable register.
create_generated_clock -name sclk -combinational -source [get_ports clk] [sclk_gate_output]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budget PD and the outputs against CLK
set_input_delay $port_budget -clock clk [get_ports pd]
set_output_delay $port_budget -clock clk [all_outputs]

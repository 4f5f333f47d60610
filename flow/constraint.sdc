current_design sar_control

set period 12.5

# clocks
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# clkc = fire & ~clk rises at the falling edge of clk. Created as a combinational clock on the
# port, its latency runs through the gate and never through fire's register.
create_generated_clock -name clkc -source [get_ports clk] -combinational -invert [get_ports clkc]

# drivers and loads
# The switches and the comparator buffer their own gates, so each load is the wire across the
# DAC and a small driver: track reaches ten transmission gates and ten reference switches, each
# bit line one reference switch pair, sample the top-plate switch, clkc the comparator's clock
# inverter, and code and valid the read-out.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.3 [get_ports track]
set_load 0.15 [get_ports {b[*] sample}]
set_load 0.05 [get_ports {clkc code[*] valid}]
set_max_transition 0.5 [current_design]

# comparator decision, ready 2.5 ns after the clkc edge at the port and held by the
# comparator's latch until the next strobe
set_input_delay -max 2.5 -clock clkc -reference_pin [get_ports clkc] [get_ports comp]
set_input_delay -min 0.3 -clock clkc -reference_pin [get_ports clkc] [get_ports comp]

# reset
# rst_n is released asynchronously, so its path is bounded rather than timed against a clock
# edge, and it has no hold check
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# switch controls and code, with 1 ns outside to the switches
set outputs [get_ports {track sample b[*] code[*] valid}]
set_output_delay -max 1.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# strobe gate
# The gate's enable must change while clk is high, where clk alone holds the strobe low: after
# clk rises and before it falls at the gate. OpenSTA infers no gating check on this gate,
# so the window is set as two data checks. The gate is the NOR of clk and the
# inverted fire that drives clkc (a nor2, or a nor2b that inverts fire itself), behind the port's
# buffer once the flow has placed one.
proc strobe_gate {} {
    set gate [get_cells -of_objects [get_pins -of_objects [get_nets clkc] -filter "direction == output"]]
    if {[string match sg13g2_buf_* [get_property $gate ref_name]]} {
        set input [get_pins -of_objects $gate -filter "direction == input"]
        set gate [get_cells -of_objects [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]]
    }
    set cell [get_property $gate ref_name]
    if {[string match sg13g2_nor2b_* $cell]} {
        # the inverted input takes fire itself, so clk must be on A
        set clock [get_pins -of_objects $gate -filter "lib_pin_name == A"]
        if {![llength [get_property $clock clocks]]} {
            error "clkc is driven by [get_full_name $gate] ($cell) with clk on its inverted input"
        }
    } elseif {![string match sg13g2_nor2_* $cell]} {
        error "clkc is driven by [get_full_name $gate] ($cell), not by a NOR of clk and fire"
    }
    return $gate
}
set gate_clock {}
set gate_enable {}
foreach pin [get_pins -of_objects [strobe_gate] -filter "direction == input"] {
    if {[llength [get_property $pin clocks]]} {
        lappend gate_clock $pin
    } else {
        lappend gate_enable $pin
    }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
    error "the strobe gate needs one clock input and one enable"
}
set gate_clock [lindex $gate_clock 0]
set gate_enable [lindex $gate_enable 0]
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0
set_data_check -fall_from $gate_clock -to $gate_enable -setup 0
# the enable is launched by the rising edge: setup against the falling edge half a period
# later, hold against the same rising edge
set_multicycle_path -setup 1 -through $gate_enable
set_multicycle_path -hold -1 -through $gate_enable

# derates
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

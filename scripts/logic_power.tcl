# Liberty power of the synthesised ts_logic over a gate-level VCD
foreach name {LIBERTY NETLIST DESIGN VCD SCOPE CLOCK_PERIOD OUTPUT_LOAD} {
    if {![info exists ::env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)

# Inputs come through kit buffers, and every output drives one ts_driver input. The clock's
# buffer stands in for the last stage of the clock tree.
create_clock -name clk -period $::env(CLOCK_PERIOD) [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_16 -pin X [get_ports CLK]
set_load $::env(OUTPUT_LOAD) [all_outputs]

# An ideal clock reaches the flip-flops with no slew, and their clock power grows with the slew,
# so the clock is propagated from its buffer.
set_propagated_clock [all_clocks]

# The flip-flops' clock-pin power tables end at 2.5 ns, and a slower edge costs the transistors far
# more than the tables extrapolate to (0.90 against 0.42 mW for the logic on a buf_1 clock), so
# it stops the run.
foreach pin [get_pins -quiet */CLK] {
    foreach slew [list [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]] {
        if {$slew > 2.5074} {
            puts "Error: the clock reaches [get_full_name $pin] with a slew of $slew ns"
            exit 1
        }
    }
}

read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation
report_power -digits 6

# Timed path of a cell chain or a flip-flop's path

read_liberty $liberty
read_verilog $verilog
link_design $top
set_cmd_units -time ps -capacitance fF

# Drive the input as the ngspice ramp, or clock the flop with it, and load the end
if {$kind eq "flop"} {
    create_clock -name clk -period 100000 [get_ports clk]
    set_clock_transition $slew_ps [get_clocks clk]
} else {
    set_input_transition $slew_ps [get_ports in]
}
set_load $load_ff [get_ports out]

# Load the side receivers and the wires
foreach {net load} $net_loads {
    set_load $load [get_nets $net]
}

# Hold the side pins at the chain's levels
foreach {port level} $cases {
    set_case_analysis $level [get_ports $port]
}

# Report each edge's path with its input pins: the input's edge, or the flop output's
foreach edge {rise fall} {
    puts "shoal path $edge"
    if {$kind eq "flop"} {
        report_checks -unconstrained -from [get_pins ff/CLK] -${edge}_through [get_pins ff/$output] \
            -to [get_ports out] -format full -digits 2 -fields {input_pins}
    } else {
        report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports out] \
            -format full -digits 2 -fields {input_pins}
    }
}
puts "shoal path end"

# Report each pin over the Liberty's max_fanout
puts "shoal fanout"
report_check_types -max_fanout -violators
puts "shoal fanout end"

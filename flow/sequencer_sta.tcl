# Sequencer timing at one corner
set corner $::env(STA_CORNER)
set results $::env(FLOW_RESULTS)

# Load the routed block with one corner's Liberty
read_db $results/6_final.odb
foreach lib $::env(STA_LIBS) { read_liberty $lib }
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
sta::set_gated_clk_checks_enabled 1

# Report the worst paths of each kind
report_clock_properties
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -violators -max_slew -max_capacitance -max_fanout -min_pulse_width
report_tns

# Count antenna and unrouted nets once, on the slow corner's session
if {$corner eq "slow"} {
    set antenna_nets [check_antennas -report_file $::env(FLOW_REPORTS)/sequencer_antennas.log]
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND}} continue
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] in {NULL ""}} {
            puts "unrouted net [$net getName]"
            incr unrouted
        }
    }
    puts "FIGURE antenna_nets $antenna_nets"
    puts "FIGURE unrouted_nets $unrouted"
}

# Print the worst slack, which must come from a timed path
set period [get_property [get_clocks clk] period]
foreach {kind side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {abs($slack) >= $period} {
        error "no $kind path was timed at the $corner corner (worst slack $slack)"
    }
    puts "FIGURE ${kind}_slack_${corner}_ns [format %.4f $slack]"
}

foreach name {CORNER LIB ODB SPEF SDC CAP_SCALE OUT} {
    set $name $::env(ENCODER_$name)
}

# LAYOUT AND PARASITICS
read_liberty $LIB
read_db $ODB

# The kit's extraction rules are nominal only. Capacitance is scaled per
# corner through the SPEF's unit, as sign-off does for these rules.
set file [open $SPEF]
set text [read $file]
close $file
if {![regsub {\*C_UNIT 1 PF} $text "*C_UNIT $CAP_SCALE PF" text]} {
    error "no C_UNIT line in $SPEF"
}
set scaled [file join $OUT $CORNER.spef]
set file [open $scaled w]
puts -nonewline $file $text
close $file
read_spef $scaled

# CONSTRAINTS
set ::clock_tree_built 1
source $SDC
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

# ANNOTATION
# CTS leaves dummy loads whose outputs are not connected. Any other driver
# without parasitics means the SPEF does not match the layout.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach {line name} [regexp -all -inline {(?n)^ (\S+)$} $annotation] {
    set pin [get_pins -quiet $name]
    if {$pin ne "" && [$pin net] eq "NULL"} continue
    error "$name drives a net without parasitics"
}

# SETUP CHECK
# An unclocked register or unconstrained endpoint would leave paths out of
# the worst slack, so any finding stops the bench.
sta::redirect_string_begin
check_setup -verbose
set findings [string trim [sta::redirect_string_end]]
if {$findings ne ""} {
    puts $findings
    error "check_setup is not clean at $CORNER"
}

# REPORTS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACK
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e3} {
        error "no constrained path at $CORNER"
    }
}
puts [format "slack %s setup %.4f" $CORNER $setup]
puts [format "slack %s hold %.4f" $CORNER $hold]

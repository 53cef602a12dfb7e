# Slack at one corner

set corner $::env(FLOW_CORNER)
set odb $::env(FLOW_ODB)

read_liberty $::env(FLOW_LIBERTY)
read_db $odb

set ::clock_tree_built 1
source $::env(FLOW_SDC)

# Apply the derate here as well, so that the figures never depend on the SDC keeping it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Extract the routed layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set spef [file join $::env(FLOW_OUT) $corner.spef]
write_spef $spef
read_spef $spef

# Refuse nets that the extraction missed, because they would be timed without wires
sta::with_output_to_variable annotation {report_parasitic_annotation}
if {![regexp {Found 0 unannotated drivers.*Found 0 partially unannotated drivers} $annotation]} {
    error "$corner: incomplete extraction\n$annotation"
}

# Print the worst slack of each kind
foreach {kind path_delay} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $path_delay]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "$corner $kind: no constrained path"
    }
    puts [format "slack %s %s %.4f" $corner $kind $slack]
}

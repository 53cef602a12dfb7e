# Layout violations

set odb $::env(FLOW_ODB)
set out $::env(FLOW_OUT)

read_liberty $::env(FLOW_LIBERTY)
read_db $odb
set block [ord::get_db_block]

# Check the routed shapes
drt::check_drc -output_file [file join $out drc.rpt]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "check_drc left no marker category"
}
puts "count drc [$category getMarkerCount]"

# Check antennas
puts "count antenna [check_antennas -report_file [file join $out antenna.rpt]]"

# Count nets with pins but no wire
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial]} {
        continue
    }
    set pins [expr {[$net getBTermCount] + [llength [$net getITerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL" && ![$net isConnectedByAbutment]} {
        puts "unrouted [$net getName]"
        incr unrouted
    }
}
puts "count unrouted $unrouted"

# Find pins that the extracted wires miss
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set spef [file join $out layout.spef]
write_spef $spef
read_spef $spef
sta::with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
puts $annotation
if {![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
    error "report_parasitic_annotation gave no count of partially annotated drivers"
}
puts "count open $partial"

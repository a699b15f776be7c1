# ------------------------------------------------------------------------------------------
# read_timing.tcl   slack and size of the routed logic, one corner
# ------------------------------------------------------------------------------------------
# ---- one corner's Liberty, the routed design and its parasitics ----
foreach library $::env(LRX_LIBS) { read_liberty $library }
read_db $::env(LRX_ODB)
read_spef $::env(LRX_SPEF)

# The SDC's port budgets follow the built tree, and its set_load is timed only once the
# parasitics are read again after it.
set ::clock_tree_built 1
read_sdc $::env(LRX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LRX_SPEF)
set sta_recovery_removal_checks_enabled 1

# ---- report ----
set report $::env(LRX_REPORT)
set file [open $report w]
puts $file "== corner $::env(LRX_CORNER)"
puts $file "== time_unit [sta::unit_scale time]"
close $file

sta::redirect_file_append_begin $report
puts "== setup"
report_checks -path_delay max -format end -group_path_count 5 -endpoint_path_count 1
puts "== hold"
report_checks -path_delay min -format end -group_path_count 5 -endpoint_path_count 1
puts "== unconstrained"
check_setup -verbose -unconstrained_endpoints
sta::redirect_file_end

# ---- size ----
# Fillers, decaps and tap cells are left out of the count and the area.
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE"} continue
    if {[string match -nocase "*DECAP*" [$master getName]]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set file [open $report a]
puts $file "== size"
puts $file "cells $cells"
puts $file "area_um2 $area"
puts $file "flip_flops [llength [all_registers]]"
puts $file "== end"
close $file

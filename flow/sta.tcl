# Worst setup and hold slack of the routed benstim_ctrl at one corner, with
# only that corner's Liberty loaded, the project's SDC, the 5% derate and the
# flow's own extraction (6_final.spef, OpenRCX with the kit's rules); then the
# routing count and the core, from the same routed database.
# flow/run_flow.sh runs it once for each corner:
#   STA_CORNER=slow STA_LIB=... STA_SDC=... STA_RESULTS=... STA_REPORT=... \
#     openroad -no_init -threads 1 -exit flow/sta.tcl
# flow/figures.py reads the report; its lines are fixed here.

foreach name {STA_CORNER STA_LIB STA_SDC STA_RESULTS STA_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "sta.tcl: $name is not set"
  }
}
set corner  $::env(STA_CORNER)
set lib     $::env(STA_LIB)
set sdc     $::env(STA_SDC)
set odb     $::env(STA_RESULTS)/6_final.odb
set spef    $::env(STA_RESULTS)/6_final.spef
set report  $::env(STA_REPORT)
foreach file [list $lib $sdc $odb $spef] {
  if {![file readable $file]} { error "sta.tcl: no file $file" }
}

read_liberty $lib
read_db $odb
read_sdc $sdc
# the derate is set here too, so the figure holds it whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
read_spef $spef
set block [ord::get_db_block]

# routing: a signal net with two or more pins and no wire is unrouted
set signal_nets 0
set unrouted {}
foreach net [$block getNets] {
  set type [$net getSigType]
  if {$type eq "POWER" || $type eq "GROUND" || [$net isSpecial]} { continue }
  if {[$net getITermCount] + [$net getBTermCount] < 2} { continue }
  incr signal_nets
  if {[$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
}

set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

sta::redirect_file_begin $report
puts "benstim_ctrl after routing: one corner's timing"
puts "corner $corner"
puts "liberty $lib"
puts "sdc $sdc"
puts "parasitics $spef"
puts "derate early 0.95 late 1.05"
puts ""
report_parasitic_annotation -report_unannotated
puts ""
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts ""
puts "== routing"
puts "signal nets $signal_nets"
puts "unrouted nets [llength $unrouted]"
foreach name $unrouted { puts "unrouted $name" }
puts "core area [format %.2f $core_um2] um^2"
puts ""
puts "== worst setup path"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "== worst hold path"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "end of report"
sta::redirect_file_end

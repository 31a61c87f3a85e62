# ---------------------------------------------------------------------------
# drc.tcl   Magic full-rule DRC of the drawn core
# ---------------------------------------------------------------------------

gds read build/layout/core.gds
load core
select top cell
expand

units internal
drc euclidean on
drc style drc(full)
# markers of the outermost shapes lie outside the cell
box grow c 10um
drc check
drc catchup

set errors 0
set report [open build/layout/drc.txt w]
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts $report "[llength $boxes]  $why"
}
close $report
puts "drc: $errors errors, build/layout/drc.txt"
exit [expr {$errors > 0}]

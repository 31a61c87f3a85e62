# ---------------------------------------------------------------------------
# timing.tcl   routed issrim_ctl timed at one Liberty corner
# ---------------------------------------------------------------------------

foreach name {ISSRIM_LIBERTY ISSRIM_RESULTS} {
    if {![info exists ::env($name)]} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
set results $::env(ISSRIM_RESULTS)

# design and its parasitics
read_liberty $::env(ISSRIM_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

# The SDC carries the derate already. It is set again here, so that the
# figures never rest on a constraint file that lacks it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# slack
report_parasitic_annotation
puts [format "setup_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_ns = %.4f"  [sta::time_sta_ui [sta::worst_slack_cmd min]]]

# cells without fill, tap and decap
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area  0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[regexp {__(fill|tapvpwrvgnd|decap)} [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]

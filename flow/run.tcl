#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl   issrim_ctl through the stock OpenROAD flow, then timed
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl reports.tcl]

set variant base
set corners {
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set handle [open $log r]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-20 end] \n]
        error "[lindex $args 0] failed, see $log"
    }
}

if {[catch {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name is not set to a folder"
        }
    }

    # The work folder is relative to the folder the script starts in, so that a
    # copy of the project writes into its own build.
    set work [file normalize build/flow]
    file delete -force $work
    file mkdir $work
    set results [file join $work results sky130hd issrim_ctl $variant]
    set reports [file join $work reports sky130hd issrim_ctl $variant]
    set logs    [file join $work logs sky130hd issrim_ctl $variant]

    # flow
    # yosys-abc writes its scratch files under TMPDIR, which must be writable.
    set ::env(TMPDIR) /tmp
    set start [clock milliseconds]
    run_logged [file join $work make.log] make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work FLOW_VARIANT=$variant
    set flow_s [expr {([clock milliseconds] - $start) / 1000.0}]

    # violations
    set drc [reports::drc_count [reports::read_text [file join $reports 5_route_drc.rpt]]]
    set antenna [reports::antenna_count [reports::read_text [file join $logs 5_2_route.log]]]

    # slack, one corner loaded at a time
    set ::env(ISSRIM_RESULTS) $results
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    foreach {corner liberty} $corners {
        set ::env(ISSRIM_LIBERTY) [file join $library $liberty]
        set log [file join $work timing_$corner.log]
        run_logged $log openroad -exit -no_init [file join $root flow timing.tcl]
        set text [reports::read_text $log]
        set slack($corner) [reports::worst_slack $text]
        puts stderr [format "%s: setup %.3f ns, hold %.3f ns" $corner \
            [reports::figure $text setup_ns] [reports::figure $text hold_ns]]
    }

    puts "violations = [expr {$drc + $antenna}]"
    puts [format "slack_slow_ns = %.4f" $slack(slow)]
    puts [format "slack_fast_ns = %.4f" $slack(fast)]
    puts "cells = [reports::figure $text cells]"
    puts "area_um2 = [reports::figure $text area_um2]"
    puts [format "flow_s = %.1f" $flow_s]
} message]} {
    puts stderr "flow: $message"
    exit 1
}

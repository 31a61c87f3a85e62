#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# logic.tcl   reset test and model bench of issrim_ctl in Icarus
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl reports.tcl]

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        puts stderr [reports::read_text $log]
        error "[lindex $args 0] failed, see $log"
    }
    return [reports::read_text $log]
}

# the first lines that name a failure or a segment
proc excerpt {text pattern} {
    set lines [regexp -all -inline -line $pattern $text]
    if {[llength $lines] > 40} {
        set lines [concat [lrange $lines 0 39] [list "... [expr {[llength $lines] - 40}] more"]]
    }
    return [join $lines \n]
}

proc need {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    return $path
}

if {[catch {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
    file mkdir $folder
    set control [need [file join $root rtl issrim_ctl.sv]]
    set model   [need [file join $root model issrim_model.sv]]

    # reset test
    set program [file join $folder reset]
    run_logged [file join $folder reset_compile.log] iverilog -g2012 -Wall -o $program -s reset_test \
        $control [need [file join $root benches logic reset.sv]]
    set text [run_logged [file join $folder reset.log] vvp -n $program]
    lassign [reports::logic_run $text {unknown_outputs failures checks}] unknown reset_failures reset_checks
    puts stderr [excerpt $text {^FAIL.*$}]

    # bench around the model, which includes its blocks by paths from the root
    set program [file join $folder bench]
    run_logged [file join $folder bench_compile.log] iverilog -g2012 -I $root -o $program -s logic_bench \
        $control $model [need [file join $root benches logic bench.sv]]
    set text [run_logged [file join $folder bench.log] vvp -n $program]
    lassign [reports::logic_run $text {failures checks}] bench_failures bench_checks
    puts stderr [excerpt $text {^(?:FAIL|segment).*$}]

    puts "failures = [expr {$reset_failures + $bench_failures}]"
    puts "unknown_outputs = $unknown"
    puts "checks = [expr {$reset_checks + $bench_checks}]"
} message]} {
    puts stderr "logic: $message"
    exit 1
}

#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# settle.tcl   start-up figures from the whole-circuit waveform
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# The final value is the mean over the last 200 us, and its drift is the change
# from the 200 us before. The record must reach 1.45 ms after EN, so a run cut
# short can't pass with a final value taken too early.
set band     0.05
set window_s 200e-6
set span_s   1.45e-3

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
    lassign [measure::read_columns [file join $::env(SIGNOFF_DIR) startup.dat] {time iout en ready}] \
        times iout en ready
    set figures [measure::startup $times $iout $en $ready $threshold $band $window_s $span_s]

    puts stderr [format "EN edge at %.3f us, final IOUT %.4f uA" \
        [expr {[dict get $figures enabled] * 1e6}] [expr {[dict get $figures final] * 1e6}]]
    puts [format "t_settle_us = %.4g"     [expr {[dict get $figures settle] * 1e6}]]
    puts [format "drift_pct = %.4g"       [expr {[dict get $figures drift] * 100.0}]]
    puts [format "ready_err_pct = %.4g"   [expr {[dict get $figures ready_error] * 100.0}]]
    puts [format "en_to_ready_us = %.5g"  [expr {[dict get $figures en_to_ready] * 1e6}]]
    puts [format "final_ua = %.4g"        [expr {[dict get $figures final] * 1e6}]]
} message]} {
    puts stderr "error: $message"
    exit 1
}

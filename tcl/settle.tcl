#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# settle.tcl   start-up settling time from the start-up waveform
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# EN rises at 10 us in the start-up bench; the final value is the mean of the last 100 us
set enable_s 10e-6
set window_s 100e-6
set band 0.05

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    lassign [measure::read_table [file join $::env(SIGNOFF_DIR) startup.dat]] times values
    lassign [measure::settle_time $times $values $enable_s $band $window_s] settle final
    puts stderr [format "final IOUT: %.4f uA" [expr {$final * 1e6}]]
    puts [format "t_settle_us = %.4g" [expr {$settle * 1e6}]]
} message]} {
    puts stderr "error: $message"
    exit 1
}

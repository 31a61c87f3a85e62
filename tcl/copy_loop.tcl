#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# copy_loop.tcl   copy loop bench, broken at the follower's gate
# ---------------------------------------------------------------------------

set copy_loop_dir [file dirname [file normalize [info script]]]
source [file join $copy_loop_dir spice.tcl]

namespace eval copy_loop {
    variable root [file dirname $::copy_loop_dir]
    variable cell core
    variable net pr
    variable gate pr_probe
    variable figures {pm_dc12_deg pm_dc25_deg pm_dc50_deg pm_dc125_deg pm_dc250_deg pm_test15_deg
        pm_test22_deg f0db_dc12_mhz f0db_dc25_mhz f0db_dc50_mhz f0db_dc125_mhz f0db_dc250_mhz
        f0db_test15_mhz f0db_test22_mhz pm_min_deg}
}

# The core has one transistor with its gate on pr, the follower xfol, in the
# schematic and in the extracted netlist alike. It gets a gate node of its own,
# and the Tian probe joins that node to pr.
proc copy_loop::break_loop {text} {
    variable cell
    variable net
    variable gate
    set lines [split $text "\n"]
    set inside 0
    set seen 0
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set seen 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {[xm]*} $first] && [lindex $words 2] eq $net
                  && [string match -nocase *fet* [lindex $words 5]]} {
            lappend found $index
        }
        incr index
    }
    if {!$seen} {
        error "no subcircuit $cell in the netlist"
    }
    if {[llength $found] != 1} {
        error "[llength $found] transistors of $cell have their gate on $net, want one"
    }

    set index [lindex $found 0]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    lset words 2 $gate
    set probe [list [join $words " "] \
        "vcopy $gate $net dc 0 ac 1" \
        "icopy 0 $gate dc 0 ac 0"]
    return [join [lreplace $lines $index $index {*}$probe] "\n"]
}

proc copy_loop::bench {} {
    variable root
    variable figures
    foreach name {DIR HEADER NETLIST} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder

    set netlist [file join $folder copy_loop_cells.spice]
    set handle [open $netlist w]
    puts $handle [copy_loop::break_loop [spice::read_file $::env(SIGNOFF_NETLIST)]]
    close $handle

    set deck [spice::bench_deck [file join $root benches copy_loop.sp] [file join $folder copy_loop.sp] \
        [list $::env(SIGNOFF_HEADER) $netlist [file join $root spice issrim.spice]]]
    set session [spice::open_session $deck]
    set text [dict get $session log]
    spice::close_session session
    foreach name $figures {
        puts [format "%s = %.6g" $name [spice::value $text $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {copy_loop::bench} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

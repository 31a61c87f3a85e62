#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# copy_loop.tcl   copy loop bench, broken at pr
# ---------------------------------------------------------------------------

set copy_loop_dir [file dirname [file normalize [info script]]]
source [file join $copy_loop_dir spice.tcl]

namespace eval copy_loop {
    variable root [file dirname $::copy_loop_dir]
    variable cell core
    variable net pr
    variable load pr_probe
    variable figures {pm_dc12_deg pm_dc25_deg pm_dc50_deg pm_dc125_deg pm_dc250_deg pm_test15_deg
        pm_test22_deg f0db_dc12_mhz f0db_dc25_mhz f0db_dc50_mhz f0db_dc125_mhz f0db_dc250_mhz
        f0db_test15_mhz f0db_test22_mhz pm_min_deg}
}

# The loop is opened at pr, where each of its paths passes: the follower's gate
# and anything else hung on pr (a compensation network, wire capacitance) go
# to a node of their own on the load side, and the channels that drive pr, the
# replica cascode xqr and the copy cascode xprc (in fingers when extracted),
# stay on pr. The Tian probe joins the two sides inside the core.
proc copy_loop::break_loop {text} {
    variable cell
    variable net
    variable load
    set lines [split $text "\n"]
    set inside 0
    set seen 0
    set moved_gates 0
    set channels 0
    set ends -1
    set index 0
    foreach line $lines {
        set body [regsub {\s\$.*$} $line ""]
        set words [regexp -all -inline {\S+} $body]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set seen 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
            set ends $index
        } elseif {$inside && $first ne "" && ![string match {\**} $first]} {
            if {[string index $first 0] eq "+"} {
                error "continuation line in $cell: $line"
            }
            # the nodes of the element, by position in the line
            switch -glob -- $first {
                x* {
                    set model [lsearch -regexp $words {=}]
                    if {$model < 0} {
                        set model [llength $words]
                    }
                    set model [expr {$model - 1}]
                    set nodes {}
                    for {set at 1} {$at < $model} {incr at} {
                        lappend nodes $at
                    }
                    if {[string match -nocase *fet* [lindex $words $model]]} {
                        if {$model != 5} {
                            error "transistor of $cell with [expr {$model - 1}] nodes: $line"
                        }
                        if {[lindex $words 1] eq $net || [lindex $words 3] eq $net} {
                            incr channels
                        }
                        if {[lindex $words 2] eq $net} {
                            incr moved_gates
                        }
                        set nodes {2 4}
                    }
                }
                c* - r* {
                    set nodes {1 2}
                }
                default {
                    error "element of $cell that the break does not read: $line"
                }
            }
            set changed 0
            foreach at $nodes {
                if {[lindex $words $at] eq $net} {
                    lset words $at $load
                    set changed 1
                }
            }
            if {$changed} {
                lset lines $index [join $words " "]
            }
        }
        incr index
    }
    if {!$seen} {
        error "no subcircuit $cell in the netlist"
    }
    if {$moved_gates == 0} {
        error "no transistor of $cell has its gate on $net"
    }
    if {$channels == 0} {
        error "no transistor of $cell drives $net"
    }
    if {$ends < 0} {
        error "subcircuit $cell has no .ends"
    }
    set probe [list "vcopy $load $net dc 0 ac 1" "icopy 0 $load dc 0 ac 0"]
    return [join [linsert $lines $ends {*}$probe] "\n"]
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

# ---------------------------------------------------------------------------
# reports.tcl   readers of the flow's reports and the logic runs
# ---------------------------------------------------------------------------

namespace eval reports {}

proc reports::read_text {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# routing DRC report of the detailed router: empty when clean
proc reports::drc_count {text} {
    if {[string trim $text] eq ""} {
        return 0
    }
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {[regexp {^\s*$|^\s+(srcs|bbox|congestion|comment|layer)\M} $line]} {
            continue
        } else {
            error "unread line in the DRC report: $line"
        }
    }
    if {$count == 0} {
        error "DRC report holds no violation entry"
    }
    return $count
}

# last antenna check of a routing log: nets that break the rule
proc reports::antenna_count {text} {
    set found [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $text]
    if {[llength $found] == 0} {
        error "no antenna check in the routing log"
    }
    return [lindex $found end]
}

# "name = number" from a run's output; one value, a number
proc reports::figure {text name} {
    set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] values of $name"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# worse of the setup and the hold slack of one corner's timing run
# OpenSTA gives 1e30 where no path is timed, which must not pass as a slack.
proc reports::worst_slack {text} {
    set setup [figure $text setup_ns]
    set hold  [figure $text hold_ns]
    foreach {name value} [list setup $setup hold $hold] {
        if {abs($value) > 1e6} {
            error "no $name path was timed"
        }
    }
    return [expr {min($setup, $hold)}]
}

# figures of a logic run, which must reach its last line
proc reports::logic_run {text names} {
    if {![regexp -line {^end of test$} $text]} {
        error "the run ended early"
    }
    set values {}
    foreach name $names {
        set value [figure $text $name]
        if {![string is integer -strict $value] || $value < 0} {
            error "$name is not a count: $value"
        }
        lappend values $value
    }
    return $values
}

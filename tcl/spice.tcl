# ---------------------------------------------------------------------------
# spice.tcl   ngspice session driven through a pipe
# ---------------------------------------------------------------------------

namespace eval spice {
    variable failure {(?i)(^|\W)error\W|failed|not available|timestep too small|singular matrix|aborted|no convergence|transient op}
    # A failed dynamic gmin stepping is followed by true gmin stepping and then
    # source stepping, either of which may still find the operating point.
    variable recovered {(?i)gmin stepping failed}
    variable recovery {(?i)(source|true gmin) stepping completed}
}

# whole text of a file that a run wrote
proc spice::read_file {path {advice {}}} {
    if {![file exists $path]} {
        error [string trimright "missing $path: $advice" ": "]
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# session start
proc spice::open_session {deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![file readable $deck]} {
        error "no deck at $deck"
    }
    set chan [open "|ngspice -n -p 2>@1" r+]
    fconfigure $chan -buffering line -translation lf
    set session [dict create chan $chan deck $deck log {}]

    # The kit's models need the HSPICE compatibility mode, which must be set
    # before the deck is read.
    spice::command session [join [list \
        "set num_threads=1" \
        "set ng_nomodcheck" \
        "set numdgt=10" \
        "set ngbehavior=hsa" \
        "source [file normalize $deck]"] "\n"]
    return $session
}

proc spice::close_session {sessionName} {
    upvar 1 $sessionName session
    set chan [dict get $session chan]
    catch {puts $chan "quit 0"; flush $chan}
    catch {close $chan}
}

# one command batch, output read up to a sentinel
proc spice::command {sessionName commands} {
    upvar 1 $sessionName session
    spice::send session $commands
    return [spice::receive session]
}

# a command batch sent without waiting, so that two sessions can run side by
# side; spice::receive reads its output
proc spice::send {sessionName commands} {
    upvar 1 $sessionName session
    set chan [dict get $session chan]
    foreach line [split $commands "\n"] {
        set line [string trim $line]
        if {$line ne ""} {
            puts $chan $line
        }
    }
    puts $chan "echo @@end"
    flush $chan
    dict set session sent $commands
}

proc spice::receive {sessionName} {
    upvar 1 $sessionName session
    set chan [dict get $session chan]
    set commands [dict get $session sent]
    set lines {}
    while {1} {
        if {[gets $chan line] < 0} {
            catch {close $chan}
            error "ngspice ended during: [string range $commands 0 120]\n[join [lrange $lines end-20 end] \n]"
        }
        if {$line eq "@@end"} {
            break
        }
        if {[regexp {^ngspice \d+ ->} $line]} {
            continue
        }
        lappend lines $line
    }
    set text [join $lines "\n"]
    dict append session log "$text\n"
    spice::check $text $commands
    return $text
}

# failure lines in ngspice output
proc spice::check {text {commands {}}} {
    variable failure
    variable recovered
    variable recovery
    foreach line [split $text "\n"] {
        if {[regexp $recovered $line] && [regexp $recovery $text]} {
            continue
        }
        if {[regexp $failure $line]} {
            error "ngspice reported a failure: $line\n  in: [string range $commands 0 200]"
        }
    }
}

# the named cells' netlists, one after another in one file
proc spice::write_cells {path root cells} {
    set handle [open $path w]
    try {
        foreach cell $cells {
            set netlist [file join $root spice $cell.spice]
            if {![file exists $netlist]} {
                error "missing cell netlist $netlist"
            }
            set source [open $netlist r]
            puts $handle [read $source]
            close $source
        }
    } finally {
        close $handle
    }
    return $path
}

# a committed bench deck with its own includes swapped for the run's (the
# corner's models, the cells and any level above them); the title line stays
proc spice::bench_deck {source target includes} {
    set lines [split [spice::read_file $source] "\n"]
    set deck [list [lindex $lines 0]]
    foreach path $includes {
        lappend deck ".include [file normalize $path]"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend deck $line
        }
    }
    set handle [open $target w]
    puts $handle [join $deck "\n"]
    close $handle
    return $target
}

# value of "name = number" in ngspice output
proc spice::value {text name} {
    set pattern "(?n)^\\s*[regsub -all {[][().\\*+?^$|]} $name {\\\0}]\\s*=\\s*(\\S+)"
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] == 0} {
        error "no value for $name in the ngspice output"
    }
    set number [lindex $found end]
    if {![string is double -strict $number] || [string match -nocase *nan* $number] || [string match -nocase *inf* $number]} {
        error "garbled value for $name: '$number'"
    }
    return [expr {double($number)}]
}

# command, then one value
proc spice::measure {sessionName commands name} {
    upvar 1 $sessionName session
    return [spice::value [spice::command session $commands] $name]
}

# ---------------------------------------------------------------------------
# measure.tcl   figures computed from simulated values
# ---------------------------------------------------------------------------

namespace eval measure {}

# largest |iout - ix^2/iw| over a sweep, uA
proc measure::core_error {ix_list iout_list iw} {
    if {[llength $ix_list] == 0 || [llength $ix_list] != [llength $iout_list]} {
        error "core error needs equal, non-empty lists of Ix and Iout"
    }
    if {$iw <= 0} {
        error "Iw must be positive, not $iw"
    }
    set worst 0.0
    foreach ix $ix_list iout $iout_list {
        set error [expr {abs($iout - $ix * $ix / $iw)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# worse RMS error of a sine against DC inputs of both polarities, percent
proc measure::rms_error {sine dc_positive dc_negative} {
    foreach value [list $sine $dc_positive $dc_negative] {
        if {![string is double -strict $value]} {
            error "RMS error needs numbers, not '$value'"
        }
    }
    if {$dc_positive <= 0 || $dc_negative <= 0} {
        error "DC outputs must be positive ($dc_positive, $dc_negative)"
    }
    set positive [expr {abs($sine - $dc_positive) / $dc_positive * 100.0}]
    set negative [expr {abs($sine - $dc_negative) / $dc_negative * 100.0}]
    return [expr {max($positive, $negative)}]
}

# time from start until the signal last leaves a band of +-fraction around its final value
# The final value is the mean over the last window, so ripple on a settled output
# does not count as unsettled.
proc measure::settle_time {times values start fraction window} {
    set count [llength $times]
    if {$count < 3 || $count != [llength $values]} {
        error "settle time needs equal lists of at least three samples"
    }
    set stop [lindex $times end]
    if {$window <= 0 || $stop - $window <= $start} {
        error "final window $window does not fit after start $start"
    }

    set middle [expr {$stop - $window / 2.0}]
    set early [measure::mean $times $values [expr {$stop - $window}] $middle]
    set late [measure::mean $times $values $middle $stop]
    set final [expr {0.5 * ($early + $late)}]
    if {$final == 0} {
        error "final value is zero, so no settling band exists"
    }
    set band [expr {abs($final) * $fraction}]
    if {abs($late - $early) > $band / 4.0} {
        error "output has not settled: it drifts by [expr {abs($late - $early)}] across the final window"
    }

    set last $start
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {abs($v - $final) > $band} {
            set last $t
        }
    }
    if {$last >= $stop - $window} {
        error "output has not settled before the final window"
    }
    return [list [expr {$last - $start}] $final]
}

# trapezoidal mean between two times
proc measure::mean {times values from to} {
    set sum 0.0
    set weight 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [expr {max([lindex $times [expr {$index - 1}]], $from)}]
        set t1 [expr {min([lindex $times $index], $to)}]
        if {$t1 <= $t0} {
            continue
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set weight [expr {$weight + $t1 - $t0}]
    }
    if {$weight <= 0} {
        error "no samples between $from and $to"
    }
    return [expr {$sum / $weight}]
}

# two-column table as written by ngspice's wrdata
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "missing data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set times {}
    set values {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] < 2} {
            error "unparsed line in $path: '$line'"
        }
        lassign $line t v
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "unparsed line in $path: '$line'"
        }
        lappend times $t
        lappend values $v
    }
    if {[llength $times] == 0} {
        error "no samples in $path"
    }
    return [list $times $values]
}

# limit of an exponential settling from the means of three equal, consecutive
# windows (Aitken's delta-squared)
# A reading that is already flat to within a part in 10^5 is taken as settled.
# One that does not decay, or oscillates, is no settling and fails.
proc measure::limit {first second third} {
    foreach value [list $first $second $third] {
        if {![string is double -strict $value]} {
            error "settling limit needs numbers, not '$value'"
        }
    }
    set step1 [expr {$second - $first}]
    set step2 [expr {$third - $second}]
    set scale [expr {max(abs($first), abs($second), abs($third))}]
    if {$scale == 0} {
        error "settling limit of an all-zero reading"
    }
    if {abs($step1) <= 1e-5 * $scale && abs($step2) <= 1e-5 * $scale} {
        return $third
    }
    if {$step1 == 0 || $step2 / $step1 <= 0 || $step2 / $step1 >= 0.9} {
        error [format "windows %.6g, %.6g, %.6g do not settle as one exponential" $first $second $third]
    }
    return [expr {$third - $step2 * $step2 / ($step2 - $step1)}]
}

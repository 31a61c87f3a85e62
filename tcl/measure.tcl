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

# time from start until a waveform last re-enters a band of +-fraction around
# its final value; an excursion at or after until means it has not settled
proc measure::settle_time {times values start final fraction until} {
    if {$final == 0} {
        error "final value is zero, so no settling band exists"
    }
    set band [expr {abs($final) * $fraction}]
    if {abs([measure::value_at $times $values $start] - $final) <= $band} {
        error "output is already within the band at the start ([measure::value_at $times $values $start] against $final)"
    }

    set last -1
    set index 0
    foreach t $times v $values {
        if {$t >= $start && abs($v - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0 || $last + 1 >= [llength $times] || [lindex $times $last] >= $until} {
        error "output has not settled before [format %.4g $until]"
    }

    # re-entry interpolated on the side where the output left the band
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set v0 [lindex $values $last]
    set v1 [lindex $values [expr {$last + 1}]]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    set t [expr {$t0 + ($edge - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
    return [expr {max($t, $start) - $start}]
}

# settled value, the mean over the last window, and its drift from the mean
# over the window before, as a fraction of the settled value
proc measure::final_value {times values window} {
    set stop [lindex $times end]
    if {$window <= 0 || $stop - 2.0 * $window < [lindex $times 0]} {
        error "two final windows of $window do not fit in the record"
    }
    set early [measure::mean $times $values [expr {$stop - 2.0 * $window}] [expr {$stop - $window}]]
    set late [measure::mean $times $values [expr {$stop - $window}] $stop]
    if {$late == 0} {
        error "final value is zero"
    }
    return [list $late [expr {abs($late - $early) / abs($late)}]]
}

# time of the first crossing of a level in one direction (rise or fall) after a time
proc measure::crossing {times values level direction {from {}}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    if {$from eq {}} {
        set from [lindex $times 0]
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 <= $from} {
            continue
        }
        set t0 [lindex $times [expr {$index - 1}]]
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$direction eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set t [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$t >= $from} {
                return $t
            }
        }
    }
    error "no [dict get {rise rising fall falling} $direction] crossing of $level after $from"
}

# waveform value at a time, interpolated
proc measure::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the record"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# start-up figures timed from the EN edge: settle time into the band, final
# value and its drift, EN to READY, and the output's error when READY rises
proc measure::startup {times output enable ready threshold fraction window span} {
    set enabled [measure::crossing $times $enable $threshold rise]
    if {![catch {measure::crossing $times $enable $threshold fall $enabled} when]} {
        error "EN falls again at $when after its edge at $enabled"
    }
    if {[measure::value_at $times $ready $enabled] >= $threshold} {
        error "READY is already high when EN rises at $enabled"
    }
    if {[catch {measure::crossing $times $ready $threshold rise $enabled} readied]} {
        error "READY never rises after EN rises at $enabled"
    }
    if {![catch {measure::crossing $times $ready $threshold fall $readied} when]} {
        error "READY falls again at $when after its edge at $readied"
    }
    set stop [lindex $times end]
    if {$stop - $enabled < $span} {
        error "record ends [format %.4g [expr {$stop - $enabled}]] after EN, short of $span"
    }

    lassign [measure::final_value $times $output $window] final drift
    set settle [measure::settle_time $times $output $enabled $final $fraction [expr {$stop - 2.0 * $window}]]
    set at_ready [measure::value_at $times $output $readied]
    return [dict create \
        enabled     $enabled \
        settle      $settle \
        final       $final \
        drift       $drift \
        en_to_ready [expr {$readied - $enabled}] \
        ready_error [expr {abs($at_ready - $final) / abs($final)}]]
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

# named columns of a table written by wrdata with wr_singlescale and wr_vecnames
proc measure::read_columns {path names} {
    if {![file exists $path]} {
        error "missing data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text "\n"] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[catch {llength [lindex $lines 0]} width] || $width == 0} {
        error "no header line in $path"
    }
    set header [lindex $lines 0]
    if {[string is double -strict [lindex $header 0]]} {
        error "no header line in $path"
    }
    set picks {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "no column '$name' in $path (header: $header)"
        }
        lappend picks $index
    }

    set columns [lrepeat [llength $names] {}]
    set previous {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            error "unparsed line $number in $path: '$line'"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "unparsed line $number in $path: '$line'"
            }
        }
        set t [lindex $line 0]
        if {$previous ne {} && $t < $previous} {
            error "time runs backwards at line $number in $path"
        }
        set previous $t
        set slot 0
        foreach index $picks {
            lset columns $slot end+1 [lindex $line $index]
            incr slot
        }
    }
    if {[llength [lindex $columns 0]] < 3} {
        error "fewer than three samples in $path"
    }
    return $columns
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

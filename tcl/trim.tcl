# ---------------------------------------------------------------------------
# trim.tcl   gain trim and offset null searches
# ---------------------------------------------------------------------------

namespace eval trim {
    variable bits 5
    # Raising the code raises vc, which lowers the degeneration under the
    # output device and raises Iout at the trim point, so the residual rises
    # with the code.
    variable direction 1

    # offset null: sign and magnitude, OFS5 the sign
    variable offset_bits 5
    # OFS5 high sinks the DAC current from isn, which raises ix for a positive
    # input and lowers it for a negative one, so the difference between the
    # two polarities rises with the signed code.
    variable offset_direction 1
}

# the given direction, or the design's where none is given
proc trim::direction_or {direction default} {
    if {$direction eq {}} {
        set direction $default
    }
    if {$direction != 1 && $direction != -1} {
        error "direction must be 1 or -1, not $direction"
    }
    return $direction
}

# search from the MSB down, then keep the better of the two bracketing codes
# plant: command prefix returning the residual (uA) for a code
proc trim::search {plant {direction {}}} {
    variable bits
    set direction [trim::direction_or $direction $trim::direction]
    set top [expr {(1 << $bits) - 1}]
    set residuals [dict create]

    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set residual [trim::residual $plant $trial 0 $top residuals]
        if {$direction * $residual < 0} {
            set code $trial
        }
    }

    set low [trim::residual $plant $code 0 $top residuals]
    if {$code == 0 && $direction * $low >= 0} {
        if {$low == 0} {
            return [list 0 $low]
        }
        error [format "no sign change over codes 0 to %d: code 0 leaves %+.4f uA" $top $low]
    }
    if {$code == $top} {
        error [format "no sign change over codes 0 to %d: code %d leaves %+.4f uA" $top $top $low]
    }
    set high [trim::residual $plant [expr {$code + 1}] 0 $top residuals]
    if {abs($high) < abs($low)} {
        return [list [expr {$code + 1}] $high]
    }
    return [list $code $low]
}

# residual at one code, run once
proc trim::residual {plant code low high cacheName {name code}} {
    upvar 1 $cacheName cache
    if {$code < $low || $code > $high} {
        error "$name $code outside $low to $high"
    }
    if {![dict exists $cache $code]} {
        set value [{*}$plant $code]
        if {![string is double -strict $value]} {
            error "plant gave no number for $name $code: '$value'"
        }
        dict set cache $code $value
    }
    return [dict get $cache $code]
}

# code to pin levels, MSB first
proc trim::levels {code vdd} {
    variable bits
    set levels {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {(($code >> $bit) & 1) ? $vdd : 0.0}]
    }
    return $levels
}

# ---------------------------------------------------------------------------
# offset null
# ---------------------------------------------------------------------------

# bisection over the signed codes, then the better of the two bracketing codes
# plant: command prefix returning the residual (uA) for a signed code
proc trim::null {plant {direction {}}} {
    variable offset_bits
    set direction [trim::direction_or $direction $trim::offset_direction]
    set top [expr {(1 << $offset_bits) - 1}]
    set residuals [dict create]

    set low [expr {-$top}]
    set high $top
    set low_residual [trim::residual $plant $low -$top $top residuals "offset code"]
    set high_residual [trim::residual $plant $high -$top $top residuals "offset code"]
    foreach {code residual} [list $low $low_residual $high $high_residual] {
        if {$residual == 0} {
            return [list $code $residual]
        }
    }
    if {$direction * $low_residual > 0 || $direction * $high_residual < 0} {
        error [format "no sign change over codes %+d to %+d: they leave %+.4f and %+.4f uA" \
            $low $high $low_residual $high_residual]
    }

    while {$high - $low > 1} {
        set middle [expr {($low + $high) >> 1}]
        set residual [trim::residual $plant $middle -$top $top residuals "offset code"]
        if {$direction * $residual < 0} {
            set low $middle
            set low_residual $residual
        } else {
            set high $middle
            set high_residual $residual
        }
    }
    if {abs($high_residual) < abs($low_residual)} {
        return [list $high $high_residual]
    }
    return [list $low $low_residual]
}

# signed code to pin levels, OFS5 (sign) first
# Zero is sent with the sign low.
proc trim::offset_levels {code vdd} {
    variable offset_bits
    set top [expr {(1 << $offset_bits) - 1}]
    if {![string is integer -strict $code] || $code < -$top || $code > $top} {
        error "offset code '$code' outside -$top to +$top"
    }
    set levels [list [expr {$code > 0 ? $vdd : 0.0}]]
    set magnitude [expr {abs($code)}]
    for {set bit [expr {$offset_bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {(($magnitude >> $bit) & 1) ? $vdd : 0.0}]
    }
    return $levels
}

# signed code as alter commands for the decks' sources vofs5 (sign) to vofs0
proc trim::offset_alters {code vdd} {
    variable offset_bits
    set commands {}
    set bit $offset_bits
    foreach level [trim::offset_levels $code $vdd] {
        lappend commands "alter vofs$bit dc=$level"
        incr bit -1
    }
    return [join $commands "\n"]
}

# ---------------------------------------------------------------------------
# trim.tcl   binary search of the compensation trim code
# ---------------------------------------------------------------------------

namespace eval trim {
    variable bits 5
    # Raising the code raises vc, which lowers the degeneration under the
    # output device and raises Iout at the trim point, so the residual rises
    # with the code.
    variable direction 1
}

# search from the MSB down, then keep the better of the two bracketing codes
# plant: command prefix returning the residual (uA) for a code
proc trim::search {plant {direction {}}} {
    variable bits
    if {$direction eq {}} {
        set direction $trim::direction
    }
    if {$direction != 1 && $direction != -1} {
        error "direction must be 1 or -1, not $direction"
    }
    set top [expr {(1 << $bits) - 1}]
    set residuals [dict create]

    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set residual [trim::residual $plant $trial residuals]
        if {$direction * $residual < 0} {
            set code $trial
        }
    }

    set low [trim::residual $plant $code residuals]
    if {$code == 0 && $direction * $low >= 0} {
        if {$low == 0} {
            return [list 0 $low]
        }
        error [format "no sign change over codes 0 to %d: code 0 leaves %+.4f uA" $top $low]
    }
    if {$code == $top} {
        error [format "no sign change over codes 0 to %d: code %d leaves %+.4f uA" $top $top $low]
    }
    set high [trim::residual $plant [expr {$code + 1}] residuals]
    if {abs($high) < abs($low)} {
        return [list [expr {$code + 1}] $high]
    }
    return [list $code $low]
}

# residual at one code, run once
proc trim::residual {plant code cacheName} {
    upvar 1 $cacheName cache
    variable bits
    if {$code < 0 || $code >= (1 << $bits)} {
        error "code $code outside 0 to [expr {(1 << $bits) - 1}]"
    }
    if {![dict exists $cache $code]} {
        set value [{*}$plant $code]
        if {![string is double -strict $value]} {
            error "plant gave no number for code $code: '$value'"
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

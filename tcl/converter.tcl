# ---------------------------------------------------------------------------
# converter.tcl   whole-converter runs: trim, core error, RMS error
# ---------------------------------------------------------------------------

set converter_dir [file dirname [file normalize [info script]]]
source [file join $converter_dir spice.tcl]
source [file join $converter_dir trim.tcl]
source [file join $converter_dir measure.tcl]

namespace eval converter {
    variable root [file dirname $::converter_dir]
    variable trim_temp 27.0
    variable trim_vdd 1.8
    variable iw_test_ua 10.0
    variable ix_trim_ua 15.0
    # two codes whose trim point residuals straddle zero this close to equal
    # distance are a tie that no tester resolves, so both are judged
    variable tie_ua 0.001
    variable sweep_ua {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    # offset null at full scale, the RMS of a 250 mV peak sine
    variable null_dc_v 0.1767767
    variable source_ohm 1k
    variable load_ohm 5k
    variable load_v 0.6
    # averaging starts after about three closed-loop time constants of the slowest corner
    variable settle_s 350e-6
}

# bench deck around one issrim instance
# tones: frequencies of equal, in-phase tones whose peaks add to the peak given
proc converter::write_deck {folder header netlist tones peak} {
    variable root
    variable source_ohm
    variable load_ohm
    variable load_v
    file mkdir $folder
    set count [llength $tones]
    set phase [expr {$count > 1 ? 90 : 0}]
    set half [expr {$peak / 2.0 / $count}]
    set inputs {}
    set index 0
    foreach tone $tones {
        set next [expr {$index + 1}]
        append inputs [format "vinp%-3d inp_%d inp_%d dc 0 sin(0  %.6g %s 0 0 %d)\n" $next $index $next $half $tone $phase]
        append inputs [format "vinn%-3d inn_%d inn_%d dc 0 sin(0 -%.6g %s 0 0 %d)\n" $next $index $next $half $tone $phase]
        set index $next
    }
    lassign [converter::start_levels $tones $peak] start_p start_n
    append inputs [format "vinp     inp_%d 0 dc 0.5 pwl(0 %.6g 1n 0.5)\n" $index $start_p]
    append inputs [format "vinn     inn_%d 0 dc 0.5 pwl(0 %.6g 1n 0.5)\n" $index $start_n]
    set deck [file join $folder converter.sp]
    set handle [open $deck w]
    puts $handle "issrim converter bench
.include [file normalize $header]
.include [file normalize $netlist]
.include [file join $root spice issrim.spice]

* supply, bias and logic
vdd       VDD      0  dc 1.8
ibias     0        IBIAS dc 10u
ven       en_s     0  dc 1.8
vtest     test_s   0  dc 0
vtrim4    trim4_s  0  dc 1.8
vtrim3    trim3_s  0  dc 0
vtrim2    trim2_s  0  dc 0
vtrim1    trim1_s  0  dc 0
vtrim0    trim0_s  0  dc 0
vofs5     ofs5_s   0  dc 0
vofs4     ofs4_s   0  dc 0
vofs3     ofs3_s   0  dc 0
vofs2     ofs2_s   0  dc 0
vofs1     ofs1_s   0  dc 0
vofs0     ofs0_s   0  dc 0
ren       en_s     EN     $source_ohm
rtest     test_s   TEST   $source_ohm
rtrim4    trim4_s  TRIM4  $source_ohm
rtrim3    trim3_s  TRIM3  $source_ohm
rtrim2    trim2_s  TRIM2  $source_ohm
rtrim1    trim1_s  TRIM1  $source_ohm
rtrim0    trim0_s  TRIM0  $source_ohm
rofs5     ofs5_s   OFS5   $source_ohm
rofs4     ofs4_s   OFS4   $source_ohm
rofs3     ofs3_s   OFS3   $source_ohm
rofs2     ofs2_s   OFS2   $source_ohm
rofs1     ofs1_s   OFS1   $source_ohm
rofs0     ofs0_s   OFS0   $source_ohm

* tester currents
ixt       0        IXT    dc 0
iwt       0        IWT    dc 0

* differential input through the source resistance
${inputs}rinp      inp_0    INP    $source_ohm
rinn      inn_0    INN    $source_ohm

* next stage input resistance
rload     IOUT     iout_s $load_ohm
vout      iout_s   0  dc $load_v

xdut VDD 0 INP INN IOUT IBIAS EN TEST IXT IWT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 issrim
.end"
    close $handle
    return $deck
}

# DC source levels at time zero of the transient
# The transient starts from the operating point of a DC input of equal RMS,
# which is close to the final state, so the averaging loop settles sooner.
# In-phase tones start at their peaks, which the DC source takes back.
proc converter::start_levels {tones peak} {
    set count [llength $tones]
    set dc_rms [expr {$peak / sqrt(2.0 * $count)}]
    set at_zero [expr {$count > 1 ? $peak / 2.0 : 0.0}]
    return [list [expr {0.5 + $dc_rms / 2.0 - $at_zero}] [expr {0.5 - $dc_rms / 2.0 + $at_zero}]]
}

# supply, temperature and logic levels
proc converter::condition {sessionName temp vdd} {
    upvar 1 $sessionName session
    set commands "option temp=$temp\nalter vdd dc=$vdd\nalter ven dc=$vdd"
    spice::command session $commands
    dict set session vdd $vdd
    dict set session temp $temp
}

proc converter::set_code {sessionName code} {
    upvar 1 $sessionName session
    set commands {}
    foreach level [trim::levels $code [dict get $session vdd]] bit {4 3 2 1 0} {
        lappend commands "alter vtrim$bit dc=$level"
    }
    spice::command session [join $commands "\n"]
    dict set session code $code
}

proc converter::set_offset {sessionName code} {
    upvar 1 $sessionName session
    spice::command session [trim::offset_alters $code [dict get $session vdd]]
    dict set session offset_code $code
}

proc converter::set_test {sessionName on} {
    upvar 1 $sessionName session
    variable iw_test_ua
    if {$on} {
        set level [dict get $session vdd]
        set iw "${iw_test_ua}u"
    } else {
        set level 0
        set iw 0
    }
    spice::command session "alter vtest dc=$level\nalter iwt dc=$iw\nalter ixt dc=0"
}

# output current in uA at the present condition
proc converter::iout_ua {sessionName} {
    upvar 1 $sessionName session
    set amps [spice::measure session "op\nprint i(vout)" "i(vout)"]
    return [expr {$amps * 1e6}]
}

proc converter::test_point {sessionName ix_ua} {
    upvar 1 $sessionName session
    spice::command session "alter ixt dc=${ix_ua}u"
    return [converter::iout_ua session]
}

# residual at the trim point for one code (the search's plant)
proc converter::trim_residual {sessionName code} {
    upvar #0 $sessionName session
    return [converter::residual_at session $code]
}

# trim point residual at one code, at the present condition
proc converter::residual_at {sessionName code} {
    upvar 1 $sessionName session
    variable ix_trim_ua
    variable iw_test_ua
    converter::set_code session $code
    return [expr {[converter::test_point session $ix_trim_ua] - $ix_trim_ua * $ix_trim_ua / $iw_test_ua}]
}

# trim point residuals of the found code's neighbours inside the range, as a
# dict of code and residual
proc converter::neighbour_residuals {sessionName code} {
    upvar 1 $sessionName session
    set residuals [dict create]
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$neighbour < 0 || $neighbour >= (1 << $trim::bits)} {
            continue
        }
        dict set residuals $neighbour [converter::residual_at session $neighbour]
    }
    converter::set_code session $code
    return $residuals
}

# largest change of the trim point residual between the code found and its neighbours
proc converter::trim_step {residual residuals} {
    set step 0.0
    dict for {neighbour other} $residuals {
        set step [expr {max($step, abs($other - $residual))}]
    }
    return $step
}

# the neighbour on the other side of zero whose residual lies within tie_ua
# of the found code's distance from zero, or -1 where there is none
proc converter::tie_code {residual residuals} {
    variable tie_ua
    set tie -1
    set best ""
    dict for {neighbour other} $residuals {
        if {($other < 0.0) == ($residual < 0.0)} {
            continue
        }
        set apart [expr {abs(abs($other) - abs($residual))}]
        if {$apart <= $tie_ua && ($best eq "" || $apart < $best)} {
            set tie $neighbour
            set best $apart
        }
    }
    return $tie
}

# one production search at 27 C and 1.8 V, its code then applied
proc converter::production {sessionName test search plant apply} {
    upvar 1 $sessionName session
    variable trim_temp
    variable trim_vdd
    converter::condition session $trim_temp $trim_vdd
    converter::set_test session $test
    set ::converter::searching $session
    set result [$search [list $plant ::converter::searching]]
    set session $::converter::searching
    $apply session [lindex $result 0]
    return $result
}

# production trim: TEST high
proc converter::trim {sessionName} {
    upvar 1 $sessionName session
    return [converter::production session 1 trim::search converter::trim_residual converter::set_code]
}

proc converter::set_dc {sessionName volts} {
    upvar 1 $sessionName session
    spice::command session "alter vinp dc=[expr {0.5 + $volts / 2.0}]\nalter vinn dc=[expr {0.5 - $volts / 2.0}]"
}

# IOUT difference between DC inputs of both polarities (the null's plant)
proc converter::null_residual {sessionName code} {
    upvar #0 $sessionName session
    variable null_dc_v
    converter::set_offset session $code
    set outputs {}
    foreach sign {1 -1} {
        converter::set_dc session [expr {$sign * $null_dc_v}]
        lappend outputs [converter::iout_ua session]
    }
    return [expr {[lindex $outputs 0] - [lindex $outputs 1]}]
}

# production offset null: TEST low, after the gain trim
# TEST bypasses the rectifier and the null compares the polarities, so
# neither trim moves the other's figure.
proc converter::null {sessionName} {
    upvar 1 $sessionName session
    return [converter::production session 0 trim::null converter::null_residual converter::set_offset]
}

proc converter::start {folder header netlist {tones 500k} {peak 0.25}} {
    set deck [converter::write_deck $folder $header $netlist $tones $peak]
    set session [spice::open_session $deck]
    dict set session vdd 1.8
    dict set session temp 27
    return $session
}

# core error bench: trim, sweep at the corner, repeat the trim point; where
# the trim point ties between two codes, the sweep runs at both and the
# worse one counts
proc converter::core_error {folder header netlist temp vdd} {
    variable sweep_ua
    variable iw_test_ua
    variable trim_temp
    variable trim_vdd
    set session [converter::start $folder $header $netlist]
    set figures [dict create]
    try {
        lassign [converter::trim session] code residual
        dict set figures code $code
        dict set figures residual_ua [expr {abs($residual)}]
        set residuals [converter::neighbour_residuals session $code]
        dict set figures step_max_ua [converter::trim_step $residual $residuals]
        set tie [converter::tie_code $residual $residuals]
        dict set figures tie_code $tie
        puts stderr [format "trim point at code 16: %+.4f uA" [converter::residual_at session 16]]
        converter::set_code session $code

        set sweeps [list err_at_code_ua $code err_untrimmed_ua 16]
        if {$tie >= 0} {
            lappend sweeps err_at_tie_ua $tie
        }
        foreach {name sweep_code} $sweeps {
            converter::set_code session $sweep_code
            converter::condition session $temp $vdd
            converter::set_test session 1
            set outputs {}
            foreach ix $sweep_ua {
                set iout [converter::test_point session $ix]
                lappend outputs $iout
                puts stderr [format "sweep code %2d: ix %5.2f uA  iout %8.4f uA  error %+.4f uA" \
                    $sweep_code $ix $iout [expr {$iout - $ix * $ix / $iw_test_ua}]]
            }
            dict set figures $name [measure::core_error $sweep_ua $outputs $iw_test_ua]
            converter::condition session $trim_temp $trim_vdd
        }
        set worst [dict get $figures err_at_code_ua]
        if {$tie >= 0} {
            set worst [expr {max($worst, [dict get $figures err_at_tie_ua])}]
        }
        dict set figures err_max_ua $worst

        converter::set_code session $code
        converter::set_test session 1
        set again [converter::residual_at session $code]
        dict set figures repeat_na [expr {abs($again - $residual) * 1000.0}]
    } finally {
        spice::close_session session
    }
    return $figures
}

# RMS bench: trim, DC of equal RMS in both polarities, then the signal
proc converter::rms {folder header netlist temp vdd tones peak} {
    variable settle_s
    set session [converter::start $folder $header $netlist $tones $peak]
    set figures [dict create]
    try {
        lassign [converter::trim session] code residual
        dict set figures code $code
        lassign [converter::null session] offset_code offset_residual
        dict set figures offset_code $offset_code
        dict set figures offset_residual_ua $offset_residual
        converter::condition session $temp $vdd
        converter::set_test session 0

        set dc_rms [expr {$peak / sqrt(2.0 * [llength $tones])}]
        set outputs {}
        foreach sign {1 -1} {
            converter::set_dc session [expr {$sign * $dc_rms}]
            lappend outputs [converter::iout_ua session]
        }
        lassign $outputs dc_positive dc_negative

        # average over whole periods of the lowest tone, after the loop has settled
        set frequencies [lmap tone $tones {converter::hertz $tone}]
        set period [expr {1.0 / [tcl::mathfunc::min {*}$frequencies]}]
        set cycles [expr {max(4, int(ceil(100e-6 / $period)))}]
        set stop [expr {$settle_s + $cycles * $period}]
        set step [expr {1.0 / [tcl::mathfunc::max {*}$frequencies] / 50.0}]
        # ngspice takes the transient's operating point from the DC values, so
        # they are set to the positive DC input, where the transient starts
        set text [spice::command session [join [list \
            "alter vinp dc=[expr {0.5 + $dc_rms / 2.0}]" \
            "alter vinn dc=[expr {0.5 - $dc_rms / 2.0}]" \
            "tran $step $stop $settle_s" \
            "meas tran iout_avg avg i(vout) from=$settle_s to=$stop" \
            "meas tran idd_avg avg i(vdd) from=$settle_s to=$stop"] "\n"]]
        set signal [expr {[spice::value $text iout_avg] * 1e6}]
        dict set figures iout_ua $signal
        dict set figures idd_ua [expr {-[spice::value $text idd_avg] * 1e6}]
        dict set figures dc_positive_ua $dc_positive
        dict set figures dc_negative_ua $dc_negative
        dict set figures err_pct [measure::rms_error $signal $dc_positive $dc_negative]
        puts stderr [format "trim code %d, offset code %+d, DC +: %.4f uA, DC -: %.4f uA, signal: %.4f uA" \
            $code $offset_code $dc_positive $dc_negative $signal]
    } finally {
        spice::close_session session
    }
    return $figures
}

proc converter::hertz {value} {
    if {[regexp -nocase {^([0-9.eE+-]+)k$} $value -> number]} {
        return [expr {$number * 1e3}]
    }
    if {[regexp -nocase {^([0-9.eE+-]+)meg$} $value -> number]} {
        return [expr {$number * 1e6}]
    }
    if {[string is double -strict $value]} {
        return [expr {double($value)}]
    }
    error "unreadable frequency '$value'"
}

# figures as "name = value", the form the sign-off reads
proc converter::print {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name was not measured"
        }
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

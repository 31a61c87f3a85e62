#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl   tests of the trim search and the measurements
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl converter.tcl]
source [file join $root tcl reports.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl sweeps.tcl]
source [file join $root tcl copy_loop.tcl]

set passed 0
set failed 0
set cases [file join $here cases]

proc check {name script} {
    if {[catch {uplevel 1 $script} message]} {
        incr ::failed
        puts "FAIL  $name: $message"
    } else {
        incr ::passed
        puts "pass  $name"
    }
}

proc expect_equal {got want {tolerance 0}} {
    if {abs($got - $want) > $tolerance} {
        error "got $got, want $want"
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error raised"
    }
    if {![regexp -- $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# plants: residual in uA against code
proc falling {offset slope code} {
    return [expr {$slope * ($offset - $code)}]
}
proc rising {offset slope code} {
    return [expr {$slope * ($code - $offset)}]
}
proc constant {value code} {
    return $value
}
proc garbage {code} {
    return "no value"
}

# ---------------------------------------------------------------------------
# trim search
# ---------------------------------------------------------------------------

check "falling plant, lower bracket better" {
    lassign [trim::search {falling 17.3 0.1} -1] code residual
    expect_equal $code 17
    expect_equal $residual 0.03 1e-9
}
check "falling plant, upper bracket better" {
    lassign [trim::search {falling 17.8 0.1} -1] code residual
    expect_equal $code 18
    expect_equal $residual -0.02 1e-9
}
check "rising plant, lower bracket better" {
    lassign [trim::search {rising 9.4 0.2} 1] code residual
    expect_equal $code 9
}
check "rising plant, upper bracket better" {
    lassign [trim::search {rising 9.6 0.2} 1] code residual
    expect_equal $code 10
}
check "null inside the first step" {
    lassign [trim::search {falling 0.3 0.1} -1] code residual
    expect_equal $code 0
}
check "null inside the last step" {
    lassign [trim::search {falling 30.8 0.1} -1] code residual
    expect_equal $code 31
}
check "every code, known answer" {
    for {set target 0} {$target < 31} {incr target} {
        lassign [trim::search [list falling [expr {$target + 0.2}] 0.05] -1] code residual
        expect_equal $code $target
    }
}
check "all-positive plant fails at code 0" {
    expect_error {trim::search {constant 0.4}} {code 0 leaves \+0\.4}
}
check "all-negative plant fails at the top code" {
    expect_error {trim::search {constant -0.4}} {code 31 leaves -0\.4}
}
check "all-positive falling plant fails at the top code" {
    expect_error {trim::search {constant 0.4} -1} {code 31 leaves \+0\.4}
}
check "all-negative falling plant fails at code 0" {
    expect_error {trim::search {constant -0.4} -1} {code 0 leaves -0\.4}
}
check "the design's rising residual by default" {
    lassign [trim::search {rising 20.3 0.04}] code residual
    expect_equal $code 20
}
check "plant without a number fails" {
    expect_error {trim::search garbage} {no number}
}
check "wrong direction argument fails" {
    expect_error {trim::search {falling 3 1} 0} {direction}
}
check "code to pin levels, MSB first" {
    if {[trim::levels 16 1.8] ne {1.8 0.0 0.0 0.0 0.0} || [trim::levels 5 1.0] ne {0.0 0.0 1.0 0.0 1.0}} {
        error "levels [trim::levels 16 1.8] and [trim::levels 5 1.0]"
    }
}

# ---------------------------------------------------------------------------
# offset null
# ---------------------------------------------------------------------------

check "null of a rising plant, known code" {
    lassign [trim::null {rising 13.7 0.04}] code residual
    expect_equal $code 14
    expect_equal $residual 0.012 1e-9
}
check "null, upper bracket better" {
    lassign [trim::null {rising -6.3 0.04} 1] code residual
    expect_equal $code -6
    expect_equal $residual 0.012 1e-9
}
check "null, lower bracket better" {
    lassign [trim::null {rising -6.7 0.04} 1] code residual
    expect_equal $code -7
    expect_equal $residual -0.012 1e-9
}
check "null of a falling plant" {
    lassign [trim::null {falling 4.6 0.04} -1] code residual
    expect_equal $code 5
}
check "null of a plant that is zero at code 0" {
    lassign [trim::null {rising 0 0.04}] code residual
    expect_equal $code 0
    expect_equal $residual 0.0
}
check "null at the end codes" {
    lassign [trim::null {rising -30.8 0.04}] code residual
    expect_equal $code -31
    lassign [trim::null {rising 30.8 0.04}] code residual
    expect_equal $code 31
}
check "null of every signed code, known answer" {
    for {set target -31} {$target < 31} {incr target} {
        lassign [trim::null [list rising [expr {$target + 0.2}] 0.04]] code residual
        expect_equal $code $target
    }
}
check "all-positive plant fails the null" {
    expect_error {trim::null {constant 0.4}} {no sign change over codes -31 to \+31: they leave \+0\.4000 and \+0\.4000}
}
check "all-negative plant fails the null" {
    expect_error {trim::null {constant -0.4}} {no sign change over codes -31 to \+31: they leave -0\.4000 and -0\.4000}
}
check "plant beyond the range on one side fails the null" {
    expect_error {trim::null {rising 33 0.04}} {no sign change}
}
check "null plant without a number fails" {
    expect_error {trim::null garbage} {no number for offset code}
}
proc log_plant {name code} {
    return [spice::value [read_file [file join $::cases $name]] i(vout)]
}
check "null plant with a missing value fails" {
    expect_error {trim::null {log_plant op_missing.log}} {no value}
}
check "null plant with a garbled value fails" {
    expect_error {trim::null {log_plant op_garbled.log}} {garbled}
}
check "null with a wrong direction argument fails" {
    expect_error {trim::null {rising 3 1} 0} {direction}
}
check "signed code to pin levels, sign first" {
    foreach {code want} {
        0   {0.0 0.0 0.0 0.0 0.0 0.0}
        13  {1.8 0.0 1.8 1.8 0.0 1.8}
        -13 {0.0 0.0 1.8 1.8 0.0 1.8}
        31  {1.8 1.8 1.8 1.8 1.8 1.8}
        -31 {0.0 1.8 1.8 1.8 1.8 1.8}
    } {
        if {[trim::offset_levels $code 1.8] ne $want} {
            error "code $code gives [trim::offset_levels $code 1.8], want $want"
        }
    }
}
check "signed code outside the range fails" {
    expect_error {trim::offset_levels 32 1.8} {outside}
    expect_error {trim::offset_levels -32 1.8} {outside}
    expect_error {trim::offset_levels 1.5 1.8} {outside}
}

# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

check "log with the output current" {
    expect_equal [spice::value [read_file [file join $cases op_good.log]] i(vout)] 2.2531e-05 1e-12
}
check "log without the output current fails" {
    expect_error {spice::value [read_file [file join $cases op_missing.log]] i(vout)} {no value}
}
check "garbled log fails" {
    expect_error {spice::value [read_file [file join $cases op_garbled.log]] i(vout)} {garbled}
}
check "nan in the log fails" {
    expect_error {spice::value [read_file [file join $cases op_nan.log]] i(vout)} {garbled}
}
check "operating point recovered by source stepping" {
    spice::check [read_file [file join $cases op_gmin_recovered.log]]
}
check "operating point that fell back to a transient fails" {
    expect_error {spice::check [read_file [file join $cases op_not_converged.log]]} {failure}
}
check "missing log fails" {
    expect_error {read_file [file join $cases no_such.log]} {no such file|couldn't open}
}

# real ngspice plant: a five-bit current DAC into 1 kOhm, 10 mV a code
proc dac_residual {code} {
    global dac_session
    set commands {}
    foreach level [trim::levels $code 1.0] bit {4 3 2 1 0} {
        lappend commands "alter vb$bit dc=$level"
    }
    lappend commands op "print v(out)"
    set volts [spice::value [spice::command dac_session [join $commands "\n"]] v(out)]
    return [expr {(0.213 - $volts) * 1000.0}]
}
check "ngspice plant returns its known code" {
    set ::dac_session [spice::open_session [file join $::cases string_dac.sp]]
    try {
        lassign [trim::search dac_residual -1] code residual
        expect_equal $code 21
        expect_equal $residual 3.0 1e-6
    } finally {
        spice::close_session ::dac_session
    }
}
check "failed ngspice run stops the search" {
    set ::dac_session [spice::open_session [file join $::cases broken.sp]]
    try {
        expect_error {trim::search dac_residual -1} {failure|ended}
    } finally {
        spice::close_session ::dac_session
    }
}
check "ngspice command error is reported" {
    set ::dac_session [spice::open_session [file join $::cases string_dac.sp]]
    try {
        expect_error {spice::command ::dac_session "alter vnone dc=1"} {failure}
    } finally {
        spice::close_session ::dac_session
    }
}

# real ngspice plant: a signed current DAC into 1 kOhm, 10 mV a code, null at +13.7
proc signed_residual {code} {
    global dac_session
    set commands {}
    foreach level [trim::offset_levels $code 1.0] source {vs5 vm4 vm3 vm2 vm1 vm0} {
        lappend commands "alter $source dc=$level"
    }
    lappend commands op "print v(out)"
    return [expr {[spice::value [spice::command dac_session [join $commands "\n"]] v(out)] * 1000.0}]
}
check "ngspice plant returns its known signed code" {
    set ::dac_session [spice::open_session [file join $::cases signed_dac.sp]]
    try {
        lassign [trim::null signed_residual] code residual
        expect_equal $code 14
        expect_equal $residual 3.0 1e-6
    } finally {
        spice::close_session ::dac_session
    }
}
check "failed ngspice run stops the null" {
    set ::dac_session [spice::open_session [file join $::cases broken.sp]]
    try {
        expect_error {trim::null signed_residual} {failure|ended}
    } finally {
        spice::close_session ::dac_session
    }
}

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

check "core error, known worst point" {
    expect_equal [measure::core_error {1 2 15} {0.12 0.45 22.5} 10.0] 0.05 1e-12
}
check "core error sees a low output as well as a high one" {
    expect_equal [measure::core_error {1 2 15} {0.1 0.35 22.5} 10.0] 0.05 1e-12
}
check "core error catches a factor of 2 in Iw" {
    set worst [measure::core_error {1 2 15} {0.05 0.2 11.25} 10.0]
    expect_equal $worst 11.25 1e-9
}
check "core error rejects unequal lists" {
    expect_error {measure::core_error {1 2} {0.1} 10.0} {equal}
}
check "trim tie: the neighbour across zero within 1 nA is judged too" {
    # 22.44538 and 22.55484 uA at codes 1 and 2: -54.62 and +54.84 nA
    if {[converter::tie_code -0.05462 {0 -0.2 2 0.05484}] != 2} {
        error "tie at code 2 not found"
    }
}
check "trim tie: 2 nA apart is no tie" {
    if {[converter::tie_code -0.05462 {0 -0.2 2 0.05662}] != -1} {
        error "a tie found 2 nA apart"
    }
}
check "trim tie: a neighbour on the same side of zero is no tie" {
    if {[converter::tie_code 0.0500 {4 0.0502 6 0.30}] != -1} {
        error "a tie found on the same side"
    }
}
check "trim tie: none at the end of the range with one neighbour" {
    if {[converter::tie_code 0.0500 {30 -0.2}] != -1} {
        error "a tie found"
    }
}
check "trim step: the larger change to a neighbour" {
    expect_equal [converter::trim_step 0.01 {4 -0.09 6 0.13}] 0.12 1e-12
}
check "RMS error takes the worse polarity, positive worse" {
    expect_equal [measure::rms_error 7.0 7.2 7.07] [expr {0.2 / 7.2 * 100}] 1e-9
}
check "RMS error takes the worse polarity, negative worse" {
    expect_equal [measure::rms_error 7.0 7.07 7.2] [expr {0.2 / 7.2 * 100}] 1e-9
}
check "RMS error is in percent" {
    expect_equal [measure::rms_error 7.07 3.535 7.07] 100.0 1e-9
}
check "RMS error rejects a non-positive DC output" {
    expect_error {measure::rms_error 7.0 -7.0 7.0} {positive}
}

# ---------------------------------------------------------------------------
# start-up
# ---------------------------------------------------------------------------

# EN at 100 us, READY at 500 us, output settling to 1 uA (or its sign) from
# start times that after the EN edge, with optional bumps; 0.5 us samples to 2 ms
proc startup_record {tau {sign 1} {bumps {}} {start 0.0}} {
    set times {}
    set output {}
    set enable {}
    set ready {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 0.5e-6}]
        set shape [expr {$t > 100e-6 ? 1.0 + ($start - 1.0) * exp(-($t - 100e-6) / $tau) : 0.0}]
        set value [expr {$sign * 1e-6 * $shape}]
        foreach {from to height} $bumps {
            if {$t >= $from && $t <= $to} {
                set value [expr {$value + $height}]
            }
        }
        lappend times $t
        lappend output $value
        lappend enable [expr {$t < 99.5e-6 ? 0.0 : ($t > 100.5e-6 ? 1.8 : 1.8 * ($t - 99.5e-6) / 1e-6)}]
        lappend ready [expr {$t < 499.5e-6 ? 0.0 : ($t > 500.5e-6 ? 1.8 : 1.8 * ($t - 499.5e-6) / 1e-6)}]
    }
    return [list $times $output $enable $ready]
}
proc startup_figures {record} {
    lassign $record times output enable ready
    return [measure::startup $times $output $enable $ready 0.9 0.05 200e-6 1.4e-3]
}

check "start-up of a known exponential" {
    set figures [startup_figures [startup_record 50e-6]]
    expect_equal [dict get $figures enabled] 100e-6 1e-12
    expect_equal [dict get $figures settle] [expr {50e-6 * log(20.0)}] 0.05e-6
    expect_equal [dict get $figures en_to_ready] 400e-6 1e-12
    expect_equal [dict get $figures final] 1e-6 1e-15
    expect_equal [dict get $figures ready_error] [expr {exp(-8.0)}] 1e-6
    if {[dict get $figures drift] > 1e-9} {
        error "drift [dict get $figures drift] on a settled output"
    }
}
check "start-up catches a factor of 2 in the time constant" {
    set figures [startup_figures [startup_record 100e-6]]
    expect_equal [dict get $figures settle] [expr {100e-6 * log(20.0)}] 0.05e-6
    expect_equal [dict get $figures ready_error] [expr {exp(-4.0)}] 1e-6
}
check "start-up of a falling output" {
    set figures [startup_figures [startup_record 50e-6 -1]]
    expect_equal [dict get $figures settle] [expr {50e-6 * log(20.0)}] 0.05e-6
    expect_equal [dict get $figures final] -1e-6 1e-15
}
check "swapped EN and READY fail" {
    lassign [startup_record 50e-6] times output enable ready
    expect_error {measure::startup $times $output $ready $enable 0.9 0.05 200e-6 1.4e-3} {already high}
}
check "EN that falls again fails" {
    lassign [startup_record 50e-6] times output enable ready
    lset enable 3000 0.0
    expect_error {measure::startup $times $output $enable $ready 0.9 0.05 200e-6 1.4e-3} {EN falls again}
}
check "settle time takes the last excursion, high then low" {
    set bumps {300e-6 310e-6 0.2e-6 600e-6 610e-6 -0.2e-6}
    set figures [startup_figures [startup_record 50e-6 1 $bumps]]
    expect_equal [dict get $figures settle] 510e-6 0.6e-6
}
check "settle time takes the last excursion, low then high" {
    set bumps {300e-6 310e-6 -0.2e-6 600e-6 610e-6 0.2e-6}
    set figures [startup_figures [startup_record 50e-6 1 $bumps]]
    expect_equal [dict get $figures settle] 510e-6 0.6e-6
}
check "READY error above and below the final value" {
    set high [startup_figures [startup_record 50e-6 1 {495e-6 505e-6 0.03e-6}]]
    set low [startup_figures [startup_record 50e-6 1 {495e-6 505e-6 -0.03e-6}]]
    expect_equal [dict get $high ready_error] [expr {0.03 - exp(-8.0)}] 1e-6
    expect_equal [dict get $low ready_error] [expr {0.03 + exp(-8.0)}] 1e-6
}
# residual of exp(-t/tau) averaged over a window
proc tail_mean {tau from to} {
    return [expr {$tau / ($to - $from) * (exp(-$from / $tau) - exp(-$to / $tau))}]
}
check "drift of a rising and of a falling tail" {
    set early [tail_mean 400e-6 1.5e-3 1.7e-3]
    set late [tail_mean 400e-6 1.7e-3 1.9e-3]
    set up [startup_figures [startup_record 400e-6]]
    set down [startup_figures [startup_record 400e-6 1 {} 2.0]]
    expect_equal [dict get $up drift] [expr {($early - $late) / (1.0 - $late)}] 1e-6
    expect_equal [dict get $down drift] [expr {($early - $late) / (1.0 + $late)}] 1e-6
    expect_equal [dict get $down final] [expr {1e-6 * (1.0 + $late)}] 1e-12
}
check "output that never settles fails" {
    expect_error {startup_figures [startup_record 2e-3]} {not settled}
}
check "excursion inside the final windows fails" {
    expect_error {startup_figures [startup_record 50e-6 1 {1.7e-3 1.71e-3 0.2e-6}]} {not settled}
}
check "output already settled at the EN edge fails" {
    expect_error {startup_figures [startup_record 50e-6 1 {0 100e-6 1e-6}]} {already within}
}
check "crossings find the right edge" {
    set times {0 1 2 3 4}
    set pulse {0 1 1 0 0}
    expect_equal [measure::crossing $times $pulse 0.5 rise] 0.5 1e-12
    expect_equal [measure::crossing $times $pulse 0.5 fall] 2.5 1e-12
    expect_error {measure::crossing $times $pulse 0.5 rise 1.0} {no rising crossing}
}

# recorded waveforms
proc startup_file {name} {
    lassign [measure::read_columns [file join $::cases $name] {time iout en ready}] times output enable ready
    return [measure::startup $times $output $enable $ready 0.9 0.05 200e-6 1.4e-3]
}
check "waveform without a READY edge fails" {
    expect_error {startup_file startup_no_ready.dat} {READY never rises}
}
check "waveform cut short fails" {
    expect_error {startup_file startup_short.dat} {record ends}
}
check "truncated waveform file fails" {
    expect_error {startup_file startup_truncated.dat} {unparsed line 6}
}
check "waveform file without a column fails" {
    expect_error {startup_file startup_no_column.dat} {no column 'ready'}
}
check "garbled waveform fails" {
    expect_error {measure::read_columns [file join $cases settle_garbled.dat] {time iout}} {no header|unparsed}
}
check "missing waveform fails" {
    expect_error {measure::read_columns [file join $cases no_such.dat] {time iout}} {missing}
}

# ---------------------------------------------------------------------------
# flow reports and logic runs
# ---------------------------------------------------------------------------

proc case_text {name} {
    return [reports::read_text [file join $::cases $name]]
}

check "clean routing DRC report counts none" {
    expect_equal [reports::drc_count [case_text flow_drc_clean.rpt]] 0
}
check "routing DRC report with three violations" {
    expect_equal [reports::drc_count [case_text flow_drc_three.rpt]] 3
}
check "garbled routing DRC report fails" {
    expect_error {reports::drc_count [case_text flow_drc_garbled.rpt]} {unread line}
}
check "missing routing DRC report fails" {
    expect_error {reports::read_text [file join $cases no_such.rpt]} {no report}
}
check "clean routing log counts no antenna violation" {
    expect_equal [reports::antenna_count [case_text flow_route_clean.log]] 0
}
check "antenna count is the last check of the log" {
    expect_equal [reports::antenna_count [case_text flow_route_antenna.log]] 2
}
check "routing log without an antenna check fails" {
    expect_error {reports::antenna_count [case_text flow_route_stopped.log]} {no antenna check}
}
check "setup worse than hold" {
    expect_equal [reports::worst_slack [case_text flow_timing_setup_worse.log]] -0.3125 1e-9
}
check "hold worse than setup" {
    expect_equal [reports::worst_slack [case_text flow_timing_hold_worse.log]] 0.1989 1e-9
}
check "cells and area of the timing run" {
    expect_equal [reports::figure [case_text flow_timing_hold_worse.log] cells] 220
    expect_equal [reports::figure [case_text flow_timing_hold_worse.log] area_um2] 2518.7 1e-9
}
check "timing run without a hold slack fails" {
    expect_error {reports::worst_slack [case_text flow_timing_no_hold.log]} {0 values of hold_ns}
}
check "timing run with a slack that is not a number fails" {
    expect_error {reports::worst_slack [case_text flow_timing_garbled.log]} {not a number}
}
check "timing run with no timed path fails" {
    expect_error {reports::worst_slack [case_text flow_timing_untimed.log]} {no setup path}
}
check "logic run with its figures" {
    set values [reports::logic_run [case_text logic_reset_good.log] {unknown_outputs failures checks}]
    if {$values ne {1 2 90}} {
        error "got $values"
    }
}
check "logic run that ended early fails" {
    expect_error {reports::logic_run [case_text logic_bench_early.log] {failures checks}} {ended early}
}
check "logic run with a garbled count fails" {
    expect_error {reports::logic_run [case_text logic_bench_garbled.log] {failures checks}} {not a number}
}
check "logic run without a figure fails" {
    expect_error {reports::logic_run [case_text logic_bench_garbled.log] {checks unknown_outputs}} {0 values of unknown_outputs}
}

# ---------------------------------------------------------------------------
# settling limit
# ---------------------------------------------------------------------------

# means of final + step exp(-t / tau) over three equal windows from start
proc exponential_windows {final step tau start length} {
    set means {}
    foreach index {0 1 2} {
        set from [expr {$start + $index * $length}]
        set to [expr {$from + $length}]
        lappend means [expr {$final + $step * $tau / $length * (exp(-$from / $tau) - exp(-$to / $tau))}]
    }
    return $means
}
check "settling limit of a falling exponential" {
    expect_equal [measure::limit {*}[exponential_windows 7.0464 0.027 83.0 10.0 40.0]] 7.0464 1e-9
}
check "settling limit of a rising exponential" {
    expect_equal [measure::limit {*}[exponential_windows 6.6573 -0.03 110.0 10.0 40.0]] 6.6573 1e-9
}
check "settling limit is not the last window" {
    set means [exponential_windows 7.0 0.5 80.0 10.0 40.0]
    if {abs([lindex $means end] - 7.0) < 0.02} {
        error "the case does not tell the limit from the last window"
    }
    expect_equal [measure::limit {*}$means] 7.0 1e-9
}
check "settled reading gives the last window" {
    expect_equal [measure::limit 7.04640 7.04641 7.04640] 7.04640 1e-12
}
check "oscillating windows fail" {
    expect_error {measure::limit 7.0 7.1 7.0} {exponential}
}
check "windows that do not decay fail" {
    expect_error {measure::limit 7.0 7.1 7.2} {exponential}
}
check "garbled window fails" {
    expect_error {measure::limit 7.0 x 7.2} {numbers}
}

# ---------------------------------------------------------------------------
# model parameters and model output
# ---------------------------------------------------------------------------

check "parameter file, known values" {
    set parameters [model::read_parameters [file join $cases model_parameters.txt]]
    expect_equal [dict get $parameters gm_uav] 40.0
    expect_equal [dict get $parameters bleed_na] 30.0
    if {[dict get $parameters core_iw_ua] ne {0.05 10.0}} {
        error "core_iw_ua reads [dict get $parameters core_iw_ua]"
    }
    expect_equal [llength [dict get $parameters core_trim]] 64
}
check "garbled parameter fails" {
    expect_error {model::read_parameters [file join $cases model_parameters_garbled.txt]} {garbled value '4O' for 'gm_uav'}
}
check "missing parameter fails" {
    expect_error {model::read_parameters [file join $cases model_parameters_missing.txt]} {'bleed_na' missing}
}
check "table of the wrong size fails" {
    expect_error {model::read_parameters [file join $cases model_parameters_table.txt]} {core_error must hold 4}
}
check "missing parameter file fails" {
    expect_error {model::read_parameters [file join $cases no_such.txt]} {missing}
}
check "parameters written and read back" {
    set parameters [model::read_parameters [file join $cases model_parameters.txt]]
    dict set parameters gm_uav 38.123456
    set path [file join [pwd] build tests parameters.txt]
    file mkdir [file dirname $path]
    model::write_parameters $path $parameters "round trip"
    set again [model::read_parameters $path]
    expect_equal [dict get $again gm_uav] 38.123456 1e-9
    if {[dict get $again core_error] ne [dict get $parameters core_error]} {
        error "core_error changed"
    }
}
check "model output, known values" {
    set result [model::read_result [read_file [file join $cases model_output.log]] {iout_ua dc_positive_ua}]
    expect_equal [dict get $result iout_ua] 6.916114871 1e-12
    expect_equal [dict get $result dc_negative_ua] 7.039368744 1e-12
}
check "model output names with digits, as the rect bench prints them" {
    set result [model::read_result "mean_0 = 3.5e-02\nrms_0 = 4.3e-02" {mean_0 rms_0}]
    expect_equal [dict get $result mean_0] 0.035 1e-12
}
check "model output without the signal fails" {
    expect_error {model::read_result [read_file [file join $cases model_output_missing.log]] {iout_ua}} {no value for iout_ua}
}
check "garbled model output fails" {
    expect_error {model::read_result [read_file [file join $cases model_output_garbled.log]] {iout_ua}} {garbled}
}
check "model error line fails" {
    expect_error {model::read_result [read_file [file join $cases model_output_error.log]] {vrms_mv}} {model run failed}
}

# the model itself: an ideal core and rectifier settle at the loop's known point,
# iout (iout + bleed) = rms(ix)^2, for a DC input and a sine of equal RMS
check "model reads a sine and DC of equal RMS at the loop's known point" {
    set parameters [model::read_parameters [file join $cases model_parameters.txt]]
    set folder [file join [pwd] build tests model]
    file mkdir $folder
    set include [model::write_include [file join $folder params.svh] $parameters "test, ideal"]
    set result [model::macro_run $folder $include {vdd=1.8 peak=0.25 first=500e3 settle=200e-6 average=20e-6}]
    set ix 7.0710678
    set bleed 0.030
    set want [expr {(-$bleed + sqrt($bleed * $bleed + 4.0 * $ix * $ix)) / 2.0}]
    expect_equal [dict get $result dc_positive_ua] $want 0.002
    expect_equal [dict get $result dc_negative_ua] $want 0.002
    expect_equal [dict get $result iout_ua] $want 0.01
}

# make model's sweeps: the production codes from a parameter include, and a
# file without them must fail
check "sweeps take the trim code and the nulling offset code" {
    set folder [file join [pwd] build tests sweeps]
    file mkdir $folder
    set path [file join $folder codes.svh]
    set handle [open $path w]
    puts $handle "`define ISSRIM_PARAMETERS \"test\"\n`define ISSRIM_CORE_CODE 18.0\n`define ISSRIM_I_OS 12.4e-9\n`define ISSRIM_OFS_STEP 5.0e-9"
    close $handle
    lassign [sweeps::codes [sweeps::defines $path]] code offset
    expect_equal $code 18 0
    expect_equal $offset -2 0
}
check "sweeps refuse a parameter include without the codes" {
    set folder [file join [pwd] build tests sweeps]
    file mkdir $folder
    set path [file join $folder bare.svh]
    set handle [open $path w]
    puts $handle "`define ISSRIM_PARAMETERS \"test\"\n`define ISSRIM_I_OS 12.4e-9"
    close $handle
    expect_error {sweeps::defines $path} {defines no ISSRIM_CORE_CODE}
}
check "model parameters are not installed from a missing run" {
    expect_error {model::install [file join [pwd] build tests no_run]} {run the model bench at tt first}
}
check "sweep error of a reading against DC of both polarities" {
    lassign [sweeps::errors {iout_ua 9.9 dc_positive_ua 10.0 dc_negative_ua 10.2}] signed worse
    expect_equal $signed [expr {(9.9 - 10.1) / 10.1 * 100.0}] 1e-9
    expect_equal $worse [expr {0.3 / 10.2 * 100.0}] 1e-9
}

# ---------------------------------------------------------------------------
# copy loop break
# ---------------------------------------------------------------------------

# the lines of subcircuit core, words joined by single spaces
proc core_lines {text} {
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "core"}]
        }
        if {$inside} {
            lappend lines [join $words " "]
        }
    }
    return $lines
}

check "copy loop broken at pr, all but the driving channels on the load side" {
    set lines [core_lines [copy_loop::break_loop [read_file [file join $cases copy_loop_core.spice]]]]
    foreach moved {{xfol VDD pr_probe pg pg sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5}
                   {xrz pr_probe cz VSS sky130_fd_pr__res_high_po w=1.41 l=24.8}
                   {xcz cz pr_probe sky130_fd_pr__cap_mim_m3_1 w=10 l=10}} {
        if {$moved ni $lines} {
            error "not moved to the load side: $moved"
        }
    }
    foreach kept {{xqr pr vs sr sr sky130_fd_pr__nfet_01v8_lvt w=8 l=4}
                  {xprc pr pc mr VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5}} {
        if {$kept ni $lines} {
            error "changed: $kept"
        }
    }
    set ends [lsearch -glob $lines ".ends*"]
    if {[lrange $lines $ends-2 $ends-1] ne {{vcopy pr_probe pr dc 0 ac 1} {icopy 0 pr_probe dc 0 ac 0}}} {
        error "probe missing before .ends: [lrange $lines $ends-2 $ends]"
    }
}
check "copy loop break leaves another cell's gate on pr" {
    set text [copy_loop::break_loop [read_file [file join $cases copy_loop_core.spice]]]
    if {![regexp -line {^xpa\s+g\s+pr\s} $text]} {
        error "core_amp's device was changed"
    }
}
check "copy loop broken in the extracted netlist" {
    set lines [core_lines [copy_loop::break_loop [read_file [file join $cases copy_loop_extracted.spice]]]]
    foreach {pattern what} {
        "X240 pg pr_probe VDD pg *"  "the extracted follower"
        "X94 pr_probe cm VSS sky130_fd_pr__res_high_po_1p41 *" "the extracted resistor"
        "C0 pr_probe VSS 0.1f"  "the wire capacitance"
        "C1 mr pr_probe 0.2f"   "the coupling capacitance"
        "X16 sr vs pr sr *"     "the replica cascode, drain and source swapped"
    } {
        if {[lsearch -glob $lines $pattern] < 0} {
            error "$what: $lines"
        }
    }
}
check "copy loop break fails with no gate on pr" {
    set text [read_file [file join $cases copy_loop_core.spice]]
    regsub {xfol   VDD   pr } $text {xfol   VDD   pq } text
    expect_error {copy_loop::break_loop $text} {no transistor of core has its gate on pr}
}
check "copy loop break fails with nothing driving pr" {
    set text [read_file [file join $cases copy_loop_extracted.spice]]
    regsub {X16 sr vs pr sr} $text {X16 sr vs pq sr} text
    expect_error {copy_loop::break_loop $text} {no transistor of core drives pr}
}
check "copy loop break fails on an element it does not read" {
    set text [read_file [file join $cases copy_loop_core.spice]]
    regsub {xqr    pr } $text "mqr    pr " text
    expect_error {copy_loop::break_loop $text} {does not read: mqr}
}
check "copy loop break fails on a continuation line" {
    set text [read_file [file join $cases copy_loop_core.spice]]
    regsub {w=40    l=0.5} $text "w=40\n+ l=0.5" text
    expect_error {copy_loop::break_loop $text} {continuation line}
}
check "copy loop break fails without the core" {
    expect_error {copy_loop::break_loop [read_file [file join $cases string_dac.sp]]} {no subcircuit core}
}
check "copy loop bench deck takes the run's includes" {
    set folder [file join [pwd] build tests copy_loop]
    file mkdir $folder
    set deck [spice::bench_deck [file join $root benches copy_loop.sp] [file join $folder copy_loop.sp] {/a/header.spice b.spice}]
    set lines [split [read_file $deck] "\n"]
    if {![string match "Iout/2 copy loop*" [lindex $lines 0]]} {
        error "title line lost: [lindex $lines 0]"
    }
    if {[lrange $lines 1 2] ne [list ".include /a/header.spice" ".include [file normalize b.spice]"]} {
        error "includes: [lrange $lines 1 2]"
    }
    if {[lsearch -regexp $lines {issrim\.spice}] >= 0} {
        error "the deck's own include stayed"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model.tcl   model parameters from block runs, and the model's runs
# ---------------------------------------------------------------------------

set model_dir [file dirname [file normalize [info script]]]
source [file join $model_dir converter.tcl]
source [file join $model_dir model_io.tcl]

namespace eval model {
    variable root [file dirname $::model_dir]

    # core error table, TEST mode
    variable grid_iw_ua  {0.05 0.1 0.2 0.5 1 2 5 10}
    variable grid_ratio  {0 0.25 0.5 0.75 1 1.5 2 3 4 5 7 10}
    # every trim code at Iw = 10 uA, at these Ix/Iw
    variable code_ratio  {1 2 3}
    variable code_iw_ua  10.0

    # rectifier alone: static levels and the six transient points
    variable rect_level_ua {0 0.01 0.02 0.03 0.04 0.05 0.07 0.1 0.15 0.2 0.3 0.5 0.7 1 1.5 2 3 5 7.071 10 15 20}
    variable rect_peaks_ua {0.1 1 10}
    variable rect_freqs    {35k 500k}

    # shortened transistor sine: three averaging windows of whole periods after
    # a short start, then the exponential's limit (measure::limit)
    variable sine_start_s  10e-6
    variable sine_window_s 40e-6

    # Start-up from the EN pin with 25 mV at 50 kHz, whole circuit under its
    # logic at reset codes 20 and 0, extracted core, from signoff sim
    # signoff/issrim.toml startup at each corner of 2026-12-26. The model's
    # start delay is fitted to these.
    variable startup_us {tt 279.2 ss_cold 309.0 ff_hot 189.4}

    # model step and the Icarus sources
    variable step_ns 5.0
    variable sources {model/issrim_model.sv model/issrim_bench.sv}
}

# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

# gm, rect and the offset DAC from the bias cell at DC, and the bleed
proc model::front_deck {folder header netlist vdd} {
    file mkdir $folder
    set deck [file join $folder front.sp]
    set handle [open $deck w]
    puts $handle "model front bench: gm, rect and offset DAC at DC, bleed
.include [file normalize $header]
.include [file normalize $netlist]

* supply and bias
vdd     VDD     0    dc $vdd
ibias   0       IBIAS dc 10u
ven     en_s    0    dc $vdd
ren     en_s    EN   1k
xbias   VDD 0 IBIAS EN ibgm ibrn ibrp ibcn ibcp ibdac bleed bias

* other bias outputs at their loads' levels, the bleed into the Iw diode level
vcn     ibcn    0    0.9
vcp     ibcp    0    0.5
vdac    ibdac   0    0.5
vbleed  bleed   0    0.9

* differential DC input through the source resistance
vinp    inp_s   0    dc 0.5
vinn    inn_s   0    dc 0.5
rinp    inp_s   INP  1k
rinn    inn_s   INN  1k
xgm     VDD 0 INP INN ibgm isp isn gm
xrect   VDD 0 isp isn ibrn ibrp ix rect

* core input node
vix     ix      0    1.3

* offset DAC pins
vofs5   ofs5_s  0    dc 0
vofs4   ofs4_s  0    dc 0
vofs3   ofs3_s  0    dc 0
vofs2   ofs2_s  0    dc 0
vofs1   ofs1_s  0    dc 0
vofs0   ofs0_s  0    dc 0
rofs5   ofs5_s  OFS5 1k
rofs4   ofs4_s  OFS4 1k
rofs3   ofs3_s  OFS3 1k
rofs2   ofs2_s  OFS2 1k
rofs1   ofs1_s  OFS1 1k
rofs0   ofs0_s  OFS0 1k
xofsdac VDD 0 ibgm OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 isp isn offsetdac

.end"
    close $handle
    return $deck
}

# rect alone with the gm cell at the common mode, as rect_small.sp
proc model::rect_deck {folder header netlist vdd} {
    file mkdir $folder
    set deck [file join $folder rect.sp]
    set handle [open $deck w]
    puts $handle "model rect bench: the rectifier alone, current into its inputs
.include [file normalize $header]
.include [file normalize $netlist]

vdd     VDD     0    dc $vdd
ibgm    ibgm    0    5u
ibrn    ibrn    0    5u
ibrp    VDD     ibrp 5u

* gm at the common mode supplies the tails and loads the input nodes
vcm     cm      0    0.5
rinp    cm      INP  1k
rinn    cm      INN  1k
xgm     VDD 0 INP INN ibgm isp isn gm

* signal, isp - isn = 2 x isig
isig    isn     isp  dc 0 sin(0 0.5u 500k 0 0 0)

* core input node
vix     ix      0    1.3
xrect   VDD 0 isp isn ibrn ibrp ix rect
.end"
    close $handle
    return $deck
}

# whole macro in TEST mode with piecewise-linear Ix, Iw and trim code
# The steps are run as one transient, because the macro's operating point takes
# gmin stepping at every point of a DC sweep. vl is read, since IOUT follows
# the filter.
proc model::core_deck {folder header netlist vdd ixt iwt trims} {
    variable root
    file mkdir $folder
    set deck [file join $folder core.sp]
    set handle [open $deck w]
    set pins {}
    foreach bit {4 3 2 1 0} {
        append pins [format "vtrim%d   trim%d_s 0  dc 0 pwl(%s)\nrtrim%d   trim%d_s TRIM%d 1k\n" \
            $bit $bit [lindex $trims [expr {4 - $bit}]] $bit $bit $bit]
    }
    puts $handle "model core bench: TEST mode steps of Ix, Iw and the trim code
.include [file normalize $header]
.include [file normalize $netlist]
.include [file join $root spice issrim.spice]

vdd       VDD      0  dc $vdd
ibias     0        IBIAS dc 10u
ven       en_s     0  dc $vdd
vtest     test_s   0  dc $vdd
ren       en_s     EN     1k
rtest     test_s   TEST   1k
${pins}vofs      ofs_s    0  dc 0
rofs5     ofs_s    OFS5   1k
rofs4     ofs_s    OFS4   1k
rofs3     ofs_s    OFS3   1k
rofs2     ofs_s    OFS2   1k
rofs1     ofs_s    OFS1   1k
rofs0     ofs_s    OFS0   1k

* tester currents
ixt       0        IXT    dc 0 pwl($ixt)
iwt       0        IWT    dc 0 pwl($iwt)

* inputs at the common mode
vinp      inp_s    0  dc 0.5
vinn      inn_s    0  dc 0.5
rinp      inp_s    INP    1k
rinn      inn_s    INN    1k

* next stage input resistance
rload     IOUT     iout_s 5k
vout      iout_s   0  dc 0.6

xdut VDD 0 INP INN IOUT IBIAS EN TEST IXT IWT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 issrim
.end"
    close $handle
    return $deck
}

# ---------------------------------------------------------------------------
# block runs
# ---------------------------------------------------------------------------

# ix at a differential DC input and a signed offset code, A
proc model::front_ix {sessionName volts code vdd} {
    upvar 1 $sessionName session
    set commands [list \
        "alter vinp dc=[expr {0.5 + $volts / 2.0}]" \
        "alter vinn dc=[expr {0.5 - $volts / 2.0}]" \
        [trim::offset_alters $code $vdd] \
        "op" "print i(vix)"]
    return [spice::measure session [join $commands "\n"] i(vix)]
}

# Gm, compression, offset, offset DAC step, idle ix, bleed and filter pole
proc model::front {folder header netlist vdd} {
    set session [spice::open_session [model::front_deck $folder $header $netlist $vdd]]
    set result [dict create]
    try {
        set reference [expr {0.25 / sqrt(2.0)}]
        foreach {name volts code} [list \
                zero 0 0 \
                positive $reference 0  negative -$reference 0 \
                full_positive 0.25 0   full_negative -0.25 0 \
                dac_positive $reference 31  dac_negative -$reference 31 \
                minus_positive $reference -31  minus_negative -$reference -31] {
            dict set result ix_$name [model::front_ix session $volts $code $vdd]
        }
        dict set result reference_v $reference

        # bleed from a short transient, so that no operating point is taken as idle current
        set text [spice::command session [join [list \
            [trim::offset_alters 0 $vdd] \
            "alter vinp dc=0.5" "alter vinn dc=0.5" \
            "tran 20n 20u" \
            "meas tran bleed_avg avg i(vbleed) from=10u to=20u"] "\n"]]
        dict set result bleed [expr {abs([spice::value $text bleed_avg])}]
    } finally {
        spice::close_session session
    }
    dict set result f_pole [model::lpf_pole [file join $folder lpf] $header $netlist $vdd]
    return $result
}

# filter pole from the filter's own AC deck, benches/blocks/lpf_ac.sp, the same
# deck that the lpf bench of the sign-off runs, with the corner's models and
# cells in place of its own include
proc model::lpf_pole {folder header netlist vdd} {
    variable root
    file mkdir $folder
    spice::bench_deck [file join $root benches blocks lpf_ac.sp] [file join $folder lpf_ac.sp] \
        [list $header $netlist]
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -n -b lpf_ac.sp 2>@1} output]} {
            error "filter AC deck failed: $output"
        }
    } finally {
        cd $here
    }
    spice::check $output
    if {![regexp -line {^f_pole_hz\s*=\s*(\S+)} $output -> pole] || ![string is double -strict $pole]} {
        error "no f_pole_hz in the filter AC deck's output"
    }
    return $pole
}

# static curve and the six transient points of the rect alone
proc model::rect {folder header netlist vdd} {
    variable rect_level_ua
    variable rect_peaks_ua
    variable rect_freqs
    set session [spice::open_session [model::rect_deck $folder $header $netlist $vdd]]
    set result [dict create]
    try {
        set curve {}
        foreach level $rect_level_ua {
            set sum 0.0
            foreach sign {1 -1} {
                set amps [expr {$sign * $level / 2.0 * 1e-6}]
                set sum [expr {$sum + [spice::measure session "alter isig dc=$amps\nop\nprint i(vix)" i(vix)]}]
            }
            lappend curve [expr {$sum / 2.0 * 1e6}]
        }
        dict set result curve_ua $curve
        spice::command session "alter isig dc=0"

        # whole periods after the start: 500 kHz runs 5 periods and averages
        # the last 2, 35 kHz runs 3 and averages the last
        foreach frequency $rect_freqs {
            set hertz [converter::hertz $frequency]
            set period [expr {1.0 / $hertz}]
            if {$hertz > 100e3} {
                set stop [expr {5 * $period}]
                set from [expr {3 * $period}]
                set step 0.5n
            } else {
                set stop [expr {3 * $period}]
                set from [expr {2 * $period}]
                set step 4n
            }
            foreach peak $rect_peaks_ua {
                set text [spice::command session [join [list \
                    "alter @isig\[sin\] = \[ 0 [expr {$peak / 2.0}]u $hertz 0 0 0 \]" \
                    "tran $step $stop 0 $step" \
                    "meas tran ix_mean avg i(vix) from=$from to=$stop" \
                    "meas tran ix_rms rms i(vix) from=$from to=$stop"] "\n"]]
                dict set result mean_${peak}_$frequency [expr {[spice::value $text ix_mean] * 1e6}]
                dict set result rms_${peak}_$frequency [expr {[spice::value $text ix_rms] * 1e6}]
            }
        }
    } finally {
        spice::close_session session
    }
    return $result
}

# core error table, every trim code at 10 uA, and the clipping current
# Each point is an operating point in TEST mode. A transient staircase was tried
# first: below Iw = 2 uA the TEST-mode loop, fed by ideal current sources,
# rings between 0.7 and 1.2 V at vl, and the run took over 26 minutes a
# corner (design notes 8.2), while the model needs the static curve. The Iw
# grid and the code table run as two decks side by side, one ngspice each.
proc model::core {folder header netlist vdd code} {
    variable grid_iw_ua
    variable grid_ratio
    variable code_ratio
    variable code_iw_ua

    set trims {}
    foreach bit {4 3 2 1 0} {
        lappend trims [list 0.0 [expr {(($code >> $bit) & 1) ? $vdd : 0.0}]]
    }
    set pins [list "0 0" "0 [expr {$code_iw_ua * 1e-6}]" [lmap list $trims {join $list " "}]]
    set grid_deck [model::core_deck [file join $folder grid] $header $netlist $vdd {*}$pins]
    set code_deck [model::core_deck [file join $folder codes] $header $netlist $vdd {*}$pins]

    # Iw grid at the trim code, an operating point each. Below Iw = 1 uA the
    # low state ends near Ix/Iw = 1 to 1.5 and the core sits at its clipping
    # current (a DC sweep that follows the low state ends at 1.25 for
    # Iw = 50 nA); the table keeps what the operating point finds.
    # The operating point takes the sources' DC values, so the code is set
    # by alter, as in the code table.
    set grid_windows {}
    set grid_commands {}
    foreach bit {4 3 2 1 0} {
        lappend grid_commands "alter vtrim$bit dc=[expr {(($code >> $bit) & 1) ? $vdd : 0.0}]"
    }
    set index 0
    foreach iw $grid_iw_ua {
        foreach ratio $grid_ratio {
            lappend grid_windows grid $iw $ratio 0 0
            lappend grid_commands "alter iwt dc=[expr {$iw * 1e-6}]" "alter ixt dc=[expr {$ratio * $iw * 1e-6}]" \
                "op" "let w$index = v(xdut.vl)" "print w$index"
            incr index
        }
    }

    # every code at 10 uA
    set code_windows {}
    set code_commands [list "alter iwt dc=[expr {$code_iw_ua * 1e-6}]"]
    set index 0
    for {set trial 0} {$trial < 32} {incr trial} {
        foreach bit {4 3 2 1 0} {
            lappend code_commands "alter vtrim$bit dc=[expr {(($trial >> $bit) & 1) ? $vdd : 0.0}]"
        }
        foreach ratio $code_ratio {
            lappend code_windows code $trial $ratio 0 0
            lappend code_commands "alter ixt dc=[expr {$ratio * $code_iw_ua * 1e-6}]" \
                "op" "let w$index = v(xdut.vl)" "print w$index"
            incr index
        }
    }

    set grid [spice::open_session $grid_deck]
    try {
        set codes [spice::open_session $code_deck]
        try {
            spice::send grid [join $grid_commands "\n"]
            spice::send codes [join $code_commands "\n"]
            set vl {}
            foreach name {grid codes} windows [list $grid_windows $code_windows] {
                set text [spice::receive $name]
                for {set index 0} {$index < [llength $windows] / 5} {incr index} {
                    lappend vl [spice::value $text w$index]
                }
            }
        } finally {
            spice::close_session codes
        }
        set result [dict create windows [concat $grid_windows $code_windows] vl $vl]

        # IOUT against vl at two DC points at the trim code
        spice::command grid "alter iwt dc=10u"
        set calibration {}
        foreach ix {5 15} {
            set text [spice::command grid "alter ixt dc=${ix}u\nop\nprint i(vout) v(xdut.vl)"]
            lappend calibration [spice::value $text i(vout)] [spice::value $text v(xdut.vl)]
        }

        # the copies' own limit, at Ix = 40 uA
        dict set result copy_clip [spice::measure grid "alter ixt dc=40u\nop\nprint i(vout)" i(vout)]
        dict set result calibration $calibration
    } finally {
        spice::close_session grid
    }
    return $result
}

# ---------------------------------------------------------------------------
# Icarus runs
# ---------------------------------------------------------------------------

# compile the model with a parameter include and a bench, run it with plusargs,
# and return its output
proc model::icarus {folder include top sources defines plusargs} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    file mkdir $folder
    set binary [file join $folder $top.[join [lmap define $defines {regsub -all {[^A-Za-z0-9]} $define _}] _].vvp]
    set command [list iverilog -g2012 -Wall -o $binary -s $top]
    foreach define $defines {
        lappend command -P$top.$define
    }
    lappend command [file normalize $include]
    foreach source $sources {
        lappend command [file join $root $source]
    }
    set here [pwd]
    cd $root
    try {
        if {[catch {exec {*}$command 2>@1} message]} {
            error "iverilog failed: $message"
        }
        if {[catch {exec vvp -n $binary {*}[lmap argument $plusargs {set argument "+$argument"}] 2>@1} output]} {
            error "vvp failed: $output"
        }
    } finally {
        cd $here
    }
    return $output
}

# one run of the macro model's bench, figures in uA
proc model::macro_run {folder include plusargs {names {iout_ua dc_positive_ua dc_negative_ua vrms_mv crest}}} {
    variable sources
    set output [model::icarus $folder $include issrim_bench $sources {} $plusargs]
    return [model::read_result $output $names]
}

# start-up run: time from EN (10 us) until IOUT last leaves 5% of its final
# value, the mean of the last 200 us of 1.6 ms, as settle.tcl takes it from
# the transistors
proc model::startup_run {folder include plusargs} {
    variable sources
    set wave [file join [file normalize $folder] startup.dat]
    file delete $wave
    set output [model::icarus $folder $include issrim_bench $sources {} \
        [concat $plusargs [list startup=1 length=1.6e-3 wave=$wave]]]
    model::read_result $output vrms_mv
    lassign [measure::read_columns $wave {time iout}] times values
    lassign [measure::final_value $times $values 200e-6] final drift
    set settle [measure::settle_time $times $values 10e-6 $final 0.05 [expr {[lindex $times end] - 400e-6}]]
    return [list [expr {$settle * 1e6}] [expr {$final * 1e6}]]
}

# the rect alone on the six sines, with its two charges overridden
proc model::rect_run {folder include q_dz q_mirror} {
    set output [model::icarus $folder $include issrim_rect_bench \
        {model/issrim_rect.sv model/issrim_rect_bench.sv} \
        [list Q_DZ=$q_dz Q_MIRROR=$q_mirror] {}]
    return [model::read_result $output {mean_0 rms_0 mean_1 rms_1 mean_2 rms_2 mean_3 rms_3 mean_4 rms_4 mean_5 rms_5}]
}

# bisection of a falling function of x for a target, within low and high
proc model::bisect {command low high target {count 14}} {
    set at_low [{*}$command $low]
    if {$at_low <= $target} {
        return $low
    }
    set at_high [{*}$command $high]
    if {$at_high >= $target} {
        return $high
    }
    for {set index 0} {$index < $count} {incr index} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$command $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ---------------------------------------------------------------------------
# parameters from the block runs
# ---------------------------------------------------------------------------

# value of a rising table at x, by linear interpolation
proc model::interpolate {xs ys x} {
    set count [llength $xs]
    for {set index 1} {$index < $count - 1} {incr index} {
        if {$x <= [lindex $xs $index]} {
            break
        }
    }
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys $index]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# gm, offset, DAC, bleed, filter and rect curve
proc model::front_parameters {front rect} {
    variable rect_level_ua
    set reference [dict get $front reference_v]

    # The rect curve is scaled to unit gain at the full-scale DC level, where
    # the chain's Gm is taken, so that the gain is counted once.
    set curve [dict get $rect curve_ua]
    set gain [expr {[model::interpolate $rect_level_ua $curve 7.071] / 7.071}]
    set curve [lmap value $curve {expr {$value / $gain}}]

    set even [expr {([dict get $front ix_positive] + [dict get $front ix_negative]) / 2.0}]
    set gm [expr {$even / $reference}]
    set full [expr {([dict get $front ix_full_positive] + [dict get $front ix_full_negative]) / 2.0 * 1e6}]
    set before [model::interpolate $curve $rect_level_ua $full]
    set k [expr {(1.0 - $before * 1e-6 / ($gm * 0.25)) / 0.0625}]

    set odd [expr {([dict get $front ix_positive] - [dict get $front ix_negative]) / 2.0}]
    set plus [expr {([dict get $front ix_dac_positive] - [dict get $front ix_dac_negative]) / 2.0}]
    set minus [expr {([dict get $front ix_minus_positive] - [dict get $front ix_minus_negative]) / 2.0}]

    return [dict create \
        gm_uav        [expr {$gm * 1e6}] \
        k_per_v2      $k \
        ios_na        [expr {$odd * 1e9}] \
        ofs_step_na   [expr {($plus - $minus) / 62.0 * 1e9}] \
        rect_level_ua $rect_level_ua \
        rect_curve_ua $curve \
        rect_gain     $gain \
        bleed_na      [expr {[dict get $front bleed] * 1e9}] \
        lpf_tau_us    [expr {1e6 / (2.0 * acos(-1) * [dict get $front f_pole])}] \
        lpf_pole_hz   [dict get $front f_pole]]
}

# core error table and every code's change, in units of Iw
proc model::core_parameters {core code vdd} {
    variable grid_iw_ua
    variable grid_ratio
    variable code_ratio
    variable code_iw_ua

    # IOUT = offset + (VDD - vl) / R, from the two DC points
    lassign [dict get $core calibration] i1 v1 i2 v2
    set slope [expr {($i2 - $i1) / ($v1 - $v2)}]
    if {$slope <= 0} {
        error "IOUT does not rise as vl falls ($i1 A at $v1 V, $i2 A at $v2 V)"
    }
    set offset [expr {$i1 - $slope * ($vdd - $v1)}]

    set grid [dict create]
    set codes [dict create]
    set clip 0.0
    foreach {kind key ratio from to} [dict get $core windows] vl [dict get $core vl] {
        set iout [expr {($offset + $slope * ($vdd - $vl)) * 1e6}]
        set clip [expr {max($clip, $iout)}]
        if {$kind eq "grid"} {
            dict set grid $key,$ratio [expr {$iout / $key - $ratio * $ratio}]
        } else {
            dict set codes $key,$ratio [expr {$iout / $code_iw_ua - $ratio * $ratio}]
        }
    }

    set error {}
    foreach iw $grid_iw_ua {
        foreach ratio $grid_ratio {
            lappend error [dict get $grid $iw,$ratio]
        }
    }

    # change from the grid's code; below the lowest measured ratio it falls as
    # ratio^4 (the trimmed drop follows Iout), above the highest it is held
    set low [lindex $code_ratio 0]
    set high [lindex $code_ratio end]
    set trim {}
    for {set trial 0} {$trial < 32} {incr trial} {
        set measured [lmap ratio $code_ratio {expr {[dict get $codes $trial,$ratio] - [dict get $codes $code,$ratio]}}]
        foreach ratio $grid_ratio {
            if {$ratio < $low} {
                lappend trim [expr {[lindex $measured 0] * pow($ratio / $low, 4)}]
            } elseif {$ratio > $high} {
                lappend trim [lindex $measured end]
            } else {
                lappend trim [model::interpolate $code_ratio $measured $ratio]
            }
        }
    }

    return [dict create \
        core_iw_ua      $grid_iw_ua \
        core_ratio      $grid_ratio \
        core_error      $error \
        core_trim       $trim \
        core_code       $code \
        core_iw_code_ua $code_iw_ua \
        core_clip_ua    $clip \
        copy_clip_ua    [expr {[dict get $core copy_clip] * 1e6}] \
        lpf_rl_kohm     [expr {1e-3 / $slope}]]
}

# ---------------------------------------------------------------------------
# fits with the model
# ---------------------------------------------------------------------------

proc model::rect_mean {folder include q_mirror q_dz} {
    return [dict get [model::rect_run $folder $include $q_dz $q_mirror] mean_4]
}

proc model::rect_rms {folder include q_dz q_mirror} {
    return [dict get [model::rect_run $folder $include $q_dz $q_mirror] rms_4]
}

# dead-zone charge from the mean, mirror charge from the RMS, at 1 uA peak and
# 500 kHz, both against the rect alone scaled by its gain at full scale
proc model::fit_rect {folder include rect gain} {
    set mean [expr {[dict get $rect mean_1_500k] / $gain}]
    set rms [expr {[dict get $rect rms_1_500k] / $gain}]
    set q_mirror 0.0
    foreach round {1 2} {
        set q_dz [model::bisect [list model::rect_mean $folder $include $q_mirror] 0.0 400e-15 $mean]
        set q_mirror [model::bisect [list model::rect_rms $folder $include $q_dz] 0.0 5e-12 $rms]
    }
    return [list $q_dz $q_mirror]
}

# ---------------------------------------------------------------------------
# transistor sine
# ---------------------------------------------------------------------------

# 500 kHz, 250 mV peak after the trim and null, from the DC state of equal RMS
# as the rms bench starts, read as the limit of three 40 us windows
proc model::transistor_sine {sessionName} {
    upvar 1 $sessionName session
    variable sine_start_s
    variable sine_window_s
    set dc_rms [expr {0.25 / sqrt(2.0)}]
    set windows {}
    set measures {}
    foreach index {0 1 2} {
        set from [expr {$sine_start_s + $index * $sine_window_s}]
        set to [expr {$from + $sine_window_s}]
        lappend measures "meas tran window$index avg i(vout) from=$from to=$to"
    }
    set stop [expr {$sine_start_s + 3 * $sine_window_s}]
    set text [spice::command session [join [concat [list \
        "alter vinp dc=[expr {0.5 + $dc_rms / 2.0}]" \
        "alter vinn dc=[expr {0.5 - $dc_rms / 2.0}]" \
        "tran 40n $stop $sine_start_s"] $measures] "\n"]]
    set readings [lmap index {0 1 2} {expr {[spice::value $text window$index] * 1e6}}]
    puts stderr [format "transistor sine windows: %s uA" [join [lmap value $readings {format %.5f $value}] ", "]]
    return [measure::limit {*}$readings]
}

# ---------------------------------------------------------------------------
# one corner
# ---------------------------------------------------------------------------

# trim, null and (with sine set) the transistor sine, then the block runs, the
# fits and the parameters; returns the parameters and the figures
proc model::extract {folder header netlist corner temp vdd sine} {
    variable startup_us
    variable step_ns
    if {![dict exists $startup_us $corner]} {
        error "no transistor start-up figure for corner '$corner'"
    }
    set figures [dict create]
    set clock [clock seconds]

    # production trim and null, then the transistors' own readings at the corner
    set session [converter::start [file join $folder converter] $header $netlist]
    try {
        lassign [converter::trim session] code residual
        lassign [converter::null session] offset_code offset_residual
        converter::condition session $temp $vdd
        converter::set_test session 0
        set dc_rms [expr {0.25 / sqrt(2.0)}]
        foreach sign {1 -1} name {dc_positive_ua dc_negative_ua} {
            converter::set_dc session [expr {$sign * $dc_rms}]
            dict set figures $name [converter::iout_ua session]
        }
        if {$sine} {
            dict set figures iout_transistors_ua [model::transistor_sine session]
        }
    } finally {
        spice::close_session session
    }
    dict set figures code $code
    dict set figures offset_code $offset_code
    puts stderr [format "trim code %d, offset code %+d (%d s)" $code $offset_code [expr {[clock seconds] - $clock}]]

    set core [model::core [file join $folder core] $header $netlist $vdd $code]
    puts stderr [format "core table (%d s)" [expr {[clock seconds] - $clock}]]
    set front [model::front [file join $folder front] $header $netlist $vdd]
    set rect [model::rect [file join $folder rect] $header $netlist $vdd]
    puts stderr [format "front and rect (%d s)" [expr {[clock seconds] - $clock}]]

    set parameters [dict merge [model::front_parameters $front $rect] [model::core_parameters $core $code $vdd]]
    dict set parameters rect_floor_na 10.0
    dict set parameters core_q_fc 0.0
    dict set parameters rect_qdz_fc 0.0
    dict set parameters rect_qmirror_fc 0.0
    dict set parameters t_start_us 0.0
    dict set parameters return_ratio 1.0
    dict set parameters iw_q_pc 0.0

    # fits: rect charges, then the start delay
    set include [file join $folder issrim_params.svh]
    set icarus [file join $folder icarus]
    model::write_include $include $parameters "$corner, model bench fit"
    lassign [model::fit_rect $icarus $include $rect [dict get $parameters rect_gain]] q_dz q_mirror
    dict set parameters rect_qdz_fc [expr {$q_dz * 1e15}]
    dict set parameters rect_qmirror_fc [expr {$q_mirror * 1e15}]
    model::write_include $include $parameters "$corner, model bench fit"
    set fitted [model::rect_run $icarus $include $q_dz $q_mirror]

    # The Iw return against IOUT in the closed loop, which the TEST-mode table
    # does not see, fitted so that the model's DC reading at 176.8 mV, at the
    # trim and offset codes, matches the transistors'. IOUT goes about as the
    # inverse square root of the ratio.
    set want [expr {([dict get $figures dc_positive_ua] + [dict get $figures dc_negative_ua]) / 2.0}]
    set ratio 1.0
    foreach round {1 2 3} {
        dict set parameters return_ratio $ratio
        model::write_include $include $parameters "$corner, model bench fit"
        set run [model::macro_run $icarus $include [list vdd=$vdd trim=$code ofs=$offset_code \
            peak=0.25 first=500e3 settle=10e-6 average=2e-6]]
        set got [expr {([dict get $run dc_positive_ua] + [dict get $run dc_negative_ua]) / 2.0}]
        set ratio [expr {$ratio * ($got / $want) ** 2}]
    }
    dict set parameters return_ratio $ratio
    model::write_include $include $parameters "$corner, model bench fit"

    # The Iw mirror's gate charge, fitted by halving so that the model's
    # start-up at 25 mV and the logic's reset codes matches the transistors';
    # the start delay takes only what the charge cannot give.
    set base [list vdd=$vdd trim=20 ofs=0 peak=0.025 first=50e3]
    set want [dict get $startup_us $corner]
    set low 0.0
    set high 20.0
    foreach {q name} [list $high high] {
        dict set parameters iw_q_pc $q
        model::write_include $include $parameters "$corner, model bench fit"
        lassign [model::startup_run $icarus $include $base] at_high
        if {$at_high < $want} {
            set low $high
        }
    }
    for {set index 0} {$index < 12 && $low < $high} {incr index} {
        set middle [expr {0.5 * ($low + $high)}]
        dict set parameters iw_q_pc $middle
        model::write_include $include $parameters "$corner, model bench fit"
        lassign [model::startup_run $icarus $include $base] settle
        if {$settle < $want} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict set parameters iw_q_pc [expr {0.5 * ($low + $high)}]
    model::write_include $include $parameters "$corner, model bench fit"
    lassign [model::startup_run $icarus $include $base] plain
    # the 5% point jumps where the output's overshoot meets the band, so a
    # delay is added only where the charge leaves the start-up over 2% short
    dict set parameters t_start_us [expr {$want - $plain > 0.02 * $want ? $want - $plain : 0.0}]
    model::write_include $include $parameters "$corner, model bench of signoff/issrim.toml, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    lassign [model::startup_run $icarus $include $base] startup
    lassign [model::startup_run $icarus $include [list vdd=$vdd trim=20 ofs=0 peak=0.25 first=50e3]] startup_full
    puts stderr [format "fits (%d s)" [expr {[clock seconds] - $clock}]]

    model::write_parameters [file join $folder parameters.txt] $parameters \
        "Issrim model parameters, corner $corner ($temp C, $vdd V), from the model bench's block runs\nwritten by tcl/model.tcl on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"

    # figures of the parameters
    dict set figures gm_uav [dict get $parameters gm_uav]
    dict set figures k_per_v2 [dict get $parameters k_per_v2]
    dict set figures ios_na [dict get $parameters ios_na]
    dict set figures ofs_step_na [dict get $parameters ofs_step_na]
    dict set figures bleed_na [dict get $parameters bleed_na]
    dict set figures tau_us [dict get $parameters lpf_tau_us]
    dict set figures pole_hz [dict get $parameters lpf_pole_hz]
    dict set figures rl_kohm [dict get $parameters lpf_rl_kohm]
    dict set figures core_clip_ua [dict get $parameters core_clip_ua]
    dict set figures copy_clip_ua [dict get $parameters copy_clip_ua]
    dict set figures rect_qdz_fc [dict get $parameters rect_qdz_fc]
    dict set figures rect_qmirror_fc [dict get $parameters rect_qmirror_fc]
    dict set figures t_start_us [dict get $parameters t_start_us]
    dict set figures return_ratio [dict get $parameters return_ratio]
    dict set figures iw_q_pc [dict get $parameters iw_q_pc]
    dict set figures startup_full_model_us $startup_full
    dict set figures startup_model_us $startup
    dict set figures startup_transistors_us [dict get $startup_us $corner]

    # the rect's six points, transistors against the fitted model, % of the ideal mean
    set gain [dict get $parameters rect_gain]
    set index 0
    foreach frequency {35k 500k} {
        foreach peak {0.1 1 10} name {0p1 1 10} {
            set ideal [expr {2.0 / acos(-1) * $peak}]
            dict set figures rect_loss_${name}ua_${frequency}_pct \
                [expr {(1.0 - [dict get $rect mean_${peak}_$frequency] / $gain / $ideal) * 100.0}]
            dict set figures rect_model_loss_${name}ua_${frequency}_pct \
                [expr {(1.0 - [dict get $fitted mean_$index] / $ideal) * 100.0}]
            incr index
        }
    }

    # worst core error on the Iw grid within the sine's range (Ix/Iw up to 1.5, Iw 5 and 10 uA), % of Iw
    set worst 0.0
    foreach iw [dict get $parameters core_iw_ua] {
        set count [llength [dict get $parameters core_ratio]]
        set first [expr {[lsearch -exact -real [dict get $parameters core_iw_ua] $iw] * $count}]
        foreach ratio [dict get $parameters core_ratio] value [lrange [dict get $parameters core_error] \
                $first [expr {$first + $count - 1}]] {
            if {$iw >= 5 && $ratio <= 1.5} {
                set worst [expr {max($worst, abs($value))}]
            }
        }
    }
    dict set figures core_err_pct [expr {$worst * 100.0}]

    dict set figures extract_s [expr {[clock seconds] - $clock}]
    return [list $parameters $figures $include]
}

# the model on the 500 kHz, 250 mV peak sine at the trim and offset codes
proc model::model_sine {folder include vdd code offset_code} {
    return [model::macro_run $folder $include [list vdd=$vdd trim=$code ofs=$offset_code \
        peak=0.25 first=500e3 settle=500e-6 average=100e-6]]
}

# ---------------------------------------------------------------------------
# sign-off bench
# ---------------------------------------------------------------------------

proc model::bench {} {
    foreach name {DIR HEADER NETLIST CORNER TEMP VDD} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    lassign [model::extract $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        $::env(SIGNOFF_CORNER) $::env(SIGNOFF_TEMP) $vdd 1] parameters figures include

    set run [model::model_sine [file join $folder icarus] $include $vdd \
        [dict get $figures code] [dict get $figures offset_code]]
    set model [dict get $run iout_ua]
    set transistors [dict get $figures iout_transistors_ua]
    dict set figures iout_model_ua $model
    dict set figures dc_model_ua [dict get $run dc_positive_ua]
    dict set figures agree_pct [expr {abs($model - $transistors) / $transistors * 100.0}]
    # the shortened transistor sine's own RMS error, to set beside the rms row
    dict set figures sine_err_pct [measure::rms_error $transistors \
        [dict get $figures dc_positive_ua] [dict get $figures dc_negative_ua]]
    dict set figures model_err_pct [measure::rms_error $model \
        [dict get $run dc_positive_ua] [dict get $run dc_negative_ua]]

    foreach name [concat {agree_pct sine_err_pct model_err_pct iout_model_ua iout_transistors_ua dc_model_ua dc_positive_ua dc_negative_ua code offset_code} \
            [lsort [lsearch -all -inline -not -regexp [dict keys $figures] {^(agree_pct|sine_err_pct|model_err_pct|iout_model_ua|iout_transistors_ua|dc_model_ua|dc_positive_ua|dc_negative_ua|code|offset_code)$}]]] {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

# ---------------------------------------------------------------------------
# parameter files of the model
# ---------------------------------------------------------------------------

# Copies each corner's include from the model bench runs' spec folders
# (spec/model/CORNER/issrim_params.svh, the first folder that holds the corner)
# to model/issrim_CORNER.svh, which make model and, for tt, the model's
# default read. Every corner must be there.
proc model::install {specs} {
    variable root
    foreach corner {tt ss_cold ff_hot} {
        set source [file join [lindex $specs 0] model $corner issrim_params.svh]
        foreach spec $specs {
            if {[file exists [file join $spec model $corner issrim_params.svh]]} {
                set source [file join $spec model $corner issrim_params.svh]
                break
            }
        }
        set text [spice::read_file $source "run the model bench at $corner first"]
        if {![regexp {`define ISSRIM_PARAMETERS "[^"]*model bench of} $text]} {
            error "$source is not a finished model bench fit"
        }
        set target [file join $root model issrim_$corner.svh]
        regsub {// issrim_params\.svh} $text "// issrim_$corner.svh" text
        set handle [open $target w]
        puts -nonewline $handle $text
        close $handle
        puts "model/issrim_$corner.svh from $source"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            bench   { model::bench }
            install { model::install [lrange $argv 1 end] }
            default { error "usage: model.tcl bench | install SPEC_FOLDER..." }
        }
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
}

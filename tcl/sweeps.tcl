#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sweeps.tcl   crest-factor and dynamic-range sweeps of the real-number model
# ---------------------------------------------------------------------------

# make model runs this. Each corner's parameters come from the include that the
# model bench wrote at that corner (model/issrim_<corner>.svh). Every point runs
# the model in Icarus from a DC input of equal RMS, then the signal, and reads
# IOUT against DC of both polarities, as the rms bench reads the transistors.
# Writes doc/model_sweeps.rst and doc/plots/model_crest.png and
# doc/plots/model_range.png (gnuplot).

set sweeps_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $sweeps_root tcl measure.tcl]
source [file join $sweeps_root tcl model_io.tcl]
source [file join $sweeps_root tcl gnuplot.tcl]

namespace eval sweeps {
    variable root $::sweeps_root
    variable work [file join $::sweeps_root build model]
    variable jobs 6

    # corner, supply, parameter include; the trim is at 27 C and 1.8 V
    variable corners {
        tt      1.8  model/issrim_tt.svh
        ss_cold 1.62 model/issrim_ss_cold.svh
        ff_hot  1.98 model/issrim_ff_hot.svh
    }
    # reading limits of the specification, % of reading
    variable limit {tt 3.0 ss_cold 5.0 ff_hot 5.0}

    # crest-factor cases at 250 mV peak: name, plusargs
    # Tones are in phase, from 40 kHz at 40 kHz or 10 kHz spacing; bipolar
    # pulse trains repeat at 50 kHz with 50 ns edges; the multicarrier symbol
    # holds 36 carriers at 10 kHz spacing from 40 kHz with fixed-seed phases.
    variable crest_cases {
        "sine 500 kHz"                       {first=500e3}
        "sine 35 kHz"                        {first=35e3}
        "2 tones, 40-80 kHz"                 {first=40e3 step=40e3 tones=2}
        "3 tones, 40-120 kHz"                {first=40e3 step=40e3 tones=3}
        "4 tones, 40-160 kHz"                {first=40e3 step=40e3 tones=4}
        "6 tones, 40-240 kHz"                {first=40e3 step=40e3 tones=6}
        "8 tones, 40-320 kHz"                {first=40e3 step=40e3 tones=8}
        "12 tones, 40-480 kHz"               {first=40e3 step=40e3 tones=12}
        "25 tones, 40-280 kHz"               {first=40e3 step=10e3 tones=25}
        "47 tones, 40-500 kHz"               {first=40e3 step=10e3 tones=47}
        "pulses 5 us, 50 kHz"                {first=50e3 width=5e-6}
        "pulses 2.5 us, 50 kHz"              {first=50e3 width=2.5e-6}
        "pulses 1.1 us, 50 kHz"              {first=50e3 width=1.1e-6}
        "pulses 0.4 us, 50 kHz"              {first=50e3 width=0.4e-6}
        "pulses 0.2 us, 50 kHz"              {first=50e3 width=0.2e-6}
        "pulses 0.1 us, 50 kHz"              {first=50e3 width=0.1e-6}
        "multicarrier, 36 carriers, seed 1"  {first=40e3 step=10e3 tones=36 seed=1}
    }

    # dynamic range: sine peaks in mV and frequencies
    variable range_peaks_mv {2.5 5 10 25 50 100 250}
    variable range_freqs    {35e3 100e3 500e3}
}

# defines of a parameter include, as a dict of name to text
proc sweeps::defines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach {-> name value} [regexp -all -inline -line {^`define\s+(\w+)\s+(.*?)\s*$} $text] {
        dict set result $name $value
    }
    foreach name {ISSRIM_PARAMETERS ISSRIM_CORE_CODE ISSRIM_I_OS ISSRIM_OFS_STEP} {
        if {![dict exists $result $name]} {
            error "$path defines no $name"
        }
    }
    return $result
}

# the production codes: the trim code of the core table, and the offset code
# that nulls the measured ix offset, as the null search does
proc sweeps::codes {defines} {
    set code [expr {int(round([dict get $defines ISSRIM_CORE_CODE]))}]
    set offset [expr {-[dict get $defines ISSRIM_I_OS] / [dict get $defines ISSRIM_OFS_STEP]}]
    set offset [expr {max(-31, min(31, int(round($offset))))}]
    return [list $code $offset]
}

# compile the model once a corner
proc sweeps::compile {corner include} {
    variable root
    variable work
    set binary [file join $work $corner.vvp]
    set here [pwd]
    cd $root
    try {
        if {[catch {exec iverilog -g2012 -Wall -o $binary -s issrim_bench $include \
                model/issrim_model.sv model/issrim_bench.sv 2>@1} message]} {
            error "iverilog failed for $corner: $message"
        }
    } finally {
        cd $here
    }
    return $binary
}

# run every job, a list of key, binary and plusargs, at most jobs at once;
# returns key to output
proc sweeps::run_all {list} {
    variable jobs
    variable pending $list
    variable running 0
    variable outputs [dict create]
    variable failures {}
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set pending [lassign $pending key binary plusargs]
            set channel [open |[concat [list vvp -n $binary] [lmap argument $plusargs {set argument "+$argument"}] [list 2>@1]] r]
            fconfigure $channel -blocking 0
            dict set outputs $key ""
            fileevent $channel readable [list sweeps::collect $channel $key]
            incr running
        }
        vwait sweeps::running
    }
    if {[llength $failures] > 0} {
        error "model runs failed: [join $failures {; }]"
    }
    return $outputs
}

proc sweeps::collect {channel key} {
    variable outputs
    variable running
    variable failures
    dict append outputs $key [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend failures "$key: $message"
        }
        incr running -1
    }
}

# signed error of the reading against the mean of the two DC readings, and the
# worse of the two, % of reading
proc sweeps::errors {result} {
    set sine [dict get $result iout_ua]
    set positive [dict get $result dc_positive_ua]
    set negative [dict get $result dc_negative_ua]
    set mean [expr {($positive + $negative) / 2.0}]
    return [list [expr {($sine - $mean) / $mean * 100.0}] [measure::rms_error $sine $positive $negative]]
}

proc sweeps::main {} {
    variable root
    variable work
    variable corners
    variable limit
    variable crest_cases
    variable range_peaks_mv
    variable range_freqs
    foreach tool {iverilog vvp gnuplot} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    file mkdir $work

    # jobs
    set list {}
    set titles [dict create]
    foreach {corner vdd include} $corners {
        set defines [sweeps::defines [file join $root $include]]
        dict set titles $corner [string trim [dict get $defines ISSRIM_PARAMETERS] {"}]
        lassign [sweeps::codes $defines] code offset
        set binary [sweeps::compile $corner $include]
        set base [list vdd=$vdd trim=$code ofs=$offset peak=0.25 settle=500e-6 average=100e-6]
        set index 0
        foreach {name plusargs} $crest_cases {
            lappend list [list crest $corner $index] $binary [concat $base $plusargs]
            incr index
        }
        foreach frequency $range_freqs {
            foreach peak $range_peaks_mv {
                lappend list [list range $corner $frequency $peak] $binary \
                    [concat [lreplace $base 3 3 peak=[expr {$peak / 1000.0}]] [list first=$frequency]]
            }
        }
    }
    set outputs [sweeps::run_all $list]
    set names {iout_ua dc_positive_ua dc_negative_ua vrms_mv crest}

    # crest table and curves
    set crest_rows {}
    foreach {corner vdd include} $corners {
        set data [open [file join $work crest_$corner.dat] w]
        set index 0
        foreach {name plusargs} $crest_cases {
            set result [model::read_result [dict get $outputs [list crest $corner $index]] $names]
            lassign [sweeps::errors $result] signed worse
            set beyond [expr {$worse > [dict get $limit $corner] ? "beyond" : ""}]
            lappend crest_rows [list $corner $name [dict get $result crest] [dict get $result vrms_mv] $signed $beyond]
            puts $data [format "%.4f %.4f" [dict get $result crest] $signed]
            incr index
        }
        close $data
    }

    # dynamic-range table and curves
    set range_rows {}
    foreach {corner vdd include} $corners {
        foreach frequency $range_freqs {
            set data [open [file join $work range_${corner}_[expr {int($frequency / 1e3)}]k.dat] w]
            foreach peak $range_peaks_mv {
                set result [model::read_result [dict get $outputs [list range $corner $frequency $peak]] $names]
                lassign [sweeps::errors $result] signed worse
                set beyond [expr {$worse > [dict get $limit $corner] ? "beyond" : ""}]
                lappend range_rows [list $corner [expr {int($frequency / 1e3)}] $peak [dict get $result iout_ua] $signed $beyond]
                puts $data [format "%.4f %.4f" $peak $signed]
            }
            close $data
        }
    }

    sweeps::write_table [file join $root doc model_sweeps.rst] $titles $crest_rows $range_rows
    sweeps::plots $titles
    set beyond [llength [lsearch -all -index 5 -exact [concat $crest_rows $range_rows] beyond]]
    puts "make model: [llength $crest_rows] crest-factor and [llength $range_rows] dynamic-range points, $beyond beyond 3% at tt or 5% at a corner"
    puts "make model: doc/model_sweeps.rst, doc/plots/model_crest.png, doc/plots/model_range.png"
}

proc sweeps::write_table {path titles crest_rows range_rows} {
    variable corners
    set lines [list \
        ".. [string repeat - 75]" \
        ".. model_sweeps.rst   crest-factor and dynamic-range sweeps of the model" \
        ".. [string repeat - 75]" \
        ".. Written by tcl/sweeps.tcl (make model). Do not edit by hand." \
        "" \
        "==========================" \
        "Issrim model sweeps" \
        "==========================" \
        "" \
        "1 Conditions" \
        "============" \
        "" \
        "Every figure here comes from the real-number model in Icarus, not from" \
        "the transistors. The parameters at each corner are those that the model" \
        "bench measured on the transistors with the extracted core:" \
        ""]
    foreach {corner vdd include} $corners {
        lappend lines "- $corner: `$include`, [dict get $titles $corner]."
    }
    lappend lines "" \
        "Each point starts from a DC input of equal RMS, runs the signal for" \
        "500 us and averages whole periods over at least 100 us. The error is the" \
        "reading against the mean of the DC readings of both polarities, in % of" \
        "reading. A point whose worse error against either polarity exceeds 3% at" \
        "tt or 5% at ss_cold or ff_hot is marked beyond in the last column; no" \
        "point is dropped." \
        "" \
        "2 Crest factor" \
        "==============" \
        "" \
        "The table below gives every waveform at 250 mV peak." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Corner" \
        "     - Waveform" \
        "     - Crest factor" \
        "     - RMS (mV)" \
        "     - Error (%)" \
        "     - Limit"
    foreach row $crest_rows {
        lassign $row corner name crest vrms signed beyond
        lappend lines "   * - $corner" "     - $name" [format "     - %.2f" $crest] [format "     - %.2f" $vrms] \
            [format "     - %+.2f" $signed] "     - [expr {$beyond eq {} ? {within} : {beyond}}]"
    }
    lappend lines "" \
        "3 Dynamic range" \
        "===============" \
        "" \
        "The table below gives sines from 2.5 to 250 mV peak at 35, 100 and 500 kHz." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Corner" \
        "     - Frequency (kHz)" \
        "     - Peak (mV)" \
        "     - IOUT (uA)" \
        "     - Error (%)" \
        "     - Limit"
    foreach row $range_rows {
        lassign $row corner frequency peak iout signed beyond
        lappend lines "   * - $corner" "     - $frequency" "     - $peak" [format "     - %.4f" $iout] \
            [format "     - %+.2f" $signed] "     - [expr {$beyond eq {} ? {within} : {beyond}}]"
    }
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# one PNG in doc/plots
proc sweeps::draw {name settings plot} {
    variable root
    variable work
    gnuplot::png $work [file join $root doc plots] $name $settings $plot
}

proc sweeps::plots {titles} {
    variable work
    variable corners
    variable range_freqs
    set curves {}
    foreach {corner vdd include} $corners {
        lappend curves "'[file join $work crest_$corner.dat]' using 1:2 with points pt 7 title '$corner'"
    }
    sweeps::draw model_crest {set xlabel 'crest factor, 250 mV peak'
set ylabel 'error (% of reading), model'
set title 'Real-number model (make model), parameters from the model bench'
set key top left} [join $curves {, }]
    set curves {}
    foreach {corner vdd include} $corners {
        foreach frequency $range_freqs {
            set k [expr {int($frequency / 1e3)}]
            lappend curves "'[file join $work range_${corner}_${k}k.dat]' using 1:2 with linespoints title '$corner, $k kHz'"
        }
    }
    sweeps::draw model_range {set xlabel 'sine peak (mV)'
set logscale x
set ylabel 'error (% of reading), model'
set title 'Real-number model (make model), parameters from the model bench'
set key top right} [join $curves {, }]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweeps::main} message]} {
        puts stderr "make model: $message"
        exit 1
    }
}

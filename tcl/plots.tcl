#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plots.tcl   datasheet plots from a sign-off run's logs
# ---------------------------------------------------------------------------

# Reads the spec folder of a sign-off run, by default build/signoff/issrim/spec
# (its core_error and startup runs), and writes doc/plots/core_error.png and
# doc/plots/startup.png with gnuplot.
# Usage: plots.tcl [SPEC_FOLDER] [PLOT...]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl gnuplot.tcl]
set spec [file join $root build signoff issrim spec]
if {$argc > 0 && [file isdirectory [lindex $argv 0]]} {
    set spec [file normalize [lindex $argv 0]]
    set argv [lrange $argv 1 end]
    set argc [llength $argv]
}
set output [file join $root doc plots]
set work [file join $root build plots]
file mkdir $output $work

# the run that a plot comes from, named in its title
proc title {} {
    global spec root
    set name [string map [list "$root/" ""] $spec]
    return "signoff run in $name, extracted core, [clock format [file mtime $spec] -format %Y-%m-%d -gmt 1]"
}

# one PNG in doc/plots, titled with the run it comes from
proc draw {name settings plot} {
    global work output
    gnuplot::png $work $output $name "set title '[title]'\n$settings" $plot
}

# core error after trim against Ix, one curve a corner
proc plot_core_error {} {
    global spec work
    set curves {}
    foreach corner {tt ss_cold ff_hot} {
        set text [spice::read_file [file join $spec core_error $corner command.log] "run the sign-off first"]
        set code [lindex [regexp -inline -line {^code = (\d+)} $text] 1]
        set data [file join $work core_error_$corner.dat]
        set handle [open $data w]
        foreach {-> ix error} [regexp -all -inline -line "^sweep code +$code: ix +(\\S+) uA +iout +\\S+ uA +error +(\\S+) uA" $text] {
            puts $handle "$ix $error"
        }
        close $handle
        lappend curves "'$data' using 1:2 with linespoints title '$corner, code $code'"
    }
    draw core_error {set xlabel 'Ix (uA), Iw = 10 uA'
set ylabel 'IOUT - Ix*Ix/Iw (uA)'
set yrange [-0.35:0.35]
set key bottom left} "0.3 with lines dashtype 2 lc rgb 'red' title 'limit', -0.3 with lines dashtype 2 lc rgb 'red' notitle, [join $curves {, }]"
}

# start-up from the EN pin's edge
# The waveform's EN column reaches the corner's supply, so half its top is the
# pin's threshold.
proc plot_startup {} {
    global spec work
    set curves {}
    foreach corner {tt ss_cold ff_hot} {
        set record [file join $spec startup $corner startup.dat]
        spice::read_file $record "run the sign-off first"
        lassign [measure::read_columns $record {time iout en}] times iout enable
        set enabled [measure::crossing $times $enable [expr {[tcl::mathfunc::max {*}$enable] / 2.0}] rise]
        set data [file join $work startup_$corner.dat]
        set handle [open $data w]
        foreach t $times value $iout {
            puts $handle [format "%.4f %.5f" [expr {($t - $enabled) * 1e6}] [expr {$value * 1e6}]]
        }
        close $handle
        lappend curves "'$data' using 1:2 with lines title '$corner'"
    }
    draw startup {set xlabel 'time from the EN edge (us)'
set ylabel 'IOUT (uA), 25 mV peak 50 kHz input'
set xrange [-100:1500]
set arrow from 400, graph 0 to 400, graph 1 nohead dashtype 2 lc rgb 'red'
set label 'limit 400 us' at 410, graph 0.1
set key top right} [join $curves {, }]
}

set plots [expr {$argc > 0 ? $argv : {core_error startup}}]
foreach name $plots {
    if {$name ni {core_error startup}} {
        puts stderr "plots.tcl: no plot named '$name'"
        exit 1
    }
}
foreach name $plots {
    plot_$name
}

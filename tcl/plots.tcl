#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plots.tcl   datasheet plots from a sign-off run's logs
# ---------------------------------------------------------------------------

# Reads build/signoff/issrim/spec (core_error and startup runs) and writes
# doc/plots/core_error.png and doc/plots/startup.png with gnuplot.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
set spec [file join $root build signoff issrim spec]
set output [file join $root doc plots]
set work [file join $root build plots]
file mkdir $output $work

# one PNG through a gnuplot script in the work folder
proc draw {name settings plot} {
    global work output
    set script [file join $work $name.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $output $name.png]'
set grid
$settings
plot $plot"
    close $handle
    exec gnuplot $script
}

# core error after trim against Ix, one curve a corner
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

# start-up from enable
set curves {}
foreach corner {tt ss_cold ff_hot} {
    set data [file join $spec startup $corner startup.dat]
    spice::read_file $data "run the sign-off first"
    lappend curves "'$data' using (\$1*1e6):(\$2*1e6) with lines title '$corner'"
}
draw startup {set xlabel 'time (us), EN rises at 10 us'
set ylabel 'IOUT (uA), 25 mV peak 50 kHz input'
set key bottom right} [join $curves {, }]

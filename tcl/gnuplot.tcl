# ---------------------------------------------------------------------------
# gnuplot.tcl   one PNG plot through a gnuplot script
# ---------------------------------------------------------------------------

namespace eval gnuplot {}

# Writes NAME.gp in WORK and draws OUTPUT/NAME.png, 640 by 400, with a grid;
# SETTINGS are gnuplot lines before the plot command, PLOT its arguments.
proc gnuplot::png {work output name settings plot} {
    set script [file join $work $name.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $output $name.png]'
set grid
$settings
plot $plot"
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $name: $message"
    }
}

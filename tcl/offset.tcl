#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# offset.tcl   ix offset spread of gm and rect over mismatch
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] spice.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv samples folder
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
file mkdir $folder
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# cells, deck and the kit's compatibility mode
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $handle
spice::write_cells [file join $folder cells.spice] $root {bias gm rect}
set source [open [file join $root benches blocks front_offset.sp] r]
set bench [read $source]
close $source

# one batch run a sample, each with its own seed
set offsets {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    set deck [file join $folder offset_$seed.sp]
    set handle [open $deck w]
    puts $handle [regsub {\n\.include cells\.spice} $bench "\n.lib $library tt_mm\n.option seed=$seed\n.include cells.spice"]
    close $handle
    set text [exec sh -c "cd [file normalize $folder] && ngspice -b offset_$seed.sp" 2>@1]
    spice::check $text
    set positive [spice::value $text ix_positive]
    set negative [spice::value $text ix_negative]
    set offset [expr {($positive - $negative) / 2.0 * 1e6}]
    set error [expr {abs($offset) / min($positive, $negative) / 1e6 * 100.0}]
    lappend offsets $offset
    puts [format "sample %2d: ix %+.4f uA at +DC, %+.4f uA at -DC, offset %+.4f uA, error against the worse DC %.2f %%" \
        $seed [expr {$positive * 1e6}] [expr {$negative * 1e6}] $offset $error]
}
set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
set square 0.0
foreach offset $offsets {
    set square [expr {$square + ($offset - $mean) ** 2}]
}
puts [format "offset over %d samples: mean %+.4f uA, sigma %.4f uA" $samples $mean [expr {sqrt($square / ([llength $offsets] - 1))}]]

#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# mismatch.tcl   mismatch contributors, one device group at a time
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval mismatch {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The kit switches mismatch on for every device at once. A run-time copy of
    # each device subcircuit, renamed with this suffix and with the switch held
    # on, lets one group of instances draw mismatch while the rest stay nominal.
    variable suffix _mm
    variable devices {
        sky130_fd_pr__nfet_01v8_lvt models_fet.spice
        sky130_fd_pr__pfet_01v8     models_fet.spice
        sky130_fd_pr__res_high_po   models_resistors.spice
    }

    # untrimmed IOUT at the trim point
    variable benches {
        core {
            deck    core_spread.sp
            cells   {bias core_steer core_bias core lpf trimdac}
            figures {iout_15_ua iout_08_ua}
            groups {
                loop        {core {xm1a xm1b xm1r xm2a xm2b xm3a xm3b xm3c xm3d xm4a xm4b xm4c xm4d}}
                cascodes    {core {xq1a xq1b xqr}}
                trim_device {core {xk1a xk1b xkr}}
                iout_copy   {core {xfol xfos xpra xprc xpoa xpoc}}
                iw_pfet     {core {xpwa xpwb xpwc xpia xpib xpic xpie xpid xpa}}
                iw_nfet     {core {xnwa xnwb xnwc xnaa xnab xnac xnpa xnpb xnpc}}
                resistors   {core {xrl1 xrl2} core_amp {xrs1 xrs2 xrr1 xrr2}}
                copies      {core_amp {xcom xcoc xcrm xcrc}}
                amplifier   {core_amp {xtail xinp xinn xtop1 xtop2 xcas1 xcas2 xmir1 xmir2}}
                core_bias   {core_bias *}
                trimdac     {trimdac *}
                bias        {bias *}
            }
        }
    }
}

# kit device subcircuits with mismatch held on, renamed
proc mismatch::write_models {path} {
    variable devices
    variable suffix
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set handle [open $path w]
    try {
        foreach {device file} $devices {
            set source [open [file join $folder $file] r]
            set text [read $source]
            close $source
            if {![regexp -indices "(?n)^\\.subckt\\s+$device\\s" $text found]} {
                error "no subcircuit $device in $file"
            }
            set start [lindex $found 0]
            set stop [string first ".ends $device" $text $start]
            if {$stop < 0} {
                error "no end of subcircuit $device in $file"
            }
            set body [string range $text $start [expr {$stop + [string length ".ends $device"] - 1}]]
            set body [regsub -all "\\m$device\\M" $body $device$suffix]
            set body [regsub -all {\mMC_MM_SWITCH\M} $body 1]
            puts $handle $body
        }
    } finally {
        close $handle
    }
}

# cell netlists with one group's devices on the mismatched copies
# group: cell and instance list pairs; * takes every device of the cell
proc mismatch::write_cells {path cells group} {
    variable root
    variable devices
    variable suffix
    set handle [open $path w]
    set changed 0
    try {
        foreach cell $cells {
            set source [open [file join $root spice $cell.spice] r]
            set lines [split [read $source] "\n"]
            close $source
            set inside {}
            foreach line $lines {
                if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                    set inside $name
                } elseif {[regexp -nocase {^\.ends} $line]} {
                    set inside {}
                }
                if {$inside ne {} && [dict exists $group $inside] && [regexp -nocase {^(x\S+)\s} $line -> instance]} {
                    set chosen [dict get $group $inside]
                    if {$chosen eq "*" || [string tolower $instance] in [string tolower $chosen]} {
                        foreach {device file} $devices {
                            if {[regsub "\\s$device\\s" $line " $device$suffix " line]} {
                                incr changed
                                break
                            }
                        }
                    }
                }
                puts $handle $line
            }
        }
    } finally {
        close $handle
    }
    return $changed
}

proc mismatch::code_levels {code} {
    set levels {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend levels code$bit [expr {(($code >> $bit) & 1) ? 1.8 : 0.0}]
    }
    return $levels
}

# one group, one seed: the bench's figures
proc mismatch::run {folder bench seed code} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set handle [open [file join $folder header.spice] w]
    puts $handle ".lib $library tt\n.include models_mm.spice\n.option seed=$seed"
    foreach {name level} [mismatch::code_levels $code] {
        puts $handle ".param $name=$level"
    }
    close $handle
    set text [exec sh -c "cd [file normalize $folder] && ngspice -b [dict get $bench deck] 2>&1"]
    spice::check $text
    set values {}
    foreach figure [dict get $bench figures] {
        lappend values [spice::value $text $figure]
    }
    return $values
}

proc mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value - $mean))}]
    }
    return [list $mean [expr {sqrt($square / max(1, $count - 1))}] $worst]
}

proc mismatch::main {arguments} {
    variable benches
    variable root
    lassign $arguments name samples folder code only
    if {$name eq "" || ![dict exists $benches $name]} {
        error "usage: mismatch.tcl BENCH SAMPLES FOLDER ?CODE? ?GROUP?; benches: [dict keys $benches]"
    }
    if {![string is integer -strict $samples] || $samples < 2} {
        error "samples must be an integer of 2 or more, not '$samples'"
    }
    if {$code eq ""} {
        set code 16
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set bench [dict get $benches $name]
    set groups [dict get $bench groups]
    if {$only ne ""} {
        set groups [dict create $only [dict get $groups $only]]
    }
    dict set groups nominal {}

    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    mismatch::write_models [file join $folder models_mm.spice]
    file copy -force [file join $root benches blocks [dict get $bench deck]] $folder

    puts [format "%-12s %-12s %10s %10s %10s" group figure mean sigma worst]
    dict for {group members} $groups {
        set changed [mismatch::write_cells [file join $folder cells.spice] [dict get $bench cells] $members]
        if {$group ne "nominal" && $changed == 0} {
            error "group $group names no device"
        }
        set columns {}
        set count [expr {$group eq "nominal" ? 1 : $samples}]
        for {set seed 1} {$seed <= $count} {incr seed} {
            set values [mismatch::run $folder $bench $seed $code]
            for {set index 0} {$index < [llength $values]} {incr index} {
                dict lappend columns $index [lindex $values $index]
            }
        }
        foreach figure [dict get $bench figures] index [dict keys $columns] {
            set values [dict get $columns $index]
            if {$group eq "nominal"} {
                puts [format "%-12s %-12s %10.4f" $group $figure [lindex $values 0]]
                continue
            }
            lassign [mismatch::statistics $values] mean sigma worst
            puts [format "%-12s %-12s %10.4f %10.4f %10.4f" $group $figure $mean $sigma $worst]
        }
        flush stdout
    }
}

# run as a script, not when sourced by tcl/offset.tcl
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

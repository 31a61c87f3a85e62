#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# offset.tcl   ix offset of gm and rect over mismatch, nulled and by group
# ---------------------------------------------------------------------------

set offset_dir [file dirname [file normalize [info script]]]
source [file join $offset_dir spice.tcl]
source [file join $offset_dir trim.tcl]
source [file join $offset_dir mismatch.tcl]

namespace eval offset {
    variable root [file dirname $::offset_dir]
    variable cells {bias gm rect offsetdac}
    variable vdd 1.8
    # the RMS of a 250 mV peak sine
    variable dc_v 0.1767767
    variable full_scale_ua 7.07

    # One group at a time draws mismatch on the renamed device copies of
    # tcl/mismatch.tcl. Every instance still draws in netlist order, so each
    # group sees its draws of the full run.
    variable groups {
        dividers          {gm {XDP1 XDP2 XDP3 XDN1 XDN2 XDN3}}
        degeneration      {gm {XRDP XRDN}}
        input_pair        {gm {XMP XMN}}
        tail_mirror       {gm {XTD XTP XTN}}
        rect_mirror       {rect_in {XM1 XM2 XMC1 XMC2}}
        rect_mirror_res   {rect_in {XRM1 XRM2}}
        rect_bias         {rect_in {XBN XBP XCP XCD XRB XVP XVD XRZ}}
        amplifier_pair    {rect_amp {XTA XTB XRT XA1 XA2 XQ1 XQ2}}
        amplifier_outputs {rect_amp {XON XOG XSN XSG XLN XLG XGN XGG}}
        class_b_mirrors   {rect_out {XMN XDNA XRDNA XDNB XRDNB XCN XRCN XKN XMG XDGA XRDGA XDGB XRDGB XCG XRCG XKG}}
        gate_stacks       {rect_out {XKAN XKBN XAN XRN XRRN XRKN XKAG XKBG XAG XRG XRRG XRKG}}
        standing_replica  {rect_out {XKAR XKBR XAR XRR XRRR XRKR XMRC XMR XDRA XRDRA XDRB XRDRB XCRA XRCRA XCRB XRCRB XKR XYD XYO}}
        sum_mirror        {rect_out {XSUM XSC XOUT XPBS XPB XRPB}}
        power_down_hold   {rect_out {XOFP XOFN XONN XONP XSUP}}
        bias              {bias *}
        offset_dac        {offsetdac *}
    }
}

# ---------------------------------------------------------------------------
# run folder
# ---------------------------------------------------------------------------

proc offset::library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $library]} {
        error "no SKY130 model library at $library"
    }
    return $library
}

proc offset::prepare {folder} {
    variable root
    file mkdir $folder
    file copy -force [file join $root benches blocks front_offset.sp] $folder
    return [file join $folder front_offset.sp]
}

proc offset::write_header {folder section seed {models {}}} {
    set handle [open [file join $folder header.spice] w]
    puts $handle ".lib [offset::library] $section\n.option seed=$seed"
    if {$models ne {}} {
        puts $handle ".include [file normalize $models]"
    }
    close $handle
}

# cell netlists with the chosen devices on the mismatched copies
# chosen: subcircuit and instance list pairs, * for every device of one
proc offset::write_cells {path chosen} {
    variable cells
    return [mismatch::write_cells $path $cells $chosen]
}

# ---------------------------------------------------------------------------
# measurements in one session
# ---------------------------------------------------------------------------

proc offset::set_code {sessionName code} {
    upvar 1 $sessionName session
    variable vdd
    spice::command session [trim::offset_alters $code $vdd]
}

# ix in uA for DC inputs of both polarities
proc offset::ix_pair {sessionName} {
    upvar 1 $sessionName session
    variable dc_v
    set pair {}
    foreach sign {1 -1} {
        set half [expr {$sign * $dc_v / 2.0}]
        set commands [join [list \
            "alter vinp dc=[expr {0.5 + $half}]" \
            "alter vinn dc=[expr {0.5 - $half}]" \
            "op" \
            "print i(vix)"] "\n"]
        lappend pair [expr {[spice::measure session $commands i(vix)] * 1e6}]
    }
    return $pair
}

# half the difference between the polarities, and the error against the worse one
proc offset::figures {pair} {
    lassign $pair positive negative
    if {$positive <= 0 || $negative <= 0} {
        error "ix must be positive at both polarities, not $positive and $negative uA"
    }
    set offset [expr {($positive - $negative) / 2.0}]
    return [list $offset [expr {abs($offset) / min($positive, $negative) * 100.0}]]
}

# the null search's plant: ix difference between the polarities for one code
proc offset::null_residual {sessionName code} {
    upvar #0 $sessionName session
    offset::set_code session $code
    lassign [offset::ix_pair session] positive negative
    return [expr {$positive - $negative}]
}

proc offset::worst {values} {
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

# each sample before and after the null, DAC at code 0 before
proc offset::null_run {samples folder} {
    variable full_scale_ua
    set deck [offset::prepare $folder]
    offset::write_cells [file join $folder cells.spice] {}
    set before {}
    set after {}
    set errors_before {}
    set errors_after {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        offset::write_header $folder tt_mm $seed
        set session [spice::open_session $deck]
        try {
            offset::set_code session 0
            lassign [offset::figures [offset::ix_pair session]] offset_0 error_0
            set ::offset::searching $session
            lassign [trim::null [list offset::null_residual ::offset::searching]] code
            set session $::offset::searching
            offset::set_code session $code
            lassign [offset::figures [offset::ix_pair session]] offset_1 error_1
        } finally {
            spice::close_session session
        }
        lappend before $offset_0
        lappend after $offset_1
        lappend errors_before $error_0
        lappend errors_after $error_1
        puts [format "sample %2d: offset %+.4f uA (%.2f %%), code %+3d, nulled %+.4f uA (%.2f %%)" \
            $seed $offset_0 $error_0 $code $offset_1 $error_1]
        flush stdout
    }
    foreach name {before after} values [list $before $after] errors [list $errors_before $errors_after] {
        lassign [mismatch::statistics $values] mean sigma
        set over [llength [lsearch -all -exact [lmap error $errors {expr {$error > 3.0}}] 1]]
        puts [format "%-6s the null, %d samples: mean %+.4f uA, sigma %.4f uA, worst %.4f uA (%.2f %% of %.2f uA), worst error against the worse DC %.2f %%, %d over 3 %%" \
            $name $samples $mean $sigma [offset::worst $values] \
            [expr {[offset::worst $values] / $full_scale_ua * 100.0}] $full_scale_ua \
            [tcl::mathfunc::max {*}$errors] $over]
    }
}

# one group of matched devices at a time, DAC at code 0
proc offset::contributors_run {samples folder} {
    variable groups
    variable cells
    set deck [offset::prepare $folder]
    set models [file join $folder models_mm.spice]
    mismatch::write_models $models

    # nominal part
    offset::write_cells [file join $folder cells.spice] {}
    offset::write_header $folder tt 1
    lassign [offset::sample $deck] nominal
    puts [format "nominal part: offset %+.4f uA" $nominal]

    set every [dict create]
    foreach cell $cells {
        dict set every $cell *
    }
    dict set every rect_in *
    dict set every rect_amp *
    dict set every rect_out *
    set runs [dict merge $groups [dict create every $every]]

    puts [format "%-18s %10s %10s %10s" group mean_ua sigma_ua worst_ua]
    set sums [lrepeat $samples 0.0]
    dict for {group chosen} $runs {
        if {[offset::write_cells [file join $folder cells.spice] $chosen] == 0} {
            error "group $group names no device"
        }
        set values {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            offset::write_header $folder tt $seed $models
            lappend values [expr {[lindex [offset::sample $deck] 0] - $nominal}]
        }
        if {$group ne "every"} {
            set sums [lmap sum $sums value $values {expr {$sum + $value}}]
        } else {
            set every_values $values
        }
        lassign [mismatch::statistics $values] mean sigma
        puts [format "%-18s %+10.4f %10.4f %10.4f" $group $mean $sigma [offset::worst $values]]
        flush stdout
    }

    # The groups' shifts add up to the full run's if every group drew its own
    # devices' values, which checks the method.
    lassign [mismatch::statistics $sums] mean sigma
    puts [format "%-18s %+10.4f %10.4f %10.4f" sum_of_groups $mean $sigma [offset::worst $sums]]
    set gap [offset::worst [lmap sum $sums value $every_values {expr {$sum - $value}}]]
    puts [format "largest gap between the sum of groups and every device: %.4f uA" $gap]
}

# offset of one sample at code 0, then its error
proc offset::sample {deck} {
    set session [spice::open_session $deck]
    try {
        offset::set_code session 0
        return [offset::figures [offset::ix_pair session]]
    } finally {
        spice::close_session session
    }
}

proc offset::main {arguments} {
    lassign $arguments run samples folder
    if {[llength $arguments] != 3 || $run ni {null contributors}} {
        error "usage: offset.tcl null|contributors SAMPLES FOLDER"
    }
    if {![string is integer -strict $samples] || $samples < 2} {
        error "samples must be an integer of 2 or more, not '$samples'"
    }
    offset::library
    switch -- $run {
        null         {offset::null_run $samples $folder}
        contributors {offset::contributors_run $samples $folder}
    }
}

if {[catch {offset::main $argv} message]} {
    puts stderr "error: $message"
    exit 1
}

#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# crossings.tcl   block benches at the corner crossings, tabled
# ---------------------------------------------------------------------------

set root     [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
set config   benches/blocks/crossings.toml
set out      build/cross/sim
set document doc/crossings.rst
set signoff  [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

# ---------------------------------------------------------------------------
# configuration
# ---------------------------------------------------------------------------

# Only the flat key = value tables of the configuration are read: corner,
# bench and spec names, and each row's cell, figure and about.
proc read_tables {path} {
    set tables {}
    set current {}
    foreach line [split [spice::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
            if {$current ne {}} {
                lappend tables $current
            }
            set current [dict create kind $kind]
        } elseif {[regexp {^\[} $line]} {
            if {$current ne {}} {
                lappend tables $current
            }
            set current {}
        } elseif {$current ne {} && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key [string trim $value]
        }
    }
    if {$current ne {}} {
        lappend tables $current
    }
    return $tables
}

proc tables_of {tables kind} {
    set found {}
    foreach table $tables {
        if {[dict get $table kind] eq $kind} {
            lappend found $table
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# signoff results
# ---------------------------------------------------------------------------

# table.md: about -> limit, unit and status
proc read_judgements {path} {
    set judgements {}
    foreach line [lrange [split [string trim [spice::read_file $path]] \n] 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "unreadable row in $path: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        dict set judgements $about [dict create limit $limit unit $unit status $status]
    }
    return $judgements
}

# values.csv: row,corner -> value
proc read_values {path} {
    set values {}
    set lines [split [string trim [spice::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unexpected header in $path"
    }
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value unit netlist
        if {![string is double -strict $value]} {
            error "unreadable value in $path: $line"
        }
        dict set values $row,$where $value
    }
    return $values
}

proc result_word {status} {
    switch -glob -- $status {
        "met*"    { return met }
        "missed*" { return missed }
        default   { return "" }
    }
}

# ---------------------------------------------------------------------------
# document
# ---------------------------------------------------------------------------

proc list_table {widths header rows} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: $widths\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "\n   * - " : "\n     - "}] $cell
            set first 0
        }
    }
    return "$text\n"
}

proc wrap {text {width 79}} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc run_name {date} {
    global root
    set name "\`\`make crossings\`\` of $date"
    if {![catch {exec git -C $root rev-parse --short HEAD} commit]} {
        append name " on commit $commit"
        if {![catch {exec git -C $root status --porcelain -- spice} changes] && $changes ne ""} {
            append name " with changes to the cells not yet committed"
        }
    }
    return $name
}

proc write_document {path corners rows date} {
    set names [lmap corner $corners {dict get $corner name}]
    set text {}
    append text ".. ---------------------------------------------------------------------------\n"
    append text ".. crossings.rst   block figures at the corner crossings\n"
    append text ".. ---------------------------------------------------------------------------\n"
    append text ".. Written by tcl/crossings.tcl (make crossings). Do not edit by hand.\n\n"
    append text "=======================\nIssrim corner crossings\n=======================\n\n"
    append text "1 Block figures at the crossings\n"
    append text "================================\n\n"

    set descriptions {}
    foreach corner $corners {
        set passives [expr {[dict exists $corner res] ? "[dict get $corner res] resistors and capacitors" : "nominal resistors and capacitors"}]
        lappend descriptions "[dict get $corner name] ([dict get $corner process], [dict get $corner temp] C, [dict get $corner vdd] V, $passives)"
    }
    append text [wrap "The locked corners tie the passives to the process and the supply to\
        the temperature. Each block's shortest benches were therefore also run at\
        the four crossings that the ranges allow: [join [lrange $descriptions 0 end-1] {, }]\
        and [lindex $descriptions end]. The table below gives every figure at each\
        crossing with the block's target, and a target counts as met only where it\
        holds at all four."] \n

    set table_rows {}
    foreach row $rows {
        lappend table_rows [list \
            [dict get $row cell] \
            [dict get $row bench] \
            "[dict get $row about] ([dict get $row unit])" \
            {*}[dict get $row values] \
            [dict get $row target] \
            [dict get $row result]]
    }
    append text [list_table "8 10 26 9 9 9 9 12 8" \
        [list Block Bench Figure {*}$names Target Result] $table_rows]
    append text \n [wrap "The figures are from the schematic. They were simulated by\
        \`\`signoff sim\`\` of benches/blocks/crossings.toml in [run_name $date], and\
        its runs are kept in build/cross/sim/spec. A dash marks a run that gave no\
        figure."]

    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

cd $root
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "crossings: PDK_ROOT is not set"
    exit 1
}

set tables  [read_tables $config]
set corners [tables_of $tables corner]
set benches [lmap bench [tables_of $tables bench] {dict get $bench name}]
set specs   [tables_of $tables spec]
set names   [lmap corner $corners {dict get $corner name}]

# signoff sim exits non-zero on a missed row too, so its own table tells a
# miss from a run that gave no figure.
set date [clock format [clock seconds] -format %Y-%m-%d]
set command [list $signoff sim $config {*}$benches --corner [join $names ,] --schematic -j 2 --out $out]
puts "crossings: [join $command]"
set status [catch {exec {*}$command >@ stdout 2>@ stderr} message]
if {$status && [string trim $message] ne "" && ![string match "child process exited abnormally*" $message]} {
    puts stderr "crossings: $message"
}

if {[catch {
    set judgements [read_judgements [file join $out spec table.md]]
    set values [read_values [file join $out spec values.csv]]
} problem]} {
    puts stderr "crossings: $problem"
    exit 1
}

# rows, in the configuration's order
set rows {}
set lacking {}
foreach spec $specs {
    set name [dict get $spec name]
    set about [dict get $spec about]
    if {![dict exists $judgements $about]} {
        puts stderr "crossings: row $name is not in the table of signoff sim"
        exit 1
    }
    set judgement [dict get $judgements $about]
    set figures {}
    foreach corner $names {
        if {[dict exists $values $name,$corner]} {
            lappend figures [format %.5g [dict get $values $name,$corner]]
        } else {
            lappend figures -
            lappend lacking "$name at $corner"
        }
    }
    set result [result_word [dict get $judgement status]]
    if {$result eq ""} {
        set result "no figure"
        lappend lacking "$name ([dict get $judgement status])"
    }
    lassign [split [dict get $spec figure] .] bench figure

    # A bench of the cell's own subcircuits names no cell, so its name does.
    if {[dict exists $spec cell]} {
        set cell [dict get $spec cell]
    } else {
        regsub {_[^_]+$} $bench {} cell
    }
    lappend rows [dict create \
        cell   $cell \
        bench  $bench \
        about  $about \
        unit   [dict get $spec unit] \
        values $figures \
        target "[dict get $judgement limit] [dict get $spec unit]" \
        result $result]
}

write_document $document $corners $rows $date

# summary
set misses 0
foreach row $rows {
    if {[dict get $row result] eq "missed"} {
        incr misses
        puts "crossings: missed [dict get $row cell] [dict get $row about]: [join [dict get $row values] { / }] against [dict get $row target]"
    }
}
puts "crossings: [llength $rows] rows, $misses missed, written to $document"
if {[llength $lacking] > 0} {
    puts stderr "crossings: no figure for [join [lsort -unique $lacking] {, }]"
    exit 1
}

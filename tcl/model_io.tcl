# ---------------------------------------------------------------------------
# model_io.tcl   model parameter files and model run output
# ---------------------------------------------------------------------------

namespace eval model {
    # every parameter of the model, with its unit in the name and its count of
    # numbers (0: a list as long as another's rows)
    variable parameter_names {
        gm_uav 1  k_per_v2 1  ios_na 1  ofs_step_na 1
        rect_qdz_fc 1  rect_qmirror_fc 1  rect_floor_na 1
        rect_level_ua 0  rect_curve_ua 0
        core_clip_ua 1  core_q_fc 1  core_code 1  core_iw_code_ua 1
        core_iw_ua 0  core_ratio 0  core_error 0  core_trim 0
        lpf_tau_us 1  lpf_rl_kohm 1  copy_clip_ua 1  bleed_na 1  return_ratio 1  iw_q_pc 1  t_start_us 1
    }
}

# "name = numbers" lines, with # comments; every parameter once, tables of
# matching sizes
proc model::read_parameters {path} {
    variable parameter_names
    if {![file exists $path]} {
        error "missing parameter file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set parameters [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z0-9_]+)\s*=\s*(.*)$} $line -> name values]} {
            error "unparsed line $number in $path: '$line'"
        }
        if {![dict exists $parameter_names $name]} {
            error "unknown parameter '$name' on line $number of $path"
        }
        if {[dict exists $parameters $name]} {
            error "parameter '$name' given twice in $path"
        }
        set numbers [regexp -all -inline {\S+} $values]
        if {[llength $numbers] == 0} {
            error "no value for '$name' on line $number of $path"
        }
        foreach value $numbers {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                    || [string match -nocase *inf* $value]} {
                error "garbled value '$value' for '$name' on line $number of $path"
            }
        }
        dict set parameters $name [lmap value $numbers {expr {double($value)}}]
    }

    foreach {name count} $parameter_names {
        if {![dict exists $parameters $name]} {
            error "parameter '$name' missing from $path"
        }
        if {$count == 1 && [llength [dict get $parameters $name]] != 1} {
            error "parameter '$name' must be one number in $path"
        }
    }
    model::check_tables $parameters $path
    return $parameters
}

proc model::check_tables {parameters path} {
    set levels [llength [dict get $parameters rect_level_ua]]
    if {$levels < 2 || [llength [dict get $parameters rect_curve_ua]] != $levels} {
        error "rect_level_ua and rect_curve_ua must be equal lists of two or more in $path"
    }
    if {[lindex [dict get $parameters rect_level_ua] 0] != 0} {
        error "rect_level_ua must start at 0 in $path"
    }
    model::check_rising [dict get $parameters rect_level_ua] rect_level_ua $path
    set iw [llength [dict get $parameters core_iw_ua]]
    set ratio [llength [dict get $parameters core_ratio]]
    if {$iw < 2 || $ratio < 2} {
        error "core_iw_ua and core_ratio need two or more points in $path"
    }
    model::check_rising [dict get $parameters core_iw_ua] core_iw_ua $path
    model::check_rising [dict get $parameters core_ratio] core_ratio $path
    if {[llength [dict get $parameters core_error]] != $iw * $ratio} {
        error "core_error must hold [expr {$iw * $ratio}] numbers (Iw by ratio) in $path"
    }
    if {[llength [dict get $parameters core_trim]] != 32 * $ratio} {
        error "core_trim must hold [expr {32 * $ratio}] numbers (code by ratio) in $path"
    }
    set code [dict get $parameters core_code]
    if {$code < 0 || $code > 31 || $code != int($code)} {
        error "core_code must be a code of 0 to 31 in $path"
    }
}

proc model::check_rising {values name path} {
    set last {}
    foreach value $values {
        if {$last ne {} && $value <= $last} {
            error "$name must rise in $path"
        }
        set last $value
    }
}

proc model::write_parameters {path parameters comment} {
    variable parameter_names
    set handle [open $path w]
    foreach line [split $comment "\n"] {
        puts $handle "# $line"
    }
    foreach {name count} $parameter_names {
        if {![dict exists $parameters $name]} {
            close $handle
            error "parameter '$name' was not measured"
        }
        puts $handle [format "%-16s = %s" $name [join [lmap value [dict get $parameters $name] {format %.9g $value}] " "]]
    }
    close $handle
    return $path
}

# ---------------------------------------------------------------------------
# Verilog include
# ---------------------------------------------------------------------------

proc model::sv_list {values scale} {
    return "'{[join [lmap value $values {format %.9g [expr {$value * $scale}]}] {, }]}"
}

# the parameters as the defines that the model's blocks read, in SI units
proc model::write_include {path parameters title} {
    set p $parameters
    set lines [list \
        "// [string repeat - 75]" \
        "// [file tail $path]   model parameters, $title" \
        "// [string repeat - 75]" \
        "" \
        "// Generated by tcl/model.tcl from the model bench's block runs; not edited by hand." \
        "`define ISSRIM_PARAMETERS \"$title\"" \
        ""]
    foreach {name value} [list \
            ISSRIM_GM            [format %.9g [expr {[dict get $p gm_uav] * 1e-6}]] \
            ISSRIM_K             [format %.9g [dict get $p k_per_v2]] \
            ISSRIM_I_OS          [format %.9g [expr {[dict get $p ios_na] * 1e-9}]] \
            ISSRIM_OFS_STEP      [format %.9g [expr {[dict get $p ofs_step_na] * 1e-9}]] \
            ISSRIM_RECT_Q_DZ     [format %.9g [expr {[dict get $p rect_qdz_fc] * 1e-15}]] \
            ISSRIM_RECT_Q_MIRROR [format %.9g [expr {[dict get $p rect_qmirror_fc] * 1e-15}]] \
            ISSRIM_RECT_I_FLOOR  [format %.9g [expr {[dict get $p rect_floor_na] * 1e-9}]] \
            ISSRIM_RECT_N        [llength [dict get $p rect_level_ua]] \
            ISSRIM_RECT_LEVEL    [model::sv_list [dict get $p rect_level_ua] 1e-6] \
            ISSRIM_RECT_CURVE    [model::sv_list [dict get $p rect_curve_ua] 1e-6] \
            ISSRIM_CORE_I_CLIP   [format %.9g [expr {[dict get $p core_clip_ua] * 1e-6}]] \
            ISSRIM_CORE_Q        [format %.9g [expr {[dict get $p core_q_fc] * 1e-15}]] \
            ISSRIM_CORE_CODE     [format %.1f [dict get $p core_code]] \
            ISSRIM_CORE_IW_CODE  [format %.9g [expr {[dict get $p core_iw_code_ua] * 1e-6}]] \
            ISSRIM_CORE_N_IW     [llength [dict get $p core_iw_ua]] \
            ISSRIM_CORE_N_RATIO  [llength [dict get $p core_ratio]] \
            ISSRIM_CORE_IW       [model::sv_list [dict get $p core_iw_ua] 1e-6] \
            ISSRIM_CORE_RATIO    [model::sv_list [dict get $p core_ratio] 1] \
            ISSRIM_CORE_ERROR    [model::sv_list [dict get $p core_error] 1] \
            ISSRIM_CORE_TRIM     [model::sv_list [dict get $p core_trim] 1] \
            ISSRIM_LPF_TAU       [format %.9g [expr {[dict get $p lpf_tau_us] * 1e-6}]] \
            ISSRIM_LPF_RL        [format %.9g [expr {[dict get $p lpf_rl_kohm] * 1e3}]] \
            ISSRIM_LPF_I_COPY    [format %.9g [expr {[dict get $p copy_clip_ua] * 1e-6}]] \
            ISSRIM_LPF_I_BLEED   [format %.9g [expr {[dict get $p bleed_na] * 1e-9}]] \
            ISSRIM_LPF_K_RETURN  [format %.9g [dict get $p return_ratio]] \
            ISSRIM_LPF_Q_IW      [format %.9g [expr {[dict get $p iw_q_pc] * 1e-12}]] \
            ISSRIM_T_START       [format %.9g [expr {[dict get $p t_start_us] * 1e-6}]]] {
        lappend lines [format "`define %-20s %s" $name $value]
    }
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# ---------------------------------------------------------------------------
# model run output
# ---------------------------------------------------------------------------

# "name = number" lines printed by the model's testbench; every name asked for
# must be there once, and an error line fails
proc model::read_result {text names} {
    set result [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M} $line]} {
            error "model run failed: $line"
        }
        if {![regexp {^([a-z_][a-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            continue
        }
        if {[dict exists $result $name]} {
            error "model output gives $name twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            error "garbled model output for $name: '$value'"
        }
        dict set result $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "no value for $name in the model output"
        }
    }
    return $result
}

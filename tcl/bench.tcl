#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# bench.tcl   converter benches for the sign-off and make
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] converter.tcl]

# kit header for runs outside the sign-off
proc kit_header {folder corner temp vdd} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $library]} {
        error "no SKY130 model library at $library"
    }
    if {$corner ni {tt ss ff sf fs}} {
        error "unknown corner '$corner': use tt, ss, ff, sf or fs"
    }
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle "* $corner, $vdd V, $temp C\n.lib $library $corner\n.temp $temp\n.param vdd=$vdd"
    close $handle
    return $header
}

proc kit_netlist {folder} {
    return [spice::write_cells [file join $folder cells.spice] $::converter::root {bias gm rect core_steer core_bias core lpf trimdac offsetdac}]
}

# sign-off environment
proc signoff_setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc main {arguments} {
    set bench [lindex $arguments 0]
    switch -- $bench {
        core_error - rms - rms_low - rms_small - crest {
            set folder [signoff_setting DIR]
            set header [signoff_setting HEADER]
            set netlist [signoff_setting NETLIST]
            set temp [signoff_setting TEMP]
            set vdd [signoff_setting VDD]
        }
        sim - trim {
            lassign [lrange $arguments 1 end] corner temp vdd folder
            set header [kit_header $folder $corner $temp $vdd]
            set netlist [kit_netlist $folder]
        }
        default {
            error "unknown bench '$bench': core_error, rms, rms_low, rms_small, crest, sim or trim"
        }
    }

    switch -- $bench {
        core_error {
            set figures [converter::core_error $folder $header $netlist $temp $vdd]
            set names {err_max_ua code residual_ua step_max_ua err_untrimmed_ua repeat_na tie_code err_at_code_ua}
            if {[dict get $figures tie_code] >= 0} {
                lappend names err_at_tie_ua
            }
            converter::print $figures $names
        }
        rms {
            set figures [converter::rms $folder $header $netlist $temp $vdd 500k 0.25]
            converter::print $figures {err_pct iout_ua idd_ua}
        }
        rms_low {
            set figures [converter::rms $folder $header $netlist $temp $vdd 35k 0.25]
            converter::print $figures {err_pct}
        }
        rms_small {
            set figures [converter::rms $folder $header $netlist $temp $vdd 500k 0.025]
            converter::print $figures {err_pct iout_ua}
        }
        crest {
            # twelve in-phase tones, 40 to 480 kHz, 250 mV peak together: crest factor 4.9
            set tones {}
            for {set tone 40} {$tone <= 480} {incr tone 40} {
                lappend tones ${tone}k
            }
            set figures [converter::rms $folder $header $netlist $temp $vdd $tones 0.25]
            converter::print $figures {err_pct iout_ua}
        }
        sim {
            set figures [converter::rms $folder $header $netlist $temp $vdd 500k 0.25]
            puts [format "trim code        %d" [dict get $figures code]]
            puts [format "offset code      %+d" [dict get $figures offset_code]]
            puts [format "IOUT, DC +       %.4f uA" [dict get $figures dc_positive_ua]]
            puts [format "IOUT, DC -       %.4f uA" [dict get $figures dc_negative_ua]]
            puts [format "IOUT, sine       %.4f uA" [dict get $figures iout_ua]]
            puts [format "RMS error        %.3f %%" [dict get $figures err_pct]]
            puts [format "supply current   %.2f uA" [dict get $figures idd_ua]]
        }
        trim {
            set session [converter::start $folder $header $netlist]
            try {
                lassign [converter::trim session] code residual
                lassign [converter::null session] offset_code offset_residual
            } finally {
                spice::close_session session
            }
            puts [format "trim code        %d" $code]
            puts [format "residual         %+.4f uA" $residual]
            puts [format "offset code      %+d" $offset_code]
            puts [format "offset residual  %+.4f uA, DC + less DC -" $offset_residual]
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "error: $message"
    exit 1
}

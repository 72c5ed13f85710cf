source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval trim_mean {
    variable codes {0 4 7}
    variable window_from 1.4e-3   ;# s, whole 200 us periods after the synapse has settled
    variable window_to 3.4e-3
}

# Widest distance between the codes' means, as a share of the mean at code 4.
proc trim_mean::spread_pct {means} {
    if {![dict exists $means 4] || [dict size $means] < 2} {
        error "the spread needs code 4 and one more code"
    }
    set values [dict values $means]
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "mean '$value' is no number"
        }
    }
    set reference [dict get $means 4]
    if {$reference <= 0} {
        error "the mean at code 4 is not positive"
    }
    return [expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $reference}]
}

proc trim_mean::main {} {
    variable codes
    variable window_from
    variable window_to
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set means [dict create]
    foreach code $codes {
        set waves [waveform::read [file join $::env(SIGNOFF_DIR) code_$code.txt]]
        set mean [waveform::average [waveform::column $waves time] [waveform::column $waves i(vprobe)] \
            $window_from $window_to]
        dict set means $code $mean
        waveform::figure mean_na_code$code [expr {1e9 * $mean}]
    }
    waveform::figure spread_pct [spread_pct $means]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    trim_mean::main
}

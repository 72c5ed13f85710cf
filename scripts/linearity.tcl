source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval linearity {
    variable rates {1000 2000 5000 10000 20000}   ;# Hz, one record each
    # Every period divides 1 ms, so the window holds whole periods at every rate.
    variable window_from 1.4e-3
    variable window_to 3.4e-3
}

# LINE THROUGH THE ORIGIN
proc linearity::slope {rates means} {
    if {[llength $rates] != [llength $means] || [llength $rates] < 2} {
        error "need two or more rates with one mean each, got [llength $rates] and [llength $means]"
    }
    set numerator 0.0
    set denominator 0.0
    foreach rate $rates mean $means {
        if {![string is double -strict $rate] || ![string is double -strict $mean] || $mean != $mean} {
            error "rate '$rate' or mean '$mean' is no number"
        }
        set numerator [expr {$numerator + $rate * $mean}]
        set denominator [expr {$denominator + $rate * $rate}]
    }
    set result [expr {$numerator / $denominator}]
    if {$result <= 0} {
        error "the mean current does not grow with the rate"
    }
    return $result
}

# Largest deviation from the line, in percent of the line's value at that rate.
proc linearity::error_pct {rates means} {
    set gain [slope $rates $means]
    set worst 0.0
    foreach rate $rates mean $means {
        set line [expr {$gain * $rate}]
        set deviation [expr {100.0 * abs($mean - $line) / $line}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# MAIN
proc linearity::main {} {
    variable rates
    variable window_from
    variable window_to
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }

    set means {}
    foreach rate $rates {
        set waves [waveform::read [file join $::env(SIGNOFF_DIR) rate_$rate.txt]]
        set times [waveform::column $waves time]
        set current [waveform::column $waves i(vprobe)]
        set mean [waveform::average $times $current $window_from $window_to]
        lappend means $mean
        waveform::figure mean_na_$rate [expr {1e9 * $mean}]
    }

    waveform::figure error_pct [error_pct $rates $means]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    linearity::main
}

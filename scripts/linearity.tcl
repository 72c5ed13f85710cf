source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval linearity {
    variable rates {1000 2000 5000 10000 20000}   ;# Hz, one record each
    # Every period divides 1 ms, so the window holds whole periods at every rate.
    variable window_from 1.4e-3
    variable window_to 3.4e-3
    variable law_rate 5000
    # Width of the deck's input pulse at half amplitude (1 us flat, 10 ns edges).
    variable pulse_width 1.01e-6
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

# MEAN LAW
# Mean current over (I_g*I_w/I_tau)*dt*nu, the DPI's mean response with its own currents.
proc linearity::law_ratio {mean rate gain weight leak width} {
    foreach value [list $mean $rate $gain $weight $leak $width] {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is no number"
        }
    }
    if {$gain <= 0 || $weight <= 0 || $leak <= 0 || $width <= 0 || $rate <= 0} {
        error "the law needs positive currents, width and rate"
    }
    return [expr {$mean / ($gain * $weight * $width * $rate / $leak)}]
}

# Largest excursion of a bias pin, in mV.
proc linearity::swing_mv {values} {
    if {[llength $values] < 2} {
        error "a swing needs two or more values"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [expr {1e3 * ($high - $low)}]
}

# MAIN
proc linearity::main {} {
    variable rates
    variable window_from
    variable window_to
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }

    variable law_rate
    variable pulse_width
    set means {}
    set swing 0.0
    foreach rate $rates {
        set waves [waveform::read [file join $::env(SIGNOFF_DIR) rate_$rate.txt]]
        set times [waveform::column $waves time]
        set mean [waveform::average $times [waveform::column $waves i(vprobe)] $window_from $window_to]
        lappend means $mean
        waveform::figure mean_na_$rate [expr {1e9 * $mean}]

        set pin {}
        foreach time $times value [waveform::column $waves v(vb_g)] {
            if {$time >= $window_from && $time <= $window_to} {
                lappend pin $value
            }
        }
        set swing [expr {max($swing, [swing_mv $pin])}]

        if {$rate == $law_rate} {
            set currents {}
            foreach name {@ibias_g[current] @ibias_w[current] i(vprobe_itau)} {
                lappend currents [expr {abs([waveform::average $times [waveform::column $waves $name] $window_from $window_to])}]
            }
            lassign $currents gain weight leak
            waveform::figure itau_na [expr {1e9 * $leak}]
            waveform::figure law_ratio [law_ratio $mean $rate $gain $weight $leak $pulse_width]
        }
    }

    waveform::figure error_pct [error_pct $rates $means]
    waveform::figure pin_swing_mv $swing
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    linearity::main
}

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval tau {
    # Pulse onset in the deck, and the window after the decay that gives the baseline.
    # The baseline is taken while vsyn still ramps back to vdda, because the output
    # device's gate-drain charge then feeds a steady offset current into the probe.
    # The peak is searched from 2 us after the pulse onset, because the output device's
    # gate-drain charge swings the probe current by several nA while vsyn slews during the pulse.
    variable pulse_time 400e-6
    variable settle 2e-6
    variable baseline_from 1.4e-3
    variable baseline_to 1.5e-3
    variable upper 0.8
    variable lower 0.2
    variable samples 200
}

# FIT
# Time constant of an exponential decay, from a least-squares line through ln(values)
# resampled uniformly over [from, to].
proc tau::fit {times values from to} {
    variable samples
    if {$to <= $from} {
        error "fit window $from to $to is empty"
    }
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    for {set index 0} {$index < $samples} {incr index} {
        set time [expr {$from + ($to - $from) * $index / ($samples - 1.0)}]
        set value [waveform::value_at $times $values $time]
        if {$value <= 0} {
            error "value $value at $time s is not positive, so no logarithm"
        }
        set y [expr {log($value)}]
        set sum_t [expr {$sum_t + $time}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $time * $time}]
        set sum_ty [expr {$sum_ty + $time * $y}]
    }
    set slope [expr {($samples * $sum_ty - $sum_t * $sum_y) / ($samples * $sum_tt - $sum_t * $sum_t)}]
    if {$slope >= 0} {
        error "the signal does not decay between $from and $to s"
    }
    return [expr {-1.0 / $slope}]
}

# DECAY WINDOW
# Times after the peak at which values fall through the upper and lower shares of the peak.
proc tau::window {times values start rest} {
    variable upper
    variable lower
    set peak_time {}
    set peak {}
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$peak eq {} || $value > $peak} {
            set peak $value
            set peak_time $time
        }
    }
    if {$peak eq {} || $peak <= $rest} {
        error "no peak above the rest level $rest after $start s"
    }
    set height [expr {$peak - $rest}]
    set window {}
    foreach share [list $upper $lower] {
        set level [expr {$rest + $share * $height}]
        set found {}
        foreach time [waveform::crossings $times $values $level fall] {
            if {$time > $peak_time} {
                set found $time
                break
            }
        }
        if {$found eq {}} {
            error "the decay never falls to [expr {100 * $share}]% of its peak"
        }
        lappend window $found
    }
    return $window
}

# MAIN
proc tau::main {} {
    variable pulse_time
    variable settle
    variable baseline_from
    variable baseline_to
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }

    set waves [waveform::read [file join $::env(SIGNOFF_DIR) tau.txt]]
    set times [waveform::column $waves time]
    set current [waveform::column $waves i(vprobe)]

    set rest [waveform::average $times $current $baseline_from $baseline_to]
    set above [lmap value $current {expr {$value - $rest}}]
    lassign [window $times $current [expr {$pulse_time + $settle}] $rest] from to
    set tau_sim [fit $times $above $from $to]

    waveform::figure tau_us [expr {1e6 * $tau_sim}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    tau::main
}

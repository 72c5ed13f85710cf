set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]
source [file join $here rate.tcl]

namespace eval channel {}

# WAKE-UP
# The one falling edge of the sequencer's mask.
proc channel::mask_release {waves vdd_dig} {
    set times [waveform::column $waves time]
    set releases [waveform::crossings $times [waveform::column $waves v(mask)] [expr {0.5 * $vdd_dig}] fall]
    if {[llength $releases] != 1} {
        error "expected one release of mask, found [llength $releases]"
    }
    return [lindex $releases 0]
}

proc channel::check_window {waves from span} {
    if {$from + $span > [lindex [waveform::column $waves time] end]} {
        error "the record ends before the [expr {$span * 1e3}] ms window from [expr {$from * 1e3}] ms"
    }
}

# POWER
proc channel::power_nw {waves vdd from to} {
    set current [waveform::average [waveform::column $waves time] [waveform::column $waves i(vprobe_vdda)] $from $to]
    return [expr {$vdd * $current * 1e9}]
}

proc channel::events {waves vdd} {
    return [rate::events [waveform::column $waves time] [waveform::column $waves v(spike_out)] $vdd]
}

# CHANNEL BENCH
proc channel::figures {path vdd vdd_dig window} {
    set waves [waveform::read $path]
    set release [mask_release $waves $vdd_dig]
    check_window $waves $release $window
    set end [expr {$release + $window}]

    set events [events $waves $vdd]
    set figures [dict create rate_hz [rate::window $events $release $window] \
        masked_spikes [rate::count_between $events 0 $release] \
        power_nw [power_nw $waves $vdd $release $end] mask_release_us [expr {$release * 1e6}]]

    # The interval rate needs three events, and a silent channel is a result, not a failure.
    if {[rate::count_between $events $release $end] >= 3} {
        dict set figures interval_rate_hz [rate::intervals $events $release $end]
    } else {
        puts stderr "interval_rate_hz not computed: fewer than three spikes in the window"
    }
    return $figures
}

# QUIESCENT BENCH
proc channel::quiescent {path vdd vdd_dig window} {
    set waves [waveform::read $path]
    set release [mask_release $waves $vdd_dig]
    check_window $waves $release $window
    return [dict create avg_nw [power_nw $waves $vdd $release [expr {$release + $window}]] \
        spikes [llength [events $waves $vdd]]]
}

# MISMATCH BENCH
proc channel::mismatch {path vdd vdd_dig intervals} {
    set waves [waveform::read $path]
    set release [mask_release $waves $vdd_dig]
    return [dict create rate_hz [rate::first_intervals [events $waves $vdd] $release $intervals]]
}

# POWER-DOWN BENCH
# Current from settle after pd entry to settle + span, and whether entry fell in an output pulse.
proc channel::powerdown {path vdd vdd_dig settle span} {
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set entries [waveform::crossings $times [waveform::column $waves v(pd)] [expr {0.5 * $vdd_dig}] rise]
    if {[llength $entries] != 1} {
        error "expected one entry into power-down, found [llength $entries]"
    }
    set entry [lindex $entries 0]
    check_window $waves [expr {$entry + $settle}] $span
    set current [waveform::average $times [waveform::column $waves i(vprobe_vdda)] \
        [expr {$entry + $settle}] [expr {$entry + $settle + $span}]]
    set in_pulse [expr {[waveform::value_at $times [waveform::column $waves v(spike_out)] $entry] > 0.5 * $vdd}]
    return [dict create idd_na [expr {$current * 1e9}] entry_in_pulse $in_pulse entry_us [expr {$entry * 1e6}]]
}

# START-UP BENCH
# I_tau at the end of the record (the mean of its last tenth), and the output events from the
# start of the supply ramp until I_tau first reaches 80% of that. Events after that are
# legitimate. A reference that never gets there is a result: its I_tau is printed, and every
# event after the ramp counts.
proc channel::startup {path vdd ramp_start} {
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set current [lmap value [waveform::column $waves i(vprobe_itau)] {expr {abs($value)}}]
    set end [lindex $times end]
    if {$ramp_start >= $end} {
        error "the record ends before the supply ramp starts"
    }
    set final [waveform::average $times $current [expr {$end - 0.1 * ($end - $ramp_start)}] $end]
    set events [rate::events $times [waveform::column $waves v(spike_out)] $vdd]

    set ready ""
    foreach time [waveform::crossings $times $current [expr {0.8 * $final}] rise] {
        if {$time >= $ramp_start} {
            set ready $time
            break
        }
    }
    set figures [dict create itau_na [expr {$final * 1e9}]]
    if {$ready eq ""} {
        puts stderr "ready_us not computed: I_tau never rises through 80% of its final value after the ramp"
        dict set figures spikes [rate::count_between $events $ramp_start [expr {$end + 1}]]
    } else {
        dict set figures spikes [rate::count_between $events $ramp_start $ready]
        dict set figures ready_us [expr {($ready - $ramp_start) * 1e6}]
    }
    return $figures
}

proc channel::print {figures} {
    dict for {name value} $figures {
        waveform::figure $name $value
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "channel.tcl"} {
    lassign $::argv bench
    set record [file join $env(SIGNOFF_DIR) $bench.txt]
    switch -- $bench {
        channel {channel::print [channel::figures $record $env(SIGNOFF_VDD) $env(SIGNOFF_VDD_DIG) 10e-3]}
        quiescent {channel::print [channel::quiescent $record $env(SIGNOFF_VDD) $env(SIGNOFF_VDD_DIG) 4e-3]}
        powerdown {channel::print [channel::powerdown $record $env(SIGNOFF_VDD) $env(SIGNOFF_VDD_DIG) 1e-3 2e-3]}
        startup {channel::print [channel::startup $record $env(SIGNOFF_VDD) 1e-3]}
        mismatch {channel::print [channel::mismatch $record $env(SIGNOFF_VDD) $env(SIGNOFF_VDD_DIG) 10]}
        default {error "no bench '$bench' for channel.tcl"}
    }
}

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
# vdda and vccd currents from settle after pd entry to settle + span, the vccd current over the
# millisecond before entry, in operation, whether entry fell in an output pulse, and the highest spike_out from
# 1 us after entry to the release (or the end of the record).
proc channel::powerdown {path vdd vdd_dig settle span {before 1e-3}} {
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set pd [waveform::column $waves v(pd)]
    set entries [waveform::crossings $times $pd [expr {0.5 * $vdd_dig}] rise]
    if {[llength $entries] != 1} {
        error "expected one entry into power-down, found [llength $entries]"
    }
    set entry [lindex $entries 0]
    check_window $waves [expr {$entry + $settle}] $span
    set current [waveform::average $times [waveform::column $waves i(vprobe_vdda)] \
        [expr {$entry + $settle}] [expr {$entry + $settle + $span}]]
    set digital [waveform::column $waves i(vprobe_vccd)]
    set digital_down [waveform::average $times $digital [expr {$entry + $settle}] [expr {$entry + $settle + $span}]]
    if {$entry - $before - 10e-6 < [lindex $times 0]} {
        error "the record holds no [expr {$before * 1e3}] ms of operation before pd entry"
    }
    set digital_up [waveform::average $times $digital [expr {$entry - $before - 10e-6}] [expr {$entry - 10e-6}]]
    set output [waveform::column $waves v(spike_out)]
    set in_pulse [expr {[waveform::value_at $times $output $entry] > 0.5 * $vdd}]

    set release [lindex $times end]
    foreach time [waveform::crossings $times $pd [expr {0.5 * $vdd_dig}] fall] {
        if {$time > $entry} {
            set release $time
            break
        }
    }
    set highest [peak $times $output [expr {$entry + 1e-6}] $release]
    return [dict create idd_na [expr {$current * 1e9}] vccd_down_na [expr {$digital_down * 1e9}] \
        vccd_up_na [expr {$digital_up * 1e9}] entry_in_pulse $in_pulse entry_us [expr {$entry * 1e6}] \
        spike_out_v $highest spike_out_share [expr {$highest / $vdd}]]
}

# Highest value over [from, to], the ends interpolated.
proc channel::peak {times values from to} {
    if {$to <= $from} {
        error "peak needs to > from, got $from to $to"
    }
    set highest [expr {max([waveform::value_at $times $values $from], [waveform::value_at $times $values $to])}]
    foreach time $times value $values {
        if {$time > $from && $time < $to && $value > $highest} {
            set highest $value
        }
    }
    return $highest
}

# MASK BENCH
# Output and internal spikes between the fall of rst_mem and the fall of mask, when the mask alone
# holds the output, and output spikes after the mask falls.
proc channel::mask_hold {path vdd vdd_dig} {
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set edges {}
    foreach name {v(rst_mem) v(mask)} {
        set falls [waveform::crossings $times [waveform::column $waves $name] [expr {0.5 * $vdd_dig}] fall]
        if {[llength $falls] != 1} {
            error "expected one fall of $name, found [llength $falls]"
        }
        lappend edges [lindex $falls 0]
    }
    lassign $edges free unmasked
    if {$unmasked <= $free} {
        error "mask falls before rst_mem, so the mask never holds a free membrane"
    }

    set output [events $waves $vdd]
    set internal [rate::events $times [waveform::column $waves v(xchannel.spike)] $vdd]
    return [dict create masked_spikes [rate::count_between $output $free $unmasked] \
        internal_spikes [rate::count_between $internal $free $unmasked] \
        unmasked_spikes [rate::count_between $output $unmasked [expr {[lindex $times end] + 1}]]]
}

# START-UP BENCH
# I_tau at the end of the record (the mean of its last tenth after the ramp starts), and the output
# events from the start of the vdda ramp until span after its end. The ramp starts where vdda last
# leaves 0.1% of vdd and ends where it first reaches 99.9%.
proc channel::startup {path vdd span} {
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set supply [waveform::column $waves v(vdda)]
    set ends [waveform::crossings $times $supply [expr {0.999 * $vdd}] rise]
    if {[llength $ends] == 0} {
        error "vdda never completes its ramp to $vdd V"
    }
    set ramp_end [lindex $ends 0]
    set ramp_start ""
    foreach time [waveform::crossings $times $supply [expr {0.001 * $vdd}] rise] {
        if {$time < $ramp_end} {
            set ramp_start $time
        }
    }
    if {$ramp_start eq ""} {
        error "vdda does not start from zero, so the record holds no ramp"
    }
    set end [lindex $times end]
    if {$ramp_end + $span > $end} {
        error "the record ends before [expr {$span * 1e6}] us after the ramp"
    }

    set current [lmap value [waveform::column $waves i(vprobe_itau)] {expr {abs($value)}}]
    set final [waveform::average $times $current [expr {$end - 0.1 * ($end - $ramp_start)}] $end]
    set events [rate::events $times [waveform::column $waves v(spike_out)] $vdd]
    set figures [dict create itau_na [expr {$final * 1e9}] \
        spikes [rate::count_between $events $ramp_start [expr {$ramp_end + $span}]] \
        ramp_us [expr {($ramp_end - $ramp_start) * 1e6}]]

    # Time to 80% of the final I_tau, for the record only
    foreach time [waveform::crossings $times $current [expr {0.8 * $final}] rise] {
        if {$time >= $ramp_start} {
            dict set figures ready_us [expr {($time - $ramp_start) * 1e6}]
            break
        }
    }
    return $figures
}

# SUPPLY-STEP BENCH
# Time that bias_ok spends under half of vdda from the step to the end of the record, and the
# output events in the millisecond on each side of the step.
proc channel::supply_step {path} {
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set supply [waveform::column $waves v(vdda)]
    set ready [waveform::column $waves v(xchannel.bias_ok)]
    set low [lindex $supply 0]
    set high [lindex $supply end]
    if {$high - $low < 0.1} {
        error "vdda does not step up in the record"
    }
    set steps [waveform::crossings $times $supply [expr {0.5 * ($low + $high)}] rise]
    if {[llength $steps] != 1} {
        error "expected one step of vdda, found [llength $steps]"
    }
    set step [lindex $steps 0]
    set end [lindex $times end]
    if {$step + 1e-3 > $end} {
        error "the record ends less than 1 ms after the step"
    }

    set held 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time <= $step} {
            continue
        }
        if {[lindex $ready $index] < 0.5 * [lindex $supply $index]} {
            set held [expr {$held + $time - [lindex $times [expr {$index - 1}]]}]
        }
    }
    set events [rate::events $times [waveform::column $waves v(spike_out)] $low]
    return [dict create hold_us [expr {$held * 1e6}] \
        spikes_before [rate::count_between $events [expr {$step - 1e-3}] $step] \
        spikes_after [rate::count_between $events $step [expr {$step + 1e-3}]]]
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
        startup - startup_slow {channel::print [channel::startup $record $env(SIGNOFF_VDD) 300e-6]}
        supply_step {channel::print [channel::supply_step $record]}
        mask_hold {channel::print [channel::mask_hold $record $env(SIGNOFF_VDD) $env(SIGNOFF_VDD_DIG)]}
        mismatch {channel::print [channel::mismatch $record $env(SIGNOFF_VDD) $env(SIGNOFF_VDD_DIG) 10]}
        default {error "no bench '$bench' for channel.tcl"}
    }
}

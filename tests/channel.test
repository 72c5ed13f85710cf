package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts channel.tcl]

# HELPERS
# Columns sampled every 1 us: mask falls at mask_fall, pd rises at pd_rise, 5 us output
# pulses start at the given times, and the supply current is constant.
proc channel_record {name mask_fall spikes end current {pd_rise 1.0}} {
    set text "time v(mask) v(pd) v(spike_out) i(vprobe_vdda)\n"
    for {set step 0} {$step <= round($end * 1e6)} {incr step} {
        set time [expr {$step * 1e-6}]
        set level 0.0
        foreach start $spikes {
            if {$time > $start && $time <= $start + 5e-6} {
                set level 1.8
            }
        }
        set mask [expr {$time < $mask_fall ? 1.8 : 0.0}]
        set pd [expr {$time < $pd_rise ? 0.0 : 1.8}]
        set flowing [expr {$time < $pd_rise ? $current : 0.1 * $current}]
        append text "$time $mask $pd $level $flowing\n"
    }
    return [makeFile $text $name]
}

# CHANNEL FIGURES
test channel-known {rate, masked spikes and power of a made-up record} -body {
    set path [channel_record record.txt 1e-3 {0.5e-3 2e-3 4e-3 6e-3 8e-3 10e-3} 12e-3 10e-9]
    set figures [channel::figures $path 1.8 1.8 10e-3]
    list [dict get $figures masked_spikes] [format %.1f [dict get $figures rate_hz]] \
        [format %.2f [dict get $figures power_nw]] [format %.1f [dict get $figures interval_rate_hz]]
} -result {1 500.0 18.00 500.0}

test channel-no-release {a mask that never falls fails} -body {
    set path [channel_record stuck.txt 1.0 {2e-3} 12e-3 10e-9]
    channel::figures $path 1.8 1.8 10e-3
} -returnCodes error -match glob -result {*one release of mask*}

test channel-short {a record shorter than the window fails} -body {
    set path [channel_record short.txt 1e-3 {2e-3} 6e-3 10e-9]
    channel::figures $path 1.8 1.8 10e-3
} -returnCodes error -match glob -result {*ends before*}

test channel-silent {a silent channel gives a rate of zero and no interval rate} -body {
    set path [channel_record silent.txt 1e-3 {} 12e-3 10e-9]
    set figures [channel::figures $path 1.8 1.8 10e-3]
    list [dict get $figures rate_hz] [dict exists $figures interval_rate_hz]
} -result {0.0 0}

test channel-missing {a missing record fails} -body {
    channel::figures [file join [temporaryDirectory] absent.txt] 1.8 1.8 10e-3
} -returnCodes error -match glob -result {*missing*}

# QUIESCENT, POWER-DOWN AND MISMATCH
test quiescent-known {power over the window after the mask} -body {
    set path [channel_record quiet.txt 1e-3 {} 6e-3 5e-9]
    set figures [channel::quiescent $path 1.8 1.8 4e-3]
    list [format %.2f [dict get $figures avg_nw]] [dict get $figures spikes]
} -result {9.00 0}

test powerdown-known {current after pd entry, entered during a pulse} -body {
    set path [channel_record down.txt 0.5e-3 {2.998e-3} 6.5e-3 20e-9 3e-3]
    set figures [channel::powerdown $path 1.8 1.8 1e-3 2e-3]
    list [format %.3f [dict get $figures idd_na]] [dict get $figures entry_in_pulse]
} -result {2.000 1}

test powerdown-outside-pulse {an entry between pulses is told apart} -body {
    set path [channel_record between.txt 0.5e-3 {2.5e-3} 6.5e-3 20e-9 3e-3]
    dict get [channel::powerdown $path 1.8 1.8 1e-3 2e-3] entry_in_pulse
} -result 0

test powerdown-no-entry {a record in which pd never rises fails} -body {
    set path [channel_record awake.txt 0.5e-3 {} 6.5e-3 20e-9]
    channel::powerdown $path 1.8 1.8 1e-3 2e-3
} -returnCodes error -match glob -result {*one entry*}

# Output after pd entry: spike_out holds a pulse across entry at 3 ms until 3.0003 ms, then sits at
# the given level with a bump of bump volts at 4 ms. pd falls again at release. Samples are 1 us
# apart, and 0.1 us apart around entry.
proc powerdown_record {name level bump {release 1.0}} {
    set times {}
    for {set step 0} {$step <= 6500} {incr step} {
        if {$step == 2990} {
            for {set fine 0} {$fine < 200} {incr fine} {
                lappend times [expr {2.99e-3 + $fine * 1e-7}]
            }
            set step 3010
        }
        lappend times [expr {$step * 1e-6}]
    }
    set text "time v(pd) v(spike_out) i(vprobe_vdda)\n"
    foreach time $times {
        set pd [expr {$time >= 3e-3 && $time < $release ? 1.8 : 0.0}]
        if {$time < 2.995e-3} {
            set output 0.0
        } elseif {$time <= 3.0003e-3} {
            set output 1.8
        } elseif {$time >= $release + 0.1e-3} {
            set output 1.8
        } elseif {abs($time - 4e-3) < 0.5e-6} {
            set output $bump
        } else {
            set output $level
        }
        append text "$time $pd $output 2e-9\n"
    }
    return [makeFile $text $name]
}

test powerdown-output-known {the pulse at entry is skipped and the later bump is the highest level} -body {
    set figures [channel::powerdown [powerdown_record clamped.txt 0.02 0.12] 1.8 1.8 1e-3 2e-3]
    list [format %.3f [dict get $figures spike_out_v]] [format %.4f [dict get $figures spike_out_share]]
} -result {0.120 0.0667}

test powerdown-output-floating {an output left at mid-rail gives its level over vdd} -body {
    set figures [channel::powerdown [powerdown_record floating.txt 0.87 0.5] 1.98 1.98 1e-3 2e-3]
    format %.4f [dict get $figures spike_out_share]
} -result 0.4394

test powerdown-output-release {pulses after the release do not count} -body {
    set figures [channel::powerdown [powerdown_record released.txt 0.02 0.12 5.5e-3] 1.8 1.8 1e-3 2e-3]
    format %.3f [dict get $figures spike_out_v]
} -result 0.120

test powerdown-garbled {a field that is no number fails} -body {
    channel::powerdown [makeFile "time v(pd) v(spike_out) i(vprobe_vdda)\n0 0 0 1e-9\n1e-6 0 x 1e-9\n2e-6 0 0 1e-9\n" garbled.txt] \
        1.8 1.8 1e-3 2e-3
} -returnCodes error -match glob -result {*no number*}

test powerdown-no-output {a record without spike_out fails} -body {
    channel::powerdown [makeFile "time v(pd) i(vprobe_vdda)\n0 0 1e-9\n1e-3 1.8 1e-9\n5e-3 1.8 1e-9\n" bare.txt] \
        1.8 1.8 1e-3 2e-3
} -returnCodes error -match glob -result {*no vector v(spike_out)*}

# MASK BENCH
# rst_mem falls at 0.4 ms and mask at 1.6 ms. Internal and output pulses of 5 us start at the
# given times.
proc mask_record {name internal output {mask_fall 1.6e-3}} {
    set text "time v(rst_mem) v(mask) v(spike_out) v(xchannel.spike)\n"
    for {set step 0} {$step <= 2400} {incr step} {
        set time [expr {$step * 1e-6}]
        set levels {}
        foreach starts [list $output $internal] {
            set level 0.0
            foreach start $starts {
                if {$time > $start && $time <= $start + 5e-6} {
                    set level 1.8
                }
            }
            lappend levels $level
        }
        set rst [expr {$time < 0.4e-3 ? 1.8 : 0.0}]
        set mask [expr {$time < $mask_fall ? 1.8 : 0.0}]
        append text "$time $rst $mask [join $levels]\n"
    }
    return [makeFile $text $name]
}

test mask-known {spikes under the mask after rst_mem falls, and output after the mask falls} -body {
    set figures [channel::mask_hold [mask_record held.txt {0.2e-3 0.7e-3 1.0e-3 1.4e-3 1.8e-3} {0.3e-3 1.2e-3 1.8e-3 2.2e-3}] 1.8 1.8]
    list [dict get $figures masked_spikes] [dict get $figures internal_spikes] [dict get $figures unmasked_spikes]
} -result {1 3 2}

test mask-order {a mask that falls before rst_mem fails} -body {
    channel::mask_hold [mask_record early.txt {} {} 0.3e-3] 1.8 1.8
} -returnCodes error -match glob -result {*before rst_mem*}

test mask-no-internal {a record without the internal spike node fails} -body {
    channel::mask_hold [makeFile "time v(rst_mem) v(mask) v(spike_out)\n0 1.8 1.8 0\n1e-3 0 1.8 0\n2e-3 0 0 0\n" bare_mask.txt] 1.8 1.8
} -returnCodes error -match glob -result {*no vector v(xchannel.spike)*}

test mismatch-known {ten intervals of 500 us after the mask give 2 kHz} -body {
    set spikes {0.2e-3}
    for {set index 0} {$index < 12} {incr index} {
        lappend spikes [expr {1.1e-3 + $index * 0.5e-3}]
    }
    set path [channel_record ten.txt 1e-3 $spikes 8e-3 5e-9]
    format %.1f [dict get [channel::mismatch $path 1.8 1.8 10] rate_hz]
} -result 2000.0

test mismatch-too-few {fewer than eleven spikes after the mask fail} -body {
    set path [channel_record few.txt 1e-3 {2e-3 3e-3 4e-3} 8e-3 5e-9]
    channel::mismatch $path 1.8 1.8 10
} -returnCodes error -match glob -result {*need 11*}

# START-UP
# vdda ramps linearly from ramp_start over ramp_length, and I_tau follows it to 50 pA within
# 100 us of the ramp start. Output pulses of 5 us start at the given times.
proc startup_record {name ramp_start ramp_length spikes {end 2e-3}} {
    set text "time v(vdda) v(spike_out) i(vprobe_itau)\n"
    for {set step 0} {$step <= round($end * 1e6)} {incr step} {
        set time [expr {$step * 1e-6}]
        set supply [expr {1.8 * min(max(($time - $ramp_start) / $ramp_length, 0.0), 1.0)}]
        set share [expr {min(max(($time - $ramp_start) / 100e-6, 0.0), 1.0)}]
        set level 0.0
        foreach start $spikes {
            if {$time > $start && $time <= $start + 5e-6} {
                set level 1.8
            }
        }
        append text "$time $supply $level [expr {-50e-12 * $share}]\n"
    }
    return [makeFile $text $name]
}

test startup-known {spikes from the ramp start to 300 us after its end count, one before and one after do not} -body {
    set figures [channel::startup [startup_record ramp.txt 1e-3 100e-6 {0.5e-3 1.05e-3 1.39e-3 1.45e-3}] 1.8 300e-6]
    list [dict get $figures spikes] [format %.1f [dict get $figures ramp_us]] \
        [format %.1f [dict get $figures ready_us]] [format %.3f [dict get $figures itau_na]]
} -result {2 99.8 79.9 0.050}

test startup-slow {a 10 ms ramp keeps the window open to 300 us after its end} -body {
    set figures [channel::startup [startup_record slow.txt 1e-3 10e-3 {0.9e-3 6e-3 11.2e-3 11.35e-3} 11.4e-3] 1.8 300e-6]
    list [dict get $figures spikes] [format %.0f [dict get $figures ramp_us]]
} -result {2 9980}

test startup-no-ramp {a supply that never reaches vdd fails} -body {
    channel::startup [startup_record unfinished.txt 1e-3 5e-3 {}] 1.8 300e-6
} -returnCodes error -match glob -result {*never completes*}

test startup-short {a record that ends before 300 us after the ramp fails} -body {
    channel::startup [startup_record short.txt 1e-3 100e-6 {} 1.3e-3] 1.8 300e-6
} -returnCodes error -match glob -result {*ends before*}

test startup-no-supply {a record without vdda fails} -body {
    channel::startup [makeFile "time v(spike_out) i(vprobe_itau)\n0 0 0\n1e-3 0 0\n2e-3 0 0\n" bare_startup.txt] 1.8 300e-6
} -returnCodes error -match glob -result {*no vector v(vdda)*}

# SUPPLY STEP
# vdda steps from 1.62 to 1.98 V at 3 ms, bias_ok is low from drop to rise, 5 us pulses at the given times.
proc step_record {name drop rise spikes {high 1.98}} {
    set text "time v(vdda) v(spike_out) v(xchannel.bias_ok)\n"
    for {set step 0} {$step <= 5000} {incr step} {
        set time [expr {$step * 1e-6}]
        set supply [expr {$time < 3e-3 ? 1.62 : $high}]
        set level 0.0
        foreach start $spikes {
            if {$time > $start && $time <= $start + 5e-6} {
                set level $supply
            }
        }
        set ready [expr {$time >= $drop && $time < $rise ? 0.0 : $supply}]
        append text "$time $supply $level $ready\n"
    }
    return [makeFile $text $name]
}

test supply-step-known {bias_ok low for 500 us after the step} -body {
    set path [step_record step.txt 3.2e-3 3.7e-3 {2.5e-3 2.8e-3 3.1e-3 3.9e-3}]
    set figures [channel::supply_step $path]
    list [format %.0f [dict get $figures hold_us]] [dict get $figures spikes_before] [dict get $figures spikes_after]
} -result {500 2 2}

test supply-step-before {a hold before the step is not counted} -body {
    set path [step_record early.txt 1.0e-3 1.5e-3 {}]
    format %.0f [dict get [channel::supply_step $path] hold_us]
} -result 0

test supply-step-flat {a record without a step fails} -body {
    set path [step_record flat.txt 1.0 1.0 {} 1.62]
    channel::supply_step $path
} -returnCodes error -match glob -result {*does not step*}

test supply-step-missing {a record without bias_ok fails} -body {
    set path [makeFile "time v(vdda) v(spike_out)\n0 1.62 0\n0.004 1.98 0\n0.005 1.98 0\n" nobias.txt]
    channel::supply_step $path
} -returnCodes error -match glob -result {*no vector v(xchannel.bias_ok)*}

cleanupTests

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
# I_tau rises linearly from zero at ramp to 50 pA at ramp + 100 us, then holds.
proc startup_record {name ramp spikes} {
    set text "time v(mask) v(spike_out) i(vprobe_itau)\n"
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 1e-6}]
        set share [expr {min(max(($time - $ramp) / 100e-6, 0.0), 1.0)}]
        set level 0.0
        foreach start $spikes {
            if {$time > $start && $time <= $start + 5e-6} {
                set level 1.8
            }
        }
        append text "$time 0.0 $level [expr {-50e-12 * $share}]\n"
    }
    return [makeFile $text $name]
}

test startup-ready {I_tau reaches 80% at ramp + 80 us; a spike before counts, one after does not} -body {
    set figures [channel::startup [startup_record ramp.txt 1e-3 {1.05e-3 1.5e-3}] 1.8 1e-3]
    list [dict get $figures spikes] [format %.1f [dict get $figures ready_us]] [format %.3f [dict get $figures itau_na]]
} -result {1 80.0 0.050}

test startup-dead {a reference that never starts gives zero I_tau, and every spike after the ramp counts} -body {
    set figures [channel::startup [startup_record dead.txt 3e-3 {0.5e-3 1.2e-3 1.9e-3}] 1.8 1e-3]
    list [format %.3f [dict get $figures itau_na]] [dict get $figures spikes] [dict exists $figures ready_us]
} -result {0.000 2 0}

test startup-short {a record that ends before the ramp fails} -body {
    channel::startup [startup_record early.txt 3e-3 {}] 1.8 5e-3
} -returnCodes error -match glob -result {*before the supply ramp*}

cleanupTests

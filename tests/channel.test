package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts channel.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

# CHANNEL FIGURES
test channel-known {rate, masked spikes and power of a made-up record} -body {
    set path [case_file channel_known.txt]
    set figures [channel::figures $path 1.8 1.8 10e-3]
    list [dict get $figures masked_spikes] [format %.1f [dict get $figures rate_hz]] \
        [format %.2f [dict get $figures power_nw]] [format %.1f [dict get $figures interval_rate_hz]]
} -result {1 500.0 18.00 500.0}

test channel-no-release {a mask that never falls fails} -body {
    set path [case_file channel_stuck.txt]
    channel::figures $path 1.8 1.8 10e-3
} -returnCodes error -match glob -result {*one release of mask*}

test channel-short {a record shorter than the window fails} -body {
    set path [case_file channel_short.txt]
    channel::figures $path 1.8 1.8 10e-3
} -returnCodes error -match glob -result {*ends before*}

test channel-silent {a silent channel gives a rate of zero and no interval rate} -body {
    set path [case_file channel_silent.txt]
    set figures [channel::figures $path 1.8 1.8 10e-3]
    list [dict get $figures rate_hz] [dict exists $figures interval_rate_hz]
} -result {0.0 0}

test channel-missing {a missing record fails} -body {
    channel::figures [file join [temporaryDirectory] absent.txt] 1.8 1.8 10e-3
} -returnCodes error -match glob -result {*missing*}

# QUIESCENT, POWER-DOWN AND MISMATCH
test quiescent-known {power over the window after the mask} -body {
    set path [case_file quiescent_known.txt]
    set figures [channel::quiescent $path 1.8 1.8 4e-3]
    list [format %.2f [dict get $figures avg_nw]] [dict get $figures spikes]
} -result {9.00 0}

test powerdown-known {current after pd entry, entered during a pulse} -body {
    set path [case_file powerdown_in_pulse.txt]
    set figures [channel::powerdown $path 1.8 1.8 1e-3 2e-3]
    list [format %.3f [dict get $figures idd_na]] [dict get $figures entry_in_pulse]
} -result {2.000 1}

test powerdown-vccd-known {vccd current in the millisecond before entry and after entry} -body {
    set figures [channel::powerdown [case_file powerdown_in_pulse.txt] 1.8 1.8 1e-3 2e-3]
    list [format %.3f [dict get $figures vccd_up_na]] [format %.3f [dict get $figures vccd_down_na]]
} -result {0.300 0.070}

test powerdown-vccd-short {an entry with less than a millisecond of operation before it fails} -body {
    channel::powerdown [case_file powerdown_in_pulse.txt] 1.8 1.8 1e-3 2e-3 3.5e-3
} -returnCodes error -match glob -result {*no 3.5 ms of operation*}

test powerdown-no-vccd {a record without the vccd probe fails} -body {
    channel::powerdown [case_file powerdown_no_vccd.txt] 1.8 1.8 1e-3 2e-3
} -returnCodes error -match glob -result {*no vector i(vprobe_vccd)*}

test powerdown-outside-pulse {an entry between pulses is told apart} -body {
    set path [case_file powerdown_between.txt]
    dict get [channel::powerdown $path 1.8 1.8 1e-3 2e-3] entry_in_pulse
} -result 0

test powerdown-no-entry {a record in which pd never rises fails} -body {
    set path [case_file powerdown_awake.txt]
    channel::powerdown $path 1.8 1.8 1e-3 2e-3
} -returnCodes error -match glob -result {*one entry*}

test powerdown-output-known {the pulse at entry is skipped and the later bump is the highest level} -body {
    set figures [channel::powerdown [case_file powerdown_clamped.txt] 1.8 1.8 1e-3 2e-3]
    list [format %.3f [dict get $figures spike_out_v]] [format %.4f [dict get $figures spike_out_share]]
} -result {0.120 0.0667}

test powerdown-output-floating {an output left at mid-rail gives its level over vdd} -body {
    set figures [channel::powerdown [case_file powerdown_floating.txt] 1.98 1.98 1e-3 2e-3]
    format %.4f [dict get $figures spike_out_share]
} -result 0.4394

test powerdown-output-release {pulses after the release do not count} -body {
    set figures [channel::powerdown [case_file powerdown_released.txt] 1.8 1.8 1e-3 2e-3]
    format %.3f [dict get $figures spike_out_v]
} -result 0.120

test powerdown-garbled {a field that is no number fails} -body {
    channel::powerdown [case_file powerdown_garbled.txt] 1.8 1.8 1e-3 2e-3
} -returnCodes error -match glob -result {*no number*}

test powerdown-no-output {a record without spike_out fails} -body {
    channel::powerdown [case_file powerdown_no_output.txt] 1.8 1.8 1e-3 2e-3
} -returnCodes error -match glob -result {*no vector v(spike_out)*}

# MASK BENCH
test mask-known {spikes under the mask after rst_mem falls, and output after the mask falls} -body {
    set figures [channel::mask_hold [case_file mask_held.txt] 1.8 1.8]
    list [dict get $figures masked_spikes] [dict get $figures internal_spikes] [dict get $figures unmasked_spikes]
} -result {1 3 2}

test mask-order {a mask that falls before rst_mem fails} -body {
    channel::mask_hold [case_file mask_early.txt] 1.8 1.8
} -returnCodes error -match glob -result {*before rst_mem*}

test mask-no-internal {a record without the internal spike node fails} -body {
    channel::mask_hold [case_file mask_no_internal.txt] 1.8 1.8
} -returnCodes error -match glob -result {*no vector v(xchannel.spike)*}

test mismatch-known {ten intervals of 500 us after the mask give 2 kHz} -body {
    set path [case_file mismatch_ten.txt]
    format %.1f [dict get [channel::mismatch $path 1.8 1.8 10] rate_hz]
} -result 2000.0

test mismatch-too-few {fewer than eleven spikes after the mask fail} -body {
    set path [case_file mismatch_few.txt]
    channel::mismatch $path 1.8 1.8 10
} -returnCodes error -match glob -result {*need 11*}

# START-UP
test startup-known {spikes from the ramp start to 300 us after its end count, one before and one after do not} -body {
    set figures [channel::startup [case_file startup_ramp.txt] 1.8 300e-6]
    list [dict get $figures spikes] [format %.1f [dict get $figures ramp_us]] \
        [format %.1f [dict get $figures ready_us]] [format %.3f [dict get $figures itau_na]]
} -result {2 99.8 79.9 0.050}

test startup-slow {a 10 ms ramp keeps the window open to 300 us after its end} -body {
    set figures [channel::startup [case_file startup_slow.txt] 1.8 300e-6]
    list [dict get $figures spikes] [format %.0f [dict get $figures ramp_us]]
} -result {2 9980}

test startup-no-ramp {a supply that never reaches vdd fails} -body {
    channel::startup [case_file startup_unfinished.txt] 1.8 300e-6
} -returnCodes error -match glob -result {*never completes*}

test startup-short {a record that ends before 300 us after the ramp fails} -body {
    channel::startup [case_file startup_short.txt] 1.8 300e-6
} -returnCodes error -match glob -result {*ends before*}

test startup-no-supply {a record without vdda fails} -body {
    channel::startup [case_file startup_no_supply.txt] 1.8 300e-6
} -returnCodes error -match glob -result {*no vector v(vdda)*}

# SUPPLY STEP
test supply-step-known {bias_ok low for 500 us after the step} -body {
    set path [case_file supply_step_known.txt]
    set figures [channel::supply_step $path]
    list [format %.0f [dict get $figures hold_us]] [dict get $figures spikes_before] [dict get $figures spikes_after]
} -result {500 2 2}

test supply-step-before {a hold before the step is not counted} -body {
    set path [case_file supply_step_early.txt]
    format %.0f [dict get [channel::supply_step $path] hold_us]
} -result 0

test supply-step-flat {a record without a step fails} -body {
    set path [case_file supply_step_flat.txt]
    channel::supply_step $path
} -returnCodes error -match glob -result {*does not step*}

test supply-step-missing {a record without bias_ok fails} -body {
    set path [case_file supply_step_no_bias_ok.txt]
    channel::supply_step $path
} -returnCodes error -match glob -result {*no vector v(xchannel.bias_ok)*}

cleanupTests

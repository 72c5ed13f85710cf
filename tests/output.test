package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts output.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

# HELPERS
proc figure {figures name {format %.4g}} {
    return [format $format [dict get $figures $name]]
}

# LINE SWING
test output-swing-known {excursions of vbp and vbn after the mask, an earlier one left out} -body {
    set path [case_file output_swing.txt]
    set figures [output::figures $path 1.8 1.8 27 1e-3]
    list [figure $figures vbp_swing_mv] [figure $figures vbn_swing_mv] [figure $figures line_swing_mv]
} -result {0.4 0.7 0.7}

test output-swing-worst-vbp {the larger swing is taken when it is on vbp} -body {
    set path [case_file output_swing_vbp.txt]
    figure [output::figures $path 1.8 1.8 27 1e-3] line_swing_mv
} -result 1.2

# EDGES AND WIDTH
test output-edges-known {10 to 90% times of linear ramps and the width at half height} -body {
    set path [case_file output_edges.txt]
    set figures [output::figures $path 1.8 1.8 27 1e-3]
    list [figure $figures rise_ns] [figure $figures fall_ns] [figure $figures pulse_width_us]
} -result {20 50 12}

test output-edges-worst-first {the slower rise is taken when it comes first} -body {
    set slow [output::pulses {0 1e-9 10e-9 51e-9 100e-9 1e-6 1.01e-6 1.011e-6 1.02e-6 2e-6} \
        {0 0 0.18 1.62 1.8 1.8 0 0 0 0} 1.8 0 1]
    set fast [output::pulses {0 1e-9 10e-9 11e-9 20e-9 1e-6 1.01e-6 1.011e-6 1.02e-6 2e-6} \
        {0 0 0.18 1.62 1.8 1.8 0 0 0 0} 1.8 0 1]
    set both [list [lindex $slow 0] [lindex $fast 0]]
    figure [output::edge_figures $both] rise_ns
} -result 41

test output-edges-worst-last {the slower rise is taken when it comes last} -body {
    set path [case_file output_late.txt]
    set early [output::pulses [dict get [waveform::read $path] time] \
        [dict get [waveform::read $path] v(spike_out)] 1.8 0 1]
    set slow [output::pulses {0 1e-9 10e-9 51e-9 100e-9 1e-6 1.01e-6 1.011e-6 1.02e-6 2e-6} \
        {0 0 0.18 1.62 1.8 1.8 0 0 0 0} 1.8 0 1]
    figure [output::edge_figures [concat $early $slow]] rise_ns
} -result 41

test output-width-mean {the width is the mean over the pulses} -body {
    set path [case_file output_widths.txt]
    figure [output::figures $path 1.8 1.8 27 1e-3] pulse_width_us
} -result 12

test output-no-fall {a pulse that has not fallen when the record ends fails} -body {
    set path [case_file output_stuck.txt]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*does not fall*}

test output-no-pulse {a window without output pulses fails} -body {
    set path [case_file output_quiet.txt]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*no output pulse*}

# RECEIVER ENERGY
test output-energy-known {edge charges times vdd_dig, with the static current of each state taken off} -body {
    set path [case_file output_energy.txt]
    set figures [output::figures $path 1.8 1.8 27 1e-3]
    list [figure $figures receiver_pj] [figure $figures receiver_static_low_na] [figure $figures receiver_static_high_na]
} -result {0.27 1 3}

test output-energy-no-high {pulses too short for a settled high state fail} -body {
    set path [case_file output_narrow.txt]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*never high*}

# DELAY AND MISSING EVENTS
test output-delay-known {half-height delay from the internal spike to spike_out} -body {
    set path [case_file output_delay.txt]
    set figures [output::figures $path 1.8 1.8 27 1e-3]
    list [figure $figures spike_delay_us] [figure $figures event_mismatch]
} -result {0.3 0}

test output-delay-worst {the longer delay is taken in either order} -body {
    set first [output::pairing {1e-3 2e-3} {1.0003e-3 2.0005e-3} 0 3e-3]
    set second [output::pairing {1e-3 2e-3} {1.0005e-3 2.0003e-3} 0 3e-3]
    list [figure $first spike_delay_us] [figure $second spike_delay_us]
} -result {0.5 0.5}

test output-missing {an internal spike without an output event is counted} -body {
    set path [case_file output_missing.txt]
    set figures [output::figures $path 1.8 1.8 27 1e-3]
    list [dict get $figures event_mismatch] [dict get $figures missing_events] [dict get $figures extra_events]
} -result {1 1 0}

test output-extra {an output event without an internal spike is counted} -body {
    set figures [output::pairing {1e-3} {0.5e-3 1.0003e-3 1.0006e-3} 0 3e-3]
    list [dict get $figures missing_events] [dict get $figures extra_events]
} -result {0 2}

test output-bounce {a bump at half height on the internal spike's fall is not a second spike} -body {
    set path [case_file output_bounce.txt]
    set waves [waveform::read $path]
    set plain [rate::events [dict get $waves time] [dict get $waves v(xchannel.spike)] 1.8]
    list [dict get [output::figures $path 1.8 1.8 27 1e-3] event_mismatch] [llength $plain]
} -result {0 4}

# LOCAL LINE SETTLING
test output-settle-known {distance at the mask fall as a share of the current at U_T} -body {
    set path [case_file output_settle.txt]
    figure [output::figures $path 1.8 1.8 27 1e-3] local_settle_pct %.3f
} -result 1.010

test output-settle-worst {the farther line is taken when it is vbp_s, and a short kick leaves the final value alone} -body {
    set path [case_file output_settle_p.txt]
    figure [output::figures $path 1.8 1.8 0 1e-3] local_settle_pct %.3f
} -result 2.234

test output-settle-membrane-line {vbn_m is taken when it is the farthest line} -body {
    set path [case_file output_settle_m.txt]
    figure [output::figures $path 1.8 1.8 27 1e-3] local_settle_pct %.3f
} -result 2.031

test output-settle-gain-line {vbp_a is taken when it is farther than vbn_m} -body {
    set path [case_file output_settle_a.txt]
    figure [output::figures $path 1.8 1.8 27 1e-3] local_settle_pct %.3f
} -result 2.545

# LINE RECOVERY
test output-recovery-worst-last {the slower return of vbn_m is taken when it follows the second spike} -body {
    set path [case_file output_recovery.txt]
    figure [output::figures $path 1.8 1.8 27 1e-3] vbn_m_recovery_us %.3f
} -result 82.199

test output-recovery-worst-first {the slower return of vbn_m is taken when it follows the first spike} -body {
    set path [case_file output_recovery_first.txt]
    figure [output::figures $path 1.8 1.8 27 1e-3] vbn_m_recovery_us %.3f
} -result 82.199

test output-recovery-flat {a line that never leaves the band recovers at once} -body {
    set path [case_file output_swing.txt]
    figure [output::figures $path 1.8 1.8 27 1e-3] vbn_m_recovery_us
} -result 0

test output-recovery-late {a line still low at the next spike counts the whole interval} -body {
    set path [case_file output_recovery_late.txt]
    figure [output::figures $path 1.8 1.8 27 1e-3] vbn_m_recovery_us %.3f
} -result 400.000

test output-recovery-no-spike {recovery without an internal spike in the window fails} -body {
    output::recovery {0 1e-3 2e-3} {0.4 0.4 0.4} {} 0 1e-3 27
} -returnCodes error -match glob -result {*no internal spike*}

# BAD INPUT
test output-no-receiver {a record without the receiver's probe fails} -body {
    set path [case_file output_bare.txt]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*no vector i(vprobe_receiver)*}

test output-no-membrane-line {a record without vbn_m fails} -body {
    set path [case_file output_no_vbn_m.txt]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*no vector v(xchannel.vbn_m)*}

test output-garbled {a field that is no number fails} -body {
    set path [case_file output_garbled.txt]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*no number*}

test output-missing-file {a missing record fails} -body {
    output::figures [file join [temporaryDirectory] absent_output.txt] 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*missing*}

cleanupTests

package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts output.tcl]

# HELPERS
# A channel record at vdd = 1.8 V with the mask falling at 100 us. Options:
#   pulses    output pulses as {start width}, width at half height
#   rise fall linear ramps of spike_out over the whole swing
#   internal  starts of the internal spike, each high for 15 us with 100 ns ramps
#   bounce    a 100 mV bump just under half height on the fall of each internal spike
#   lines     per column {base {time step ...}}, a step held until the next one
#   receiver  {low_a high_a rise_c fall_c}, static current in each state and charge per edge
# Samples are 2 us apart, 1 ns apart around every edge.
proc output_record {name args} {
    set options [dict merge {pulses {} rise 25e-9 fall 25e-9 internal {} bounce 0 end 1.3e-3 columns {}
        lines {} receiver {1e-9 3e-9 0.1e-12 0.05e-12}} $args]
    dict with options {}
    set swing 1.8
    set mask 100e-6

    set edges {}
    foreach pulse $pulses {
        lassign $pulse start width
        lappend edges [expr {$start + 0.5 * $rise}] [expr {$start + 0.5 * $rise + $width}]
    }
    foreach start $internal {
        lappend edges [expr {$start + 50e-9}] [expr {$start + 15e-6}]
    }
    set times {}
    for {set step 0} {$step * 2e-6 <= $end} {incr step} {
        lappend times [expr {$step * 2e-6}]
    }
    foreach edge [concat $edges $mask] {
        for {set step -200} {$step <= 200} {incr step} {
            if {$edge + $step * 1e-9 <= $end} {
                lappend times [expr {$edge + $step * 1e-9}]
            }
        }
    }
    set times [lsort -real -unique $times]

    set names {time v(mask) v(spike_out) v(xchannel.spike) i(vprobe_receiver) v(xchannel.vbp) v(xchannel.vbn) v(xchannel.vbn_s) v(xchannel.xspike.vbp_s)}
    if {[llength $columns]} {
        set names $columns
    }
    set text "[join $names]\n"
    lassign $receiver low_current high_current rise_charge fall_charge
    foreach time $times {
        set row(time) $time
        set row(v(mask)) [expr {$time < $mask ? $swing : 0.0}]

        set level 0.0
        set spikes 0.0
        foreach pulse $pulses {
            lassign $pulse start width
            set up [expr {min(max(($time - $start) / $rise, 0.0), 1.0)}]
            set fall_start [expr {$start + 0.5 * $rise + $width - 0.5 * $fall}]
            set down [expr {min(max(($time - $fall_start) / $fall, 0.0), 1.0)}]
            set level [expr {$level + $swing * ($up - $down)}]
            foreach {center charge} [list [expr {$start + 0.5 * $rise}] $rise_charge \
                [expr {$start + 0.5 * $rise + $width}] $fall_charge] {
                set offset [expr {abs($time - $center)}]
                if {$offset < 5e-9} {
                    set spikes [expr {$spikes + $charge / 5e-9 * (1.0 - $offset / 5e-9)}]
                }
            }
        }
        set row(v(spike_out)) $level
        set row(i(vprobe_receiver)) [expr {$low_current + ($high_current - $low_current) * $level / $swing + $spikes}]

        set inner 0.0
        foreach start $internal {
            set up [expr {min(max(($time - $start) / 100e-9, 0.0), 1.0)}]
            set down [expr {min(max(($time - $start - 15e-6 + 50e-9) / 100e-9, 0.0), 1.0)}]
            set inner [expr {$inner + $swing * ($up - $down)}]
            if {$bounce && abs($time - $start - 15e-6 - 3e-9) < 1.5e-9} {
                set inner [expr {$inner + 0.1}]
            }
        }
        set row(v(xchannel.spike)) $inner

        foreach column {v(xchannel.vbp) v(xchannel.vbn) v(xchannel.vbn_s) v(xchannel.xspike.vbp_s)} {
            set value 0.4
            if {[dict exists $lines $column]} {
                lassign [dict get $lines $column] value steps
                foreach {from step} $steps {
                    if {$time >= $from} {
                        set value $step
                    }
                }
            }
            set row($column) $value
        }
        set fields {}
        foreach column $names {
            lappend fields $row($column)
        }
        append text "[join $fields]\n"
    }
    return [makeFile $text $name]
}

proc figure {figures name {format %.4g}} {
    return [format $format [dict get $figures $name]]
}

set two_pulses {pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6 699.7e-6}}

# LINE SWING
test output-swing-known {excursions of vbp and vbn after the mask, an earlier one left out} -body {
    set path [output_record swing.txt {*}$two_pulses lines {
        v(xchannel.vbp) {0.99 {50e-6 0.995 90e-6 0.99 400e-6 0.9904 402e-6 0.99}}
        v(xchannel.vbn) {0.36 {500e-6 0.3593 504e-6 0.36}}}]
    set figures [output::figures $path 1.8 1.8 27 1e-3]
    list [figure $figures vbp_swing_mv] [figure $figures vbn_swing_mv] [figure $figures line_swing_mv]
} -result {0.4 0.7 0.7}

test output-swing-worst-vbp {the larger swing is taken when it is on vbp} -body {
    set path [output_record swing_vbp.txt {*}$two_pulses lines {
        v(xchannel.vbp) {0.99 {400e-6 0.9912 402e-6 0.99}}
        v(xchannel.vbn) {0.36 {500e-6 0.3603 504e-6 0.36}}}]
    figure [output::figures $path 1.8 1.8 27 1e-3] line_swing_mv
} -result 1.2

# EDGES AND WIDTH
test output-edges-known {10 to 90% times of linear ramps and the width at half height} -body {
    set path [output_record edges.txt {*}$two_pulses rise 25e-9 fall 62.5e-9]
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
    set path [output_record late.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.7e-6} rise 25e-9]
    set early [output::pulses [dict get [waveform::read $path] time] \
        [dict get [waveform::read $path] v(spike_out)] 1.8 0 1]
    set slow [output::pulses {0 1e-9 10e-9 51e-9 100e-9 1e-6 1.01e-6 1.011e-6 1.02e-6 2e-6} \
        {0 0 0.18 1.62 1.8 1.8 0 0 0 0} 1.8 0 1]
    figure [output::edge_figures [concat $early $slow]] rise_ns
} -result 41

test output-width-mean {the width is the mean over the pulses} -body {
    set path [output_record widths.txt pulses {{300e-6 10e-6} {700e-6 14e-6}} internal {299.7e-6 699.7e-6}]
    figure [output::figures $path 1.8 1.8 27 1e-3] pulse_width_us
} -result 12

test output-no-fall {a pulse that has not fallen when the record ends fails} -body {
    set path [output_record stuck.txt pulses {{300e-6 12e-6} {1.05e-3 0.5e-3}} internal {299.7e-6 1.0497e-3}]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*does not fall*}

test output-no-pulse {a window without output pulses fails} -body {
    set path [output_record quiet.txt]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*no output pulse*}

# RECEIVER ENERGY
test output-energy-known {edge charges times vdd_dig, with the static current of each state taken off} -body {
    set path [output_record energy.txt {*}$two_pulses receiver {1e-9 3e-9 0.1e-12 0.05e-12}]
    set figures [output::figures $path 1.8 1.8 27 1e-3]
    list [figure $figures receiver_pj] [figure $figures receiver_static_low_na] [figure $figures receiver_static_high_na]
} -result {0.27 1 3}

test output-energy-no-high {pulses too short for a settled high state fail} -body {
    set path [output_record narrow.txt pulses {{300e-6 1.5e-6}} internal {299.7e-6}]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*never high*}

# DELAY AND MISSING EVENTS
test output-delay-known {half-height delay from the internal spike to spike_out} -body {
    set path [output_record delay.txt pulses {{300e-6 12e-6} {700e-6 12e-6}} internal {299.6625e-6 699.6625e-6}]
    set figures [output::figures $path 1.8 1.8 27 1e-3]
    list [figure $figures spike_delay_us] [figure $figures event_mismatch]
} -result {0.3 0}

test output-delay-worst {the longer delay is taken in either order} -body {
    set first [output::pairing {1e-3 2e-3} {1.0003e-3 2.0005e-3} 0 3e-3]
    set second [output::pairing {1e-3 2e-3} {1.0005e-3 2.0003e-3} 0 3e-3]
    list [figure $first spike_delay_us] [figure $second spike_delay_us]
} -result {0.5 0.5}

test output-missing {an internal spike without an output event is counted} -body {
    set path [output_record missing.txt pulses {{300e-6 12e-6}} internal {299.7e-6 699.7e-6}]
    set figures [output::figures $path 1.8 1.8 27 1e-3]
    list [dict get $figures event_mismatch] [dict get $figures missing_events] [dict get $figures extra_events]
} -result {1 1 0}

test output-extra {an output event without an internal spike is counted} -body {
    set figures [output::pairing {1e-3} {0.5e-3 1.0003e-3 1.0006e-3} 0 3e-3]
    list [dict get $figures missing_events] [dict get $figures extra_events]
} -result {0 2}

test output-bounce {a bump at half height on the internal spike's fall is not a second spike} -body {
    set path [output_record bounce.txt {*}$two_pulses bounce 1]
    set waves [waveform::read $path]
    set plain [rate::events [dict get $waves time] [dict get $waves v(xchannel.spike)] 1.8]
    list [dict get [output::figures $path 1.8 1.8 27 1e-3] event_mismatch] [llength $plain]
} -result {0 4}

# LOCAL LINE SETTLING
test output-settle-known {distance at the mask fall as a share of the current at U_T} -body {
    set path [output_record settle.txt {*}$two_pulses lines {
        v(xchannel.vbn_s) {0.42026 {101e-6 0.42}}
        v(xchannel.xspike.vbp_s) {0.99 {}}}]
    figure [output::figures $path 1.8 1.8 27 1e-3] local_settle_pct %.3f
} -result 1.010

test output-settle-worst {the farther line is taken when it is vbp_s, and a short kick leaves the final value alone} -body {
    set path [output_record settle_p.txt {*}$two_pulses lines {
        v(xchannel.vbn_s) {0.42026 {101e-6 0.42 400e-6 0.45 420e-6 0.42}}
        v(xchannel.xspike.vbp_s) {0.98948 {101e-6 0.99}}}]
    figure [output::figures $path 1.8 1.8 0 1e-3] local_settle_pct %.3f
} -result 2.234

# BAD INPUT
test output-no-receiver {a record without the receiver's probe fails} -body {
    set path [output_record bare.txt {*}$two_pulses columns {time v(mask) v(spike_out) v(xchannel.spike) v(xchannel.vbp) v(xchannel.vbn) v(xchannel.vbn_s) v(xchannel.xspike.vbp_s)}]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*no vector i(vprobe_receiver)*}

test output-garbled {a field that is no number fails} -body {
    set path [makeFile "time v(mask) v(spike_out)\n0 1.8 0\n1e-6 1.8 x\n2e-6 0 0\n" garbled_output.txt]
    output::figures $path 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*no number*}

test output-missing-file {a missing record fails} -body {
    output::figures [file join [temporaryDirectory] absent_output.txt] 1.8 1.8 27 1e-3
} -returnCodes error -match glob -result {*missing*}

cleanupTests

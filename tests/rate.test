package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts waveform.tcl]
source [file join $scripts rate.tcl]

# HELPERS
# A 0/1 pulse train sampled every 1 us, pulses 5 us wide starting at the given times.
proc pulse_train {starts end swing} {
    set times {}
    set values {}
    for {set step 0} {$step <= round($end * 1e6)} {incr step} {
        set time [expr {$step * 1e-6}]
        set level 0.0
        foreach start $starts {
            if {$time > $start && $time <= $start + 5e-6} {
                set level $swing
            }
        }
        lappend times $time
        lappend values $level
    }
    return [list $times $values]
}

# EVENTS
test events-times {rising edges at half swing, not falling ones} -body {
    lassign [pulse_train {100e-6 300e-6} 400e-6 1.8] times values
    lmap time [rate::events $times $values 1.8] {format %.1f [expr {$time * 1e6}]}
} -result {100.5 300.5}

test events-bad-swing {a swing of zero fails} -body {
    rate::events {0 1} {0 1} 0
} -returnCodes error -match glob -result {*positive*}

# RATES
# Two trains that differ by 18% in interval give the same count in 10 ms.
set slow {1.8e-3 3.8e-3 5.8e-3 7.8e-3 9.8e-3}
set fast {1.8e-3 3.5e-3 5.2e-3 6.9e-3 8.6e-3}

test window-count-hides {both trains count five spikes in 10 ms} -body {
    list [rate::window $slow 0 10e-3] [rate::window $fast 0 10e-3]
} -result {500.0 500.0}

test intervals-tell-apart {the interval rate separates the trains} -body {
    list [format %.1f [rate::intervals $slow 0 10e-3]] [format %.1f [rate::intervals $fast 0 10e-3]]
} -result {500.0 588.2}

test window-edges {an event on the window's start counts, one on its end does not} -body {
    rate::count_between {1.0 2.0 3.0} 1.0 3.0
} -result 2

test intervals-too-few {two events give no interval rate} -body {
    rate::intervals {1e-3 2e-3} 0 1
} -returnCodes error -match glob -result {*at least three*}

test first-intervals {ten intervals of 100 us give 10 kHz, whatever follows} -body {
    set events {}
    for {set index 0} {$index < 11} {incr index} {
        lappend events [expr {0.5e-3 + $index * 100e-6}]
    }
    lappend events 5e-3
    format %.1f [rate::first_intervals $events 0.2e-3 10]
} -result 10000.0

test first-intervals-short {ten events are one too few} -body {
    rate::first_intervals {1 2 3 4 5 6 7 8 9 10} 0 10
} -returnCodes error -match glob -result {*need 11*}

cleanupTests

package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts settle.tcl]
source [file join $root tests case_file.tcl]

# HELPERS
proc settle_us {path release} {
    set waves [waveform::read $path]
    lassign [settle::measure [waveform::column $waves time] [waveform::column $waves current] \
        [settle::release_time $waves $release]] settling final
    return [format %.2f [expr {$settling * 1e6}]]
}

# KNOWN ANSWERS
test settle-from-below {a step response with tau = 50 us settles after tau ln 20} -body {
    set path [case_file settle_below.txt]
    list [settle_us $path 1e-3] [format %.2f [expr {50 * log(20)}]]
} -result {149.79 149.79}

test settle-from-above {a decay from three times final settles after tau ln 40} -body {
    set path [case_file settle_above.txt]
    list [settle_us $path 1e-3] [format %.2f [expr {50 * log(40)}]]
} -result {184.44 184.44}

test settle-twice-tau {doubling tau doubles the settling time} -body {
    set path [case_file settle_slower.txt]
    settle_us $path 1e-3
} -result {299.57}

test settle-release-column {the release is found where the power-down column falls} -body {
    set path [case_file settle_below.txt]
    settle_us $path pd
} -result {150.10}

test settle-negative-current {a current of negative sign is measured on its magnitude} -body {
    set path [case_file settle_negative.txt]
    settle_us $path 1e-3
} -result {149.79}

test settle-ignores-before-release {excursions before the release do not count} -body {
    set path [case_file settle_constant.txt]
    settle_us $path 1e-3
} -result {0.00}

# FAILURES
test settle-never {a ramp that never settles fails} -body {
    set path [case_file settle_ramp.txt]
    settle_us $path 1e-3
} -returnCodes error -match glob -result {*not settled*}

test settle-ringing {a ringing that lasts into the final window fails} -body {
    set path [case_file settle_ringing.txt]
    settle_us $path 1e-3
} -returnCodes error -match glob -result {*not settled*}

test settle-zero {a current that stays at zero fails} -body {
    set path [case_file settle_zero.txt]
    settle_us $path 1e-3
} -returnCodes error -match glob -result {*zero*}

test settle-release-outside {a release after the record fails} -body {
    set path [case_file settle_constant.txt]
    settle_us $path 3e-3
} -returnCodes error -match glob -result {*outside*}

test settle-no-fall {a power-down column that never falls fails} -body {
    set path [case_file settle_flat.txt]
    settle_us $path pd
} -returnCodes error -match glob -result {*never changes*}

test settle-missing {a missing file fails} -body {
    settle::main [list [file join [temporaryDirectory] nothing_here.txt] current pd]
} -returnCodes error -match glob -result {*missing*}

test settle-garbled {a garbled record fails} -body {
    settle::main [list [case_file settle_garbled.txt] current pd]
} -returnCodes error -match glob -result {*no number*}

test settle-no-column {a record without the current column fails} -body {
    set path [case_file settle_constant.txt]
    settle::main [list $path itau pd]
} -returnCodes error -match glob -result {*no vector itau*}

test settle-usage {too few arguments fail} -body {
    settle::main {wake.txt current}
} -returnCodes error -match glob -result {usage*}

# The trailing 10 us mean reads the true 149.8 us about 5 us late.
test settle-figures {the script prints microseconds and nanoamperes under the prefix} -body {
    set path [case_file settle_below.txt]
    exec [info nameofexecutable] [file join $root scripts settle.tcl] $path current 1e-3 unit
} -result "unit_settle_us = 154.872\nunit_final_na = 3"

test settle-script-fails {the script exits non-zero on a record that never settles} -body {
    set path [case_file settle_ramp.txt]
    exec [info nameofexecutable] [file join $root scripts settle.tcl] $path current 1e-3
} -returnCodes error -match glob -result {*not settled*}

# AVERAGING
test smooth-spike {a 10 ns step of 15 pA on 0.2 nA, as an input edge gives, moves the 10 us mean by 0.015 pA} -body {
    set times {0 1e-5 2e-5 2.000001e-5 2.001e-5 2.0011e-5 3e-5 5e-5}
    set values {2e-10 2e-10 2e-10 2.15e-10 2.15e-10 2e-10 2e-10 2e-10}
    lassign [settle::smooth $times $values 1e-5] grid means
    format %.3f [expr {1e12 * ([tcl::mathfunc::max {*}$means] - 2e-10)}]
} -result {0.016}

test smooth-step {a step shows in the mean one span later at the latest} -body {
    set times {0 1e-4 1.0001e-4 3e-4}
    set values {1e-9 1e-9 2e-9 2e-9}
    lassign [settle::smooth $times $values 1e-5] grid means
    list [format %.3e [waveform::value_at $grid $means 0.99e-4]] [format %.3e [waveform::value_at $grid $means 1.11e-4]]
} -result {1.000e-09 2.000e-09}

test smooth-short {a record shorter than the span fails} -body {
    settle::smooth {0 1e-6} {1 1} 1e-5
} -returnCodes error -match glob -result {*shorter*}

cleanupTests

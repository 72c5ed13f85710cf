package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts gain_power_up.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

# HELPERS
proc settle_of {path} {
    set waves [waveform::read $path]
    gain_power_up::settle [waveform::column $waves time] [waveform::column $waves v(vdda)] \
        [waveform::column $waves v(xsyn.vg)] 27
}

# SETTLING
# 0.9 V * exp(-t/tau) falls under the 1.80 mV band at tau * ln(0.9 / 1.80e-3) = 6.2 tau.
test gain-known {settling of a 5 ms exponential} -body {
    lassign [settle_of [case_file gain_fast.txt]] settle final band
    list [format %.1f [expr {$settle * 1e3}]] [format %.3f $final] [format %.2f [expr {$band * 1e3}]]
} -result {31.0 0.900 1.80}

test gain-twice {twice the time constant doubles the settling} -body {
    lassign [settle_of [case_file gain_slow.txt]] settle
    format %.0f [expr {$settle * 1e3}]
} -result 62

test gain-unsettled {a node still moving at the end fails} -body {
    settle_of [case_file gain_late.txt]
} -returnCodes error -match glob -result {*still moving*}

test gain-no-ramp {a supply that never ramps fails} -body {
    set path [case_file gain_flat.txt]
    settle_of $path
} -returnCodes error -match glob -result {*never completes*}

test gain-missing {a record without the gain node fails} -body {
    set path [case_file gain_no_vg.txt]
    settle_of $path
} -returnCodes error -match glob -result {*no vector v(xsyn.vg)*}

cleanupTests

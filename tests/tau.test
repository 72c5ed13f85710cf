package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts tau.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

# HELPERS
proc fit_record {path} {
    set waves [waveform::read $path]
    set times [waveform::column $waves time]
    set current [waveform::column $waves i(vprobe)]
    set rest [lindex $current 0]
    set above [lmap value $current {expr {$value - $rest}}]
    lassign [tau::window $times $current 0.9e-3 $rest] from to
    return [expr {1e6 * [tau::fit $times $above $from $to]}]
}

# FIT
test fit-known {a 100 us decay fits to 100 us} -body {
    format %.1f [fit_record [case_file tau_known.txt]]
} -result {100.0}

test fit-offset {a decay onto a negative rest level still fits to 60 us} -body {
    format %.1f [fit_record [case_file tau_offset.txt]]
} -result {60.0}

test fit-rising {a growing signal fails instead of giving a negative tau} -body {
    tau::fit {0 1e-4 2e-4} {1e-9 2e-9 4e-9} 0 2e-4
} -returnCodes error -match glob -result {*does not decay*}

test fit-negative {a window that reaches below zero fails} -body {
    tau::fit {0 1e-4 2e-4} {1e-9 0 -1e-9} 0 2e-4
} -returnCodes error -match glob -result {*not positive*}

test window-share {the window runs from 80% to 20% of the peak} -body {
    set path [case_file tau_window.txt]
    set waves [waveform::read $path]
    lassign [tau::window [waveform::column $waves time] [waveform::column $waves i(vprobe)] 0.9e-3 0] from to
    # ln(1/0.8) and ln(1/0.2) times 100 us, within the 5 us grid's interpolation error
    list [expr {abs(1e6 * ($from - 1e-3) - 22.31) < 0.1}] [expr {abs(1e6 * ($to - 1e-3) - 160.94) < 0.1}]
} -result {1 1}

test window-no-pulse {a record without a peak fails} -body {
    tau::window {0 1e-3 2e-3} {1e-12 1e-12 1e-12} 0.5e-3 1e-12
} -returnCodes error -match glob -result {*no peak*}

test read-missing {a missing record fails} -body {
    fit_record [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a garbled record fails} -body {
    fit_record [case_file tau_garbled.txt]
} -returnCodes error -match glob -result {*no number*}

cleanupTests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts leak.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

# HELPERS
proc leak_us {path} {
    set waves [waveform::read $path]
    lassign [leak::decay [waveform::column $waves time] [waveform::column $waves i(vprobe_mem)]] start tau
    return [format %.1f [expr {1e6 * $tau}]]
}

proc run_main {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        leak::main
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

# KNOWN ANSWERS
test leak-known {a 1.2 ms decay from 5 nA reads 1200 us} -body {
    leak_us [case_file leak_known.txt]
} -result {1200.0}

test leak-double {doubling the time constant doubles the figure} -body {
    leak_us [case_file leak_double.txt]
} -result {2400.0}

test leak-kick {a fast 10% drop at the step stays out of the 80% to 20% window} -body {
    leak_us [case_file leak_kick.txt]
} -result {1200.0}

test leak-start {the start current is the one at the step-off} -body {
    set waves [waveform::read [case_file leak_start.txt]]
    format %.3g [lindex [leak::decay [waveform::column $waves time] [waveform::column $waves i(vprobe_mem)]] 0]
} -result {3e-09}

# FAILURES
test leak-rising {a current that grows after the step-off fails} -body {
    leak_us [case_file leak_rising.txt]
} -returnCodes error -match glob -result {*never falls*}

test leak-short {a record that ends before 20% fails} -body {
    leak_us [case_file leak_short.txt]
} -returnCodes error -match glob -result {*never falls to 20*}

test leak-early {a record that ends before the step-off fails} -body {
    leak_us [case_file leak_early.txt]
} -returnCodes error -match glob -result {*before the input is stepped off*}

test leak-silent {no output current at the step-off fails} -body {
    leak_us [case_file leak_silent.txt]
} -returnCodes error -match glob -result {*no output current*}

test leak-missing {a missing record fails} -body {
    run_main [file join [temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result {*missing*}

test leak-garbled {a garbled record fails} -body {
    set folder [makeDirectory garbled_run]
    file copy -force [case_file leak_garbled.txt] [file join $folder leak.txt]
    run_main $folder
} -returnCodes error -match glob -result {*no number*}

test leak-column {a record without the probe current fails} -body {
    set folder [makeDirectory column_run]
    file copy -force [case_file leak_no_probe.txt] [file join $folder leak.txt]
    run_main $folder
} -returnCodes error -match glob -result {*no vector i(vprobe_mem)*}

cleanupTests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts leak.tcl]

# HELPERS
# Constant current until the step-off at 4 ms, then the expression in t (seconds after it).
proc leak_record {name stop expression} {
    set text "time i(vprobe_mem) v(vmem)\n"
    for {set step 0} {$step <= 800} {incr step} {
        set time [expr {$stop * $step / 800.0}]
        set t [expr {max(0.0, $time - 4e-3)}]
        append text [format "%.9e %.9e 0.3\n" $time [expr $expression]]
    }
    return [makeFile $text $name]
}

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
    leak_us [leak_record known.txt 8e-3 {5e-9 * exp(-$t / 1.2e-3)}]
} -result {1200.0}

test leak-double {doubling the time constant doubles the figure} -body {
    leak_us [leak_record double.txt 12e-3 {5e-9 * exp(-$t / 2.4e-3)}]
} -result {2400.0}

test leak-kick {a fast 10% drop at the step stays out of the 80% to 20% window} -body {
    leak_us [leak_record kick.txt 8e-3 {5e-9 * (0.9 * exp(-$t / 1.2e-3) + 0.1 * exp(-$t / 20e-6))}]
} -result {1200.0}

test leak-start {the start current is the one at the step-off} -body {
    set waves [waveform::read [leak_record start.txt 8e-3 {3e-9 * exp(-$t / 1.2e-3)}]]
    format %.3g [lindex [leak::decay [waveform::column $waves time] [waveform::column $waves i(vprobe_mem)]] 0]
} -result {3e-09}

# FAILURES
test leak-rising {a current that grows after the step-off fails} -body {
    leak_us [leak_record rising.txt 8e-3 {5e-9 * exp($t / 1.2e-3)}]
} -returnCodes error -match glob -result {*never falls*}

test leak-short {a record that ends before 20% fails} -body {
    leak_us [leak_record short.txt 5e-3 {5e-9 * exp(-$t / 1.2e-3)}]
} -returnCodes error -match glob -result {*never falls to 20*}

test leak-early {a record that ends before the step-off fails} -body {
    leak_us [leak_record early.txt 3e-3 {5e-9}]
} -returnCodes error -match glob -result {*before the input is stepped off*}

test leak-silent {no output current at the step-off fails} -body {
    leak_us [leak_record silent.txt 8e-3 {0.0}]
} -returnCodes error -match glob -result {*no output current*}

test leak-missing {a missing record fails} -body {
    run_main [file join [temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result {*missing*}

test leak-garbled {a garbled record fails} -body {
    set folder [makeDirectory garbled_run]
    set handle [open [file join $folder leak.txt] w]
    puts $handle "time i(vprobe_mem) v(vmem)\n0 5e-9 0.3\n1e-3 five 0.3\n2e-3 5e-9 0.3"
    close $handle
    run_main $folder
} -returnCodes error -match glob -result {*no number*}

test leak-column {a record without the probe current fails} -body {
    set folder [makeDirectory column_run]
    set handle [open [file join $folder leak.txt] w]
    puts $handle "time v(vmem)\n0 0.3\n1e-3 0.3\n2e-3 0.3"
    close $handle
    run_main $folder
} -returnCodes error -match glob -result {*no vector i(vprobe_mem)*}

cleanupTests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts waveform.tcl]

# HELPERS
proc write_case {name text} {
    return [makeFile $text $name]
}

proc ramp_record {} {
    # v rises 0 to 10 over 10 s, then falls back to 0 by 20 s
    set text "time v\n"
    for {set step 0} {$step <= 20} {incr step} {
        set value [expr {$step <= 10 ? $step : 20 - $step}]
        append text "$step.0 $value.0\n"
    }
    return [write_case ramp.txt $text]
}

# READING
test read-columns {both columns come back by name} -body {
    set waves [waveform::read [ramp_record]]
    list [llength [waveform::column $waves time]] [lindex [waveform::column $waves V] 10]
} -result {21 10.0}

test read-missing {a missing file fails} -body {
    waveform::read [file join [temporaryDirectory] nothing_here.txt]
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a field that is no number fails} -body {
    waveform::read [write_case garbled.txt "time v\n0 1\n1 nan\n2 3\n"]
} -returnCodes error -match glob -result {*no number*}

test read-ragged {a short row fails} -body {
    waveform::read [write_case ragged.txt "time v\n0 1\n1\n2 3\n"]
} -returnCodes error -match glob -result {*fields*}

test read-no-time {a file without its time column fails} -body {
    waveform::read [write_case notime.txt "v w\n0 1\n1 2\n2 3\n"]
} -returnCodes error -match glob -result {*time column*}

test read-backwards {time that runs backwards fails} -body {
    waveform::read [write_case backwards.txt "time v\n0 1\n2 2\n1 3\n"]
} -returnCodes error -match glob -result {*backwards*}

# CROSSINGS
test crossings-rise-fall {rising and falling edges are told apart} -body {
    set waves [waveform::read [ramp_record]]
    set times [waveform::column $waves time]
    set values [waveform::column $waves v]
    list [waveform::crossings $times $values 2.5 rise] [waveform::crossings $times $values 2.5 fall]
} -result {2.5 17.5}

test crossings-direction {an unknown direction fails} -body {
    waveform::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# AVERAGE
test average-triangle {mean of the whole triangle is half its peak} -body {
    set waves [waveform::read [ramp_record]]
    format %.6f [waveform::average [waveform::column $waves time] [waveform::column $waves v] 0 20]
} -result {5.000000}

test average-part {mean over a window that starts between points} -body {
    set waves [waveform::read [ramp_record]]
    format %.6f [waveform::average [waveform::column $waves time] [waveform::column $waves v] 2.5 7.5]
} -result {5.000000}

test average-outside {a window past the record fails} -body {
    waveform::average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside*}

test figure-nan {a figure that is no number fails} -body {
    waveform::figure rate nan
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

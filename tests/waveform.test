package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts waveform.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

# READING
test read-columns {both columns come back by name} -body {
    set waves [waveform::read [case_file waveform_ramp.txt]]
    list [llength [waveform::column $waves time]] [lindex [waveform::column $waves V] 10]
} -result {21 10.0}

test read-missing {a missing file fails} -body {
    waveform::read [file join [temporaryDirectory] nothing_here.txt]
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a field that is no number fails} -body {
    waveform::read [case_file waveform_garbled.txt]
} -returnCodes error -match glob -result {*no number*}

test read-ragged {a short row fails} -body {
    waveform::read [case_file waveform_ragged.txt]
} -returnCodes error -match glob -result {*fields*}

test read-no-time {a file without its time column fails} -body {
    waveform::read [case_file waveform_no_time.txt]
} -returnCodes error -match glob -result {*time column*}

test read-backwards {time that runs backwards fails} -body {
    waveform::read [case_file waveform_backwards.txt]
} -returnCodes error -match glob -result {*backwards*}

test read-comments {comment lines before the names are skipped and counted in line numbers} -body {
    set handle [open [case_file waveform_garbled.txt] r]
    set first [gets $handle]
    close $handle
    list [string match "# Written by*" $first] [catch {waveform::read [case_file waveform_garbled.txt]} message] \
        [string match "*line 4 holds 'nan'*" $message]
} -result {1 1 1}

test read-late-comment {a comment line after the names fails} -body {
    waveform::read [case_file waveform_late_comment.txt]
} -returnCodes error -match glob -result {*line 4 holds '#'*}

# CROSSINGS
test crossings-rise-fall {rising and falling edges are told apart} -body {
    set waves [waveform::read [case_file waveform_ramp.txt]]
    set times [waveform::column $waves time]
    set values [waveform::column $waves v]
    list [waveform::crossings $times $values 2.5 rise] [waveform::crossings $times $values 2.5 fall]
} -result {2.5 17.5}

test crossings-direction {an unknown direction fails} -body {
    waveform::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# AVERAGE
test average-triangle {mean of the whole triangle is half its peak} -body {
    set waves [waveform::read [case_file waveform_ramp.txt]]
    format %.6f [waveform::average [waveform::column $waves time] [waveform::column $waves v] 0 20]
} -result {5.000000}

test average-part {mean over a window that starts between points} -body {
    set waves [waveform::read [case_file waveform_ramp.txt]]
    format %.6f [waveform::average [waveform::column $waves time] [waveform::column $waves v] 2.5 7.5]
} -result {5.000000}

test average-outside {a window past the record fails} -body {
    waveform::average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside*}

test figure-nan {a figure that is no number fails} -body {
    waveform::figure rate nan
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

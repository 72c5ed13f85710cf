package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts reference_step.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

# HELPERS
proc figures {path} {
    step::figures $path v(xchannel.vbp) {v(switch_p_gate) v(switch_n_gate)} 0.9
}

# KNOWN RESPONSES
test step-known {one damped ring among plain decays gives its undershoot and one swing} -body {
    set path [case_file step_known.txt]
    set result [figures $path]
    list [dict get $result edges] [format %.2f [dict get $result kick_mv]] \
        [format %.1f [dict get $result overshoot_pct]] [dict get $result swings]
} -result {4 1.50 21.6 1}

test step-plain {plain decays give no overshoot and no swing} -body {
    set path [case_file step_plain.txt]
    set result [figures $path]
    list [format %.2f [dict get $result overshoot_pct]] [dict get $result swings]
} -result {0.00 0}

test step-ringing {a lightly damped loop swings many times} -body {
    set path [case_file step_ringing.txt]
    set result [step::figures $path v(xchannel.vbp) {v(switch_p_gate)} 0.9]
    expr {[dict get $result swings] >= 5 && [dict get $result overshoot_pct] > 50}
} -result 1

# BAD INPUT
test step-no-edge {a gate that never switches fails} -body {
    set path [case_file step_still.txt]
    step::figures $path v(xchannel.vbp) {v(switch_p_gate)} 2.5
} -returnCodes error -match glob -result {*crosses*}

test step-no-kick {a step that leaves vbp still fails} -body {
    set path [case_file step_flat.txt]
    figures $path
} -returnCodes error -match glob -result {*less than 0.5 mV*}

test step-missing {a record without vbp fails} -body {
    set path [case_file step_no_vbp.txt]
    figures $path
} -returnCodes error -match glob -result {*no vector v(xchannel.vbp)*}

cleanupTests

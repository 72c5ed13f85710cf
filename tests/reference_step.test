package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts reference_step.tcl]

# HELPERS
# Samples every 1 us to end. The p gate is high from 0.2 to 0.6 ms and the n gate low from 1.0
# to 1.4 ms. After each edge vbp follows the response given for it, a lambda of the time since
# the edge in us that returns volts away from 0.75 V.
proc step_record {name responses {end 1.6e-3} {edges {0.2e-3 0.6e-3 1.0e-3 1.4e-3}}} {
    set text "time v(switch_p_gate) v(switch_n_gate) v(xchannel.vbp)\n"
    for {set step 0} {$step <= round($end * 1e6)} {incr step} {
        set time [expr {$step * 1e-6}]
        set gate_p [expr {$time >= 0.2e-3 && $time < 0.6e-3 ? 1.8 : 0.0}]
        set gate_n [expr {$time >= 1.0e-3 && $time < 1.4e-3 ? 0.0 : 1.8}]
        set offset 0.0
        foreach edge $edges response $responses {
            if {$time >= $edge - 1e-9} {
                set offset [apply $response [expr {($time - $edge) * 1e6}]]
            }
        }
        append text "$time $gate_p $gate_n [expr {0.75 + $offset}]\n"
    }
    return [makeFile $text $name]
}

proc decay {amplitude tau} {
    return [list x "expr {$amplitude * exp(-double(\$x) / $tau)}"]
}

proc ring {amplitude tau period} {
    return [list x "expr {$amplitude * exp(-double(\$x) / $tau) * cos(6.283185307 * double(\$x) / $period)}"]
}

proc figures {path} {
    step::figures $path v(xchannel.vbp) {v(switch_p_gate) v(switch_n_gate)} 0.9
}

# KNOWN RESPONSES
test step-known {one damped ring among plain decays gives its undershoot and one swing} -body {
    set path [step_record known.txt [list [decay -2e-3 20] [ring 2e-3 30 100] [decay -1.5e-3 20] [decay 1.5e-3 20]]]
    set result [figures $path]
    list [dict get $result edges] [format %.2f [dict get $result kick_mv]] \
        [format %.1f [dict get $result overshoot_pct]] [dict get $result swings]
} -result {4 1.50 21.6 1}

test step-plain {plain decays give no overshoot and no swing} -body {
    set path [step_record plain.txt [list [decay -2e-3 20] [decay 2e-3 20] [decay -1.5e-3 20] [decay 1.5e-3 20]]]
    set result [figures $path]
    list [format %.2f [dict get $result overshoot_pct]] [dict get $result swings]
} -result {0.00 0}

test step-ringing {a lightly damped loop swings many times} -body {
    set path [step_record ringing.txt [list [ring 2e-3 200 100]] 0.59e-3 {0.2e-3}]
    set result [step::figures $path v(xchannel.vbp) {v(switch_p_gate)} 0.9]
    expr {[dict get $result swings] >= 5 && [dict get $result overshoot_pct] > 50}
} -result 1

# BAD INPUT
test step-no-edge {a gate that never switches fails} -body {
    set path [step_record still.txt [list [decay -2e-3 20]] 0.59e-3 {0.2e-3}]
    step::figures $path v(xchannel.vbp) {v(switch_p_gate)} 2.5
} -returnCodes error -match glob -result {*crosses*}

test step-no-kick {a step that leaves vbp still fails} -body {
    set path [step_record flat.txt [list [decay 0 20] [decay 0 20] [decay 0 20] [decay 0 20]]]
    figures $path
} -returnCodes error -match glob -result {*less than 0.5 mV*}

test step-missing {a record without vbp fails} -body {
    set path [makeFile "time v(switch_p_gate) v(switch_n_gate)\n0 0 1.8\n1e-6 1.8 1.8\n2e-6 1.8 1.8\n" bare_step.txt]
    figures $path
} -returnCodes error -match glob -result {*no vector v(xchannel.vbp)*}

cleanupTests

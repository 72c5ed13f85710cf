package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts adaptation.tcl]

# HELPERS
# spike_out sampled every 1 us: the first pulse at 200 us, then one after each interval (in us).
# Pulses alternate between 5 and 60 us wide, so falling edges give other intervals.
proc spike_record {name intervals} {
    set starts {200}
    foreach interval $intervals {
        lappend starts [expr {[lindex $starts end] + $interval}]
    }
    set ends {}
    set index 0
    foreach start $starts {
        lappend ends [expr {$start + ($index % 2 ? 60 : 5)}]
        incr index
    }
    set text "time v(spike_out) v(xadapt.vadapt)\n"
    set pulse 0
    for {set step 0} {$step <= [lindex $starts end] + 200} {incr step} {
        while {$pulse < [llength $ends] - 1 && $step > [lindex $ends $pulse]} {
            incr pulse
        }
        set high [expr {$step > [lindex $starts $pulse] && $step <= [lindex $ends $pulse]}]
        append text "[expr {$step * 1e-6}] [expr {$high ? 1.8 : 0.0}] 0.1\n"
    }
    return [makeFile $text $name]
}

set weighted {600 620 700 800 850 880 890 900 900 900}
set steady {1000 1000 1000 1040 1000 1000 1000 1000 1000 1000}

# INTERVALS
test intervals-known {ten intervals from rising edges, whatever the pulse widths} -body {
    set path [spike_record train.txt $weighted]
    lmap interval [adaptation::intervals [adaptation::events $path 1.8] 10] {
        format %.1f [expr {$interval * 1e6}]
    }
} -result {600.0 620.0 700.0 800.0 850.0 880.0 890.0 900.0 900.0 900.0}

test intervals-short {ten events give only nine intervals} -body {
    adaptation::intervals {1 2 3 4 5 6 7 8 9 10} 10
} -returnCodes error -match glob -result {*need 11*found 10*}

# GROWTH AND SPREAD
test growth-known {tenth interval over the first} -body {
    format %.3f [adaptation::growth {600e-6 700e-6 900e-6}]
} -result 1.500

test growth-shrinking {a train that speeds up gives a growth below one} -body {
    format %.3f [adaptation::growth {900e-6 700e-6 600e-6}]
} -result 0.667

test spread-above {worst deviation above the mean} -body {
    format %.2f [adaptation::spread_pct {1000 1000 1000 1000 1000 1000 1000 1000 970 1050}]
} -result 4.79

test spread-below {worst deviation below the mean} -body {
    format %.2f [adaptation::spread_pct {1000 1000 1000 1000 1000 1000 1000 1000 1030 950}]
} -result 4.81

test spread-equal {equal intervals spread by nothing} -body {
    adaptation::spread_pct {1 1 1 1}
} -result 0.0

# BENCH FIGURES
test figures-known {both records of a made-up bench} -body {
    set on [spike_record on.txt $weighted]
    set off [spike_record off.txt $steady]
    set figures [adaptation::figures $on $off 1.8]
    lmap name {interval_growth interval_spread_pct first_interval_us tenth_interval_us steady_rate_hz unweighted_rate_hz} {
        format %.4g [dict get $figures $name]
    }
} -result {1.5 3.586 600 900 1111 996}

test figures-swapped {the records' roles are not interchangeable} -body {
    set on [spike_record on.txt $weighted]
    set off [spike_record off.txt $steady]
    set figures [adaptation::figures $off $on 1.8]
    list [format %.3f [dict get $figures interval_growth]] [format %.1f [dict get $figures interval_spread_pct]]
} -result {1.000 25.4}

test figures-missing {a missing record fails} -body {
    set off [spike_record off.txt $steady]
    adaptation::figures [file join [temporaryDirectory] absent.txt] $off 1.8
} -returnCodes error -match glob -result {*missing*}

test figures-garbled {a record with a field that is no number fails} -body {
    set off [spike_record off.txt $steady]
    set garbled [makeFile "time v(spike_out)\n0 0\n1e-6 1.8\n2e-6 high\n" garbled.txt]
    adaptation::figures $garbled $off 1.8
} -returnCodes error -match glob -result {*no number*}

test figures-no-column {a record without spike_out fails} -body {
    set off [spike_record off.txt $steady]
    set other [makeFile "time v(vmem)\n0 0\n1e-6 0.1\n2e-6 0.2\n" other.txt]
    adaptation::figures $other $off 1.8
} -returnCodes error -match glob -result {*no vector v(spike_out)*}

test figures-silent {a weight that silences the channel fails} -body {
    set off [spike_record off.txt $steady]
    set quiet [spike_record quiet.txt {3000 3000}]
    adaptation::figures $quiet $off 1.8
} -returnCodes error -match glob -result {*need 11*found 3*}

cleanupTests

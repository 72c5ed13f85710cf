package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts adaptation.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

# INTERVALS
test intervals-known {ten intervals from rising edges, whatever the pulse widths} -body {
    set path [case_file adaptation_weighted.txt]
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
    set on [case_file adaptation_weighted.txt]
    set off [case_file adaptation_steady.txt]
    set figures [adaptation::figures $on $off 1.8]
    lmap name {interval_growth interval_spread_pct first_interval_us tenth_interval_us steady_rate_hz unweighted_rate_hz} {
        format %.4g [dict get $figures $name]
    }
} -result {1.5 3.586 600 900 1111 996}

test figures-swapped {the records' roles are not interchangeable} -body {
    set on [case_file adaptation_weighted.txt]
    set off [case_file adaptation_steady.txt]
    set figures [adaptation::figures $off $on 1.8]
    list [format %.3f [dict get $figures interval_growth]] [format %.1f [dict get $figures interval_spread_pct]]
} -result {1.000 25.4}

test figures-missing {a missing record fails} -body {
    set off [case_file adaptation_steady.txt]
    adaptation::figures [file join [temporaryDirectory] absent.txt] $off 1.8
} -returnCodes error -match glob -result {*missing*}

test figures-garbled {a record with a field that is no number fails} -body {
    set off [case_file adaptation_steady.txt]
    set garbled [case_file adaptation_garbled.txt]
    adaptation::figures $garbled $off 1.8
} -returnCodes error -match glob -result {*no number*}

test figures-no-column {a record without spike_out fails} -body {
    set off [case_file adaptation_steady.txt]
    set other [case_file adaptation_no_spike_out.txt]
    adaptation::figures $other $off 1.8
} -returnCodes error -match glob -result {*no vector v(spike_out)*}

test figures-silent {a weight that silences the channel fails} -body {
    set off [case_file adaptation_steady.txt]
    set quiet [case_file adaptation_quiet.txt]
    adaptation::figures $quiet $off 1.8
} -returnCodes error -match glob -result {*need 11*found 3*}

cleanupTests

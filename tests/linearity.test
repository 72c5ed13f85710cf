package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts linearity.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

set rates {1000 2000 5000 10000 20000}

# LINE THROUGH THE ORIGIN
test line-exact {points on a line through the origin give zero} -body {
    format %.6f [linearity::error_pct $rates {1e-9 2e-9 5e-9 10e-9 20e-9}]
} -result {0.000000}

test slope-exact {the slope of exact points is their ratio} -body {
    format %.4e [linearity::slope $rates {1e-9 2e-9 5e-9 10e-9 20e-9}]
} -result {1.0000e-12}

# One point 10% high: the slope moves by 0.1*r*r/sum(r*r), and the error of that point follows.
proc expected_error {rates index} {
    set sum 0.0
    foreach rate $rates {
        set sum [expr {$sum + $rate * $rate}]
    }
    set rate [lindex $rates $index]
    set gain [expr {1.0 + 0.1 * $rate * $rate / $sum}]
    set own [expr {100.0 * (1.1 - $gain) / $gain}]
    set other [expr {100.0 * ($gain - 1.0) / $gain}]
    return [format %.4f [expr {max($own, $other)}]]
}

test one-high-low-rate {1 kHz point 10% high} -body {
    format %.4f [linearity::error_pct $rates {1.1e-9 2e-9 5e-9 10e-9 20e-9}]
} -result [expected_error $rates 0]

test one-high-low-rate-value {1 kHz point 10% high gives close to 10%} -body {
    format %.2f [linearity::error_pct $rates {1.1e-9 2e-9 5e-9 10e-9 20e-9}]
} -result {9.98}

test one-high-top-rate {20 kHz point 10% high moves the line, and the worst is still that point} -body {
    format %.4f [linearity::error_pct $rates {1e-9 2e-9 5e-9 10e-9 22e-9}]
} -result [expected_error $rates 4]

test order-forward {the worst is found with the bad point first} -body {
    format %.4f [linearity::error_pct {1000 2000 5000} {0.9e-9 2e-9 5e-9}]
} -result [format %.4f [linearity::error_pct {5000 2000 1000} {5e-9 2e-9 0.9e-9}]]

test order-picks-worst {two bad points in either order give the larger error} -body {
    set forward [linearity::error_pct {1000 2000 5000 10000} {0.95e-9 2.3e-9 5e-9 10e-9}]
    set backward [linearity::error_pct {10000 5000 2000 1000} {10e-9 5e-9 2.3e-9 0.95e-9}]
    list [format %.3f $forward] [format %.3f $backward] [expr {$forward > 10.0}]
} -result [list 14.516 14.516 1]

# BAD INPUT
test bad-count {a missing mean fails} -body {
    linearity::error_pct $rates {1e-9 2e-9 5e-9 10e-9}
} -returnCodes error -match glob -result {*one mean each*}

test bad-number {a garbled mean fails} -body {
    linearity::error_pct {1000 2000} {1e-9 nan}
} -returnCodes error -match glob -result {*no number*}

test bad-sign {a current that falls with rate fails} -body {
    linearity::error_pct {1000 2000} {-1e-9 -2e-9}
} -returnCodes error -match glob -result {*does not grow*}

test missing-record {a run folder without its records fails} -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] empty_run]
    file mkdir $::env(SIGNOFF_DIR)
    linearity::main
} -returnCodes error -match glob -result {*missing*} -cleanup {
    file delete -force $::env(SIGNOFF_DIR)
    unset ::env(SIGNOFF_DIR)
}

test garbled-record {a garbled record fails} -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] garbled_run]
    file mkdir $::env(SIGNOFF_DIR)
    file copy -force [case_file linearity_garbled.txt] [file join $::env(SIGNOFF_DIR) rate_1000.txt]
    linearity::main
} -returnCodes error -match glob -result {*no number*} -cleanup {
    file delete -force $::env(SIGNOFF_DIR)
    unset ::env(SIGNOFF_DIR)
}

# MEAN LAW
# 8 pA * 1 uA * 1 us * 5 kHz / 0.25 nA = 0.16 nA
test law-exact {a mean equal to the law gives 1} -body {
    format %.4f [linearity::law_ratio 0.16e-9 5000 8e-12 1e-6 0.25e-9 1e-6]
} -result {1.0000}

test law-double {twice the law gives 2, so a factor of 2 shows} -body {
    format %.4f [linearity::law_ratio 0.32e-9 5000 8e-12 1e-6 0.25e-9 1e-6]
} -result {2.0000}

test law-leak {a larger leak lowers the law and raises the ratio} -body {
    format %.4f [linearity::law_ratio 0.16e-9 5000 8e-12 1e-6 0.5e-9 1e-6]
} -result {2.0000}

test law-zero-leak {a zero leak fails} -body {
    linearity::law_ratio 0.16e-9 5000 8e-12 1e-6 0 1e-6
} -returnCodes error -match glob -result {*positive*}

test law-garbled {a garbled current fails} -body {
    linearity::law_ratio 0.16e-9 5000 abc 1e-6 0.25e-9 1e-6
} -returnCodes error -match glob -result {*no number*}

# PIN SWING
test swing-both-orders {the swing is the same whichever extreme comes first} -body {
    list [format %.3f [linearity::swing_mv {1.250 1.248 1.251}]] [format %.3f [linearity::swing_mv {1.251 1.250 1.248}]]
} -result {3.000 3.000}

test swing-short {one value fails} -body {
    linearity::swing_mv {1.25}
} -returnCodes error -match glob -result {*two or more*}

cleanupTests

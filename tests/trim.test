package require tcltest 2
namespace import ::tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts trim.tcl]
source [file join $scripts trim_mean.tcl]
source [file join [file dirname [file normalize [info script]]] case_file.tcl]

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# RESISTOR FACTOR AT 27 C
test factor-cold {the ss sheet's factor at 0 C moves to 0.99477 at 27 C} -body {
    format %.5f [trim::factor_at 1.0672 0 27]
} -result {0.99477}

test factor-hot {the ff sheet's factor at 70 C moves to 0.99537 at 27 C} -body {
    format %.5f [trim::factor_at 0.9011 70 27]
} -result {0.99537}

test factor-back {a factor moved to 27 C and back returns to itself} -body {
    set warm [trim::factor_at 1.0672 0 27]
    format %.6f [trim::factor_at $warm 27 0]
} -result {1.067200}

test factor-at-25 {a factor read at 25 C cannot be moved} -body {
    trim::factor_at 1.0 25 27
} -returnCodes error -match glob -result {*carries no tc1*}

# CORNER HEADER
test header-moved {the header keeps its lines and takes 27 C and the moved factor} -body {
    set folder [makeDirectory header_moved]
    set path [trim::header_at [case_file trim_header_cold.spice] $folder 27]
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    list [lsearch -inline $lines .temp*] [lsearch -inline $lines .param\ xhigh_tc*] \
        [lsearch -inline $lines .param\ vdd=*] [llength $lines]
} -cleanup {
    removeDirectory header_moved
} -result {{.temp 27} {.param xhigh_tc=0.994770} {.param vdd=1.62} 7}

test header-no-temp {a header without .temp fails} -body {
    trim::header_at [case_file trim_header_no_temp.spice] [temporaryDirectory] 27
} -returnCodes error -match glob -result {*one .temp line*}

test header-two-temps {a header with two .temp lines fails} -body {
    trim::header_at [case_file trim_header_two_temps.spice] [temporaryDirectory] 27
} -returnCodes error -match glob -result {*one .temp line*}

# TIMING AND REGISTER
test power-down-known {pd is asserted for the hold at the start of every slot} -body {
    trim::power_down 2 1.8
} -result {0 1.8 2e-05 1.8 2.001e-05 0 0.001 0 0.00100001 1.8 0.00102 1.8 0.00102001 0}

test register-known {each bit changes inside its slot's power-down with a 10 ns edge} -body {
    set points [trim::register {4 3} 1.8]
    list [dict get $points 0] [dict get $points 2]
} -result {{0 0.0 0.00101 0.0 0.00101001 1.8} {0 1.8 0.00101 1.8 0.00101001 0.0}}

test register-inverted {an inverted register gives each bit's complement} -body {
    dict get [trim::register {4 3} 1.8 1] 0
} -result {0 1.8 0.00101 1.8 0.00101001 0.0}

# DECAYS
test decays-known {every slot's pulse fits to its own tau} -body {
    lassign [trim::decays [case_file trim_known.txt] 5] rest taus
    list [format %.1f [expr {1e12 * $rest}]] {*}[lmap tau $taus expected {95 98 100 90 110} {near $tau $expected 0.002}]
} -result {3.0 1 1 1 1 1}

test spikes-counted {internal spikes in the record are counted, and a quiet record has none} -body {
    list [trim::spikes [case_file trim_spiking.txt] 1.8] [trim::spikes [case_file trim_known.txt] 1.8]
} -result {2 0}

test decays-no-pulse {a slot without a pulse fails} -body {
    trim::decays [case_file trim_no_pulse.txt] 5
} -returnCodes error -match glob -result {*no peak above the rest level*}

test decays-short {a record that ends before the last slot fails} -body {
    trim::decays [case_file trim_known.txt] 7
} -returnCodes error -match glob -result {*holds no decay*}

test decays-garbled {a field that is no number fails} -body {
    trim::decays [case_file trim_garbled.txt] 5
} -returnCodes error -match glob -result {*trim_garbled.txt*}

test spikes-missing {a record without the internal spike fails} -body {
    trim::spikes [case_file trim_no_spike.txt] 1.8
} -returnCodes error -match glob -result {*no vector v(xchannel.spike)*}

# BEST CODE
test best-known {the code nearest 100 us wins, with its distance} -body {
    lassign [trim::best {0 1 2} {90.0 97.0 104.0}] code error
    list $code [format %.1f $error]
} -result {1 3.0}

test best-order {the nearest code wins in either order} -body {
    list [lindex [trim::best {2 1 0} {104.0 97.0 90.0}] 0] [lindex [trim::best {0 1 2} {103.0 108.0 96.0}] 0]
} -result {1 0}

# SWEEP
# A ladder of x1.08 a code, with code 4 at 1, reaches 96/1.08^3 = 76.2 us and 104*1.08^4 = 141.5 us.
test sweep-geometric {the worst distance and the span of a geometric ladder} -body {
    set ladder [lmap code {0 1 2 3 4 5 6 7} {expr {pow(1.08, $code - 4)}}]
    lassign [trim::sweep $ladder] worst low high
    list [format %.2f $worst] [format %.1f $low] [format %.1f $high]
} -result {7.31 79.0 141.4}

test sweep-gap {a gap in the ladder ends the span where it opens} -body {
    lassign [trim::sweep {0.70 0.75 0.80 0.90 1.0 1.05 1.10 1.15}] worst low high
    list [format %.1f $low] [format %.1f $high] [expr {$worst > 4.0}]
} -result {83.5 104.0 1}

test sweep-none {a ladder that trims nothing below 100 us fails} -body {
    trim::sweep {2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7}
} -returnCodes error -match glob -result {*no untrimmed tau*}

# TRIM MEAN
test mean-spread-known {widest distance between the codes over the mean at code 4} -body {
    format %.2f [trim_mean::spread_pct [dict create 0 1.5e-9 4 1.6e-9 7 1.68e-9]]
} -result {11.25}

test mean-spread-order {the spread does not depend on which code is high} -body {
    format %.2f [trim_mean::spread_pct [dict create 0 1.68e-9 4 1.6e-9 7 1.5e-9]]
} -result {11.25}

test mean-spread-no-four {a spread without code 4 fails} -body {
    trim_mean::spread_pct [dict create 0 1.5e-9 7 1.68e-9]
} -returnCodes error -match glob -result {*needs code 4*}

test mean-spread-garbled {a mean that is no number fails} -body {
    trim_mean::spread_pct [dict create 0 nan 4 1.6e-9]
} -returnCodes error -match glob -result {*no number*}

test mean-main {the bench's post script reads the three records} -setup {
    set folder [makeDirectory trim_mean_run]
    foreach code {0 4 7} {
        file copy -force [case_file trim_mean_code$code.txt] [file join $folder code_$code.txt]
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    set output [split [exec tclsh [file join $scripts trim_mean.tcl] 2>@1] "\n"]
    list [lsearch -inline $output mean_na_code7*] [lsearch -inline $output spread_pct*]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory trim_mean_run
} -result {{mean_na_code7 = 1.68} {spread_pct = 11.25}}

cleanupTests

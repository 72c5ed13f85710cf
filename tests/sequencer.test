package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

# HELPERS
# Runs the bench script from the project root and returns its exit code and output.
proc run_bench {args} {
    set here [pwd]
    cd $::root
    set code [catch {exec bash scripts/sequencer_bench.sh {*}$args 2>@1} output]
    cd $here
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

# BENCH
test sequencer-clean {the bench passes on the project RTL} -body {
    lassign [run_bench] code output
    list $code [figure $output failures] [figure $output unknown_outputs]
} -result {0 0 0}

test sequencer-missing-rtl {a bench that cannot compile fails} -body {
    lindex [run_bench [file join [temporaryDirectory] no_such_rtl.sv]] 0
} -result 1

cleanupTests

namespace eval case_file {
    variable folder [file join [file dirname [file normalize [info script]]] cases]
}

# Path of an input that tests/cases/make_cases.tcl writes into tests/cases.
proc case_file {name} {
    set path [file join $case_file::folder $name]
    if {![file isfile $path]} {
        error "case file tests/cases/$name is missing (make cases writes it)"
    }
    return $path
}

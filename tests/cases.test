package require tcltest 2
namespace import ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]

# HELPERS
# The generator runs once, in its own interpreter, into a fresh folder.
proc generated {} {
    variable generated_folder
    if {![info exists generated_folder]} {
        file delete -force [file join [temporaryDirectory] generated_cases]
        set folder [makeDirectory generated_cases]
        exec [info nameofexecutable] [file join $::cases make_cases.tcl] $folder
        set generated_folder $folder
    }
    return $generated_folder
}

proc names {folder} {
    lsort [lmap path [glob -nocomplain -type f -directory $folder *] {file tail $path}]
}

proc content {path} {
    set handle [open $path rb]
    set text [read $handle]
    close $handle
    return $text
}

# Case files that are missing, differ from the generator's output, or are not written by it.
proc drift {committed generated} {
    set problems {}
    set written [names $generated]
    foreach name $written {
        set path [file join $committed $name]
        if {![file exists $path]} {
            lappend problems "$name is missing"
        } elseif {[content $path] ne [content [file join $generated $name]]} {
            lappend problems "$name differs"
        }
    }
    foreach name [names $committed] {
        if {$name ni $written && $name ne "make_cases.tcl"} {
            lappend problems "$name is not written by make_cases.tcl"
        }
    }
    return $problems
}

proc copy_of_generated {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file copy [generated] $folder
    return $folder
}

# COMMITTED CASES
test cases-current {the committed case files are what make_cases.tcl writes now} -body {
    join [drift $cases [generated]] \n
} -result {}

test cases-stamp {every case file names its generator on its first line} -body {
    set unstamped {}
    foreach name [names [generated]] {
        set handle [open [file join [generated] $name] r]
        set first [gets $handle]
        close $handle
        if {![string match "# Written by tests/cases/make_cases.tcl*" $first]} {
            lappend unstamped $name
        }
    }
    list [expr {[llength [names [generated]]] > 0}] $unstamped
} -result {1 {}}

# DRIFT
test cases-drift-missing {a case file removed from the folder is found} -body {
    set folder [copy_of_generated missing_case]
    file delete [file join $folder channel_known.txt]
    drift $folder [generated]
} -result {{channel_known.txt is missing}} -cleanup {
    file delete -force [file join [temporaryDirectory] missing_case]
}

test cases-drift-edited {a case file edited by hand is found} -body {
    set folder [copy_of_generated edited_case]
    set handle [open [file join $folder tau_known.txt] a]
    puts $handle "2.005e-03 0.0"
    close $handle
    drift $folder [generated]
} -result {{tau_known.txt differs}} -cleanup {
    file delete -force [file join [temporaryDirectory] edited_case]
}

test cases-drift-stray {a file that the generator does not write is found} -body {
    set folder [copy_of_generated stray_case]
    close [open [file join $folder old_record.txt] w]
    drift $folder [generated]
} -result {{old_record.txt is not written by make_cases.tcl}} -cleanup {
    file delete -force [file join [temporaryDirectory] stray_case]
}

test cases-absent {a case the tests ask for but the folder lacks fails} -setup {
    source [file join [file dirname $cases] case_file.tcl]
} -body {
    case_file no_such_case.txt
} -returnCodes error -match glob -result {*no_such_case.txt is missing*}

cleanupTests

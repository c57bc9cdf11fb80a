# Test runner: each tests/*.test in its own tclsh, checked against tests/manifest and tests/misses

set tclsh [info nameofexecutable]
set passed 0
set failed 0
set general {}        ;# failure lines not tied to one test file
set status [dict create]  ;# test name -> {pass|fail|skip FILE}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Count one failure that belongs to no single test file.
proc problem {text} {
    lappend ::general "FAIL $text"
    incr ::failed
}

# The lines of a list file that are neither blank nor comments, as a flat
# list of line number and line.
proc list_lines {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend out $n $line
        }
    }
    return $out
}

# Manifest: lines of "FILE.test COUNT"; returns a dict FILE -> COUNT.
proc read_manifest {path} {
    set counts [dict create]
    if {[catch {list_lines $path} lines]} {
        problem "manifest: $lines"
        return $counts
    }
    foreach {n line} $lines {
        if {![regexp {^([^/\s]+\.test)\s+(0|[1-9][0-9]*)$} $line -> file count]} {
            problem "manifest line $n garbled: $line"
        } elseif {[dict exists $counts $file]} {
            problem "manifest line $n: $file listed again"
        } else {
            dict set counts $file $count
        }
    }
    return $counts
}

# Misses: lines of "TESTNAME reason..."; a missing file lists none.
# Returns a dict TESTNAME -> reason.
proc read_misses {path} {
    set reasons [dict create]
    if {![file exists $path]} {
        return $reasons
    }
    if {[catch {list_lines $path} lines]} {
        problem "misses: $lines"
        return $reasons
    }
    foreach {n line} $lines {
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            problem "misses line $n garbled (TESTNAME reason...): $line"
        } elseif {[dict exists $reasons $name]} {
            problem "misses line $n: $name listed again"
        } else {
            dict set reasons $name $reason
        }
    }
    return $reasons
}

# Run one test file in its own tclsh, to completion (no time limit).
# Returns {stdout stderr ending}, ending "" for exit 0, else how it ended.
proc run_child {path} {
    close [file tempfile errpath]
    set ending ""
    if {[catch {exec $::tclsh $path < /dev/null 2> $errpath} out opts]} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set ending "exit [lindex $code 2]"}
            CHILDKILLED {set ending "killed by [lindex $code 2]"}
            default     {set ending "could not run: $out"; set out ""}
        }
    }
    set fd [open $errpath]
    set err [read $fd]
    close $fd
    file delete $errpath
    return [list $out $err $ending]
}

# The totals {T P S F} of a file's one tcltest summary line, or an error
# that says what is wrong with it.
proc summary {file out} {
    set sums [regexp -all -inline -line {^\S+:[ \t]+Total\M.*$} $out]
    set sum [string trim [lindex $sums 0]]
    if {[llength $sums] == 0} {
        error "no summary line"
    } elseif {[llength $sums] > 1} {
        error "[llength $sums] summary lines"
    }
    set re {^(\S+):\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$}
    if {![regexp $re $sum -> name t p s f]} {
        error "summary cannot be parsed: $sum"
    }
    scan "$t $p $s $f" %d%d%d%d t p s f
    if {$name ne $file || $p + $s + $f != $t} {
        error "summary does not add up: $sum"
    }
    return [list $t $p $s $f]
}

# The test names that lines of a kind (pass, skip, fail) name in out.
proc names {kind out} {
    set re [dict get {
        pass {^\+\+\+\+ (\S+) PASSED$}
        skip {^\+\+\+\+ (\S+) SKIPPED: }
        fail {^==== (\S+) FAILED$}
    } $kind]
    set names {}
    foreach {- name} [regexp -all -inline -line $re $out] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Run one file, count its results, and print its line.
proc check_file {path counts misses} {
    set file [file tail $path]
    lassign [run_child $path] out err ending
    set notes {}    ;# what it ran, then what is wrong; a wrong note fails
    set wrong 0

    # How it broke, if it did, counts as one failure.
    set broke {}
    if {[catch {summary $file $out} sum]} {
        lappend broke $sum
        set sum {}
    }
    if {$ending ne ""} {
        set msg [lindex [split [string trim $err] \n] 0]
        lappend broke [expr {$msg eq "" ? $ending : "$ending: $msg"}]
    }
    if {[llength $broke]} {
        lappend notes {*}$broke
        incr wrong
    }

    # Record every name for the misses; a failure wins over a pass.
    foreach kind {pass skip fail} {
        set names($kind) [names $kind $out]
        foreach name $names($kind) {
            if {$kind ne "pass" || ![dict exists $::status $name]} {
                dict set ::status $name [list $kind $file]
            }
        }
    }

    # Failed and skipped tests fail, unless they are listed misses.
    if {[llength $sum]} {
        lassign $sum t p s f
        set listed 0
        foreach name [concat $names(fail) $names(skip)] {
            if {[dict exists $misses $name]} {
                incr listed
            }
        }
        set ran "$p passed"
        if {$f} {append ran ", $f failed ([join $names(fail)])"}
        if {$s} {append ran ", $s skipped ([join $names(skip)])"}
        if {$listed} {append ran ", $listed listed miss"}
        set notes [linsert $notes 0 $ran]
        incr ::passed $p
        incr wrong [expr {max(0, $f + $s - $listed)}]
    }

    if {![dict exists $counts $file]} {
        lappend notes "not in manifest"
        incr wrong
    } elseif {[llength $sum] && [lindex $sum 0] != [dict get $counts $file]} {
        lappend notes "ran [lindex $sum 0] tests, manifest says [dict get $counts $file]"
        incr wrong
    }

    incr ::failed $wrong
    puts "[expr {$wrong ? "FAIL" : "ok  "}] $file: [join $notes {; }]"
    flush stdout
}

set dir [file normalize [env_or SNMDL_TEST_DIR [file dirname [info script]]]]
set counts [read_manifest [env_or SNMDL_TEST_MANIFEST [file join $dir manifest]]]
set misses [read_misses [env_or SNMDL_TEST_MISSES [file join $dir misses]]]

# Have tcltest name every test it passes, skips or fails. The names are
# read back from its output, so a test file must not set -verbose itself,
# and test names hold no spaces. SNMDL_TEST_DIR, SNMDL_TEST_MANIFEST and
# SNMDL_TEST_MISSES point the runner at another folder (tests/runner.test).
set env(TCLTEST_OPTIONS) [concat [env_or TCLTEST_OPTIONS ""] \
        {-verbose {body pass skip error}}]

set subset [expr {[llength $argv] > 0}]
if {$subset} {
    set files {}
    foreach arg $argv {
        set path [file join $dir [file tail $arg]]
        if {[file isfile $path]} {
            lappend files $path
        } else {
            problem "no test file $arg in $dir"
        }
    }
} else {
    set files [lsort [glob -nocomplain -types f -directory $dir *.test]]
    if {![llength $files]} {
        problem "no test files in $dir"
    }
    dict for {file count} $counts {
        if {![file isfile [file join $dir $file]]} {
            problem "manifest: $file has no file"
        }
    }
}

foreach path $files {
    check_file $path $counts $misses
}
foreach line $general {
    puts $line
}
dict for {name reason} $misses {
    if {[dict exists $status $name]} {
        lassign [dict get $status $name] kind file
        if {$kind eq "pass"} {
            puts "FAIL listed miss $name passes now ($file); take it off the misses list"
            incr failed
        } else {
            set how [dict get {fail failed skip skipped} $kind]
            puts "miss $name ($file, $how): $reason"
        }
    } elseif {!$subset} {
        puts "FAIL listed miss $name did not run"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

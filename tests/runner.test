# tests/all.tcl on the folders in tests/cases/runner
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases runner]

# Run all.tcl on fixture folder case with extra environment variables env
# (a dict) and arguments args. Returns {exitcode lines}.
proc run_all {case env args} {
    set saved [array get ::env SNMDL_TEST_*]
    array unset ::env SNMDL_TEST_*
    set ::env(SNMDL_TEST_DIR) [file join $::cases $case]
    dict for {name value} $env {
        set ::env($name) $value
    }
    set code 0
    set all [file join $::here all.tcl]
    if {[catch {exec [info nameofexecutable] $all {*}$args 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    array unset ::env SNMDL_TEST_*
    array set ::env $saved
    return [list $code [split $out \n]]
}

# {exitcode closing-line number-of-lines-matching-glob} of a run.
proc outcome {case pattern {env {}} args} {
    lassign [run_all $case $env {*}$args] code lines
    list $code [lindex $lines end] [llength [lsearch -all -glob $lines $pattern]]
}

test runner-1.1 {an all-passing folder exits 0 with N passed, 0 failed} -body {
    run_all allpass {}
} -result {0 {{ok   alpha.test: 3 passed} {ok   beta.test: 2 passed} {5 passed, 0 failed}}}

test runner-1.2 {named files run alone and are checked alone} -body {
    run_all allpass {} alpha.test
} -result {0 {{ok   alpha.test: 3 passed} {3 passed, 0 failed}}}

test runner-1.3 {a named file that does not exist fails} -body {
    outcome allpass {FAIL no test file nope.test in *} {} alpha.test nope.test
} -result {1 {3 passed, 1 failed} 1}

test runner-1.4 {a folder with no test files fails} -body {
    outcome empty {FAIL no test files in *}
} -result {1 {0 passed, 1 failed} 1}

test runner-2.1 {a file that fails to source fails the run} -body {
    outcome loadfail {FAIL broken.test: no summary line; exit 1: couldn't read file *missing-input.tcl*}
} -result {1 {1 passed, 1 failed} 1}

test runner-2.2 {exiting non-zero, before or after the summary, fails} -body {
    lassign [run_all crash {}] code lines
    list $code $lines
} -result {1 {{FAIL early.test: no summary line; exit 3} {FAIL late.test: 1 passed; exit 1: boom after the summary} {1 passed, 2 failed}}}

test runner-2.3 {a file that prints no summary line fails} -body {
    outcome nosummary {FAIL quiet.test: no summary line}
} -result {1 {0 passed, 1 failed} 1}

test runner-2.4 {a summary line that cannot be parsed fails} -body {
    outcome badsummary {FAIL odd.test: summary cannot be parsed: *}
} -result {1 {0 passed, 1 failed} 1}

test runner-2.5 {a skipped test counts as failed} -body {
    outcome skipped {FAIL skip.test: 1 passed, 1 skipped (skip-2)}
} -result {1 {1 passed, 1 failed} 1}

test runner-3.1 {a file with one test more than the manifest says fails} -body {
    outcome countmore {FAIL three.test: 3 passed; ran 3 tests, manifest says 2}
} -result {1 {3 passed, 1 failed} 1}

test runner-3.2 {a file with one test fewer than the manifest says fails} -body {
    outcome countfewer {FAIL three.test: 3 passed; ran 3 tests, manifest says 4}
} -result {1 {3 passed, 1 failed} 1}

test runner-3.3 {a file missing from the manifest fails} -body {
    outcome unlisted {FAIL extra.test: 1 passed; not in manifest}
} -result {1 {2 passed, 1 failed} 1}

test runner-3.4 {a manifest entry with no file fails} -body {
    outcome nofile {FAIL manifest: gone.test has no file}
} -result {1 {1 passed, 1 failed} 1}

test runner-3.5 {a named-files run does not check other manifest entries} -body {
    outcome nofile {ok   present.test: 1 passed} {} present.test
} -result {0 {1 passed, 0 failed} 1}

test runner-3.6 {a garbled manifest line fails} -body {
    outcome garbled {FAIL manifest line 3 garbled: other.test two}
} -result {1 {1 passed, 1 failed} 1}

test runner-3.7 {a manifest that cannot be read fails} -body {
    outcome allpass {FAIL manifest: couldn't open *} \
        [list SNMDL_TEST_MANIFEST [file join $cases no-such-manifest]]
} -result {1 {5 passed, 3 failed} 1}

test runner-4.1 {a failing listed miss is printed and does not fail} -body {
    outcome missfail {miss known-2 (known.test, failed): waits on a fix in the fixture}
} -result {0 {1 passed, 0 failed} 1}

test runner-4.2 {a listed miss that passes fails} -body {
    outcome misspass {FAIL listed miss known-2 passes now (known.test)*}
} -result {1 {2 passed, 1 failed} 1}

test runner-4.3 {a listed miss that names no test fails} -body {
    outcome missnone {FAIL listed miss ghost-1 did not run}
} -result {1 {1 passed, 1 failed} 1}

test runner-4.4 {a garbled misses line fails} -body {
    outcome garbledmiss {FAIL misses line 2 garbled *}
} -result {1 {1 passed, 1 failed} 1}

test runner-4.5 {SNMDL_TEST_MISSES picks the misses list} -body {
    outcome missfail {FAIL known.test: 1 passed, 1 failed (known-2)} \
        [list SNMDL_TEST_MISSES [file join $cases allpass misses]]
} -result {1 {1 passed, 1 failed} 1}

cleanupTests

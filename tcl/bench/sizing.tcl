# Sizing sweep of pn_inv4 on extracted variants (make sizing)

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here mdl_dc.tcl]
source [file join $here chain.tcl]

namespace eval snmdl::sizing {
    variable root [file dirname [file dirname $::here]]
    variable corners {tt ss sf_hot}
    # the extracted cells of a variant, in the order of its netlists
    variable extracted {pn_inv4 pn_inv1 inj_bias nn_buf}
    # the rail gap rule of the specification, in % of VDD
    variable rail_gap_max 10.0
}

# A variant is a dict of driver_w injector_w injector_l resistor_l (um)
proc snmdl::sizing::name {variant} {
    set parts {}
    foreach {key letter} {driver_w d injector_w i injector_l l resistor_l r} {
        lappend parts $letter[string map {. p} [format %g [dict get $variant $key]]]
    }
    return [join $parts _]
}

# The cells of one variant: pn_inv4, the pn_inv1 that loads it in mdl_dc
# with the same injector and driver, inj_bias built for that injector, and
# the library's nn_buf, whose injector benches/inj_bias.sp reads. They take
# the library's cell names, so the benches instantiate them unchanged.
proc snmdl::sizing::cells {variant out} {
    set sizes [list -driver_w [dict get $variant driver_w] \
        -injector_w [dict get $variant injector_w] -injector_l [dict get $variant injector_l]]
    return [list \
        [list snmdl::cell pn_inv -drains 4 -name pn_inv4 {*}$sizes -out $out] \
        [list snmdl::cell pn_inv -drains 1 -name pn_inv1 {*}$sizes -out $out] \
        [list snmdl::cell inj_bias \
            -injector_w [dict get $variant injector_w] \
            -injector_l [dict get $variant injector_l] \
            -resistor_l [dict get $variant resistor_l] -out $out] \
        [list snmdl::cell nn_buf {*}[snmdl::library::entry nn_buf options] -name nn_buf -out $out]]
}

# One Magic run builds every variant under folder/NAME
proc snmdl::sizing::build {variants folder} {
    set lines {}
    foreach variant $variants {
        lappend lines {*}[cells $variant [file join $folder [name $variant]]]
    }
    magic $folder $lines
}

# One Magic run of the given generator lines, from folder/build.tcl
proc snmdl::sizing::magic {folder lines} {
    variable root
    file mkdir $folder
    set script [file join $folder build.tcl]
    set fd [open $script w]
    puts $fd [join $lines \n]
    puts $fd "exit 0"
    close $fd
    exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile snmdl.tcl "$2" < /dev/null} \
        sh $root $script > [file join $folder build.log] 2>@1
}

# signoff extract of one variant, which also runs the LVS match
proc snmdl::sizing::extract {variant folder} {
    variable extracted
    return [extract_cells $folder [name $variant] $extracted]
}

# signoff extract of the given cells of folder/NAME; returns their netlists
proc snmdl::sizing::extract_cells {folder name cells} {
    variable root
    set out [file join $folder $name]
    if {![string match $root/* [file normalize $folder]]} {
        error "the variant folder $folder must lie inside the project, for signoff/study.toml"
    }
    set relative [string range [file normalize $folder] [string length $root/] end]
    exec sh -c {cd "$1" && shift && folder=$1 variant=$2 out=$3 && shift 3 && \
        exec signoff extract signoff/study.toml -D folder="$folder" -D variant="$variant" \
        "$@" --to "$out/extracted" --out "$out/signoff"} \
        sh $root $relative $name $out {*}$cells > [file join $out extract.log] 2>@1
    return [found $out $cells]
}

# The extracted netlists of a variant
proc snmdl::sizing::netlists {variant folder} {
    variable extracted
    return [found [file join $folder [name $variant]] $extracted]
}

# The extracted netlist of each cell under out. A missing one is an error
# here, because mdl_dc would otherwise stop later on an unknown subcircuit.
proc snmdl::sizing::found {out cells} {
    set paths {}
    foreach cell $cells {
        set path [file join $out extracted $cell.spice]
        if {![file isfile $path]} {
            error "no extracted $cell: $path is missing"
        }
        lappend paths $path
    }
    return $paths
}

# The figures of one variant: mdl_dc at every sizing corner, the unit
# current at those and at ff_cold, and the chain delay at tt
proc snmdl::sizing::measure {variant folder} {
    variable root
    variable corners
    set name [name $variant]
    set netlists [netlists $variant $folder]
    set result [dict create]
    foreach corner $corners {
        set dc [snmdl::mdl_dc::run [file join $folder $name mdl_dc_$corner] $corner $netlists "" \
            [snmdl::mdl_dc::rows pn_inv4]]
        dict set result $corner [dict get $dc pn_inv4]
    }
    foreach corner [concat $corners ff_cold] {
        set bias [snmdl::spice::bench [file join $folder $name bias_$corner] \
            [file join $root benches inj_bias.sp] $corner $netlists {unit_current_ua}]
        dict set result unit_ua $corner [dict get $bias unit_current_ua]
    }
    dict set result chain [snmdl::chain::variant_delay [file join $folder $name chain_tt] tt \
        [file join $folder $name extracted]]
    return $result
}

# The worst rail gap of a variant over the sizing corners, or over the
# corners given
proc snmdl::sizing::worst_gap {result {over ""}} {
    variable corners
    if {$over eq ""} {
        set over $corners
    }
    set worst ""
    foreach corner $over {
        if {![dict exists $result $corner rail_gap_pct]} {
            error "no rail gap at $corner"
        }
        set gap [dict get $result $corner rail_gap_pct]
        if {$worst eq "" || $gap > $worst} {
            set worst $gap
        }
    }
    return $worst
}

# The variant with the narrowest driver (the width under key) whose worst
# rail gap stays within bound. results is a list of variant and result
# pairs of one injector and bias; it is an error if none meets the bound.
# over names the corners, default the sizing corners.
proc snmdl::sizing::pick {results bound {key driver_w} {over ""}} {
    set best ""
    foreach {variant result} $results {
        if {[worst_gap $result $over] > $bound} {
            continue
        }
        if {$best eq "" || [dict get $variant $key] < [dict get $best $key]} {
            set best $variant
        }
    }
    if {$best eq ""} {
        error "no variant keeps the rail gap within $bound %"
    }
    return $best
}

# Mean and sample standard deviation
proc snmdl::sizing::stats {values} {
    set count [llength $values]
    if {$count < 2} {
        error "need at least two samples, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# The rail gap of one variant over mismatch samples with seeds 1 to count
proc snmdl::sizing::mismatch {variant folder corner count} {
    set name [name $variant]
    set netlists [netlists $variant $folder]
    set gaps {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set dc [snmdl::mdl_dc::run [file join $folder $name mismatch_$corner] $corner $netlists $seed \
            [snmdl::mdl_dc::rows pn_inv4]]
        lappend gaps [dict get $dc pn_inv4 rail_gap_pct]
    }
    return $gaps
}

# One row of the mismatch table: corner, samples, mean, standard
# deviation, highest and mean plus sigmas standard deviations
proc snmdl::sizing::spread {corner gaps sigmas} {
    lassign [stats $gaps] mean sigma
    format "| %s | %d | %.2f | %.3f | %.2f | %.2f |" $corner [llength $gaps] $mean $sigma \
        [tcl::mathfunc::max {*}$gaps] [expr {$mean + $sigmas * $sigma}]
}

# The bound on the nominal rail gap that leaves room for mismatch: limit
# over the factor by which mean + sigmas x sigma of the samples lies above
# the nominal figure. A factor under 1 is taken as 1, so the guard never
# loosens the limit.
proc snmdl::sizing::guarded_bound {limit nominal mean sigma sigmas} {
    if {$nominal <= 0 || $sigma < 0} {
        error "no guard from a nominal of $nominal and a sigma of $sigma"
    }
    set factor [expr {max(1.0, ($mean + $sigmas * $sigma) / $nominal)}]
    return [expr {$limit / $factor}]
}

# R' of a variant: (W/L) of one drain over (W/L) of the injector
proc snmdl::sizing::ratio {variant} {
    expr {[dict get $variant driver_w] / 0.13 \
        / ([dict get $variant injector_w] / [dict get $variant injector_l])}
}

# The sweep: the library's injector and bias over driver widths, and two
# other biases for comparison (the earlier 0.5/0.13 um injector on a 6 um
# rppd, and the library injector at a lower current)
namespace eval snmdl::sizing {
    variable families {
        library {injector_w 1.0 injector_l 0.25 resistor_l 3.75
                 drivers {0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.9 1.05}}
        earlier {injector_w 0.5 injector_l 0.13 resistor_l 6.0 drivers {0.55 0.65 1.0}}
        lower   {injector_w 1.0 injector_l 0.25 resistor_l 8.0 drivers {0.5 0.6}}
    }
    # Mismatch guard: the nominal rail gap times the factor by which the
    # mean plus guard_sigmas standard deviations of the mismatch samples
    # lies above it. The kit's mismatch models also move the mean.
    variable guard_sigmas 3
    variable samples 30
}

proc snmdl::sizing::variants {family} {
    variable families
    set entry [dict get $families $family]
    set list {}
    foreach driver [dict get $entry drivers] {
        lappend list [dict create driver_w $driver injector_w [dict get $entry injector_w] \
            injector_l [dict get $entry injector_l] resistor_l [dict get $entry resistor_l]]
    }
    return $list
}

proc snmdl::sizing::row {family variant result} {
    set cells [list $family [format %.2f [dict get $variant driver_w]] \
        [format %g/%g [dict get $variant injector_w] [dict get $variant injector_l]] \
        [format %g [dict get $variant resistor_l]] [format %.2f [ratio $variant]]]
    foreach corner {tt ss sf_hot} {
        lappend cells [format %.1f [dict get $result $corner vl_mv]]
    }
    lappend cells [format %.2f [worst_gap $result]]
    set margin [tcl::mathfunc::min {*}[lmap corner {tt ss sf_hot} {dict get $result $corner margin_mv}]]
    lappend cells [format %.0f $margin] [format %.1f [dict get $result tt ion_ua]]
    lappend cells [join [lmap corner {tt ss ff_cold} {format %.1f [dict get $result unit_ua $corner]}] " / "]
    dict with result chain {
        lappend cells [format "%.1f / %.1f / %.1f" $rise_ps $fall_ps $mean_ps]
    }
    return "| [join $cells { | }] |"
}

# The commit of record, with the changed paths that can move a figure.
# It is read before a sweep starts, so it names the code that ran.
proc snmdl::sizing::commit {page} {
    variable root
    set skip [string map [list $root/ ""] [file normalize $page]]
    lassign [snmdl::spice::tree $root $skip] commit changes
    set changes [relevant $changes]
    if {[llength $changes]} {
        append commit ", with uncommitted changes in [join $changes {, }]"
    }
    return $commit
}

# Changed paths other than the study pages. make sizing and make
# sizing_cells run one sweep after another, and a page written by an
# earlier sweep feeds no figure of the next.
proc snmdl::sizing::relevant {changes} {
    lmap path $changes {
        if {[string match doc/sizing*.md $path]} continue
        set path
    }
}

# The size under key that the library cell is drawn with, in um
proc snmdl::sizing::drawn_size {cell key} {
    set views [snmdl::library::views $cell]
    if {![dict exists $views $key] || ![string is double -strict [dict get $views $key]]} {
        error "the views of $cell give no size $key"
    }
    return [dict get $views $key]
}

# A library cell drawn with another size than the sweep's is an error
proc snmdl::sizing::drawn {cell key swept} {
    set library [drawn_size $cell $key]
    if {abs($swept - $library) > 1e-9} {
        error "the sweep has $key $swept um for $cell, but the library cell is drawn with $library um"
    }
}

proc snmdl::sizing::main {folder page} {
    variable families
    variable guard_sigmas
    variable samples
    variable rail_gap_max
    set record [commit $page]

    # the library bias must be the one drawn, before anything runs
    set library [dict get $families library]
    foreach key {injector_w injector_l} {
        drawn pn_inv4 $key [dict get $library $key]
    }
    drawn inj_bias resistor_l [dict get $library resistor_l]

    set all {}
    set list {}
    foreach family [dict keys $families] {
        foreach variant [variants $family] {
            lappend all $family $variant
            lappend list $variant
        }
    }
    build $list $folder
    set results {}
    set lines {}
    set count [expr {[llength $all] / 2}]
    set done 0
    foreach {family variant} $all {
        extract $variant $folder
        set result [measure $variant $folder]
        lappend results $family $variant $result
        lappend lines [row $family $variant $result]
        puts "sizing: [incr done] of $count, [name $variant]"
        flush stdout
    }

    # provisional pick without the guard, its mismatch spread at sf_hot,
    # then the pick with the guard
    set library {}
    foreach {family variant result} $results {
        if {$family eq "library"} {
            lappend library $variant $result
        }
    }
    set first [pick $library $rail_gap_max]
    lassign [stats [mismatch $first $folder sf_hot $samples]] mean sigma
    set nominal [dict get $library $first sf_hot rail_gap_pct]
    set bound [guarded_bound $rail_gap_max $nominal $mean $sigma $guard_sigmas]
    set chosen [pick $library $bound]
    set chosen_result [dict get $library $chosen]
    set spreads {}
    foreach corner {tt sf_hot} {
        set gaps [mismatch $chosen $folder $corner $samples]
        lappend spreads [spread $corner $gaps $guard_sigmas]
    }

    set text "# pn_inv4 sizing sweep\n\n"
    append text "Written by tcl/bench/sizing.tcl (`make sizing`) at commit $record. "
    append text "Every variant is a pn_inv4 with four drains, built beside an inj_bias for its injector and a "
    append text "pn_inv1 with the same injector and driver, which is the unit load on every drain and the load "
    append text "stage that gives V_M in mdl_dc. All three are extracted by `signoff extract signoff/study.toml`. "
    append text "V_L and the margin come from the "
    append text "mdl_dc bench, the unit current from benches/inj_bias.sp, and the stage delay from the "
    append text "chain bench with every drain loaded (tcl/bench/chain.tcl). sf_hot is sf at 1.08 V and "
    append text "125 C with the low-resistance rppd corner, ff_cold is ff at 1.32 V and -40 C.\n\n"
    append text "| bias | driver (um) | injector (um) | rppd (um) | R' | V_L tt (mV) | V_L ss (mV) "
    append text "| V_L sf_hot (mV) | worst rail gap (%) | worst margin (mV) | I_on tt (uA) "
    append text "| unit current tt / ss / ff_cold (uA) | stage delay tt rise / fall / mean (ps) |\n"
    append text "|[string repeat ---| 13]\n"
    append text [join $lines \n]\n\n
    append text "## Mismatch\n\n"
    append text [format "The first pick without a guard was the %.2f um driver, with a nominal rail gap of %.2f%% at sf_hot. Over %d mismatch samples at sf_hot its rail gap had a mean of %.2f%% and a standard deviation of %.3f%%, so the mean plus %d standard deviations lies %.1f%% above the nominal figure. " \
        [dict get $first driver_w] $nominal $samples $mean $sigma $guard_sigmas \
        [expr {100.0 * (($mean + $guard_sigmas * $sigma) / $nominal - 1.0)}]]
    append text [format "The nominal rail gap must therefore stay within %.2f%% at every sizing corner. The rail gap of the chosen variant over the same number of samples:\n\n" $bound]
    append text "| corner | samples | mean (%) | standard deviation (%) | highest (%) | mean + ${guard_sigmas} sigma (%) |\n"
    append text "|---|---|---|---|---|---|\n"
    append text [join $spreads \n]\n\n
    append text "## Chosen\n\n"
    append text [format "The narrowest driver within the guarded bound is %.2f um (R' = %.2f) with the %g/%g um injector on a %g um rppd. Its figures:\n\n" \
        [dict get $chosen driver_w] [ratio $chosen] [dict get $chosen injector_w] \
        [dict get $chosen injector_l] [dict get $chosen resistor_l]]
    append text "| corner | V_L (mV) | rail gap (%) | V_M of the load (mV) | margin (mV) | I_on (uA) | unit current (uA) |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach corner {tt ss sf_hot} {
        dict with chosen_result $corner {
            append text [format "| %s | %.1f | %.2f | %.1f | %.1f | %.1f | %.1f |\n" $corner \
                $vl_mv $rail_gap_pct $vm_mv $margin_mv $ion_ua [dict get $chosen_result unit_ua $corner]]
        }
    }
    append text [format "\nAt ff_cold the unit current is %.1f uA.\n" [dict get $chosen_result unit_ua ff_cold]]
    snmdl::spice::write $page $text
    drawn pn_inv4 driver_w [dict get $chosen driver_w]
    return $chosen
}

# tclsh tcl/bench/sizing.tcl FOLDER PAGE runs the sweep and writes the page
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/bench/sizing.tcl FOLDER PAGE"
        exit 2
    }
    snmdl::sizing::main {*}$argv
}

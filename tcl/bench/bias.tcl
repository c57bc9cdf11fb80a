# The VBN mirror of inj_bias over the corners (make bias)

set here [file dirname [file normalize [info script]]]
source [file join $here sizing.tcl]
source [file join $here handcalc.tcl]

namespace eval snmdl::bias_study {
    variable here [file dirname [file normalize [info script]]]

    # The mirror must hold at the sizing corners and the two cold fast
    # ones; three more are printed beside them.
    variable gated {tt ss sf_hot ff_cold fs_cold}
    variable reported {ff_hot ss_cold sf_cold}
    # NMOS against PMOS unit current, in % either way
    variable tolerance_pct 10.0

    # MND candidates, fingers of one width as in the nn_buf injector:
    # lengths at one count, then counts at the chosen length
    variable finger 0.6
    variable length_count 4
    variable lengths {0.13 0.2 0.26}
    variable length 0.2
    variable counts {2 3 4 5 6}
    # mismatch guard of the saturation margin at its lowest corner
    variable guard_corner sf_hot
    variable samples 30
    variable sigmas 3
    # nn_buf injector widths against the library's MND, each three fingers
    variable injectors {1.86 1.92 1.98 2.04 2.1 2.16 2.22}
    # the square law's V_dsat of MPM against PSP's vdss, which velocity
    # saturation makes lower, as a fraction either way
    variable hand_tolerance 0.40
}

# The CDL of a cell as ngspice reads it: each M device becomes a call of
# the kit's subcircuit, and a device named in sizes becomes count fingers
# of {width length count} in um, width being that of one finger
proc snmdl::bias_study::schematic {path sizes} {
    set text ""
    set seen {}
    foreach line [split [snmdl::spice::slurp $path] \n] {
        if {![regexp {^M(\S+)(\s.*)$} $line -> name rest]} {
            append text $line\n
            continue
        }
        if {![dict exists $sizes M$name]} {
            append text "XM$name$rest\n"
            continue
        }
        lassign [dict get $sizes M$name] width length count
        if {![string is integer -strict $count] || $count < 1} {
            error "M$name: '$count' is no count of fingers"
        }
        if {![regsub {\yw=\S+} $rest "w=${width}u" rest] \
                || ![regsub {\yl=\S+} $rest "l=${length}u" rest]} {
            error "$path: M$name has no w= and l="
        }
        for {set k 0} {$k < $count} {incr k} {
            append text "XM${name}_$k$rest\n"
        }
        lappend seen M$name
    }
    foreach device [dict keys $sizes] {
        if {$device ni $seen} {
            error "$path has no device $device"
        }
    }
    return $text
}

# The circuit of benches/inj_bias.sp at its operating point, with PSP's
# saturation voltage (vdss) read off the mirror device, the instance named
# mirror inside inj_bias
proc snmdl::bias_study::deck {corner netlists mirror {seed ""}} {
    set deck "* VBN mirror at $corner\n[snmdl::spice::header $corner $seed]"
    foreach path $netlists {
        append deck ".include [file normalize $path]\n"
    }
    append deck "vdd VDD 0 {vdd}\n"
    append deck "xbias VBP VBN VDD 0 inj_bias\n"
    append deck "xstage A VBP y0 y1 y2 y3 VDD 0 pn_inv4\nva A 0 0\n"
    append deck "xbuf N VBN z0 z1 VDD 0 nn_buf\nvn VDD N 0\n"
    set point "@n.xbias.[string tolower $mirror].nsg13_lv_pmos"
    append deck ".control\nop\n"
    append deck "let unit_ua = i(va) * 1e6\nlet unit_n_ua = i(vn) * 1e6\n"
    append deck "let vbp = v(vbp)\nlet vbn = v(vbn)\n"
    append deck "let vsd = $point\[vds\]\nlet vdsat = $point\[vdss\]\nlet vov = $point\[vgt\]\n"
    foreach name {unit_ua unit_n_ua vbp vbn vsd vdsat vov} {
        append deck "echo \"bias: $name = \$&$name\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# The instance name of MPM in an inj_bias netlist: the one PMOS with its
# gate on VBP between VBN and VDD, either way round as extraction may give it
proc snmdl::bias_study::mirror {path} {
    set found {}
    foreach line [lrange [snmdl::spice::subckt $path inj_bias] 1 end] {
        lassign [regexp -all -inline {\S+} $line] name drain gate source bulk model
        if {$model eq "sg13_lv_pmos" && $gate eq "VBP" && $bulk eq "VDD"
                && [lsort [list $drain $source]] eq {VBN VDD}} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] PMOS devices from VDD to VBN with their gate on VBP, expected one"
    }
    return [lindex $found 0]
}

# The figures of one run, with the NMOS current in % of the PMOS one and
# the saturation margin V_SD - V_dsat of MPM in V
proc snmdl::bias_study::point {folder corner netlists {seed ""}} {
    set bias [lsearch -inline -glob $netlists *inj_bias*]
    set out [snmdl::spice::run $folder [deck $corner $netlists [mirror $bias] $seed]]
    set figures [snmdl::spice::echoed $out {unit_ua unit_n_ua vbp vbn vsd vdsat vov} bias]
    return [derive $figures]
}

proc snmdl::bias_study::derive {figures} {
    foreach name {unit_ua unit_n_ua vsd vdsat} {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "figure $name is not a number: '[dict get $figures $name]'"
        }
        # every one is a magnitude; a sign means a device the wrong way round
        if {[dict get $figures $name] <= 0} {
            error "figure $name is not positive ([dict get $figures $name])"
        }
    }
    dict set figures ratio_pct [expr {100.0 * [dict get $figures unit_n_ua] / [dict get $figures unit_ua]}]
    dict set figures margin_v [expr {[dict get $figures vsd] - [dict get $figures vdsat]}]
    return $figures
}

# The corners of rows (corner -> figures) that miss: the NMOS current
# further than tolerance from the PMOS one, or MPM out of saturation.
# Returns {misses worst_corner least_corner}, the corners of the largest
# current error and of the least margin.
proc snmdl::bias_study::judge {rows corners tolerance} {
    set misses {}
    set worst ""
    set least ""
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            error "no figures at $corner"
        }
        set row [dict get $rows $corner]
        foreach name {ratio_pct margin_v} {
            if {![dict exists $row $name] || ![string is double -strict [dict get $row $name]]} {
                error "$corner: no number for $name"
            }
        }
        set error [expr {abs([dict get $row ratio_pct] - 100.0)}]
        set margin [dict get $row margin_v]
        if {$error > $tolerance} {
            lappend misses [format "%s: NMOS current %.1f%% of the PMOS one" $corner [dict get $row ratio_pct]]
        }
        if {$margin <= 0} {
            lappend misses [format "%s: MPM out of saturation by %.0f mV" $corner [expr {-1000.0 * $margin}]]
        }
        if {$worst eq "" || $error > abs([dict get $rows $worst ratio_pct] - 100.0)} {
            set worst $corner
        }
        if {$least eq "" || $margin < [dict get $rows $least margin_v]} {
            set least $corner
        }
    }
    if {$worst eq ""} {
        error "no corners to judge"
    }
    return [list $misses $worst $least]
}

# The fewest MND fingers whose margin is positive at every corner and
# whose guarded margin (mean less sigmas standard deviations over the
# mismatch samples) is positive too. candidates: count -> {least lower},
# lower "" where the samples were not run.
proc snmdl::bias_study::pick_diode {candidates} {
    foreach count [lsort -real [dict keys $candidates]] {
        lassign [dict get $candidates $count] least lower
        foreach value [list $least $lower] {
            if {$value ne "" && ![string is double -strict $value]} {
                error "$count fingers: '$value' is not a number"
            }
        }
        if {$least > 0 && $lower ne "" && $lower > 0} {
            return $count
        }
    }
    error "no count of MND fingers keeps MPM saturated with its mismatch guard"
}

# The nn_buf injector width whose current error over the gated corners is
# centred nearest zero, of those within the tolerance at each of them; the
# narrower wins a tie. candidates: width -> list of % figures.
proc snmdl::bias_study::pick_injector {candidates tolerance} {
    set best ""
    set best_offset ""
    foreach width [lsort -real [dict keys $candidates]] {
        set ratios [dict get $candidates $width]
        if {![llength $ratios]} {
            error "width $width has no figures"
        }
        foreach ratio $ratios {
            if {![string is double -strict $ratio]} {
                error "width $width: '$ratio' is not a number"
            }
        }
        set low [tcl::mathfunc::min {*}$ratios]
        set high [tcl::mathfunc::max {*}$ratios]
        if {$low < 100.0 - $tolerance || $high > 100.0 + $tolerance} {
            continue
        }
        set offset [expr {abs(($low + $high) / 2.0 - 100.0)}]
        if {$best eq "" || $offset < $best_offset - 1e-9} {
            set best $width
            set best_offset $offset
        }
    }
    if {$best eq ""} {
        error "no nn_buf injector width keeps the NMOS current within $tolerance%"
    }
    return $best
}

# Schematic netlists with MND at diode and the nn_buf injector at
# injector, each {finger length count}, written into folder
proc snmdl::bias_study::netlists {folder diode injector} {
    variable here
    file mkdir $folder
    set cells [file join $here .. .. cells]
    set paths {}
    foreach {cell sizes} [list inj_bias [dict create MND $diode] nn_buf [dict create MI0 $injector] \
            pn_inv4 {}] {
        set path [file join $folder $cell.spice]
        snmdl::spice::write $path [schematic [file join $cells $cell.cdl] $sizes]
        lappend paths $path
    }
    return $paths
}

# The figures of one schematic candidate at each corner
proc snmdl::bias_study::candidate {folder diode injector corners} {
    set paths [netlists [file join $folder netlists] $diode $injector]
    set rows [dict create]
    foreach corner $corners {
        dict set rows $corner [point [file join $folder $corner] $corner $paths]
    }
    return $rows
}

# What of the study's picks (key value ...) the library cell is not drawn with
proc snmdl::bias_study::drawn_misses {cell sizes} {
    set misses {}
    foreach {key value} $sizes {
        if {[catch {snmdl::sizing::drawn $cell $key $value} said]} {
            lappend misses $said
        }
    }
    return $misses
}

proc snmdl::bias_study::injector_name {width} {
    return nn_buf_i[string map {. p} [format %g $width]]
}

proc snmdl::bias_study::least_margin {rows} {
    return [tcl::mathfunc::min {*}[lmap corner [dict keys $rows] {dict get $rows $corner margin_v}]]
}

proc snmdl::bias_study::ratios {rows corners} {
    return [lmap corner $corners {dict get $rows $corner ratio_pct}]
}

proc snmdl::bias_study::span {values format} {
    return "[format $format [tcl::mathfunc::min {*}$values]] to [format $format [tcl::mathfunc::max {*}$values]]"
}

# The saturation margin at the guard corner over the mismatch samples
proc snmdl::bias_study::mismatch {folder diode injector} {
    variable guard_corner
    variable samples
    set paths [netlists [file join $folder netlists] $diode $injector]
    set margins {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend margins [dict get [point [file join $folder seed$seed] $guard_corner $paths $seed] margin_v]
    }
    return [snmdl::sizing::stats $margins]
}

proc snmdl::bias_study::main {extracted folder page} {
    variable gated
    variable reported
    variable tolerance_pct
    variable finger
    variable length_count
    variable lengths
    variable length
    variable counts
    variable guard_corner
    variable samples
    variable sigmas
    variable injectors
    variable hand_tolerance
    variable here
    set corners [concat $gated $reported]
    file mkdir $folder

    # MND length, with the nn_buf injector the same device
    set length_rows {}
    foreach l $lengths {
        set size [list $finger $l $length_count]
        set rows [candidate [file join $folder length_$l] $size $size $gated]
        lappend length_rows [format "| %.2f | %s | %.0f | %s |" $l \
            [span [lmap c $gated {dict get $rows $c vbn}] %.3f] \
            [expr {1000.0 * [least_margin $rows]}] [span [ratios $rows $gated] %.1f]]
        puts "bias: MND $length_count x $finger/$l done"
    }

    # MND fingers at that length, with the mismatch guard run from the
    # fewest fingers up until one holds
    set diode_rows {}
    set candidates [dict create]
    foreach count $counts {
        set size [list $finger $length $count]
        set rows [candidate [file join $folder count_$count] $size $size $corners]
        set least [least_margin $rows]
        set lower ""
        set guard ""
        if {$least > 0 && [catch {pick_diode $candidates}]} {
            lassign [mismatch [file join $folder mismatch_$count] $size $size] mean sigma
            set lower [expr {$mean - $sigmas * $sigma}]
            set guard [format "%.0f / %.1f / %.0f" [expr {1000 * $mean}] [expr {1000 * $sigma}] [expr {1000 * $lower}]]
        }
        dict set candidates $count [list $least $lower]
        set lowest [lindex [lsort -real -index 1 [lmap c $corners {list $c [dict get $rows $c margin_v]}]] 0]
        lappend diode_rows [format "| %d | %.2f | %s | %.0f (%s) | %s | %s |" $count [expr {$count * $finger}] \
            [span [lmap c $corners {dict get $rows $c vbn}] %.3f] \
            [expr {1000.0 * [lindex $lowest 1]}] [lindex $lowest 0] \
            [expr {$guard eq "" ? "not run" : $guard}] [span [ratios $rows $corners] %.1f]]
        puts "bias: MND $count x $finger/$length done"
    }
    set diode_count [pick_diode $candidates]
    set drawn_misses [drawn_misses inj_bias [list diode_n_finger_w $finger \
        diode_n_w [expr {$diode_count * $finger}] diode_n_l $length]]

    # nn_buf injector variants, drawn and extracted, against the library's
    # inj_bias and pn_inv4
    set paths [lmap cell {inj_bias nn_buf pn_inv4} {file join $extracted $cell.spice}]
    set variants [file join $folder injectors]
    set lines {}
    foreach w $injectors {
        lappend lines [list snmdl::cell nn_buf -injector_w $w -injector_l $length -name nn_buf \
            -out [file join $variants [injector_name $w]]]
    }
    snmdl::sizing::magic $variants $lines
    set injector_rows {}
    set spread [dict create]
    foreach w $injectors {
        set netlist [snmdl::sizing::extract_cells $variants [injector_name $w] nn_buf]
        set rows [dict create]
        foreach corner $corners {
            dict set rows $corner [point [file join $variants [injector_name $w] $corner] $corner \
                [list [lindex $paths 0] {*}$netlist [lindex $paths 2]]]
        }
        dict set spread $w [ratios $rows $gated]
        lappend injector_rows [format "| %.2f | %s | %s |" $w \
            [join [lmap c $corners {format %.1f [dict get $rows $c ratio_pct]}] " | "] \
            [span [ratios $rows $gated] %.1f]]
        puts "bias: injector $w/$length done"
    }
    set injector_w [pick_injector $spread $tolerance_pct]
    lappend drawn_misses {*}[drawn_misses nn_buf [list injector_w $injector_w injector_l $length]]

    # the library's extracted cells: this study's deck and the bench that
    # signoff runs, which must agree
    set library [dict create]
    set library_rows {}
    foreach corner $corners {
        set row [point [file join $folder library $corner] $corner $paths]
        set bench [snmdl::spice::bench [file join $folder bench $corner] \
            [file join $here .. .. benches inj_bias.sp] $corner $paths {unit_current_ua unit_current_n_ua}]
        foreach {ours theirs} {unit_ua unit_current_ua unit_n_ua unit_current_n_ua} {
            set a [dict get $row $ours]
            set b [dict get $bench $theirs]
            if {abs($a - $b) > 0.01 * abs($b)} {
                error "$corner: the operating point gives $ours = $a uA, benches/inj_bias.sp $theirs = $b uA"
            }
        }
        dict set library $corner $row
        lappend library_rows [format "| %s | %.3f | %.3f | %.1f | %.1f | %.1f | %.0f | %.0f | %.0f |" $corner \
            [dict get $row vbp] [dict get $row vbn] [dict get $bench unit_current_ua] \
            [dict get $bench unit_current_n_ua] [dict get $row ratio_pct] \
            [expr {1000 * [dict get $row vsd]}] [expr {1000 * [dict get $row vdsat]}] \
            [expr {1000 * [dict get $row margin_v]}]]
        puts "bias: library at $corner done"
    }
    lassign [judge $library $gated $tolerance_pct] misses worst least
    set misses [concat $drawn_misses $misses]
    lassign [judge $library $reported $tolerance_pct] other_misses

    # hand V_dsat at tt: the square law's V_SG - |V_T| with V_T fitted to
    # the pn_inv4 injector, a device of MPM's size
    set fits [snmdl::handcalc::fits [file join $folder hand] tt [lindex $paths 2]]
    set vdd [dict get [snmdl::spice::corner tt] vdd]
    set hand [expr {$vdd - [dict get $library tt vbp] - [dict get $fits p_vt]}]
    set psp [dict get $library tt vdsat]
    set agrees [snmdl::handcalc::agrees $hand $psp $hand_tolerance]

    lassign [snmdl::spice::tree [file normalize [file join $here .. ..]] $page] commit changes
    set text "# VBN mirror of inj_bias\n\n"
    append text "Written by tcl/bench/bias.tcl (`make bias`) at commit $commit"
    append text [expr {[llength $changes] ? " with changes in [join $changes {, }]" : ""}]
    append text ". MPM (the PMOS mirror, a unit injector) feeds the NMOS diode MND, whose gate is VBN. "
    append text "The NMOS unit current is the nn_buf injector with A held at VDD, the PMOS one the pn_inv4 injector with A at ground. "
    append text "The margin is V_SD less PSP's saturation voltage vdss of MPM, read off MPM at the operating point, so MPM is saturated while it is positive. "
    append text "The gated corners are $gated, where the NMOS current must lie within ${tolerance_pct}% of the PMOS one and the margin must be positive. "
    append text "ff_hot is ff at 1.32 V and 125 C, ss_cold and sf_cold are ss and sf at 1.08 V and -40 C; they are printed and gate nothing. "
    append text "The MND tables run the hand CDL with MND and the nn_buf injector as separate fingers of $finger um, as inj_bias draws MND, because a narrow finger carries less current than its share of one wide device, by an amount that moves with the corner. "
    append text "The injector table runs nn_buf variants drawn by the generator and extracted, the last table the extracted library cells.\n\n"

    append text "## MND length\n\nMND and the nn_buf injector as $length_count fingers of $finger um, at the gated corners:\n\n"
    append text "| L (um) | VBN (V) | least margin (mV) | NMOS current (% of PMOS) |\n|---|---|---|---|\n"
    append text [join $length_rows \n]\n\n
    append text "## MND fingers\n\n"
    append text "Fingers of $finger um at L = $length um, with the nn_buf injector the same device, at all eight corners. "
    append text "The guard is the margin at $guard_corner over $samples mismatch samples (mean / standard deviation / mean less $sigmas sigma, in mV), run from the fewest fingers with a positive margin until one holds. "
    append text "MND has the fewest fingers whose margin is positive at every corner and whose guarded margin is positive too.\n\n"
    append text "| fingers | W (um) | VBN (V) | least margin (mV) | guard (mV) | NMOS current (% of PMOS) |\n|---|---|---|---|---|---|\n"
    append text [join $diode_rows \n]\n\n
    append text "The pick is MND as $diode_count fingers of $finger/$length um, as inj_bias is drawn.\n\n"
    append text "## nn_buf injector\n\n"
    append text "nn_buf variants with -injector_w W -injector_l $length (three fingers) beside the library's inj_bias and pn_inv4, extracted. NMOS current in % of the PMOS one. "
    append text "The pick is the width whose span over the gated corners is centred nearest 100%, of those within ${tolerance_pct}% at each.\n\n"
    append text "| W (um) | [join $corners { | }] | gated span |\n|---[string repeat {|---} [llength $corners]]|---|\n"
    append text [join $injector_rows \n]\n\n
    append text "The pick is the nn_buf injector $injector_w/$length um, as nn_buf is drawn.\n\n"
    append text "## Library cells\n\n"
    append text "The extracted inj_bias, nn_buf and pn_inv4 from `signoff extract`. The currents are those that benches/inj_bias.sp prints; the study's own operating point agreed with them within 1% at every corner.\n\n"
    append text "| corner | VBP (V) | VBN (V) | PMOS unit current (uA) | NMOS unit current (uA) | NMOS/PMOS (%) | V_SD of MPM (mV) | vdss (mV) | margin (mV) |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    append text [join $library_rows \n]\n\n
    if {[llength $misses]} {
        append text "Misses: [join $misses {; }].\n\n"
    } else {
        append text [format "At every gated corner the NMOS current lies within %s%% of the PMOS one and MPM is saturated. The largest current error is at %s (%.1f%%), the least margin at %s (%.0f mV).\n\n" \
            $tolerance_pct $worst [dict get $library $worst ratio_pct] $least [expr {1000 * [dict get $library $least margin_v]}]]
    }
    if {[llength $other_misses]} {
        append text "At the printed corners: [join $other_misses {; }].\n\n"
    }
    append text [format "Hand figure at tt: the square law puts MPM's saturation voltage at V_SG - |V_T| = %.3f - %.3f = %.0f mV, with V_T fitted to the extracted pn_inv4 injector (tcl/bench/handcalc.tcl), against %.0f mV from PSP, %s within %.0f%%. The square law gives an upper bound, because velocity saturation pinches the channel off earlier.\n" \
        [expr {$vdd - [dict get $library tt vbp]}] [dict get $fits p_vt] [expr {1000 * $hand}] \
        [expr {1000 * $psp}] [expr {$agrees ? "which agree" : "which do not agree"}] [expr {100 * $hand_tolerance}]]
    snmdl::spice::write $page $text
    puts "bias: wrote $page"
    if {[llength $misses] || !$agrees} {
        puts stderr "bias: [join [concat $misses [expr {$agrees ? {} : {{the hand V_dsat does not agree with PSP}}}]] {; }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/bench/bias.tcl EXTRACTED FOLDER PAGE"
        exit 2
    }
    if {[catch {snmdl::bias_study::main {*}$argv} code]} {
        puts stderr "bias: $code"
        exit 1
    }
    exit $code
}

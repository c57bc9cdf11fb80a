# Square-law hand figures of V_L and I_on for a PN stage, from fits of the extracted devices

namespace eval snmdl::handcalc {
    variable here [file dirname [file normalize [info script]]]

    # fit windows in V: injector V_SG in saturation, driver V_GS in triode
    variable p_window {0.7 1.1}
    variable n_window {0.8 1.2}
    variable n_vds 0.05
    # hand figure against ngspice, as a fraction either way
    variable tolerance 0.25
}

if {[info commands snmdl::spice::run] eq ""} {
    source [file join $snmdl::handcalc::here spice.tcl]
}
source [file join $snmdl::handcalc::here mdl_dc.tcl]

# Device lines of one subcircuit of a netlist whose model is model and
# which touch every net in nets. Returns a list of {terminals parameters}.
proc snmdl::handcalc::devices {path cell model nets} {
    set found {}
    foreach line [lrange [snmdl::spice::subckt $path $cell] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 5] ne $model} {
            continue
        }
        set terminals [lrange $words 1 4]
        set all 1
        foreach net $nets {
            if {$net ni $terminals} {
                set all 0
            }
        }
        if {$all} {
            lappend found [list $terminals [lrange $words 6 end]]
        }
    }
    if {![llength $found]} {
        error "no $model device on [join $nets {, }] in $cell of $path"
    }
    return $found
}

# Instance lines of devices with their nets renamed by map
proc snmdl::handcalc::instances {devices model map} {
    set text ""
    set k 0
    foreach device $devices {
        lassign $device terminals parameters
        set nodes {}
        foreach net $terminals {
            if {![dict exists $map $net]} {
                error "device on net $net, which the fit deck does not drive"
            }
            lappend nodes [dict get $map $net]
        }
        append text "xd$k [join $nodes] $model [join $parameters]\n"
        incr k
    }
    return $text
}

# Read the two columns that ngspice's wrdata writes: sweep value, value
proc snmdl::handcalc::read_sweep {path} {
    if {![file readable $path]} {
        error "no sweep data in $path"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    set points {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] \
                || ![string is double -strict [lindex $words 1]]} {
            error "$path: garbled line '$line'"
        }
        lappend points [lindex $words 0] [lindex $words 1]
    }
    if {[llength $points] < 4} {
        error "$path: too few points"
    }
    return $points
}

# Least-squares line y = a + b x through the points whose x lies in window
proc snmdl::handcalc::line {points window} {
    lassign $window lo hi
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        if {$x < $lo - 1e-9 || $x > $hi + 1e-9} {
            continue
        }
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 3} {
        error "fewer than 3 points in the fit window $lo to $hi"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list [expr {($sy - $slope * $sx) / $n}] $slope]
}

# Saturation: sqrt(I) = sqrt(k/2) (V - Vt). Returns {vt k} with k in A/V^2.
proc snmdl::handcalc::fit_saturation {points window} {
    set roots {}
    foreach {v i} $points {
        lappend roots $v [expr {sqrt(abs($i))}]
    }
    lassign [line $roots $window] a b
    if {$b <= 0} {
        error "the saturation fit has no positive slope"
    }
    return [list [expr {-$a / $b}] [expr {2.0 * $b * $b}]]
}

# Triode at a small V_DS: I = k V_DS (V - Vt - V_DS/2). Returns {vt k}.
proc snmdl::handcalc::fit_triode {points window vds} {
    set currents {}
    foreach {v i} $points {
        lappend currents $v [expr {abs($i)}]
    }
    lassign [line $currents $window] a b
    if {$b <= 0} {
        error "the triode fit has no positive slope"
    }
    return [list [expr {-$a / $b - $vds / 2.0}] [expr {$b / $vds}]]
}

# The fits of one corner: the injector of pn_inv4 (all its PMOS fingers
# on A) in saturation and one driver drain (Y0) in triode
proc snmdl::handcalc::fits {folder corner netlist} {
    variable p_window
    variable n_window
    variable n_vds
    set injector [devices $netlist pn_inv4 sg13_lv_pmos {VBP A}]
    set driver [devices $netlist pn_inv4 sg13_lv_nmos {Y0 A}]

    # injector: source and bulk on vdd, drain on ground, gate swept down
    set deck "* injector fit\n[snmdl::spice::header $corner]"
    append deck "vs vs 0 {vdd}\nvg vg 0 0\nvd vd 0 0\n"
    append deck "eg g 0 vol='v(vs) - v(vg)'\n"
    append deck [instances $injector sg13_lv_pmos {VDD vs VBP g A vd}]
    append deck ".control\ndc vg 0 1.2 0.01\nwrdata injector.txt i(vd)\n.endc\n.end\n"
    snmdl::spice::run [file join $folder injector] $deck
    set p [fit_saturation [read_sweep [file join $folder injector injector.txt]] $p_window]

    # driver: source and bulk on ground, drain at n_vds
    set deck "* driver fit\n[snmdl::spice::header $corner]"
    append deck "vg g 0 0\nvd d 0 $n_vds\n"
    append deck [instances $driver sg13_lv_nmos {Y0 d A g VSS 0}]
    append deck ".control\ndc vg 0 1.2 0.01\nwrdata driver.txt i(vd)\n.endc\n.end\n"
    snmdl::spice::run [file join $folder driver] $deck
    set n [fit_triode [read_sweep [file join $folder driver driver.txt]] $n_window $n_vds]
    return [dict create p_vt [lindex $p 0] p_k [lindex $p 1] n_vt [lindex $n 0] n_k [lindex $n 1]]
}

# V_L and the current of one drain: the load injector in saturation at
# V_SG = vdd - vbp, the driver in triode with its gate at vdd
proc snmdl::handcalc::low_level {fits vdd vbp} {
    set current [expr {[dict get $fits p_k] / 2.0 * (($vdd - $vbp - [dict get $fits p_vt]) ** 2)}]
    set drive [expr {$vdd - [dict get $fits n_vt]}]
    set root [expr {$drive * $drive - 2.0 * $current / [dict get $fits n_k]}]
    if {$root < 0} {
        error "the driver cannot sink the injector's current in triode"
    }
    return [list [expr {$drive - sqrt($root)}] $current]
}

# Does a hand figure lie within the tolerance of the simulated one?
proc snmdl::handcalc::agrees {hand simulated} {
    variable tolerance
    if {$simulated == 0} {
        error "no simulated figure to compare with"
    }
    set ratio [expr {double($hand) / $simulated}]
    return [expr {$ratio >= 1.0 - $tolerance && $ratio <= 1.0 + $tolerance}]
}

# The hand figures of one corner beside mdl_dc's, on the netlists of
# pn_inv4 and inj_bias in folder. VBP is read off benches/inj_bias.sp.
proc snmdl::handcalc::compare {run corner folder} {
    variable here
    set netlists [list [file join $folder pn_inv4.spice] [file join $folder inj_bias.spice]]
    set bias [snmdl::spice::bench [file join $run bias] [file join $here .. .. benches inj_bias.sp] \
        $corner $netlists {vbp_v}]
    set dc [dict get [snmdl::mdl_dc::run [file join $run mdl_dc] $corner $netlists] pn_inv4]
    set fits [fits $run $corner [lindex $netlists 0]]
    set vdd [dict get [snmdl::spice::corner $corner] vdd]
    lassign [low_level $fits $vdd [dict get $bias vbp_v]] vl current
    set drains [llength [devices [lindex $netlists 0] pn_inv4 sg13_lv_nmos {A VSS}]]
    return [dict merge $fits [dict create vbp_v [dict get $bias vbp_v] \
        hand_vl_mv [expr {$vl * 1000.0}] sim_vl_mv [dict get $dc vl_mv] \
        hand_ion_ua [expr {$drains * $current * 1e6}] sim_ion_ua [dict get $dc ion_ua]]]
}

# tclsh tcl/bench/handcalc.tcl RUN CORNER FOLDER prints the comparison
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tcl/bench/handcalc.tcl RUN CORNER FOLDER"
        exit 2
    }
    set figures [snmdl::handcalc::compare {*}$argv]
    dict for {name value} $figures {
        puts [format "%-12s %.5g" $name $value]
    }
    foreach figure {vl_mv ion_ua} {
        set verdict [expr {[snmdl::handcalc::agrees [dict get $figures hand_$figure] \
            [dict get $figures sim_$figure]] ? "within" : "outside"}]
        puts "$figure: hand over ngspice [format %.3f [expr {[dict get $figures hand_$figure] / [dict get $figures sim_$figure]}]], $verdict the tolerance"
    }
}

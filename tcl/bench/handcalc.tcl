# Hand figures of a PN stage beside ngspice and the Liberty files, from the extracted devices

namespace eval snmdl::handcalc {
    variable here [file dirname [file normalize [info script]]]

    # fit windows in V: injector V_SG in saturation, driver V_GS in triode
    variable p_window {0.7 1.1}
    variable n_window {0.8 1.2}
    variable n_vds 0.05
    # hand figure against ngspice, as a fraction either way
    variable tolerance 0.25
    # hand figures against the Liberty files
    variable capacitance_tolerance 0.30
    variable leakage_tolerance 0.25
    variable energy_tolerance 0.30
    # input slew (20% to 80%) of the energy comparison, in s
    variable energy_slew 500e-12

    # PSP cards of the library's devices, in sg13g2_moslv_parm.lib
    variable cards {sg13_lv_nmos sg13g2_lv_nmos_psp sg13_lv_pmos sg13g2_lv_pmos_psp}
    variable epsilon0 8.8541878128e-12
}

if {[info commands snmdl::spice::run] eq ""} {
    source [file join $snmdl::handcalc::here spice.tcl]
}
source [file join $snmdl::handcalc::here mdl_dc.tcl]
if {[info commands snmdl::liberty::parse] eq ""} {
    source [file join $snmdl::handcalc::here .. char reader.tcl]
}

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

# Current of the injector in saturation at V_SG = vdd - vbp
proc snmdl::handcalc::injector_current {fits vdd vbp} {
    return [expr {[dict get $fits p_k] / 2.0 * (($vdd - $vbp - [dict get $fits p_vt]) ** 2)}]
}

# V_L and the current of one drain: the load injector in saturation at
# V_SG = vdd - vbp, the driver in triode with its gate at vdd
proc snmdl::handcalc::low_level {fits vdd vbp} {
    set current [injector_current $fits $vdd $vbp]
    set drive [expr {$vdd - [dict get $fits n_vt]}]
    set root [expr {$drive * $drive - 2.0 * $current / [dict get $fits n_k]}]
    if {$root < 0} {
        error "the driver cannot sink the injector's current in triode"
    }
    return [list [expr {$drive - sqrt($root)}] $current]
}

# Does a hand figure lie within the tolerance of the simulated one?
proc snmdl::handcalc::agrees {hand simulated {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $snmdl::handcalc::tolerance
    }
    if {$simulated == 0} {
        error "no simulated figure to compare with"
    }
    set ratio [expr {double($hand) / $simulated}]
    return [expr {$ratio >= 1.0 - $tolerance && $ratio <= 1.0 + $tolerance}]
}

# The hand figures of one corner on the netlists of pn_inv4, inj_bias and
# nn_buf in folder: the fits, VBP as benches/inj_bias.sp gives it, V_L and
# the current of one drain
proc snmdl::handcalc::hand {run corner folder} {
    variable here
    set netlists [lmap cell {pn_inv4 inj_bias nn_buf} {file join $folder $cell.spice}]
    set bias [snmdl::spice::bench [file join $run bias] [file join $here .. .. benches inj_bias.sp] \
        $corner $netlists {vbp_v}]
    set fits [fits $run $corner [lindex $netlists 0]]
    set vdd [dict get [snmdl::spice::corner $corner] vdd]
    set vbp [dict get $bias vbp_v]
    lassign [low_level $fits $vdd $vbp] vl current
    return [dict merge $fits [dict create vbp_v $vbp vl $vl current $current]]
}

# The hand figures of one corner beside mdl_dc's. hand, if given, holds
# the hand figures already worked out for the same run.
proc snmdl::handcalc::compare {run corner folder {hand ""}} {
    if {$hand eq ""} {
        set hand [hand $run $corner $folder]
    }
    # mdl_dc loads the drains with the library's unit receiver
    set netlists [list [file join $folder pn_inv4.spice] [file join $folder inj_bias.spice]]
    set receiver [lindex [dict get $snmdl::library::receivers nout] 0]
    if {$receiver ne "pn_inv4"} {
        lappend netlists [file join $folder $receiver.spice]
    }
    set dc [dict get [snmdl::mdl_dc::run [file join $run mdl_dc] $corner $netlists "" \
        [snmdl::mdl_dc::rows pn_inv4]] pn_inv4]
    set drains [llength [devices [lindex $netlists 0] pn_inv4 sg13_lv_nmos {A VSS}]]
    return [dict create {*}[dict filter $hand key p_* n_*] vbp_v [dict get $hand vbp_v] \
        hand_vl_mv [expr {[dict get $hand vl] * 1000.0}] sim_vl_mv [dict get $dc vl_mv] \
        hand_ion_ua [expr {$drains * [dict get $hand current] * 1e6}] sim_ion_ua [dict get $dc ion_ua]]
}

# A SPICE number with an optional scale suffix (0.221p, 1.98u)
proc snmdl::handcalc::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$} $text -> value scale]} {
        error "not a number: '$text'"
    }
    scan $value %g value
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Instance values of a device line, as the subcircuit's defaults fill them
proc snmdl::handcalc::instance {parameters} {
    set values [dict create pre_layout 1 ng 1 m 1]
    foreach word $parameters {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value]} {
            error "garbled device parameter '$word'"
        }
        dict set values [string tolower $name] [number $value]
    }
    foreach name {w l} {
        if {![dict exists $values $name]} {
            error "device without $name: $parameters"
        }
    }
    if {[dict get $values ng] != 1 || [dict get $values m] != 1} {
        error "device with ng or m other than 1: $parameters"
    }
    return $values
}

# Value of a card expression such as '2.2404e-09*sg13g2_lv_nmos_toxo',
# its names taken from values
proc snmdl::handcalc::evaluate {text values} {
    set body [string trim $text ']
    set words {}
    foreach token [regexp -all -inline {(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[A-Za-z_]\w*|\S} $body] {
        if {[string is alpha [string index $token 0]] || [string index $token 0] eq "_"} {
            set key [string tolower $token]
            if {![dict exists $values $key]} {
                error "unknown name $token in '$text'"
            }
            lappend words ([dict get $values $key])
        } elseif {[string is digit [string index $token 0]] || [string index $token 0] eq "."} {
            scan $token %g value
            lappend words $value
        } elseif {$token in {+ - * / ( )}} {
            lappend words $token
        } else {
            error "cannot read '$text'"
        }
    }
    if {![llength $words]} {
        error "empty card value"
    }
    return [expr [join $words]]
}

# The PSP card of one of the library's devices at a corner: its parameters
# as text and the corner's factors that they refer to
proc snmdl::handcalc::card {corner device} {
    variable cards
    if {![dict exists $cards $device]} {
        error "no card for device $device"
    }
    set model [dict get $cards $device]
    set folder [snmdl::spice::pdk]/libs.tech/ngspice/models
    set process [dict get [snmdl::spice::corner $corner] process]

    # corner factors
    set factors [dict create]
    set inside 0
    set sections 0
    foreach line [split [snmdl::spice::slurp $folder/cornerMOSlv.lib] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".lib" && [lindex $words 1] eq "mos_$process"} {
            set inside 1
            incr sections
        } elseif {$first eq ".endl"} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set factors [string tolower $name] [evaluate $value {}]
        }
    }
    if {$sections != 1} {
        error "cornerMOSlv.lib has $sections sections mos_$process, expected one"
    }

    # card lines, continuations joined
    regsub -all {\n\+} [snmdl::spice::slurp $folder/sg13g2_moslv_parm.lib] { } text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".model" && [lindex $words 1] eq $model} {
            lappend found [join [lrange $words 3 end]]
        }
    }
    if {[llength $found] != 1} {
        error "sg13g2_moslv_parm.lib has [llength $found] cards $model, expected one"
    }
    set parameters [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|\S+)} [lindex $found 0]] {
        dict set parameters [string tolower $name] $value
    }
    return [dict create model $model parameters $parameters factors $factors]
}

# One parameter of a card for one instance
proc snmdl::handcalc::parameter {card name instance} {
    set parameters [dict get $card parameters]
    if {![dict exists $parameters $name]} {
        error "card [dict get $card model] has no $name"
    }
    return [evaluate [dict get $parameters $name] [dict merge [dict get $card factors] $instance]]
}

# PSP's gate geometry: WE = W - 2 WOT, and the capacitive width and
# length WE + DWQ and L - 2 LAP + DLQ. Width and length variation are
# left out, so a card with WVARO fails here and one with LVARO in channel.
proc snmdl::handcalc::geometry {card instance} {
    foreach name {wvaro wot dwq lap dlq} {
        set $name [parameter $card $name $instance]
    }
    if {$wvaro != 0} {
        error "card [dict get $card model] has a width variation (WVARO)"
    }
    set width [expr {[dict get $instance w] - 2.0 * $wot}]
    return [dict create width $width cv_width [expr {$width + $dwq}] \
        cv_length [expr {[dict get $instance l] - 2.0 * $lap + $dlq}]]
}

# Oxide capacitance of the channel, epsilon TOXO over the capacitive area
proc snmdl::handcalc::channel {card instance} {
    variable epsilon0
    if {[parameter $card lvaro $instance] != 0} {
        error "card [dict get $card model] has a length variation (LVARO)"
    }
    set size [geometry $card $instance]
    return [expr {[parameter $card epsroxo $instance] * $epsilon0 / [parameter $card toxo $instance] \
        * [dict get $size cv_width] * [dict get $size cv_length]}]
}

# Gate capacitance of one side outside the channel: the overlap LOV under
# an oxide of TOXOVO, and the outer fringe. CFRW counts per micrometre of
# W + DWQ; ngspice's operating point of one device (lp_cfr) shows that
# scaling for both cards. A card with asymmetric sides fails.
proc snmdl::handcalc::overlap {card instance} {
    variable epsilon0
    if {[parameter $card swjunasym $instance] != 0} {
        error "card [dict get $card model] has asymmetric sides (SWJUNASYM)"
    }
    set size [geometry $card $instance]
    set oxide [expr {[parameter $card epsroxo $instance] * $epsilon0 / [parameter $card toxovo $instance]}]
    set dwq [parameter $card dwq $instance]
    return [expr {$oxide * [dict get $size cv_width] * [parameter $card lov $instance] \
        + [parameter $card cfrw $instance] * ([dict get $instance w] + $dwq) / 1e-6}]
}

# Mean of (1 + V/built_in)^-grading over a reverse bias of 0 to volts: the
# charge of the swing over the swing
proc snmdl::handcalc::depletion {volts built_in grading} {
    return [expr {$built_in / ((1.0 - $grading) * $volts) \
        * ((1.0 + $volts / $built_in) ** (1.0 - $grading) - 1.0)}]
}

# Mean junction capacitance of one side (d or s) of a device over a
# reverse bias swing of 0 to volts. JUNCAP2 with SWJUNCAP 3 splits the
# junction into the area, the STI edge P - WE and the gate edge WE.
proc snmdl::handcalc::junction {card instance side volts} {
    if {[parameter $card swjuncap $instance] != 3} {
        error "card [dict get $card model] does not take SWJUNCAP 3"
    }
    foreach name [list a$side p$side] {
        if {![dict exists $instance $name]} {
            error "device without $name"
        }
    }
    set width [dict get [geometry $card $instance] width]
    set edge [expr {[dict get $instance p$side] - $width}]
    if {$edge < 0} {
        error "junction perimeter [dict get $instance p$side] is shorter than the gate width"
    }
    set total 0.0
    foreach {part size} [list bot [dict get $instance a$side] sti $edge gat $width] {
        set zero [expr {[parameter $card cjor$part $instance] * $size}]
        set mean [depletion $volts [parameter $card vbir$part $instance] [parameter $card p$part $instance]]
        set total [expr {$total + $zero * $mean}]
    }
    return $total
}

# Hand capacitance of an MDL input over a swing of 0 to vdd, in F by term.
# The drivers' channels hold inversion charge over the part of the swing
# above V_T. The drain overlaps and the wiring to the drivers' outputs see
# the output swing too, vdd - V_L against the input's vdd (Miller). The
# injector is off, its gate at a steady VBP and its n-well at vdd.
proc snmdl::handcalc::input_capacitance {netlist cell pin corner fits vdd vl} {
    set driver [card $corner sg13_lv_nmos]
    set injector [card $corner sg13_lv_pmos]
    set inverted [expr {($vdd - [dict get $fits n_vt]) / $vdd}]
    set miller [expr {2.0 - $vl / $vdd}]
    set terms [dict create channel 0.0 source_overlap 0.0 drain_overlap 0.0 \
        junction 0.0 injector_overlap 0.0 wiring 0.0 output_wiring 0.0]

    # drivers
    set outputs {}
    foreach device [devices $netlist $cell sg13_lv_nmos [list $pin]] {
        lassign $device terminals parameters
        lassign $terminals drain gate
        if {$gate ne $pin} {
            error "an NMOS with $pin on its drain or source in $cell"
        }
        set values [instance $parameters]
        set side [overlap $driver $values]
        dict set terms channel [expr {[dict get $terms channel] + $inverted * [channel $driver $values]}]
        dict set terms source_overlap [expr {[dict get $terms source_overlap] + $side}]
        dict set terms drain_overlap [expr {[dict get $terms drain_overlap] + $miller * $side}]
        lappend outputs $drain
    }

    # injector fingers
    foreach device [devices $netlist $cell sg13_lv_pmos [list $pin]] {
        lassign $device terminals parameters
        lassign $terminals drain gate
        if {$gate eq $pin} {
            error "a PMOS gate on $pin in $cell"
        }
        set values [instance $parameters]
        set side [expr {$drain eq $pin ? "d" : "s"}]
        dict set terms junction [expr {[dict get $terms junction] + [junction $injector $values $side $vdd]}]
        dict set terms injector_overlap [expr {[dict get $terms injector_overlap] + [overlap $injector $values]}]
    }

    # wiring
    foreach line [lrange [snmdl::spice::subckt $netlist $cell] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]] || $pin ni [lrange $words 1 2]} {
            continue
        }
        if {[llength $words] != 4} {
            error "garbled capacitor line '$line'"
        }
        set other [lindex [lsearch -inline -all -not -exact [lrange $words 1 2] $pin] 0]
        set farads [number [lindex $words 3]]
        if {$other in $outputs} {
            dict set terms output_wiring [expr {[dict get $terms output_wiring] + $miller * $farads}]
        } else {
            dict set terms wiring [expr {[dict get $terms wiring] + $farads}]
        }
    }
    return $terms
}

# A positive finite Liberty number
proc snmdl::handcalc::positive {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] \
            || [string match -nocase *inf* $text] || $text <= 0} {
        error "$what is not a positive number: '$text'"
    }
    scan $text %g value
    return $value
}

# The body of the library group of a Liberty file
proc snmdl::handcalc::library {path} {
    return [lindex [snmdl::liberty::read $path] 2]
}

# Capacitance of an input pin in a Liberty file, in F
proc snmdl::handcalc::liberty_capacitance {path cell pin} {
    set library [library $path]
    set units {}
    foreach entry $library {
        if {[lindex $entry 0] eq "complex" && [lindex $entry 1] eq "capacitive_load_unit"} {
            lappend units [lindex $entry 2]
        }
    }
    if {[llength $units] != 1 || [llength [lindex $units 0]] != 2
            || [string tolower [lindex $units 0 1]] ni {ff pf}} {
        error "$path: no single capacitive_load_unit in ff or pf"
    }
    lassign [lindex $units 0] size scale
    set farads [expr {[positive $size capacitive_load_unit] * ([string tolower $scale] eq "pf" ? 1e-12 : 1e-15)}]
    set cell_group [snmdl::liberty::group $library cell $cell]
    set pin_group [snmdl::liberty::group [lindex $cell_group 2] pin $pin]
    set text [snmdl::liberty::attribute [lindex $pin_group 2] capacitance]
    return [expr {[positive $text "capacitance of $cell $pin"] * $farads}]
}

# Leakage power of a cell in the input state when, in W
proc snmdl::handcalc::liberty_leakage {path cell when} {
    set library [library $path]
    if {[catch {snmdl::liberty::leakage_unit $library} watts]} {
        error "$path: $watts"
    }
    set values {}
    set cell_group [snmdl::liberty::group $library cell $cell]
    foreach group [snmdl::liberty::groups [lindex $cell_group 2] leakage_power] {
        set body [lindex $group 2]
        set states {}
        foreach entry $body {
            if {[lindex $entry 0] eq "attr" && [lindex $entry 1] eq "when"} {
                lappend states [string map {" " ""} [lindex $entry 2]]
            }
        }
        if {[llength $states] > 1} {
            error "$path: a leakage_power group of $cell with [llength $states] when attributes"
        }
        if {[llength $states] == 1 && [lindex $states 0] eq $when} {
            lappend values [snmdl::liberty::attribute $body value]
        }
    }
    if {[llength $values] != 1} {
        error "$path: [llength $values] leakage_power groups of $cell when $when, expected one"
    }
    return [expr {[positive [lindex $values 0] "leakage of $cell when $when"] * $watts}]
}

# Energy that the injector on A draws from VDD during a straight ramp of A
# beyond its current once the ramp is over. The square law gives the
# current in saturation and in triode, where V_SD = VDD - V_A falls below
# the overdrive. The drivers' gate charge comes from A's own source and is
# left out.
proc snmdl::handcalc::ramp_energy {fits vdd vbp ramp rising {steps 2000}} {
    set k [dict get $fits p_k]
    set overdrive [expr {$vdd - $vbp - [dict get $fits p_vt]}]
    if {$overdrive <= 0 || $ramp <= 0} {
        error "no injector current to integrate (overdrive $overdrive V, ramp $ramp s)"
    }
    set final [expr {$rising ? 0.0 : $k / 2.0 * $overdrive ** 2}]
    set step [expr {$ramp / $steps}]
    set charge 0.0
    for {set n 0} {$n < $steps} {incr n} {
        set share [expr {($n + 0.5) / $steps}]
        set source_drain [expr {$rising ? $vdd * (1.0 - $share) : $vdd * $share}]
        if {$source_drain >= $overdrive} {
            set current [expr {$k / 2.0 * $overdrive ** 2}]
        } else {
            set current [expr {$k * ($overdrive * $source_drain - $source_drain ** 2 / 2.0)}]
        }
        set charge [expr {$charge + ($current - $final) * $step}]
    }
    return [expr {$vdd * $charge}]
}

# rise_power or fall_power of an output at a slew and the table's lightest
# load, in J, from a library in pF and V
proc snmdl::handcalc::liberty_energy {path cell pin kind slew} {
    set library [library $path]
    foreach entry $library {
        if {[lindex $entry 0] eq "complex" && [lindex $entry 1] eq "capacitive_load_unit"
                && [string tolower [lindex $entry 2]] ne "1 pf"} {
            error "$path: energies are read in pJ, so capacitive_load_unit must be 1 pF"
        }
    }
    set cell_group [snmdl::liberty::group $library cell $cell]
    set pin_group [snmdl::liberty::group [lindex $cell_group 2] pin $pin]
    set tables {}
    foreach power [snmdl::liberty::groups [lindex $pin_group 2] internal_power] {
        foreach group [snmdl::liberty::groups [lindex $power 2] $kind] {
            lappend tables [snmdl::liberty::table [lindex $group 2]]
        }
    }
    if {[llength $tables] != 1} {
        error "$path: [llength $tables] $kind tables of $cell $pin, expected one"
    }
    set table [lindex $tables 0]
    return [expr {[snmdl::liberty::lookup $table [expr {$slew * 1e9}] [lindex $table 1 0]] * 1e-12}]
}

# Hand input capacitance of pn_inv4 A and its leakage when !A beside the
# Liberty file's, from the hand figures of one corner
proc snmdl::handcalc::against_liberty {hand corner folder lib} {
    set vdd [dict get [snmdl::spice::corner $corner] vdd]
    set terms [input_capacitance [file join $folder pn_inv4.spice] pn_inv4 A $corner $hand \
        $vdd [dict get $hand vl]]
    set figures [dict create]
    set total 0.0
    dict for {name farads} $terms {
        dict set figures ${name}_ff [expr {$farads * 1e15}]
        set total [expr {$total + $farads}]
    }
    set current [injector_current $hand $vdd [dict get $hand vbp_v]]

    # energy of all four outputs at the slowest slew, where the injector's
    # share is largest
    variable energy_slew
    set ramp [expr {$energy_slew / 0.6}]
    foreach {kind rising} {fall_power 1 rise_power 0} {
        set stated 0.0
        foreach output {Y0 Y1 Y2 Y3} {
            set stated [expr {$stated + [liberty_energy $lib pn_inv4 $output $kind $energy_slew]}]
        }
        dict set figures hand_${kind}_fj [expr {[ramp_energy $hand $vdd [dict get $hand vbp_v] $ramp $rising] * 1e15}]
        dict set figures lib_${kind}_fj [expr {$stated * 1e15}]
    }
    return [dict merge $figures [dict create \
        hand_cin_ff [expr {$total * 1e15}] lib_cin_ff [expr {[liberty_capacitance $lib pn_inv4 A] * 1e15}] \
        hand_leak_uw [expr {$vdd * $current * 1e6}] lib_leak_uw [expr {[liberty_leakage $lib pn_inv4 !A] * 1e6}]]]
}

# tclsh tcl/bench/handcalc.tcl RUN CORNER FOLDER ?LIBERTY? prints the
# comparisons, with lib/snmdl_CORNER.lib unless LIBERTY is given
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh tcl/bench/handcalc.tcl RUN CORNER FOLDER ?LIBERTY?"
        exit 2
    }
    lassign $argv run corner folder lib
    if {$lib eq ""} {
        set lib [file join $snmdl::handcalc::here .. .. lib snmdl_$corner.lib]
    }
    set hand [snmdl::handcalc::hand $run $corner $folder]
    set figures [snmdl::handcalc::compare $run $corner $folder $hand]
    dict for {name value} $figures {
        puts [format "%-12s %.5g" $name $value]
    }
    foreach figure {vl_mv ion_ua} {
        set verdict [expr {[snmdl::handcalc::agrees [dict get $figures hand_$figure] \
            [dict get $figures sim_$figure]] ? "within" : "outside"}]
        puts "$figure: hand over ngspice [format %.3f [expr {[dict get $figures hand_$figure] / [dict get $figures sim_$figure]}]], $verdict the tolerance"
    }

    # against the Liberty file
    set figures [snmdl::handcalc::against_liberty $hand $corner $folder $lib]
    dict for {name value} $figures {
        puts [format "%-20s %.5g" $name $value]
    }
    foreach {figure tolerance} [list cin_ff $snmdl::handcalc::capacitance_tolerance \
            leak_uw $snmdl::handcalc::leakage_tolerance \
            fall_power_fj $snmdl::handcalc::energy_tolerance \
            rise_power_fj $snmdl::handcalc::energy_tolerance] {
        set ratio [expr {[dict get $figures hand_$figure] / [dict get $figures lib_$figure]}]
        set verdict [expr {[snmdl::handcalc::agrees [dict get $figures hand_$figure] \
            [dict get $figures lib_$figure] $tolerance] ? "within" : "outside"}]
        puts "$figure: hand over Liberty [format %.3f $ratio], $verdict the tolerance of [format %.0f [expr {$tolerance * 100}]]%"
    }
}

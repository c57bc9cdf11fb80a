# Injector bias: rppd reference, PMOS diode for VBP, NMOS mirror for VBN

namespace eval snmdl::bias {
    namespace import ::snmdl::draw::*

    # The NMOS diode MND that gives VBN: separate Activ fingers as narrow
    # as those of the nn_buf injector, so that the two track over the
    # corners, and wide and long enough in all that its gate needs little
    # drive and the mirror device above it stays saturated (make bias,
    # doc/bias.md)
    variable diode_n_fingers 4
    variable diode_n_finger_w 0.6
    variable diode_n_l 0.2
}

# The unit injector that the cell mirrors, and the reference resistor (um)
proc snmdl::bias::inj_defaults {} {
    return {injector_w 1.0 injector_l 0.25 resistor_w 0.5 resistor_l 3.75 name inj_bias}
}

proc snmdl::bias::inj_name {params} {
    return [dict get $params name]
}

proc snmdl::bias::inj_check {params} {
    foreach {key lo hi} {injector_w 0.3 16 injector_l 0.13 0.5 resistor_w 0.5 0.5 resistor_l 1.5 8} {
        set value [dict get $params $key]
        if {![string is double -strict $value]} {
            error "inj_bias: -$key must be a number, not '$value'"
        }
        if {$value < $lo || $value > $hi} {
            if {$lo == $hi} {
                error "inj_bias: the layout is drawn for -$key $lo um only, not $value"
            }
            error "inj_bias: -$key must lie from $lo to $hi um, not $value"
        }
        if {abs($value * 200.0 - round($value * 200.0)) > 1e-6} {
            error "inj_bias: -$key $value is off the 5 nm grid"
        }
    }
}

# One MOS device with its gate along x: an active strip from x1 to x2
# (the width), lower diffusion from ya to the gate, upper from the gate to
# yb, one row of contacts in each.
proc snmdl::bias::device {kind x1 x2 ya gate_y1 gate_y2 yb lower_cut upper_cut} {
    set diff [expr {$kind eq "pmos" ? "pdiff" : "ndiff"}]
    set contact [expr {$kind eq "pmos" ? "pdc" : "ndc"}]
    rect $diff $x1 $ya $x2 $gate_y1
    rect $kind $x1 $gate_y1 $x2 $gate_y2
    rect $diff $x1 $gate_y2 $x2 $yb
    foreach x [cut_centres [expr {$x1 + 0.07}] [expr {$x2 - 0.07}]] {
        cut $contact $x $lower_cut
        cut $contact $x $upper_cut
    }
}

proc snmdl::bias::inj_draw {params} {
    set rl [dict get $params resistor_l]
    set wp [dict get $params injector_w]
    set lp [dict get $params injector_l]
    # rppd reference along x in the PMOS strip: VSS end left, VBP end right
    # 0.40 um from the edge, so EXTBlock clears a mirrored neighbour's (EXT.b)
    set body_x1 0.83
    set body_x2 [expr {$body_x1 + $rl}]
    rect poly [expr {$body_x1 - 0.43}] 2.30 $body_x1 2.80
    rect rppd $body_x1 2.30 $body_x2 2.80
    rect poly $body_x2 2.30 [expr {$body_x2 + 0.43}] 2.80
    cut pc [expr {$body_x1 - 0.28}] 2.55
    cut pc [expr {$body_x2 + 0.28}] 2.55
    # Magic writes no EXTBlock for rppd; it must cover the poly by 0.18
    snmdl::draw::box_after EXTBlock [expr {$body_x1 - 0.61}] 2.12 [expr {$body_x2 + 0.61}] 2.98

    # VSS end down to the rail, past the NMOS capacitor's upper diffusion
    set vss_x [expr {$body_x1 - 0.28}]
    rect metal1 [expr {$vss_x - 0.13}] 0 [expr {$vss_x + 0.13}] 2.70

    # The NMOS capacitor keeps its width under the resistor. Under 0.5 um
    # injectors the mirror moves right instead, so that the NMOS diode
    # below it stays 0.55 um clear of the capacitor.
    set cn_x1 [expr {$body_x1 + 0.17}]
    set cn_x2 [expr {$cn_x1 + $rl + 1.70}]

    # x positions past the resistor
    set p [expr {$body_x2 + 0.61}]
    set mpd_x1 [expr {$p + 0.41}]
    set mpd_x2 [expr {$mpd_x1 + 2.0 * $wp}]
    set mpm_x1 [expr {max($mpd_x2 + 0.30, $cn_x2 + 0.45)}]
    set mpm_x2 [expr {$mpm_x1 + $wp}]
    set cp_x1 [expr {$mpm_x2 + 0.40}]
    set cp_x2 [expr {$cp_x1 + 2.0}]

    # A longer injector grows the gate upwards and pushes the source
    # contacts and the top of the Activ up with it
    set gate_y1 2.55
    set gate_y2 [expr {$gate_y1 + $lp}]
    set source_y [expr {max(2.94, $gate_y2 + 0.19)}]
    set top_y [expr {$source_y + 0.16}]

    # PMOS diode (two injectors wide) and mirror (one) share one gate along x
    device pmos $mpd_x1 $mpd_x2 2.10 $gate_y1 $gate_y2 $top_y 2.25 $source_y
    device pmos $mpm_x1 $mpm_x2 2.10 $gate_y1 $gate_y2 $top_y 2.25 $source_y
    rect poly $p 2.465 [expr {$p + 0.30}] [expr {max(2.765, $gate_y2)}]
    cut pc [expr {$p + 0.15}] 2.615
    rect poly [expr {$p + 0.30}] $gate_y1 [expr {$cp_x1 - 0.22}] $gate_y2

    # PMOS capacitor on VBP, both diffusions on VDD
    device pmos $cp_x1 $cp_x2 2.08 2.45 3.00 3.36 2.23 3.21
    rect poly [expr {$cp_x1 - 0.22}] 2.45 [expr {$cp_x2 + 0.18}] 3.00

    # VBP wiring: resistor end, gate contact, diode drain
    set rx [expr {$body_x2 + 0.28}]
    rect metal1 [expr {$rx - 0.13}] 2.40 [expr {$p + 0.28}] 2.70
    rect metal1 [expr {$p + 0.02}] 2.12 [expr {$p + 0.28}] 2.78
    rect metal1 [expr {$p + 0.02}] 2.12 [expr {$mpd_x2 - 0.05}] 2.38

    # VDD: diode and mirror sources, capacitor diffusions
    set vdd_y [expr {$source_y - 0.13}]
    rect metal1 [expr {$mpd_x1 + 0.05}] $vdd_y [expr {$mpd_x2 - 0.05}] 3.78
    rect metal1 [expr {$mpm_x1 + 0.05}] $vdd_y [expr {$mpm_x2 - 0.05}] 3.78
    rect metal1 [expr {$cp_x1 + 0.05}] 3.08 [expr {$cp_x2 + 0.31}] 3.78
    rect metal1 [expr {$cp_x1 + 0.05}] 2.10 [expr {$cp_x2 + 0.31}] 2.36
    rect metal1 [expr {$cp_x2 + 0.05}] 2.10 [expr {$cp_x2 + 0.31}] 3.78

    # NMOS diode for VBN under the mirror and the PMOS capacitor: fingers
    # side by side under one gate, its contact to their right, the drain
    # row up to the mirror through a riser
    variable diode_n_fingers
    variable diode_n_finger_w
    variable diode_n_l
    set mnd_x1 [expr {$mpm_x1 + 0.10}]
    set mnd_gate [expr {0.75 + $diode_n_l}]
    set drain_cut [expr {$mnd_gate + 0.20}]
    set finger_x $mnd_x1
    for {set k 0} {$k < $diode_n_fingers} {incr k} {
        set mnd_x2 [expr {$finger_x + $diode_n_finger_w}]
        device nmos $finger_x $mnd_x2 0.37 0.75 $mnd_gate [expr {$mnd_gate + 0.36}] 0.52 $drain_cut
        set finger_x [expr {$mnd_x2 + 0.24}]
    }
    rect poly $mnd_x1 0.75 $mnd_x2 $mnd_gate
    set vbn_pad [expr {$mnd_x2 + 0.20}]
    rect poly $vbn_pad 0.665 [expr {$vbn_pad + 0.30}] 0.965
    cut pc [expr {$vbn_pad + 0.15}] 0.815
    rect metal1 [expr {$mnd_x1 + 0.02}] 0 [expr {$mnd_x2 - 0.02}] 0.65
    set drain_y1 [expr {$drain_cut - 0.13}]
    set drain_y2 [expr {$drain_cut + 0.13}]
    rect metal1 [expr {$mnd_x1}] $drain_y1 [expr {$vbn_pad + 0.31}] $drain_y2
    rect metal1 [expr {$vbn_pad - 0.01}] 0.70 [expr {$vbn_pad + 0.31}] $drain_y2
    set riser_x2 [expr {$mnd_x1 + 0.30}]
    rect metal1 $mnd_x1 $drain_y1 $riser_x2 2.38
    rect metal1 [expr {$mpm_x1 + 0.05}] 2.12 [expr {$mpm_x2 - 0.05}] 2.38

    # NMOS capacitor on VBN under the resistor, its gate joins the diode's
    device nmos $cn_x1 $cn_x2 0.37 0.71 1.03 1.37 0.52 1.22
    rect poly [expr {$cn_x1 - 0.18}] 0.71 [expr {$cn_x2 + 0.18}] 1.03
    rect poly [expr {$cn_x2 + 0.18}] 0.75 $mnd_x1 $mnd_gate
    rect poly $mnd_x2 0.75 $vbn_pad $mnd_gate
    rect metal1 [expr {$cn_x1 + 0.05}] 0 [expr {$cn_x2 - 0.05}] 0.65
    rect metal1 [expr {$vss_x - 0.13}] 1.09 [expr {$cn_x2 - 0.05}] 1.35

    set site [dict get [snmdl::template::values] site_width]
    set right [expr {max($cp_x2 + 0.31, $vbn_pad + 0.31)}]
    set width [expr {ceil(($right + 0.15) / $site - 1e-6) * $site}]
    snmdl::draw::row_frame $width

    snmdl::draw::pin VBP 1 [expr {$p + 0.02}] 2.12 [expr {$p + 0.28}] 2.78 output signal
    snmdl::draw::pin VBN 2 $mnd_x1 $drain_y2 $riser_x2 2.12 output signal
    snmdl::draw::rail_pins 3 $width
    return $width
}

proc snmdl::bias::inj_views {params} {
    # the NMOS capacitor fills the room under the resistor
    set cap_w [format %.2f [expr {[dict get $params resistor_l] + 1.70}]]
    set wp [dict get $params injector_w]
    # bias levels as logic sees them: VBP near ground, VBN above VDD/2
    return [dict create ports {VBP bias_out VBN bias_out VDD power VSS ground} \
        functions {VBP 0 VBN 1} weakest {} \
        resistor_w [dict get $params resistor_w] resistor_l [dict get $params resistor_l] \
        diode_w [expr {2.0 * $wp}] mirror_w [expr {double($wp)}] \
        injector_l [expr {double([dict get $params injector_l])}] cap_w $cap_w \
        diode_n_w [expr {$snmdl::bias::diode_n_fingers * $snmdl::bias::diode_n_finger_w}] \
        diode_n_l $snmdl::bias::diode_n_l diode_n_fingers $snmdl::bias::diode_n_fingers \
        diode_n_finger_w $snmdl::bias::diode_n_finger_w]
}

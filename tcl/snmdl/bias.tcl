# Injector bias: rppd reference, PMOS diode for VBP, NMOS mirror for VBN

namespace eval snmdl::bias {
    namespace import ::snmdl::draw::*
}

proc snmdl::bias::inj_defaults {} {
    return {resistor_w 0.5 resistor_l 6.0 name inj_bias}
}

proc snmdl::bias::inj_name {params} {
    return [dict get $params name]
}

proc snmdl::bias::inj_check {params} {
    foreach key {resistor_w resistor_l} {
        if {![string is double -strict [dict get $params $key]]} {
            error "inj_bias: -$key must be a number"
        }
    }
    if {[dict get $params resistor_w] != 0.5} {
        error "inj_bias: the layout is drawn for a 0.5 um wide resistor"
    }
    if {[dict get $params resistor_l] < 2.0 || [dict get $params resistor_l] > 8.0} {
        error "inj_bias: -resistor_l must lie from 2 to 8 um"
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

    # x positions past the resistor
    set p [expr {$body_x2 + 0.61}]
    set mpd_x1 [expr {$p + 0.41}]
    set mpd_x2 [expr {$mpd_x1 + 1.0}]
    set mpm_x1 [expr {$mpd_x2 + 0.30}]
    set mpm_x2 [expr {$mpm_x1 + 0.5}]
    set cp_x1 [expr {$mpm_x2 + 0.40}]
    set cp_x2 [expr {$cp_x1 + 2.0}]

    # PMOS diode (1.0 um) and mirror (0.5 um) share one gate along x
    device pmos $mpd_x1 $mpd_x2 2.10 2.55 2.68 3.10 2.25 2.94
    device pmos $mpm_x1 $mpm_x2 2.10 2.55 2.68 3.10 2.25 2.94
    rect poly $p 2.465 [expr {$p + 0.30}] 2.765
    cut pc [expr {$p + 0.15}] 2.615
    rect poly [expr {$p + 0.30}] 2.55 [expr {$cp_x1 - 0.22}] 2.68

    # PMOS capacitor on VBP, both diffusions on VDD
    device pmos $cp_x1 $cp_x2 2.08 2.45 3.00 3.36 2.23 3.21
    rect poly [expr {$cp_x1 - 0.22}] 2.45 [expr {$cp_x2 + 0.18}] 3.00

    # VBP wiring: resistor end, gate contact, diode drain
    set rx [expr {$body_x2 + 0.28}]
    rect metal1 [expr {$rx - 0.13}] 2.40 [expr {$p + 0.28}] 2.70
    rect metal1 [expr {$p + 0.02}] 2.12 [expr {$p + 0.28}] 2.78
    rect metal1 [expr {$p + 0.02}] 2.12 [expr {$mpd_x2 - 0.05}] 2.38

    # VDD: diode and mirror sources, capacitor diffusions
    rect metal1 [expr {$mpd_x1 + 0.05}] 2.81 [expr {$mpd_x2 - 0.05}] 3.78
    rect metal1 [expr {$mpm_x1 + 0.05}] 2.81 [expr {$mpm_x2 - 0.05}] 3.78
    rect metal1 [expr {$cp_x1 + 0.05}] 3.08 [expr {$cp_x2 + 0.31}] 3.78
    rect metal1 [expr {$cp_x1 + 0.05}] 2.10 [expr {$cp_x2 + 0.31}] 2.36
    rect metal1 [expr {$cp_x2 + 0.05}] 2.10 [expr {$cp_x2 + 0.31}] 3.78

    # NMOS diode for VBN under the mirror, gate contact to its right
    set mnd_x1 [expr {$mpm_x1 + 0.10}]
    set mnd_x2 [expr {$mnd_x1 + 0.3}]
    device nmos $mnd_x1 $mnd_x2 0.37 0.75 0.88 1.24 0.52 1.08
    set vbn_pad [expr {$mnd_x2 + 0.20}]
    rect poly $vbn_pad 0.665 [expr {$vbn_pad + 0.30}] 0.965
    cut pc [expr {$vbn_pad + 0.15}] 0.815
    rect metal1 [expr {$mnd_x1 + 0.02}] 0 [expr {$mnd_x2 - 0.02}] 0.65
    rect metal1 [expr {$mnd_x1}] 0.95 [expr {$vbn_pad + 0.31}] 1.21
    rect metal1 [expr {$vbn_pad - 0.01}] 0.70 [expr {$vbn_pad + 0.31}] 1.21
    rect metal1 $mnd_x1 0.95 $mnd_x2 2.38
    rect metal1 [expr {$mpm_x1 + 0.05}] 2.12 [expr {$mpm_x2 - 0.05}] 2.38

    # NMOS capacitor on VBN under the resistor, its gate joins the diode's
    set cn_x1 [expr {$body_x1 + 0.17}]
    set cn_x2 [expr {$mnd_x1 - 0.55}]
    device nmos $cn_x1 $cn_x2 0.37 0.71 1.03 1.37 0.52 1.22
    rect poly [expr {$cn_x1 - 0.18}] 0.71 [expr {$cn_x2 + 0.18}] 1.03
    rect poly [expr {$cn_x2 + 0.18}] 0.75 $mnd_x1 0.88
    rect poly $mnd_x2 0.75 $vbn_pad 0.88
    rect metal1 [expr {$cn_x1 + 0.05}] 0 [expr {$cn_x2 - 0.05}] 0.65
    rect metal1 [expr {$vss_x - 0.13}] 1.09 [expr {$cn_x2 - 0.05}] 1.35

    set site [dict get [snmdl::template::values] site_width]
    set width [expr {ceil(($cp_x2 + 0.31 + 0.15) / $site - 1e-6) * $site}]
    snmdl::draw::row_frame $width

    set height [dict get [snmdl::template::values] row_height]
    snmdl::draw::pin VBP 1 [expr {$p + 0.02}] 2.12 [expr {$p + 0.28}] 2.78 output signal
    snmdl::draw::pin VBN 2 $mnd_x1 1.21 $mnd_x2 2.12 output signal
    snmdl::draw::pin VDD 3 0 [expr {$height - 0.22}] $width [expr {$height + 0.22}] \
        inout power abutment
    snmdl::draw::pin VSS 4 0 -0.22 $width 0.22 inout ground abutment
    return $width
}

proc snmdl::bias::inj_views {params} {
    # the NMOS capacitor fills the room under the resistor
    set cap_w [format %.2f [expr {[dict get $params resistor_l] + 1.70}]]
    return [dict create outputs {} inputs {} function {} \
        resistor_w [dict get $params resistor_w] resistor_l [dict get $params resistor_l] \
        cap_w $cap_w]
}

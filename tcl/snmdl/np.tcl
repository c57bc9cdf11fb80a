# NP MDL family: NMOS injectors on the inputs, PMOS stacks tied on the output

namespace eval snmdl::np {
    namespace import ::snmdl::draw::*
}

# ---------------------------------------------------------------- np_oai22

# Channel sizes in um. stack_w is the width of each stacked PMOS device,
# from the sizing sweep (doc/sizing_np_oai22.md). The injectors are those
# of nn_buf, so that each input carries the same current.
proc snmdl::np::oai_defaults {} {
    return {stack_w 2.7 driver_l 0.13 injector_w 2.04 injector_l 0.2 name ""}
}

# np_oai22 is the dual of pn_aoi22 and is drawn by its floor plan,
# mirrored about the middle of the row with every device type swapped:
# the PMOS stacks in the NWell half, the NMOS injectors below them under
# a VBN bar along the VSS rail. A PMOS finger may reach down to 2.10 um,
# 0.31 um inside the NWell and 0.30 um inside the pSD strip (pSD.i), so
# it is at most 1.20 um wide; with the library's injectors the gate pads
# between the rows keep it to 1.10 um. The injectors fold as nn_buf's do.
proc snmdl::np::oai_style {} {
    return {family np_oai cell np_oai22 defaults ::snmdl::np::oai_defaults
        stack_max 6 injector ::snmdl::nn::injector_fingers
        stack_finger_max 240 bias VBN mirrored 1}
}

proc snmdl::np::oai_name {params} {
    return [snmdl::pn::aoi_name $params [oai_style]]
}

proc snmdl::np::oai_check {params} {
    snmdl::pn::aoi_check $params [oai_style]
}

# Draw into the current (empty) edit cell. Returns the cell width.
proc snmdl::np::oai_draw {params} {
    return [snmdl::pn::aoi_draw $params [oai_style]]
}

# Ports, functions and the weakest pull-up path (one stack on), and the
# sizes of the netlist template
proc snmdl::np::oai_views {params} {
    set fingers {}
    set letters abcdefghijklmnopqrstuvwxyz
    set k 0
    foreach units [dict get [snmdl::pn::aoi_levels $params [oai_style]] widths] {
        lappend fingers [list @K@ $k @L@ [string index $letters $k] @W@ [expr {$units / 200.0}]u]
        incr k
    }
    return [dict create \
        repeats [dict create fingers $fingers] \
        ports {A nin B nin C nin D nin VBN bias Y pout VDD power VSS ground} \
        functions {Y {!((A|B) & (C|D))}} \
        weakest {A 0 B 0 C 1 D 1} \
        injector_w [dict get $params injector_w] \
        injector_l [dict get $params injector_l] \
        stack_w [dict get $params stack_w] \
        driver_l [dict get $params driver_l]]
}

# fixture entries for the receiver tests of tests/char.test: pn_inv4 with
# pn_inv1 receivers whose own drains are open, which leaves their Miller
# charge out
[[cell]]
name = "pn_inv4"
fixture = """
vfx VDDF 0 {vdd}
xfb VBP VBN_F VDDF 0 inj_bias
xl0 Y0 VBP l0 VDDF 0 pn_inv1
xl1 Y1 VBP l1 VDDF 0 pn_inv1
xl2 Y2 VBP l2 VDDF 0 pn_inv1
xl3 Y3 VBP l3 VDDF 0 pn_inv1
"""

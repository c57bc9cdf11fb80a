# fixture entries for snmdl::char tests
[[cell]]
name = "pn_inv4"
fixture = """
vfx VDDF 0 {vdd}
xfb VBP VBN_F VDDF 0 inj_bias
xl0 Y0 VBP l0_0 l0_1 l0_2 l0_3 VDDF 0 pn_inv4
"""

[[cell]]
name = "shifted"
fixture = """
xl0 Y0 VBP l0_0 l0_1 l0_2 l0_3 VDDF 0 pn_inv4
cfx0 Y0 0 -1.5f
"""

[[cell]]
name = "bare"
joined = ["VDD"]

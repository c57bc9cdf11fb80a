# tests/library.test: nn_buf is left out of the list and has no entry
[library]
cells = ["pn_inv1", "pn_inv4", "pn_aoi22", "np_oai22"]

[[cell]]
name = "pn_inv1"
fixture = """
xl0 Y VBP l0 VDDF 0 pn_inv1
xm0 l0 VBP m0 VDDF 0 pn_inv1
"""

[[cell]]
name = "pn_inv4"
fixture = """
xl0 Y0 VBP l0 VDDF 0 pn_inv1
xm0 l0 VBP m0 VDDF 0 pn_inv1
"""

[[cell]]
name = "pn_aoi22"
fixture = """
xl0 Y VBP l0 VDDF 0 pn_inv1
xm0 l0 VBP m0 VDDF 0 pn_inv1
"""

[[cell]]
name = "np_oai22"
fixture = """
xl0 Y VBN l0a l0b VDDF 0 nn_buf
xm0 l0a VBP_F m0a VDDF 0 pn_inv1
"""

[[cell]]
name = "inj_bias"
bench = "inj_bias"

# tests/library.test: pn_aoi22 is listed and has an entry, but no fixture
[library]
cells = ["pn_inv1", "pn_inv4", "nn_buf", "pn_aoi22", "np_oai22"]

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
name = "nn_buf"
fixture = """
xl0 Y0 VBP_F l0 VDDF 0 pn_inv1
xm0 l0 VBP_F m0 VDDF 0 pn_inv1
"""

[[cell]]
name = "pn_aoi22"
bias = {VBP = "open"}

[[cell]]
name = "np_oai22"
fixture = """
xl0 Y VBN l0a l0b VDDF 0 nn_buf
xm0 l0a VBP_F m0a VDDF 0 pn_inv1
"""

[[cell]]
name = "inj_bias"

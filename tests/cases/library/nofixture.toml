# tests/library.test: pn_aoi22 is listed and has an entry, but no fixture
[library]
cells = ["pn_inv4", "nn_buf", "pn_aoi22"]

[[cell]]
name = "pn_inv4"
fixture = """
xl0 Y0 VBP l0_0 l0_1 l0_2 l0_3 VDDF 0 pn_inv4
"""

[[cell]]
name = "nn_buf"
fixture = """
xl0 Y0 VBP_F l0_0 l0_1 l0_2 l0_3 VDDF 0 pn_inv4
"""

[[cell]]
name = "pn_aoi22"
bias = {VBP = "open"}

[[cell]]
name = "inj_bias"

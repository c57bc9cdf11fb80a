# tests/library.test: nn_buf is left out of the list and has no entry
[library]
cells = ["pn_inv4", "pn_aoi22"]

[[cell]]
name = "pn_inv4"
fixture = """
xl0 Y0 VBP l0_0 l0_1 l0_2 l0_3 VDDF 0 pn_inv4
"""

[[cell]]
name = "pn_aoi22"
fixture = """
xl0 Y VBP l0_0 l0_1 l0_2 l0_3 VDDF 0 pn_inv4
"""

[[cell]]
name = "inj_bias"
bench = "inj_bias"

# tests/library.test: a [[cell]] entry that starts with another key
[library]
cells = ["pn_inv4"]

[[cell]]
joined = ["VDD", "VSS"]
name = "pn_inv4"

# CI budget

`make ci` was timed on a clean clone of main at commit db7829a with `farm-bench -n 3 --warmup 1 --pin 0,1`, pinned to two cores (cpu 0 and 1) on an 8-core AMD EPYC machine. Each run started with `rm -rf build`, so every run built the cells, characterised them, ran the tests and the recheck, and ran `signoff run signoff/snmdl.toml` whole, faults included.

| figure | min | median | max |
|---|---|---|---|
| wall time | 99.9 s | 102.0 s | 102.7 s |
| CPU time (user and system) | 157.9 s | 160.4 s | 162.3 s |
| peak memory of one process | 421 MiB | 422 MiB | 424 MiB |

One more pinned run timed the steps one by one:

| step | wall time |
|---|---|
| make cells (Magic, both cells) | 0.3 s |
| make char (extraction, `pn_inv4` at tt and ss, Liberty, Verilog delays) | 29.7 s |
| tests (tclsh tests/all.tcl, 542 tests) | 46.0 s |
| make recheck | 4.8 s |
| signoff run, whole | 35.0 s |

Characterisation of `pn_inv4` is one grid deck per corner, which two workers run side by side, so its wall time is about one grid. Among the tests, the kit's DRC decks on the generator grid and the ngspice runs of the chain, mdl_dc, path and hand-calculation tests take most of the time.

`.ci/run` itself (tool checks, then `make ci`) took 101 s once under `taskset -c 0,1` with an empty HOME on a clean clone at commit 40eb0dd, against the 60 minute limit.

## Room for the next cells

A cell with one input costs about 45 s of CPU in `make char` at both corners. A cell with four inputs and three side states each, such as `pn_aoi22`, needs up to two grid decks an input (the slowest state of a rise and of a fall may differ) and the probes, about eight times that, 6 minutes of CPU or 3 minutes of wall time on two cores. Ten more cells of that size would add about 30 minutes of wall time, plus `signoff`'s arcs runs of a few seconds a cell, which leaves room within the 60 minutes. If the budget runs short, the grid decks will be split into one deck a slew so that both workers share the grid of one arc, and the side states will be probed at one corner only.

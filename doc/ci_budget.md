# CI budget

`make ci` was timed on a clean clone of main at commit daf75ec with `farm-bench -n 2 --warmup 1 --pin 0,1 --timeout 3000`, pinned to two cores (cpu 0 and 1) on an 8-core AMD EPYC machine while other jobs ran on other cores. Each run started with `rm -rf build` and an empty HOME, so every run built the four cells, characterised `pn_inv4`, `nn_buf` and `pn_aoi22`, ran the tests and the recheck, and ran `signoff run signoff/snmdl.toml` whole, faults included.

| figure | min | median | max |
|---|---|---|---|
| wall time | 306.1 s | 313.4 s | 320.6 s |
| CPU time (user and system) | 564.7 s | 576.5 s | 588.4 s |
| peak memory of one process | 419 MiB | 422 MiB | 425 MiB |

At commit db7829a, with `pn_inv4` and `inj_bias` alone, the median was 102.0 s of wall time and 160.4 s of CPU time (`farm-bench -n 3 --warmup 1 --pin 0,1`).

One more pinned run on a clean clone at commit 1406f24 timed the steps one by one:

| step | wall time |
|---|---|
| make cells (Magic, four cells) | 0.3 s |
| make char (extraction, three cells at tt and ss, Liberty, Verilog models) | 127.8 s |
| tests (tclsh tests/all.tcl, 895 tests) | 63.4 s |
| make recheck | 29.0 s |
| signoff run, whole | 105.0 s |

`.ci/run` itself (tool checks, then `make ci`) took 319 s under `taskset -c 0,1` with an empty HOME on a clean clone at commit 1406f24, against the 60 minute limit.

Most of `make char` is `pn_aoi22`: its four inputs each get a grid deck in their slowest side state at both corners, eight decks against two for `pn_inv4` and two for `nn_buf`. The recheck simulates every side state at two points of every arc, which is why it grew from 5 s to 29 s. Of `signoff run`, the four faults take about 62 s and the arcs check about 31 s.

## Room for the next cells

The estimate made for `pn_aoi22` before it was built (about 3 minutes of wall time in `make char` on two cores) was above the 1.6 minutes that `nn_buf` and `pn_aoi22` added together. Seven more cells of the size of `pn_aoi22`, about the rest of the row cells, would add about 10 minutes to `make char`, 2 minutes to the recheck and a few seconds a cell to `signoff`'s arcs check, so `make ci` would stay near 25 minutes. The CML cells, their second configuration and the routed block are not measured yet. If the budget runs short, the grid decks will be split into one deck a slew so that both workers share the grid of one arc, and the side states will be probed at one corner only.

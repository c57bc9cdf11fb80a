# CI budget

`make ci` was timed on a clean clone of main at commit ad9ed0f over two runs after one warm-up run, pinned to two cores (cpu 0 and 1) of an 8-core AMD EPYC machine while one more run used two other cores. Each run started with `rm -rf build` and an empty HOME, so every run built the five cells, characterised `pn_inv1`, `pn_inv4`, `nn_buf` and `pn_aoi22`, ran the tests and the recheck, and ran `signoff run signoff/snmdl.toml` whole, faults included. The figures are of the whole process.

| figure | min | median | max |
|---|---|---|---|
| wall time | 300.4 s | 309.2 s | 317.9 s |
| CPU time (user and system) | 538.8 s | 552.7 s | 566.6 s |
| peak memory of one process | 420.1 MiB | 422.9 MiB | 425.7 MiB |

The same timing at commit daf75ec, before `pn_inv1` and the loaded fixture receiver, gave a median of 313.4 s of wall time and 576.5 s of CPU time; at commit db7829a, with `pn_inv4` and `inj_bias` alone, 102.0 s and 160.4 s (three runs).

One more run on a clean clone at commit ad9ed0f, pinned to two other cores (cpu 2 and 3) at the same time as the runs above, timed the steps one by one:

| step | wall time |
|---|---|
| make cells (Magic, five cells) | 0.4 s |
| make char (extraction, four cells at tt and ss, Liberty, Verilog models) | 95.5 s |
| tests (tclsh tests/all.tcl, 970 tests) | 78.2 s |
| make recheck | 26.0 s |
| signoff run, whole | 102.1 s |

The same steps at commit 1406f24 took 127.8 s, 63.4 s, 29.0 s and 105.0 s. `make char` took less time now although it characterises one more cell; why was not looked into, and the two step timings ran beside different other work on the machine. The tests grew by 75. Of `signoff run`, the four faults took 69 s and the arcs check 33 s.

`.ci/run` itself (tool checks, then `make ci`) is timed in the closing note of each issue; at commit 52152ff it took 8 min 39 s under `taskset -c 0,1` with an empty HOME on a clean clone, against the 60 minute limit.

Most of `make char` is `pn_aoi22`: its four inputs each get a grid deck in their slowest side state at both corners, eight decks against two for each of the other cells. The recheck simulates every side state at two points of every arc, and each fixture receiver once.

## Room for the next cells

`pn_aoi22` added about 1.6 minutes to `make char` with `nn_buf`, below the estimate of about 3 minutes made before it was built. Seven more cells of the size of `pn_aoi22`, about the rest of the row cells, would add about 10 minutes to `make char`, 2 minutes to the recheck and a few seconds a cell to `signoff`'s arcs check, so `make ci` would stay near 20 minutes. The CML cells, their second configuration and the routed block are not measured yet. If the budget runs short, the grid decks will be split into one deck a slew so that both workers share the grid of one arc, and the side states will be probed at one corner only.

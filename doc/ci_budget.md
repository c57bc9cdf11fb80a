# CI budget

`make ci` was timed on a clean clone of main at commit c95bbfe over two runs after one warm-up run, pinned to two cores (cpu 0 and 1) of an 8-core AMD EPYC machine while other runs used four more cores. Each run started with `rm -rf build` and an empty HOME, so every run built the six cells, characterised `pn_inv1`, `pn_inv4`, `nn_buf`, `pn_aoi22` and `np_oai22`, ran the tests and the recheck, and ran `signoff run signoff/snmdl.toml` whole, faults included. The figures are of the whole process.

| figure | min | median | max |
|---|---|---|---|
| wall time | 871.4 s | 885.6 s | 899.8 s |
| CPU time (user and system) | 1632.2 s | 1650.4 s | 1668.6 s |
| peak memory of one process | 434.1 MiB | 434.6 MiB | 435.2 MiB |

The same timing at commit ad9ed0f, before `np_oai22`, gave a median of 309.2 s of wall time and 552.7 s of CPU time; at commit daf75ec 313.4 s and 576.5 s; at commit db7829a, with `pn_inv4` and `inj_bias` alone, 102.0 s and 160.4 s (three runs).

One more run on a clean clone at commit c95bbfe, pinned to two other cores (cpu 2 and 3) at the same time as the runs above, timed the steps one by one:

| step | wall time |
|---|---|
| make cells (Magic, six cells) | 0.6 s |
| make char (extraction, five cells at tt and ss, Liberty, Verilog models) | 378.0 s |
| tests (tclsh tests/all.tcl, 1227 tests) | 160.1 s |
| make recheck | 87.2 s |
| signoff run, whole | 289.8 s |

The same steps at commit ad9ed0f took 95.5 s, 78.2 s, 26.0 s and 102.1 s. In the `signoff run` of `.ci/run` at commit c95bbfe the four faults took 220 s, most of it the stale Liberty fault, which runs the whole recheck, and the arcs check 73 s.

`.ci/run` itself (tool checks, then `make ci`) took 14 min 59 s on a fresh clone of commit c95bbfe under `taskset -c 4,5` with an empty HOME, while the runs above used four other cores, against the 60 minute limit.

Most of `make char` is now `np_oai22` and `pn_aoi22`: each of their four inputs gets a grid deck in its slowest side state at both corners, eight decks against two for each of the other cells, and the fall of an NP net is slow, so the transients of `np_oai22` are long. One worker at tt alone, pinned to cpu 6 beside the runs above, took 13.5 s for `pn_inv1`, 17.0 s for `nn_buf`, 25.5 s for `pn_inv4`, 97.7 s for `pn_aoi22` and 172.7 s for `np_oai22` (`snmdl::char::run`, one cell a call). The fixed part of every edge window also grew from 0.5 to 1.0 ns because of `np_oai22` (doc/design.md, Characterisation), which lengthens the runs of the other cells too; how much of the growth that is was not measured. The recheck simulates every side state at two points of every arc, and each fixture receiver once.

## Room for the next cells

With `np_oai22` and the longer window, `make char` went from 95.5 s to 378.0 s on two workers (each timing beside other runs), and `make ci` took almost three times as long. Seven more cells of the size of `pn_aoi22`, about the rest of the row cells, would add about 200 s of CPU time each to `make char`, about 12 minutes on two workers, and a few minutes to the recheck and to `signoff`'s arcs check, so `make ci` would stay near 30 minutes. The CML cells, their second configuration and the routed block are not measured yet. If the budget runs short, the edge window will follow each cell (only `np_oai22` needs the 1.0 ns), the grid decks will be split into one deck a slew so that both workers share the grid of one arc, and the side states will be probed at one corner only.

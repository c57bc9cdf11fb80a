# CI budget

`make ci` was timed on a clean clone of main at commit 0fb4b8e, pinned to two cores (cpu 0 and 1, as `taskset -c 0,1` does) on an 8-core AMD EPYC machine. Three counted runs followed one warm-up, each starting with `rm -rf build`, so every run built the cells, ran the tests and ran `signoff run signoff/snmdl.toml` whole, faults included.

| figure | min | median | max |
|---|---|---|---|
| wall time | 59.5 s | 61.6 s | 69.6 s |
| CPU time (user and system) | 80.1 s | 80.4 s | 95.0 s |
| peak memory of one process | 414 MiB | 417 MiB | 423 MiB |

One more pinned run timed the steps one by one:

| step | wall time |
|---|---|
| make cells (Magic, both cells) | 0.4 s |
| tests (tclsh tests/all.tcl, 384 tests) | 37.4 s |
| signoff run, whole | 27.5 s |

Inside the sign-off run the checks overlap. drc, abutment, logic and spec took 17 to 18 s each, and the three faults 9 s. Among the tests, the kit's DRC decks on the generator grid (tests/generator.test) and the ngspice runs of the chain, mdl_dc and hand-calculation tests take most of the time.

`.ci/run` itself (tool checks, then `make ci`) took 52 s once under `taskset -c 0,1` with an empty HOME, against the 60 minute limit. Characterisation and the block do not exist yet, and the plan gives them 16 and 10 minutes, so this figure will grow with the next steps. The studies `make compare` (47 s once, unpinned) and `make sizing` (3.1 minutes once, unpinned: 15 variants and 90 mismatch runs) are not part of CI.

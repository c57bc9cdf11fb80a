# CI budget

`make ci` was timed on a clean clone of main at commit 30f4eb1, pinned to two cores (cpu 0 and 1, as `taskset -c 0,1` does) on an 8-core AMD EPYC machine. Five counted runs followed one warm-up, each starting with `rm -rf build`, so every run built the cells, ran the tests and ran `signoff run signoff/snmdl.toml` whole, faults included.

| figure | min | median | max |
|---|---|---|---|
| wall time | 17.0 s | 17.5 s | 18.9 s |
| CPU time (user and system) | 29.8 s | 30.4 s | 31.2 s |
| peak memory of one process | 408 MiB | 409 MiB | 409 MiB |

One more pinned run timed the steps one by one:

| step | wall time |
|---|---|
| make cells (Magic, both cells) | 0.3 s |
| tests (tclsh tests/all.tcl, 122 tests) | 1.4 s |
| signoff run, whole | 15.4 s |

Inside the sign-off run, the checks overlap. drc and abutment took 14 s each, logic and spec 9 s each, and lvs, pex and the F1 fault about 1 s each.

Three runs of `.ci/run` itself (tool checks, then `make ci`) under `taskset -c 0,1` took 17.9, 19.6 and 19.2 s, against the 60 minute limit. The first budget in the plan gave 12 minutes to characterisation and 12 to the block, and neither exists yet, so this figure will grow with the next steps. It will be measured again with each of them.

# pn_inv4 sizing sweep

Written by tcl/bench/sizing.tcl (`make sizing`) at commit be415b1. Every variant is a pn_inv4 with four drains, built beside an inj_bias for its injector and a pn_inv1 with the same injector and driver, which is the unit load on every drain and the load stage that gives V_M in mdl_dc. All three are extracted by `signoff extract signoff/study.toml`. V_L and the margin come from the mdl_dc bench, the unit current from benches/inj_bias.sp, and the stage delay from the chain bench with every drain loaded (tcl/bench/chain.tcl). sf_hot is sf at 1.08 V and 125 C with the low-resistance rppd corner, ff_cold is ff at 1.32 V and -40 C.

| bias | driver (um) | injector (um) | rppd (um) | R' | V_L tt (mV) | V_L ss (mV) | V_L sf_hot (mV) | worst rail gap (%) | worst margin (mV) | I_on tt (uA) | unit current tt / ss / ff_cold (uA) | stage delay tt rise / fall / mean (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| library | 0.45 | 1/0.25 | 3.75 | 0.87 | 107.4 | 116.1 | 151.3 | 14.01 | 648 | 230.5 | 58.1 / 37.9 / 87.6 | 19.0 / 90.7 / 55.0 |
| library | 0.50 | 1/0.25 | 3.75 | 0.96 | 94.5 | 100.7 | 130.2 | 12.06 | 653 | 230.7 | 58.1 / 37.9 / 87.6 | 24.9 / 87.7 / 56.5 |
| library | 0.55 | 1/0.25 | 3.75 | 1.06 | 84.2 | 88.8 | 114.3 | 10.58 | 655 | 230.9 | 58.1 / 37.9 / 87.6 | 30.0 / 85.7 / 58.0 |
| library | 0.60 | 1/0.25 | 3.75 | 1.15 | 75.9 | 79.4 | 101.8 | 9.43 | 654 | 231.1 | 58.1 / 37.9 / 87.6 | 34.6 / 84.5 / 59.7 |
| library | 0.65 | 1/0.25 | 3.75 | 1.25 | 69.1 | 71.7 | 91.8 | 8.50 | 652 | 231.2 | 58.1 / 37.9 / 87.6 | 38.9 / 83.7 / 61.5 |
| library | 0.70 | 1/0.25 | 3.75 | 1.35 | 63.3 | 65.3 | 83.5 | 7.73 | 649 | 231.3 | 58.1 / 37.9 / 87.6 | 43.0 / 83.3 / 63.3 |
| library | 0.75 | 1/0.25 | 3.75 | 1.44 | 58.4 | 60.0 | 76.6 | 7.09 | 645 | 231.4 | 58.1 / 37.9 / 87.6 | 46.9 / 83.2 / 65.2 |
| library | 0.80 | 1/0.25 | 3.75 | 1.54 | 54.2 | 55.5 | 70.7 | 6.55 | 641 | 231.4 | 58.1 / 37.9 / 87.6 | 50.6 / 83.3 / 67.1 |
| library | 0.90 | 1/0.25 | 3.75 | 1.73 | 47.3 | 48.1 | 61.2 | 5.67 | 633 | 231.6 | 58.1 / 37.9 / 87.6 | 57.8 / 83.9 / 71.0 |
| library | 1.05 | 1/0.25 | 3.75 | 2.02 | 39.7 | 40.1 | 51.0 | 4.72 | 621 | 231.7 | 58.1 / 37.9 / 87.6 | 68.1 / 85.5 / 77.0 |
| earlier | 0.55 | 0.5/0.13 | 6 | 1.10 | 65.4 | 67.3 | 96.6 | 8.94 | 647 | 183.7 | 46.6 / 30.0 / 71.0 | 45.1 / 85.0 / 65.0 |
| earlier | 0.65 | 0.5/0.13 | 6 | 1.30 | 54.0 | 55.0 | 78.4 | 7.26 | 640 | 184.1 | 46.6 / 30.0 / 71.0 | 54.6 / 85.9 / 70.2 |
| earlier | 1.00 | 0.5/0.13 | 6 | 2.00 | 33.2 | 33.1 | 46.8 | 4.34 | 608 | 184.9 | 46.6 / 30.0 / 71.0 | 85.8 / 92.4 / 89.1 |
| lower | 0.50 | 1/0.25 | 8 | 0.96 | 64.2 | 70.1 | 90.3 | 8.36 | 659 | 163.3 | 41.0 / 27.8 / 60.1 | 51.0 / 94.5 / 73.1 |
| lower | 0.60 | 1/0.25 | 8 | 1.15 | 52.2 | 56.1 | 72.0 | 6.67 | 649 | 163.5 | 41.0 / 27.8 / 60.1 | 61.4 / 93.4 / 77.7 |

## Mismatch

The first pick without a guard was the 0.60 um driver, with a nominal rail gap of 9.43% at sf_hot. Over 30 mismatch samples at sf_hot its rail gap had a mean of 9.75% and a standard deviation of 0.310%, so the mean plus 3 standard deviations lies 13.3% above the nominal figure. The nominal rail gap must therefore stay within 8.82% at every sizing corner. The rail gap of the chosen variant over the same number of samples:

| corner | samples | mean (%) | standard deviation (%) | highest (%) | mean + 3 sigma (%) |
|---|---|---|---|---|---|
| tt | 30 | 5.93 | 0.127 | 6.16 | 6.31 |
| sf_hot | 30 | 8.81 | 0.224 | 9.24 | 9.49 |

## Chosen

The narrowest driver within the guarded bound is 0.65 um (R' = 1.25) with the 1/0.25 um injector on a 3.75 um rppd. Its figures:

| corner | V_L (mV) | rail gap (%) | V_M of the load (mV) | margin (mV) | I_on (uA) | unit current (uA) |
|---|---|---|---|---|---|---|
| tt | 69.1 | 5.75 | 779.0 | 709.9 | 231.2 | 58.1 |
| ss | 71.7 | 6.64 | 737.9 | 666.2 | 150.6 | 37.9 |
| sf_hot | 91.8 | 8.50 | 743.5 | 651.8 | 197.4 | 49.7 |

At ff_cold the unit current is 87.6 uA.

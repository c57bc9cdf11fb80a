# pn_aoi22 sizing sweep

Written by tcl/bench/cell_sizing.tcl (`make sizing_cells`) at commit 210b491. Every variant is pn_aoi22 with -stack_w set and the library's injector, built beside the library's inj_bias and pn_inv1 and extracted by `signoff extract signoff/study.toml`. The library's pn_inv1 is the unit load and the load stage that gives V_M. V_L, the margin and I_on come from the mdl_dc bench with the weakest pull-down path on. sf_hot is sf at 1.08 V and 125 C with the low-resistance rppd corner. The area is that of the variant's LEF.

| stack_w (um) | V_L tt (mV) | V_L ss (mV) | V_L sf_hot (mV) | worst rail gap (%) | worst margin (mV) | I_on tt (uA) | area (um2) |
|---|---|---|---|---|---|---|---|
| 1.10 | 82.9 | 86.6 | 110.5 | 10.24 | 633 | 57.7 | 16.33 |
| 1.20 | 74.9 | 77.8 | 99.1 | 9.18 | 644 | 57.8 | 16.33 |
| 1.30 | 68.3 | 70.5 | 89.8 | 8.31 | 654 | 57.8 | 16.33 |
| 1.35 | 65.4 | 67.3 | 85.7 | 7.93 | 658 | 57.8 | 16.33 |
| 1.40 | 62.7 | 64.4 | 82.0 | 7.59 | 662 | 57.8 | 16.33 |
| 1.50 | 57.9 | 59.3 | 75.4 | 6.98 | 668 | 57.8 | 16.33 |
| 1.60 | 55.7 | 57.7 | 73.0 | 6.75 | 671 | 57.9 | 23.59 |
| 1.80 | 48.8 | 50.2 | 63.5 | 5.88 | 680 | 57.9 | 23.59 |

## Mismatch

The first pick without a guard was stack_w 1.20 um, with a nominal rail gap of 9.18% at sf_hot. Over 30 mismatch samples at sf_hot its rail gap had a mean of 9.16% and a standard deviation of 0.187%, so the mean plus 3 standard deviations lies 5.9% above the nominal figure. The nominal rail gap must therefore stay within 9.44% at every sizing corner. The rail gap of the chosen width over the same number of samples:

| corner | samples | mean (%) | standard deviation (%) | highest (%) | mean + 3 sigma (%) |
|---|---|---|---|---|---|
| tt | 30 | 6.23 | 0.117 | 6.53 | 6.58 |
| sf_hot | 30 | 9.16 | 0.187 | 9.62 | 9.72 |

## Chosen

The narrowest width within the guarded bound is stack_w 1.20 um (16.33 um2), and the library cell is drawn with 1.20 um. Its figures:

| corner | V_L (mV) | rail gap (%) | V_M of the load (mV) | margin (mV) | I_on (uA) |
|---|---|---|---|---|---|
| tt | 74.9 | 6.24 | 779.0 | 704.0 | 57.8 |
| ss | 77.8 | 7.20 | 737.9 | 660.1 | 37.6 |
| sf_hot | 99.1 | 9.18 | 743.5 | 644.4 | 49.3 |

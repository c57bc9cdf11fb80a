# pn_inv1 sizing sweep

Written by tcl/bench/cell_sizing.tcl (`make sizing_cells`) at commit 210b491. Every variant is pn_inv1 with -driver_w set and the library's injector, built beside the library's inj_bias and extracted by `signoff extract signoff/study.toml`. pn_inv1 is its own unit load, so the loads on its outputs and the load stage that gives V_M are copies of the same variant. V_L, the margin and I_on come from the mdl_dc bench with the weakest pull-down path on. sf_hot is sf at 1.08 V and 125 C with the low-resistance rppd corner. The area is that of the variant's LEF.

| driver_w (um) | V_L tt (mV) | V_L ss (mV) | V_L sf_hot (mV) | worst rail gap (%) | worst margin (mV) | I_on tt (uA) | area (um2) |
|---|---|---|---|---|---|---|---|
| 0.50 | 94.5 | 100.7 | 130.2 | 12.06 | 653 | 57.7 | 10.89 |
| 0.55 | 84.2 | 88.8 | 114.3 | 10.58 | 655 | 57.7 | 10.89 |
| 0.60 | 75.9 | 79.4 | 101.8 | 9.43 | 654 | 57.8 | 10.89 |
| 0.65 | 69.1 | 71.7 | 91.8 | 8.50 | 652 | 57.8 | 10.89 |
| 0.70 | 63.3 | 65.3 | 83.5 | 7.73 | 649 | 57.8 | 10.89 |
| 0.80 | 54.2 | 55.5 | 70.7 | 6.55 | 641 | 57.9 | 10.89 |

## Mismatch

The first pick without a guard was driver_w 0.60 um, with a nominal rail gap of 9.43% at sf_hot. Over 30 mismatch samples at sf_hot its rail gap had a mean of 9.38% and a standard deviation of 0.500%, so the mean plus 3 standard deviations lies 15.4% above the nominal figure. The nominal rail gap must therefore stay within 8.66% at every sizing corner. The rail gap of the chosen width over the same number of samples:

| corner | samples | mean (%) | standard deviation (%) | highest (%) | mean + 3 sigma (%) |
|---|---|---|---|---|---|
| tt | 30 | 5.73 | 0.232 | 6.29 | 6.43 |
| sf_hot | 30 | 8.46 | 0.421 | 9.55 | 9.72 |

## Chosen

The narrowest width within the guarded bound is driver_w 0.65 um (10.89 um2), and the library cell is drawn with 0.65 um. Its figures:

| corner | V_L (mV) | rail gap (%) | V_M of the load (mV) | margin (mV) | I_on (uA) |
|---|---|---|---|---|---|
| tt | 69.1 | 5.75 | 779.0 | 709.9 | 57.8 |
| ss | 71.7 | 6.64 | 737.9 | 666.2 | 37.7 |
| sf_hot | 91.8 | 8.50 | 743.5 | 651.8 | 49.4 |

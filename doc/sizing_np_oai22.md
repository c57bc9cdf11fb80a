# np_oai22 sizing sweep

Written by tcl/bench/cell_sizing.tcl (`make sizing_cells`) at commit 05dfaba. Every variant is np_oai22 with -stack_w set and the library's injector, built beside the library's inj_bias, nn_buf and pn_inv1 and extracted by `signoff extract signoff/study.toml`. The library's nn_buf is the unit load and the load stage that gives V_M. V_H, the margin and I_on come from the mdl_dc bench with the weakest pull-up path on, and the rail gap is VDD - V_H. sf_hot is sf at 1.08 V and 125 C with the low-resistance rppd corner, and fs_hot is fs (slow PMOS) under the same conditions. The area is that of the variant's LEF.

| stack_w (um) | V_H tt (mV) | V_H ss (mV) | V_H sf_hot (mV) | V_H fs_hot (mV) | worst rail gap (%) | worst margin (mV) | I_on tt (uA) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| 2.20 | 1097.0 | 980.4 | 986.3 | 972.0 | 10.00 | 273 | 56.2 | 32.66 |
| 2.40 | 1105.6 | 988.8 | 994.0 | 981.1 | 9.15 | 282 | 56.3 | 32.66 |
| 2.50 | 1109.3 | 992.5 | 997.5 | 985.2 | 8.78 | 285 | 56.4 | 32.66 |
| 2.60 | 1112.8 | 995.9 | 1000.6 | 988.8 | 8.44 | 289 | 56.4 | 32.66 |
| 2.70 | 1116.0 | 999.1 | 1003.5 | 992.3 | 8.12 | 292 | 56.5 | 32.66 |
| 2.80 | 1118.9 | 1002.0 | 1006.2 | 995.4 | 7.83 | 294 | 56.5 | 32.66 |
| 3.00 | 1124.2 | 1007.2 | 1011.1 | 1001.1 | 7.31 | 299 | 56.6 | 32.66 |
| 3.30 | 1132.0 | 1014.6 | 1018.1 | 1009.1 | 6.56 | 306 | 56.7 | 32.66 |
| 3.60 | 1137.6 | 1020.1 | 1023.2 | 1015.0 | 6.02 | 311 | 56.8 | 32.66 |

## Mismatch

The first pick without a guard was stack_w 2.40 um, with a nominal rail gap of 9.15% at fs_hot. Over 30 mismatch samples at fs_hot its rail gap had a mean of 9.11% and a standard deviation of 0.629%, so the mean plus 3 standard deviations lies 20.1% above the nominal figure. The nominal rail gap must therefore stay within 8.32% at every sizing corner. The rail gap of the chosen width over the same number of samples:

| corner | samples | mean (%) | standard deviation (%) | highest (%) | mean + 3 sigma (%) |
|---|---|---|---|---|---|
| tt | 30 | 6.97 | 0.509 | 8.29 | 8.49 |
| fs_hot | 30 | 8.09 | 0.547 | 9.49 | 9.73 |

## Chosen

The narrowest width within the guarded bound is stack_w 2.70 um (32.66 um2), and the library cell is drawn with 2.70 um. Its figures:

| corner | V_H (mV) | rail gap (%) | V_M of the load (mV) | margin (mV) | I_on (uA) |
|---|---|---|---|---|---|
| tt | 1116.0 | 7.00 | 746.8 | 369.1 | 56.5 |
| ss | 999.1 | 7.49 | 707.2 | 291.9 | 36.7 |
| sf_hot | 1003.5 | 7.08 | 711.9 | 291.6 | 46.9 |
| fs_hot | 992.3 | 8.12 | 640.3 | 351.9 | 43.3 |

## The receiver at V_H

mdl_dc sizes nn_buf with A at VDD. Driven by np_oai22, A sits at the V_H above, so the driver of nn_buf has less gate drive. Here each output of the chosen width drives A of one nn_buf (weakest pull-up path on), whose drains land on their unit loads, beside a second nn_buf with A at VDD. The rail gap of nn_buf is its worst V_L in % of VDD, against the 10% of its own row. The figures are reported and gate nothing.

| corner | V_H of np_oai22 (mV) | V_L of nn_buf (mV) | rail gap (%) | V_L with A at VDD (mV) | rail gap (%) |
|---|---|---|---|---|---|
| tt | 1116.0 | 62.2 | 5.19 | 54.2 | 4.51 |
| ss | 999.1 | 66.8 | 6.19 | 55.5 | 5.14 |
| sf_hot | 1003.5 | 83.7 | 7.75 | 70.7 | 6.55 |
| fs_hot | 992.3 | 64.7 | 5.99 | 55.6 | 5.15 |

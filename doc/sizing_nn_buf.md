# nn_buf sizing sweep

Written by tcl/bench/cell_sizing.tcl (`make sizing_cells`) at commit 05dfaba. Every variant is nn_buf with -driver_w set and the library's injector, built beside the library's inj_bias, np_oai22 and pn_inv1 and extracted by `signoff extract signoff/study.toml`. The library's pn_inv1 is the unit load and the load stage that gives V_M. V_L, the margin and I_on come from the mdl_dc bench with the weakest pull-down path on. sf_hot is sf at 1.08 V and 125 C with the low-resistance rppd corner, and fs_hot is fs (slow PMOS) under the same conditions. The area is that of the variant's LEF. In use A of nn_buf is driven by a PMOS open drain, which holds it at its V_H rather than at VDD, so each width is also run with A driven by the library's np_oai22 (its weakest pull-up path on, nn_buf's drains on their unit loads), and the rail gap that sizes the cell, in the worst rail gap column, the mismatch samples and the pick, is the worse of the two.

| driver_w (um) | V_L tt (mV) | V_L ss (mV) | V_L sf_hot (mV) | V_L fs_hot (mV) | V_L from np_oai22 tt (mV) | V_L from np_oai22 ss (mV) | V_L from np_oai22 sf_hot (mV) | V_L from np_oai22 fs_hot (mV) | worst rail gap (%) | worst margin (mV) | I_on tt (uA) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.50 | 94.5 | 100.7 | 130.2 | 96.7 | 111.9 | 128.3 | 164.5 | 116.0 | 15.23 | 575 | 115.4 | 16.33 |
| 0.55 | 84.2 | 88.8 | 114.3 | 86.3 | 98.9 | 111.2 | 141.5 | 102.6 | 13.10 | 585 | 115.5 | 16.33 |
| 0.60 | 75.9 | 79.4 | 101.8 | 77.8 | 88.6 | 98.2 | 124.3 | 92.0 | 11.51 | 594 | 115.5 | 18.14 |
| 0.65 | 69.1 | 71.7 | 91.8 | 70.8 | 80.2 | 87.9 | 110.8 | 83.3 | 10.26 | 601 | 115.6 | 18.14 |
| 0.70 | 63.3 | 65.3 | 83.5 | 65.0 | 73.2 | 79.6 | 100.0 | 76.1 | 9.26 | 607 | 115.6 | 18.14 |
| 0.75 | 58.4 | 60.0 | 76.6 | 59.9 | 67.3 | 72.6 | 91.2 | 70.0 | 8.44 | 612 | 115.7 | 18.14 |
| 0.80 | 54.2 | 55.5 | 70.7 | 55.6 | 62.2 | 66.8 | 83.7 | 64.7 | 7.75 | 616 | 115.7 | 18.14 |
| 0.85 | 50.5 | 51.5 | 65.6 | 51.9 | 57.9 | 61.8 | 77.4 | 60.2 | 7.17 | 620 | 115.8 | 19.96 |
| 0.90 | 47.3 | 48.1 | 61.2 | 48.6 | 54.1 | 57.5 | 72.0 | 56.3 | 6.66 | 623 | 115.8 | 19.96 |
| 1.00 | 41.9 | 42.5 | 54.0 | 43.1 | 47.8 | 50.5 | 63.1 | 49.8 | 5.84 | 629 | 115.8 | 19.96 |

## Mismatch

The first pick without a guard was driver_w 0.70 um, with a nominal rail gap of 9.26% at sf_hot. Over 30 mismatch samples at sf_hot its rail gap had a mean of 9.60% and a standard deviation of 0.471%, so the mean plus 3 standard deviations lies 18.8% above the nominal figure. The nominal rail gap must therefore stay within 8.41% at every sizing corner. The rail gap of the chosen width over the same number of samples:

| corner | samples | mean (%) | standard deviation (%) | highest (%) | mean + 3 sigma (%) |
|---|---|---|---|---|---|
| tt | 30 | 5.29 | 0.156 | 5.60 | 5.76 |
| sf_hot | 30 | 7.96 | 0.301 | 8.68 | 8.87 |

## Chosen

The narrowest width within the guarded bound is driver_w 0.80 um (18.14 um2), and the library cell is drawn with 0.80 um. Its figures:

| corner | V_L (mV) | rail gap (%) | V_M of the load (mV) | margin (mV) | I_on (uA) | V_H of np_oai22 (mV) | V_L from it (mV) | rail gap (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 54.2 | 4.51 | 779.0 | 724.8 | 115.7 | 1116.0 | 62.2 | 5.19 |
| ss | 55.5 | 5.14 | 737.9 | 682.4 | 75.4 | 999.1 | 66.8 | 6.19 |
| sf_hot | 70.7 | 6.55 | 743.5 | 672.8 | 98.9 | 1003.5 | 83.7 | 7.75 |
| fs_hot | 55.6 | 5.15 | 671.7 | 616.0 | 86.1 | 992.3 | 64.7 | 5.99 |

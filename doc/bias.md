# VBN mirror of inj_bias

Written by tcl/bench/bias.tcl (`make bias`) at commit 8dd91a2. MPM (the PMOS mirror, a unit injector) feeds the NMOS diode MND, whose gate is VBN. The NMOS unit current is the nn_buf injector with A held at VDD, the PMOS one the pn_inv4 injector with A at ground. The margin is V_SD less PSP's saturation voltage vdss of MPM, read off MPM at the operating point, so MPM is saturated while it is positive. The gated corners are tt ss sf_hot ff_cold fs_cold, where the NMOS current must lie within 10.0% of the PMOS one and the margin must be positive. ff_hot is ff at 1.32 V and 125 C, ss_cold and sf_cold are ss and sf at 1.08 V and -40 C; they are printed and gate nothing. The MND tables run the hand CDL with MND and the nn_buf injector as separate fingers of 0.6 um, as inj_bias draws MND, because a narrow finger carries less current than its share of one wide device, by an amount that moves with the corner. The injector table runs nn_buf variants drawn by the generator and extracted, the last table the extracted library cells.

## MND length

MND and the nn_buf injector as 4 fingers of 0.6 um, at the gated corners:

| L (um) | VBN (V) | least margin (mV) | NMOS current (% of PMOS) |
|---|---|---|---|
| 0.13 | 0.592 to 0.651 | -7 | 112.9 to 118.0 |
| 0.20 | 0.541 to 0.588 | 43 | 112.2 to 117.7 |
| 0.26 | 0.530 to 0.567 | 53 | 109.8 to 116.4 |

## MND fingers

Fingers of 0.6 um at L = 0.2 um, with the nn_buf injector the same device, at all eight corners. The guard is the margin at sf_hot over 30 mismatch samples (mean / standard deviation / mean less 3 sigma, in mV), run from the fewest fingers with a positive margin until one holds. MND has the fewest fingers whose margin is positive at every corner and whose guarded margin is positive too.

| fingers | W (um) | VBN (V) | least margin (mV) | guard (mV) | NMOS current (% of PMOS) |
|---|---|---|---|---|---|
| 2 | 1.20 | 0.624 to 0.682 | -44 (sf_hot) | not run | 97.4 to 109.5 |
| 3 | 1.80 | 0.557 to 0.643 | 9 (sf_hot) | 9 / 7.8 / -14 | 102.9 to 116.0 |
| 4 | 2.40 | 0.515 to 0.619 | 43 (sf_hot) | 43 / 7.6 / 20 | 106.7 to 120.9 |
| 5 | 3.00 | 0.486 to 0.601 | 67 (sf_hot) | not run | 109.8 to 125.0 |
| 6 | 3.60 | 0.463 to 0.588 | 86 (sf_hot) | not run | 112.4 to 128.6 |

The pick is MND as 4 fingers of 0.6/0.2 um, as inj_bias is drawn.

## nn_buf injector

nn_buf variants with -injector_w W -injector_l 0.2 (three fingers) beside the library's inj_bias and pn_inv4, extracted. NMOS current in % of the PMOS one. The pick is the width whose span over the gated corners is centred nearest 100%, of those within 10.0% at each.

| W (um) | tt | ss | sf_hot | ff_cold | fs_cold | ff_hot | ss_cold | sf_cold | gated span |
|---|---|---|---|---|---|---|---|---|---|
| 1.86 | 90.0 | 89.4 | 87.2 | 90.6 | 91.3 | 93.6 | 84.5 | 83.1 | 87.2 to 91.3 |
| 1.92 | 93.1 | 92.7 | 90.3 | 93.6 | 94.4 | 96.6 | 87.7 | 86.2 | 90.3 to 94.4 |
| 1.98 | 96.3 | 96.0 | 93.4 | 96.5 | 97.5 | 99.6 | 91.1 | 89.3 | 93.4 to 97.5 |
| 2.04 | 99.4 | 99.4 | 96.5 | 99.5 | 100.6 | 102.6 | 94.4 | 92.4 | 96.5 to 100.6 |
| 2.10 | 102.6 | 102.7 | 99.6 | 102.5 | 103.7 | 105.6 | 97.7 | 95.5 | 99.6 to 103.7 |
| 2.16 | 105.8 | 106.1 | 102.7 | 105.5 | 106.9 | 108.6 | 101.1 | 98.6 | 102.7 to 106.9 |
| 2.22 | 109.0 | 109.5 | 105.9 | 108.5 | 110.1 | 111.7 | 104.5 | 101.8 | 105.9 to 110.1 |

The pick is the nn_buf injector 2.04/0.2 um, as nn_buf is drawn.

## Library cells

The extracted inj_bias, nn_buf and pn_inv4 from `signoff extract`. The currents are those that benches/inj_bias.sp prints; the study's own operating point agreed with them within 1% at every corner.

| corner | VBP (V) | VBN (V) | PMOS unit current (uA) | NMOS unit current (uA) | NMOS/PMOS (%) | V_SD of MPM (mV) | vdss (mV) | margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.225 | 0.569 | 58.1 | 57.8 | 99.4 | 631 | 470 | 161 |
| ss | 0.164 | 0.543 | 37.9 | 37.6 | 99.4 | 537 | 452 | 85 |
| sf_hot | 0.176 | 0.541 | 49.7 | 48.0 | 96.5 | 539 | 496 | 43 |
| ff_cold | 0.303 | 0.578 | 87.6 | 87.2 | 99.5 | 742 | 506 | 236 |
| fs_cold | 0.278 | 0.588 | 72.3 | 72.7 | 100.6 | 732 | 469 | 264 |
| ff_hot | 0.283 | 0.515 | 80.4 | 82.5 | 102.6 | 805 | 607 | 198 |
| ss_cold | 0.169 | 0.619 | 40.0 | 37.7 | 94.4 | 461 | 356 | 105 |
| sf_cold | 0.183 | 0.612 | 52.4 | 48.4 | 92.4 | 468 | 400 | 68 |

At every gated corner the NMOS current lies within 10.0% of the PMOS one and MPM is saturated. The largest current error is at sf_hot (96.5%), the least margin at sf_hot (43 mV).

Hand figure at tt: the square law puts MPM's saturation voltage at V_SG - |V_T| = 0.975 - 0.358 = 617 mV, with V_T fitted to the extracted pn_inv4 injector (tcl/bench/handcalc.tcl), against 470 mV from PSP, which agree within 40%. The square law gives an upper bound, because velocity saturation pinches the channel off earlier.

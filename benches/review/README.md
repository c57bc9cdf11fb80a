# Review decks

These decks check three cases filed against the plan, before `pn_nand2s`, the characterisation fixture and the Liberty writer exist. They are schematic-level ngspice runs at tt (25 C, 1.2 V) with hand-written device lines, not `signoff` benches. Each deck prints its figures as `name = number`. The results and the rules taken from them are in doc/design.md.

| deck | what it shows |
|---|---|
| case1.sp | Delays of the B arcs of `pn_nand2s` with the other output unconnected, on its unit load, or with 5, 10 and 20 fF added, for A high and A low. Also V_L of Y and YM with both outputs on unit loads. |
| case2.sp | Charge over swing of a `pn_inv1` input, and the delay of one `pn_inv4` drain into a real receiver plus 0.5 fF of wire, against the fixture plus an STA lookup at the receiver's capacitance. |
| case2_noload.sp | The fixture with a negative capacitor and no index load. Expected to exit with 1, because the last pass aborts. |
| case3.sp | DC levels of Y and YM with another drain wired to YM or to Y, A high and B low. |

`make review` runs them in build/review, beside a copy of the kit's ngspice .spiceinit, which loads the OSDI models. By hand:

```
mkdir -p build/review && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
cd build/review && export PDK=ihp-sg13g2
ngspice -b ../../benches/review/case1.sp
```

The figures in doc/design.md came from these decks with ngspice-45, run from a folder holding that .spiceinit. case2_noload.sp exits with 1, because its last pass aborts. Each deck takes about two seconds. The decks carry their own schematic bias (a 0.5 um diode on a 10 um rppd), drawn before `inj_bias` was laid out with a 1 um diode on 6 um. Both give 44 to 51 uA in a unit injector at tt.

<!-- Written by snmdl::chain::document (tcl/bench/chain.tcl); make compare writes it again -->
# Kit comparison

Every MDL cell is measured against the kit cell it replaces, in one chain bench on the netlists that `signoff extract` writes. The comparison is a study and gates nothing. This page holds `pn_inv1` against sg13g2_inv_1, `pn_inv4` against sg13g2_inv_1, `pn_aoi22` against sg13g2_a22oi_1, `np_oai22` against sg13g2_o21ai_1, `np_oai22` against `bench_o22ai` (two sg13g2_or2_1 and one sg13g2_nand2_1) and `nn_buf` against sg13g2_inv_1.

## Method

Each chain has 6 loaded stages and an end stage, driven by an ideal source with 20 ps edges (0 to 100%). Stages 1 to 3 shape the edge, so that stage 4, which is measured, sees real edges on its input. The rise and fall delays are those of stage 4, from its input to its output at 50% of VDD. In a chain of identical stages the mean is half the pair delay from the input of stage 4 to the output of stage 5, averaged over the two edges, as the MDL paper measures it. In a mixed chain stage 5 is another cell, so there the mean is the average of the rise and fall of stage 4 alone.

| chain | stages and loads |
|---|---|
| `pn_inv1`, fan-out 1 | Y drives the next stage |
| `pn_inv4`, fan-out 1 | Y0 drives the next stage, Y1 to Y3 are open |
| `pn_inv4`, every drain loaded | Y0 drives the next stage, Y1 to Y3 each drive the input of a side-load `pn_inv1`, whose drain lands on one more `pn_inv1` |
| sg13g2_inv_1, fan-out 1 | Y drives the next stage |
| sg13g2_inv_1, fan-out 4 | Y drives the next stage and the inputs of three side-load sg13g2_inv_1 |
| `pn_aoi22`, fan-out 1 | Y drives A of the next stage. B has no driver and floats high on its own injector, C and D are held low by a 0 V source |
| sg13g2_a22oi_1, fan-out 1 | Y drives A1 of the next stage. A2 is tied to VDD, B1 and B2 are held low by a 0 V source |
| `np_oai22`, fan-out 1 | Y drives A of the next stage. B and D have no driver and float low on their own injectors, C is tied to VDD |
| sg13g2_o21ai_1, fan-out 1 | Y drives A2 of the next stage. A1 is held low by a 0 V source, B1 is tied to VDD |
| `bench_o22ai` (two sg13g2_or2_1 into sg13g2_nand2_1), fan-out 1 | Each stage is one sg13g2_or2_1 on A and B and one on C and D, both into a sg13g2_nand2_1, whose Y drives A of the next stage. B and D are held low by a 0 V source, C is tied to VDD |
| `nn_buf` between sg13g2_inv_1 stages | Stages 1, 3, 5 and the end stage are sg13g2_inv_1, each driving A of the next `nn_buf`. Each `nn_buf` drives with Y0 the input of a receiving `pn_inv1` (the net's injector, its drain on one more `pn_inv1`) and the next sg13g2_inv_1, and Y1 is open |
| sg13g2_inv_1 in place of `nn_buf` | The same chain with sg13g2_inv_1 in every `nn_buf` position, its Y on the input of the same receiving `pn_inv1` and on the next stage |

Every net from a driver to inputs carries 0.5 fF of wire to ground on top of the wiring extracted inside the cells. Open drains get none. One `inj_bias` instance biases every MDL cell of a chain, side loads, receivers and their unit loads included, from a supply of its own, as a block shares one bias in a row region. Its current is not charged to any stage.

### Receivers

An MDL net carries exactly one injected receiver, and input A of `pn_inv1` is the library's unit receiver of an NMOS open drain. Every receiving and side-load `pn_inv1` in these chains lands its own drain on input A of one more `pn_inv1`, whose drain is open, as the characterisation fixture holds its unit load. That is the state in which a block holds a receiver, because its drain drives a net of its own, and the state in which its Liberty capacitance is measured: the drain swings against the input, so the gate-drain charge counts twice. With its drain open the receiver's drain would stay low, and it would load the net less than it does in use. The net from its drain to the next input carries wire like any other. The side-load sg13g2_inv_1 at fan-out 4 keep their outputs open, because a CMOS output swings without a load.

### Side inputs

In the AOI chains one input switches and the others are held so that it alone switches Y. In `pn_aoi22` A switches with B high and C and D low. B has no driver and floats high on its own injector. C and D must be held low by a driver, here a 0 V source (one CMOS output would serve as well), and their injectors then draw current from the stage's own supply into that source. That current is part of the stage's static current and power, and it is given on its own below the power table.

In sg13g2_a22oi_1 (ports Y A1 A2 B1 B2 VDD VSS, Y = !(A1&A2 | B1&B2)) A1 switches, A2 is tied to VDD, and B1 and B2 are held low by a 0 V source. We switch A1 because it gates the NMOS next to Y with the held-on A2 device below it, as A does in `pn_aoi22` with B. On the PMOS side A1 is in parallel with the off A2 device, in series with the B1 and B2 pair, which is on.

In `np_oai22` A switches with B and D low and C high, so that Y = !A. B and D have no driver and float low on their own injectors. C is tied to VDD, and its injector then draws one unit current from that supply in either input state. In the measured stage C is tied to the stage's own supply, so that current is part of the stage's static current and power, as is that of the inputs of a PN cell held low, and it is given on its own below the power table. The inputs tied high in the other setups' measured stages go to the stage's own supply too, where a kit cell draws only the gate leakage.

The kit has no sg13g2_o22ai_1, so `np_oai22` is measured against two references. sg13g2_o21ai_1 is the only OR-AND-invert cell of the kit. It is a single complex gate like `np_oai22`, with one OR pair where `np_oai22` has two. `bench_o22ai` builds the whole function of `np_oai22` from kit cells, two sg13g2_or2_1 into a sg13g2_nand2_1, so its delay runs through two cells and its area and leakage hold both OR pairs. It is a subcircuit that the bench writes into each deck, and no kit cell.

In sg13g2_o21ai_1 (ports Y A1 A2 B1 VDD VSS, Y = !((A1|A2)&B1)) A2 switches, A1 is held low by a 0 V source, and B1 is tied to VDD. We switch A2 because it gates the PMOS next to Y with the held-on A1 device between it and VDD, as A does in `np_oai22` with B. A1 gates the PMOS at VDD, so its rise would have to charge the node between the two devices as well. On the NMOS side A1 and A2 are alike, in parallel below the B1 device, which is on.

In `bench_o22ai` (ports A B C D Y VDD VSS) A switches, B and D are held low by a 0 V source, and C is tied to VDD. The cells are picked by the same rule. A enters its sg13g2_or2_1 (ports X A B VDD VSS) on pin B, which gates the PMOS next to the cell's inner NOR node with the held-on pin A device between it and VDD. That sg13g2_or2_1 drives pin A of the sg13g2_nand2_1 (ports Y A B VDD VSS), whose NMOS is next to Y with the held-on pin B device below it, and the sg13g2_or2_1 of C and D holds pin B high. All three cells of a stage are on the stage's supply. The nets between them carry the bench's wire, and the stage delay runs from A through the sg13g2_or2_1 and the sg13g2_nand2_1 to Y.

### The NN chain

Identical `nn_buf` stages cannot chain, because the open drains of `nn_buf` must land on exactly one PMOS-injected input (`pin`) and its own input A is NMOS-injected (`nin`). The chain therefore alternates sg13g2_inv_1 and `nn_buf`, with stage 4 an `nn_buf`. Every open-drain net (the outputs of stages 2, 4 and 6) carries exactly one injector, that of a receiving `pn_inv1` input, and the next sg13g2_inv_1 listens on the same net. Y1 of every `nn_buf` is open. The inputs of `nn_buf` carry their own NMOS injector and have one CMOS driver, which is legal.

The kit reference is the same chain with sg13g2_inv_1 in every `nn_buf` position. Stage 4 then has the same driver on its input and the same loads on its output in both chains: the input of the next sg13g2_inv_1, the receiving `pn_inv1` input with its injector, and the wire. There the injector helps the rise of the kit inverter and slows its fall, as it does for any CMOS output that drives an MDL input.

### Supply current

Stage 4 has a supply of its own, and the static current and the power are read there. In MDL the injector on an input belongs to the cell, so the supply of a PN cell (`pn_inv1`, `pn_inv4`, `pn_aoi22`) carries the current of its own injectors. That current charges the stage's input and, while the input is low, flows on through the previous stage's driver. The charge of the output net comes from the next stage's injector and is counted there. The supply of a kit cell carries the charge of its output net, side-load inputs included, and the leakage. The static current is read at the DC operating point with the input of stage 4 high and low.

`nn_buf` has no device on VDD. Its injector pulls its own input down, so the injector's current enters through the input, from the driver of stage 3. A 0 V source in series with the input of stage 4 reads it, and the bench adds it to the supply current of the stage for the static current and the power. Over whole periods the charge of the input cancels in that current, and the injector's current remains.

In an NP chain the injector of a net draws its current through the PMOS drain that pulls the net up. The supply of an NP stage (`np_oai22`) therefore carries the charge of its output net, as that of a kit cell does, and while Y is high also the current of the next stage's injector. The injector of its own input A is carried by the stage before. Along a chain of one cell each stage then carries the same current as if it were charged with its own injectors, and only the two input states trade places: with the input low, Y is high, and the stage carries the next injector besides its inputs tied high. For that reason the bench puts no 0 V source in series with the input of an NP stage driven by its own cell, because that would count one injector twice.

For the power the chain input toggles at a rate f, so that every stage makes one rise and one fall every 1/f. The power is VDD times the mean current of the stage 4 supply, averaged over whole periods from 2 to 4 ns at 1 GHz and from 2 to 4 ns at 5 GHz. A run reaches full swing when the input and the output of stage 4 both come within 10% of VDD of each rail in that window. A run that does not is listed with its node ranges instead of a power figure. The power-delay product (PDP) is the 1 GHz power times the mean delay. Few chains pass 5 GHz pulses to the measured stage, so the power at 5 GHz activity is worked out from the 1 GHz run as well: the energy a cycle is the 1 GHz power less the mean static power, over the period, and the power at a rate f is the static power plus f times that energy.

## Stage delay

| cell | load | corner | rise (ps) | fall (ps) | mean (ps) |
|---|---|---|---|---|---|
| pn_inv1 | fan-out 1 (Y to the next stage) | tt | 29.5 | 45.6 | 37.6 |
| pn_inv4 | fan-out 1 (Y0 to the next stage, Y1 to Y3 open) | tt | 43.0 | 78.4 | 61.1 |
| pn_inv4 | every drain loaded (Y0 to the next stage, Y1 to Y3 to side-load `pn_inv1`) | tt | 37.7 | 88.2 | 62.9 |
| sg13g2_inv_1 | fan-out 1 | tt | 26.0 | 26.4 | 26.2 |
| sg13g2_inv_1 | fan-out 4 (next stage and 3 side loads) | tt | 66.2 | 70.9 | 68.6 |
| pn_aoi22 | fan-out 1, A switching (B open, C and D held low) | tt | 56.8 | 67.8 | 62.3 |
| sg13g2_a22oi_1 | fan-out 1, A1 switching (A2 high, B1 and B2 held low) | tt | 74.3 | 75.7 | 74.1 |
| np_oai22 | fan-out 1, A switching (B and D open, C tied high) | tt | 111.2 | 117.6 | 114.1 |
| sg13g2_o21ai_1 | fan-out 1, A2 switching (A1 held low, B1 high) | tt | 81.7 | 66.1 | 74.6 |
| bench_o22ai | fan-out 1, A switching (B and D held low, C high) | tt | 127.5 | 100.2 | 113.8 |
| nn_buf | between sg13g2_inv_1 stages (Y0 to a receiving `pn_inv1` and the next stage, Y1 open) | tt | 52.0 | 54.0 | 53.0 |
| sg13g2_inv_1 | in place of `nn_buf` (Y to a receiving `pn_inv1` and the next stage) | tt | 22.7 | 38.6 | 30.6 |
| pn_inv1 | fan-out 1 (Y to the next stage) | ss | 34.4 | 74.2 | 54.3 |
| pn_inv4 | fan-out 1 (Y0 to the next stage, Y1 to Y3 open) | ss | 47.9 | 123.7 | 86.4 |
| pn_inv4 | every drain loaded (Y0 to the next stage, Y1 to Y3 to side-load `pn_inv1`) | ss | 38.3 | 140.6 | 89.3 |
| sg13g2_inv_1 | fan-out 1 | ss | 41.6 | 42.7 | 42.1 |
| sg13g2_inv_1 | fan-out 4 (next stage and 3 side loads) | ss | 104.9 | 111.6 | 108.2 |
| pn_aoi22 | fan-out 1, A switching (B open, C and D held low) | ss | 69.6 | 109.5 | 89.5 |
| sg13g2_a22oi_1 | fan-out 1, A1 switching (A2 high, B1 and B2 held low) | ss | 120.3 | 122.7 | 120.3 |
| np_oai22 | fan-out 1, A switching (B and D open, C tied high) | ss | 176.3 | 156.1 | 165.9 |
| sg13g2_o21ai_1 | fan-out 1, A2 switching (A1 held low, B1 high) | ss | 126.3 | 107.9 | 118.2 |
| bench_o22ai | fan-out 1, A switching (B and D held low, C high) | ss | 204.9 | 162.4 | 183.7 |
| nn_buf | between sg13g2_inv_1 stages (Y0 to a receiving `pn_inv1` and the next stage, Y1 open) | ss | 63.1 | 100.4 | 81.8 |
| sg13g2_inv_1 | in place of `nn_buf` (Y to a receiving `pn_inv1` and the next stage) | ss | 34.2 | 64.8 | 49.5 |

The ratios of the mean delays are these:

| ratio | tt | ss |
|---|---|---|
| `pn_inv1` over sg13g2_inv_1, both at fan-out 1 | 1.44 | 1.29 |
| `pn_inv4` with every drain loaded over sg13g2_inv_1 at fan-out 4 | 0.92 | 0.83 |
| `pn_inv4` over sg13g2_inv_1, both at fan-out 1 | 2.33 | 2.05 |
| `pn_aoi22` over sg13g2_a22oi_1, both at fan-out 1 | 0.84 | 0.74 |
| `np_oai22` over sg13g2_o21ai_1, both at fan-out 1 | 1.53 | 1.40 |
| `np_oai22` over `bench_o22ai`, both at fan-out 1 | 1.00 | 0.90 |
| `nn_buf` over sg13g2_inv_1 in its place | 1.73 | 1.65 |

## Static current and power

| cell | load | corner | static, input low | static, input high | static, mean | power at 1 GHz (uW) | power at 5 GHz (uW) | PDP at 1 GHz (fJ) | energy a cycle (fJ) | power at 5 GHz activity (uW) | PDP at 5 GHz activity (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pn_inv1 | fan-out 1 (Y to the next stage) | tt | 57.8 uA | 110 pA | 28.9 uA | 40.1 | no full swing (input 0.08 to 1.05 V, output 0.21 to 1.19 V) | 1.51 | 5.38 | 61.6 | 2.31 |
| pn_inv4 | fan-out 1 (Y0 to the next stage, Y1 to Y3 open) | tt | 57.8 uA | 160 pA | 28.9 uA | 43.9 | no full swing (input 0.07 to 0.17 V, output 1.20 to 1.20 V) | 2.68 | 9.23 | 80.8 | 4.94 |
| pn_inv4 | every drain loaded (Y0 to the next stage, Y1 to Y3 to side-load `pn_inv1`) | tt | 57.8 uA | 152 pA | 28.9 uA | 45.4 | no full swing (input 0.07 to 0.14 V, output 1.20 to 1.20 V) | 2.85 | 10.70 | 88.2 | 5.55 |
| sg13g2_inv_1 | fan-out 1 | tt | 51.6 pA | 45.0 pA | 48.3 pA | 8.6 | 42.4 | 0.22 | 8.59 | 43.0 | 1.12 |
| sg13g2_inv_1 | fan-out 4 (next stage and 3 side loads) | tt | 113 pA | 45.0 pA | 78.9 pA | 22.0 | no full swing (input -0.02 to 0.11 V, output 1.20 to 1.20 V) | 1.51 | 21.96 | 109.8 | 7.53 |
| pn_aoi22 | fan-out 1, A switching (B open, C and D held low) | tt | 174 uA | 116 uA | 145 uA | 184.2 | no full swing (input 0.06 to 0.13 V, output 1.20 to 1.20 V) | 11.47 | 10.10 | 224.6 | 13.99 |
| sg13g2_a22oi_1 | fan-out 1, A1 switching (A2 high, B1 and B2 held low) | tt | 105 pA | 95.6 pA | 101 pA | 15.5 | no full swing (input -0.03 to 0.52 V, output 1.18 to 1.23 V) | 1.15 | 15.54 | 77.7 | 5.76 |
| np_oai22 | fan-out 1, A switching (B and D open, C tied high) | tt | 114 uA | 57.8 uA | 86.0 uA | 110.6 | no full swing (input 1.11 to 1.13 V, output -0.00 to 0.00 V) | 12.61 | 7.37 | 140.1 | 15.97 |
| sg13g2_o21ai_1 | fan-out 1, A2 switching (A1 held low, B1 high) | tt | 104 pA | 101 pA | 102 pA | 12.4 | no full swing (input -0.03 to 0.02 V, output 1.20 to 1.20 V) | 0.92 | 12.39 | 61.9 | 4.62 |
| bench_o22ai | fan-out 1, A switching (B and D held low, C high) | tt | 266 pA | 301 pA | 283 pA | 26.3 | no full swing (input -0.00 to 0.00 V, output 1.20 to 1.20 V) | 2.99 | 26.27 | 131.4 | 14.95 |
| nn_buf | between sg13g2_inv_1 stages (Y0 to a receiving `pn_inv1` and the next stage, Y1 open) | tt | 15.6 pA | 56.0 uA | 28.0 uA | 37.4 | no full swing (input -0.01 to 0.83 V, output 0.88 to 1.21 V) | 1.98 | 3.81 | 52.7 | 2.79 |
| sg13g2_inv_1 | in place of `nn_buf` (Y to a receiving `pn_inv1` and the next stage) | tt | 53.6 pA | 42.6 pA | 48.1 pA | 8.4 | no full swing (input -0.04 to 1.20 V, output 0.15 to 1.24 V) | 0.26 | 8.39 | 42.0 | 1.28 |
| pn_inv1 | fan-out 1 (Y to the next stage) | ss | 37.7 uA | 503 pA | 18.8 uA | 24.7 | no full swing (input 0.07 to 0.41 V, output 1.06 to 1.10 V) | 1.34 | 4.35 | 42.1 | 2.29 |
| pn_inv4 | fan-out 1 (Y0 to the next stage, Y1 to Y3 open) | ss | 37.7 uA | 513 pA | 18.8 uA | 27.6 | no full swing (input 0.07 to 0.09 V, output 1.08 to 1.08 V) | 2.39 | 7.29 | 56.8 | 4.91 |
| pn_inv4 | every drain loaded (Y0 to the next stage, Y1 to Y3 to side-load `pn_inv1`) | ss | 37.7 uA | 511 pA | 18.8 uA | 28.8 | no full swing (input 0.07 to 0.09 V, output 1.08 to 1.08 V) | 2.57 | 8.44 | 62.5 | 5.59 |
| sg13g2_inv_1 | fan-out 1 | ss | 126 pA | 436 pA | 281 pA | 6.9 | 30.1 | 0.29 | 6.89 | 34.5 | 1.45 |
| sg13g2_inv_1 | fan-out 4 (next stage and 3 side loads) | ss | 138 pA | 436 pA | 287 pA | 17.3 | no full swing (input -0.01 to 0.00 V, output 1.08 to 1.08 V) | 1.87 | 17.29 | 86.4 | 9.36 |
| pn_aoi22 | fan-out 1, A switching (B open, C and D held low) | ss | 113 uA | 75.8 uA | 94.6 uA | 110.3 | no full swing (input 0.07 to 0.09 V, output 1.08 to 1.08 V) | 9.87 | 8.10 | 142.6 | 12.77 |
| sg13g2_a22oi_1 | fan-out 1, A1 switching (A2 high, B1 and B2 held low) | ss | 168 pA | 1.16 nA | 662 pA | 12.4 | no full swing (input 1.00 to 1.10 V, output -0.00 to 0.00 V) | 1.49 | 12.43 | 62.1 | 7.47 |
| np_oai22 | fan-out 1, A switching (B and D open, C tied high) | ss | 74.3 uA | 37.6 uA | 56.0 uA | no full swing (input 0.13 to 1.00 V, output -0.01 to 0.96 V) | no full swing (input 0.99 to 1.01 V, output -0.00 to 0.00 V) | no full swing | no full swing | no full swing | no full swing |
| sg13g2_o21ai_1 | fan-out 1, A2 switching (A1 held low, B1 high) | ss | 387 pA | 821 pA | 604 pA | 9.8 | no full swing (input -0.00 to 0.00 V, output 1.08 to 1.08 V) | 1.16 | 9.78 | 48.9 | 5.78 |
| bench_o22ai | fan-out 1, A switching (B and D held low, C high) | ss | 1.19 nA | 1.79 nA | 1.49 nA | 21.1 | no full swing (input 0.00 to 0.00 V, output 1.08 to 1.08 V) | 3.87 | 21.09 | 105.4 | 19.37 |
| nn_buf | between sg13g2_inv_1 stages (Y0 to a receiving `pn_inv1` and the next stage, Y1 open) | ss | 129 pA | 36.2 uA | 18.1 uA | no full swing (input -0.01 to 0.96 V, output 0.08 to 1.10 V) | no full swing (input -0.01 to 0.01 V, output 1.08 to 1.08 V) | no full swing | no full swing | no full swing | no full swing |
| sg13g2_inv_1 | in place of `nn_buf` (Y to a receiving `pn_inv1` and the next stage) | ss | 95.0 pA | 415 pA | 255 pA | 6.3 | no full swing (input -0.04 to 0.52 V, output 1.05 to 1.11 V) | 0.31 | 6.35 | 31.7 | 1.57 |

The `inj_bias` instance draws 164 uA at tt and 107 uA at ss from its own supply for a whole chain.

Of the static current of `pn_aoi22` in either input state, the injectors of the inputs held low take 116 uA at tt and 75.8 uA at ss.

Of the static current of `np_oai22` in either input state, the injector of the input tied high takes 57.8 uA at tt and 37.6 uA at ss.

Where a 5 GHz run does reach full swing, its power and the power at 5 GHz activity compare as follows: sg13g2_inv_1, fan-out 1, at tt: 42.4 uW in the run, 43.0 uW from the energy a cycle and sg13g2_inv_1, fan-out 1, at ss: 30.1 uW in the run, 34.5 uW from the energy a cycle.

## Area

| cell | size (um) | area (um2) | from |
|---|---|---|---|
| pn_inv1 | 2.880 by 3.780 | 10.89 | build/lef/pn_inv1.lef |
| pn_inv4 | 5.760 by 3.780 | 21.77 | build/lef/pn_inv4.lef |
| sg13g2_inv_1 | 1.44 by 3.78 | 5.44 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef |
| pn_aoi22 | 4.320 by 3.780 | 16.33 | build/lef/pn_aoi22.lef |
| sg13g2_a22oi_1 | 2.88 by 3.78 | 10.89 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef |
| np_oai22 | 8.640 by 3.780 | 32.66 | build/lef/np_oai22.lef |
| sg13g2_o21ai_1 | 2.4 by 3.78 | 9.07 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef |
| sg13g2_or2_1 | 2.4 by 3.78 | 9.07 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef |
| sg13g2_nand2_1 | 1.92 by 3.78 | 7.26 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef |
| bench_o22ai | two sg13g2_or2_1 and one sg13g2_nand2_1 | 25.40 | the rows of its cells |
| nn_buf | 4.800 by 3.780 | 18.14 | build/lef/nn_buf.lef |

The area of `inj_bias` is not included, because one instance serves a row region. Nor are those of the receiving `pn_inv1` of the NN chain and the `pn_inv1` on its drain, which stand in for the MDL stages that follow. The area of `bench_o22ai` is the sum of those of its cells, as they would be placed side by side in a row.

## Ratios

The other figures of each pair compare as follows, each the MDL stage over the kit stage. The static current is the mean of the two input states, and a power-delay product is only formed where both stages reach full swing at 1 GHz. These ratios are reported and gate nothing.

| ratio | corner | static current | PDP at 1 GHz | PDP at 5 GHz activity | area |
|---|---|---|---|---|---|
| `pn_inv1` over sg13g2_inv_1, both at fan-out 1 | tt | 6.0e5 | 6.70 | 2.06 | 2.00 |
| `pn_inv1` over sg13g2_inv_1, both at fan-out 1 | ss | 6.7e4 | 4.61 | 1.57 | 2.00 |
| `pn_inv4` with every drain loaded over sg13g2_inv_1 at fan-out 4 | tt | 3.7e5 | 1.90 | 0.74 | 4.00 |
| `pn_inv4` with every drain loaded over sg13g2_inv_1 at fan-out 4 | ss | 6.6e4 | 1.37 | 0.60 | 4.00 |
| `pn_inv4` over sg13g2_inv_1, both at fan-out 1 | tt | 6.0e5 | 11.92 | 4.39 | 4.00 |
| `pn_inv4` over sg13g2_inv_1, both at fan-out 1 | ss | 6.7e4 | 8.21 | 3.38 | 4.00 |
| `pn_aoi22` over sg13g2_a22oi_1, both at fan-out 1 | tt | 1.4e6 | 9.96 | 2.43 | 1.50 |
| `pn_aoi22` over sg13g2_a22oi_1, both at fan-out 1 | ss | 1.4e5 | 6.61 | 1.71 | 1.50 |
| `np_oai22` over sg13g2_o21ai_1, both at fan-out 1 | tt | 8.4e5 | 13.65 | 3.46 | 3.60 |
| `np_oai22` over sg13g2_o21ai_1, both at fan-out 1 | ss | 9.3e4 | no full swing | no full swing | 3.60 |
| `np_oai22` over `bench_o22ai`, both at fan-out 1 | tt | 3.0e5 | 4.22 | 1.07 | 1.29 |
| `np_oai22` over `bench_o22ai`, both at fan-out 1 | ss | 3.8e4 | no full swing | no full swing | 1.29 |
| `nn_buf` over sg13g2_inv_1 in its place | tt | 5.8e5 | 7.72 | 2.17 | 3.33 |
| `nn_buf` over sg13g2_inv_1 in its place | ss | 7.1e4 | no full swing | no full swing | 3.33 |

## Hand figure for the rise

The rise of a PN node is the injector's current into the next input. The hand figure for the rise of stage 4 (`pn_inv4`, every drain loaded, tt) is the charge Q that the node takes from its low level V_L to 50% of VDD over the mean injector current I on the same swing. Q comes from a separate run of the same node (the drain of stage 4, the wire and the input of stage 5, whose drains are loaded as in the chain), with the driver and the receiving injector both off and a source ramping the node from V_L to 50% over the measured rise delay. It therefore holds the gate and junction charge of the devices, the Miller charge of stage 5 and the wire. The node capacitance is Q over that swing. The extracted wiring on the node is the sum of the capacitors on A and Y0 in the netlist of `pn_inv4`. I is the mean current of an injector whose input is swept at DC from V_L to 50%.

| figure | value |
|---|---|
| node capacitance, from the measured charge | 5.39 fF |
| of which extracted wiring on A and Y0 | 1.11 fF |
| of which wire of the bench | 0.50 fF |
| of which devices (gate, junction, Miller) | 3.78 fF |
| V_L, low level of the node | 0.069 V |
| 50% of VDD | 0.600 V |
| mean injector current from V_L to 50% | 56.1 uA |
| hand figure, C (50% - V_L) / I | 51.0 ps |
| measured rise delay | 37.7 ps |
| hand figure over measurement | 1.35 |
| node level when the input crosses 50% | 0.266 V |
| hand figure from that level, C (50% - that level) / I | 32.1 ps |

The hand figure agrees with the measurement within a factor of 2. The measured delay starts when the input crosses 50%, and by then the node has already left V_L, because the driver of stage 4 lets go while its input is still falling. From that level the same charge and current give the second figure, which leaves out the injector current that the driver still sinks at first. The measured rise delay lies between the two figures.

## Misses

None.

## Run

| cell | devices in the extracted netlist |
|---|---|
| pn_inv1 | 1 sg13_lv_nmos w=0.65u l=0.13u, 1 sg13_lv_pmos w=1u l=0.25u |
| inj_bias | 1 rppd w=0.5u l=3.75u, 4 sg13_lv_nmos w=0.6u l=0.2u, 1 sg13_lv_nmos w=5.45u l=0.32u, 1 sg13_lv_pmos w=2u l=0.55u, 1 sg13_lv_pmos w=2u l=0.25u, 1 sg13_lv_pmos w=1u l=0.25u |
| pn_inv4 | 4 sg13_lv_nmos w=0.65u l=0.13u, 1 sg13_lv_pmos w=1u l=0.25u |
| sg13g2_inv_1 | 1 sg13_lv_nmos w=0.74u l=0.13u, 1 sg13_lv_pmos w=1.12u l=0.13u |
| pn_aoi22 | 8 sg13_lv_nmos w=0.6u l=0.13u, 4 sg13_lv_pmos w=1u l=0.25u |
| sg13g2_a22oi_1 | 4 sg13_lv_nmos w=0.74u l=0.13u, 4 sg13_lv_pmos w=1.12u l=0.13u |
| np_oai22 | 12 sg13_lv_nmos w=0.68u l=0.2u, 12 sg13_lv_pmos w=0.9u l=0.13u |
| sg13g2_o21ai_1 | 3 sg13_lv_nmos w=0.74u l=0.15u, 3 sg13_lv_pmos w=1.12u l=0.15u |
| sg13g2_nand2_1 | 2 sg13_lv_nmos w=0.74u l=0.13u, 2 sg13_lv_pmos w=1.12u l=0.13u |
| sg13g2_or2_1 | 1 sg13_lv_nmos w=0.74u l=0.13u, 2 sg13_lv_nmos w=0.55u l=0.13u, 2 sg13_lv_pmos w=0.84u l=0.13u, 1 sg13_lv_pmos w=1.12u l=0.13u |
| nn_buf | 2 sg13_lv_nmos w=0.8u l=0.13u, 3 sg13_lv_nmos w=0.68u l=0.2u |

These figures were written by `tclsh tcl/bench/chain.tcl build/compare/extracted build/compare/run doc/comparison.md -lef build/lef` at commit 38e4a65, and the working tree was clean. The netlists in build/compare/extracted come from `signoff extract` (`make compare` runs it before the bench). The simulator was ngspice-45, one thread a run.

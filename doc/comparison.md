<!-- Written by snmdl::chain::document (tcl/bench/chain.tcl); make compare writes it again -->
# Kit comparison

Every MDL cell is measured against the kit cell it replaces, in one chain bench on the netlists that `signoff extract` writes. The comparison is a study and gates nothing. This page holds the first row, `pn_inv4` against sg13g2_inv_1.

## Method

Each chain has 6 identical, identically loaded stages and an end stage, driven by an ideal source with 20 ps edges (0 to 100%). Stages 1 to 3 shape the edge and stage 4 is measured. The rise and fall delays are those of stage 4, from its input to its output at 50% of VDD. The mean is half the pair delay from the input of stage 4 to the output of stage 5, averaged over the two edges, as the MDL paper measures it.

| chain | load of every stage |
|---|---|
| `pn_inv4`, fan-out 1 | Y0 drives the next stage, Y1 to Y3 are open |
| `pn_inv4`, every drain loaded | Y0 drives the next stage, Y1 to Y3 each drive the input of a side-load `pn_inv4` whose drains are open |
| sg13g2_inv_1, fan-out 1 | Y drives the next stage |
| sg13g2_inv_1, fan-out 4 | Y drives the next stage and the inputs of three side-load sg13g2_inv_1 |

Every net from a driver to inputs carries 0.5 fF of wire to ground on top of the wiring extracted inside the cells. Open drains get none. One `inj_bias` instance biases every `pn_inv4` of a chain, side loads included, from a supply of its own, as a block shares one bias in a row region. Its current is not charged to any stage.

Stage 4 has a supply of its own, and the static current and the power are read there. In MDL the injector on an input belongs to the cell, so the `pn_inv4` supply carries the current of its own injector. That current charges the stage's input and, while the input is low, flows on through the previous stage's driver. The charge of the output net comes from the next stage's injector and is counted there. The sg13g2_inv_1 supply carries the charge of its output net, side-load inputs included, and the leakage. The static current is read at the DC operating point with the input of stage 4 high and low.

For the power the chain input toggles at a rate f, so that every stage makes one rise and one fall every 1/f. The power is VDD times the mean current of the stage 4 supply, averaged over whole periods from 2 to 4 ns at 1 GHz and from 2 to 4 ns at 5 GHz. A run reaches full swing when the input and the output of stage 4 both come within 10% of VDD of each rail in that window. A run that does not is listed with its node ranges instead of a power figure. The power-delay product (PDP) is the 1 GHz power times the mean delay.

## Stage delay

| cell | load | corner | rise (ps) | fall (ps) | mean (ps) |
|---|---|---|---|---|---|
| pn_inv4 | fan-out 1 (Y0 to the next stage, Y1 to Y3 open) | tt | 43.0 | 78.4 | 61.1 |
| pn_inv4 | every drain loaded (Y0 to the next stage, Y1 to Y3 to side loads) | tt | 38.9 | 83.7 | 61.5 |
| sg13g2_inv_1 | fan-out 1 | tt | 26.0 | 26.4 | 26.2 |
| sg13g2_inv_1 | fan-out 4 (next stage and 3 side loads) | tt | 66.2 | 70.9 | 68.6 |
| pn_inv4 | fan-out 1 (Y0 to the next stage, Y1 to Y3 open) | ss | 47.9 | 123.7 | 86.4 |
| pn_inv4 | every drain loaded (Y0 to the next stage, Y1 to Y3 to side loads) | ss | 41.3 | 133.5 | 87.5 |
| sg13g2_inv_1 | fan-out 1 | ss | 41.6 | 42.7 | 42.1 |
| sg13g2_inv_1 | fan-out 4 (next stage and 3 side loads) | ss | 104.9 | 111.6 | 108.2 |

The ratios of the mean delays are these:

| ratio | tt | ss |
|---|---|---|
| `pn_inv4` with every drain loaded over sg13g2_inv_1 at fan-out 4 | 0.90 | 0.81 |
| `pn_inv4` over sg13g2_inv_1, both at fan-out 1 | 2.33 | 2.05 |

## Static current and power

| cell | load | corner | static, input low | static, input high | static, mean | power at 1 GHz (uW) | power at 5 GHz (uW) | PDP at 1 GHz (fJ) |
|---|---|---|---|---|---|---|---|---|
| pn_inv4 | fan-out 1 (Y0 to the next stage, Y1 to Y3 open) | tt | 57.8 uA | 160 pA | 28.9 uA | 43.9 | no full swing (input 0.07 to 0.17 V, output 1.20 to 1.20 V) | 2.68 |
| pn_inv4 | every drain loaded (Y0 to the next stage, Y1 to Y3 to side loads) | tt | 57.8 uA | 152 pA | 28.9 uA | 45.4 | no full swing (input 0.07 to 0.15 V, output 1.20 to 1.20 V) | 2.79 |
| sg13g2_inv_1 | fan-out 1 | tt | 51.6 pA | 45.0 pA | 48.3 pA | 8.6 | 42.4 | 0.22 |
| sg13g2_inv_1 | fan-out 4 (next stage and 3 side loads) | tt | 113 pA | 45.0 pA | 78.9 pA | 22.0 | no full swing (input -0.02 to 0.11 V, output 1.20 to 1.20 V) | 1.51 |
| pn_inv4 | fan-out 1 (Y0 to the next stage, Y1 to Y3 open) | ss | 37.7 uA | 513 pA | 18.8 uA | 27.6 | no full swing (input 0.07 to 0.09 V, output 1.08 to 1.08 V) | 2.39 |
| pn_inv4 | every drain loaded (Y0 to the next stage, Y1 to Y3 to side loads) | ss | 37.7 uA | 511 pA | 18.8 uA | 28.9 | no full swing (input 0.07 to 0.09 V, output 1.08 to 1.08 V) | 2.53 |
| sg13g2_inv_1 | fan-out 1 | ss | 126 pA | 436 pA | 281 pA | 6.9 | 30.1 | 0.29 |
| sg13g2_inv_1 | fan-out 4 (next stage and 3 side loads) | ss | 138 pA | 436 pA | 287 pA | 17.3 | no full swing (input -0.01 to 0.00 V, output 1.08 to 1.08 V) | 1.87 |

The `inj_bias` instance draws 153 uA at tt and 97.8 uA at ss from its own supply for the whole chain.

## Area

| cell | size (um) | area (um2) | from |
|---|---|---|---|
| pn_inv4 | 5.760 by 3.780 | 21.77 | lef/pn_inv4.lef |
| sg13g2_inv_1 | 1.44 by 3.78 | 5.44 | $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef |

The area of `inj_bias` is not included, because one instance serves a row region.

## Hand figure for the rise

The rise of a PN node is the injector's current into the next input. The hand figure for the rise of stage 4 (`pn_inv4`, every drain loaded, tt) is the charge Q that the node takes from its low level V_L to 50% of VDD over the mean injector current I on the same swing. Q comes from a separate run of the same node (the drain of stage 4, the wire and the input of stage 5, whose drains drive side loads), with the driver and the receiving injector both off and a source ramping the node from V_L to 50% over the measured rise delay. It therefore holds the gate and junction charge of the devices, the Miller charge of stage 5 and the wire. The node capacitance is Q over that swing. The extracted wiring on the node is the sum of the capacitors on A and Y0 in the netlist of `pn_inv4`. I is the mean current of an injector whose input is swept at DC from V_L to 50%.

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
| measured rise delay | 38.9 ps |
| hand figure over measurement | 1.31 |
| node level when the input crosses 50% | 0.247 V |
| hand figure from that level, C (50% - that level) / I | 34.0 ps |

The hand figure agrees with the measurement within a factor of 2. The measured delay starts when the input crosses 50%, and by then the node has already left V_L, because the driver of stage 4 lets go while its input is still falling. From that level the same charge and current give the second figure, which leaves out the injector current that the driver still sinks at first. The measured rise delay lies between the two figures.

## Misses

None.

## Run

| cell | devices in the extracted netlist |
|---|---|
| pn_inv4 | 4 sg13_lv_nmos w=0.65u l=0.13u, 1 sg13_lv_pmos w=1u l=0.25u |
| inj_bias | 1 rppd w=0.5u l=3.75u, 1 sg13_lv_nmos w=0.3u l=0.13u, 1 sg13_lv_nmos w=5.45u l=0.32u, 1 sg13_lv_pmos w=2u l=0.55u, 1 sg13_lv_pmos w=2u l=0.25u, 1 sg13_lv_pmos w=1u l=0.25u |
| sg13g2_inv_1 | 1 sg13_lv_nmos w=0.74u l=0.13u, 1 sg13_lv_pmos w=1.12u l=0.13u |

These figures were written by `tclsh tcl/bench/chain.tcl build/compare/extracted build/compare/run doc/comparison.md` at commit 54c32df, and the working tree was clean. The netlists in build/compare/extracted come from `signoff extract` (`make compare` runs it before the bench). The simulator was ngspice-45, one thread a run.

# Sensed non-overlap does not fit a half period at ss

We tried two break-before-make pre-drivers that hold each switch off until the other one has turned off. Every figure here comes from single-bridge transients on the schematic, with a 0.7 V rail behind 8 ohm and 100 pF, a 20 ohm load through 100 pF, and the input driven through the mux output model. Dead time is taken at 0.4 V of gate drive, with the high-side gate taken against ground on its falling edge.

## Gate sensing

Each final driver's pfet was driven by a nand of its command and a small inverter on the opposite switch gate, so that it turned on only once that gate had fallen through the inverter's threshold. The loop from the opposite gate through the sense inverter, the nand and the 0.18 um pfet driver took about 105 ps at tt, at about 45 ps a stage. That leaves only a runt of the 208 ps half period for the gate itself. Depending on small changes in sizing, one gate or the other never passed 0.3 V at tt, and at ss neither design point reached full swing on both gates.

## Driver-input interlock

The next version took the interlock one stage earlier. The high-side pfet driver's nand waits for `ldb`, the input of the low-side nfet driver, and the low side waits for `hpb` in the same way. Both commands were taken one stage from `b`, the high side through a transmission gate and the low side through an inverter, so that the two paths matched in depth. With the first cut's 480 um and 340 um switches this ran at 8.4 mA on `vdda` at tt with dead times of 29 ps and 26 ps, and 19 ps and 16 ps at ff, with no overlap.

Scaled to 0.85 of that size for 7 mA at tt, the dead times were 26 ps and 23 ps at tt and 14 ps and 11 ps at ff, but the load took 2.0 mW at the fundamental against 2.9 mW for the committed pre-driver in the same deck. The rail power fell from 3.7 mW to 2.2 mW, so most of the loss is fundamental, not shoot-through. During the dead time the resistive load pulls the switch node towards its mean, and the smaller gate drivers also slow the turn-on.

At ss, -40 C, 1.71 V the high-side gate peaked at 0.9 V. The high side can turn on only after `ldb` rises, its nand falls and the pfet driver lifts 0.75 pF of gate, about 100 ps for that last step alone. Together this comes close to the half period, so the gate pulse is swallowed. A random search over 70 sizings (every pre-driver stage, the driver pfet ratio and a switch scale of 0.7 to 0.9, under the 7 mA limit at tt) found no point with both gates at full swing at ss. The best kept the high-side gate above 0.9 V for 71 ps and gave 0.6 mW.

## Status

The design went back to the first cut's pre-driver (see the note on switch gates overlapping). A sensed non-overlap needs a faster loop than three loaded stages at 2.4 GHz. Options are fewer, smaller final stages with a smaller high-side switch, which costs switch resistance, or a bootstrapped high side whose gate swing is set by the rail rather than by `vdda`.

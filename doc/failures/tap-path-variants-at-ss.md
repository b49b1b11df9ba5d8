# Tap path variants that missed at ss

The tap path has to carry the mux output's duty to the detector within about 1 % at every code. At ss, -40 C and 1.71 V the pfets are close to threshold, and every node whose rising edge is slow falls short of the rail on the narrow pulses at code 0 or code 31. A node that does not settle stretches the spread of the duty over the codes. The variants below were run in a scratch copy of bench trim_span at ss (schematic, on e4c0f55 with the variant's sizes), with crossings at half supply at codes 0, 16 and 31 beside the bench's own figure, the tap's mean within its swing. In that copy the first cut gave a spread of 12.21 % at the mux output, 15.58 % at `b` and 22.17 % at the tap by its mean, and `tq` reached only 1.46 V on the short high pulse at code 0.

## Wider devices in the old split

The nand went to 4/6 and the `tq` inverter to 4/10, and the inverter and transmission gate of the split were cut to 3/6, with the 8/16 tap drivers kept. The spread at the tap fell to 17.30 % by its mean, and the mid code fell to 45.12 %. A second try with a 5/8 nand, a 5/15 `tq` inverter, a 3/9 split and 8/24 drivers, and with the input and shared stages at 2/6 and 6/16, gave 16.33 % and 43.02 %. In both, `tq` still carried a tap driver's gate through the transmission gate and did not reach the rail at code 0 (1.62 V and 1.64 V). Every stage also had its rising edge later than its falling one, and the offsets no longer cancelled between stages. Neither was kept. The split is now buffered once more on each side, so that `tq` drives only two small stages.

## Tap at the input stage's output

Taking the nand from `a` instead of `b` would have left the shared stage's spread out of the tap. The 4/6 nand on `a` slowed the 2/4 input stage so much that `a` alone spread by 16.95 % against 13.83 % before, and the tap's mean by 18.49 %, against 17.30 % with the same tap path on `b`. It was not kept, because the input stage has no room for more load.

## Much wider input stage

A 2/8 input stage with a 5/20 shared stage cut the spread added between the mux output and `b` from 2.59 % to 1.89 % against the 2/5 and 5/16 now used. The mux output then drives 10 um of gate instead of 7, and its own spread grew from 12.30 % to 12.59 %. The tap's mid code fell to 43.72 %, so the rest of the path would have needed centring again. It was not kept, because it adds 3 um more to the load that the driver's mux and chains were sized for, for about 0.7 % of spread.

## Two-to-six transmission gate

The first buffered split had a 2/6 transmission gate, a 2/6 inverter and 8/28 tap drivers. In bench trim_span at ss (schematic, working tree over e4c0f55 with these sizes) the step met its row at 0.576 % (2.40 ps), with the mid code at 49.61 %. In bench half_bridge_load at ss on the same tree, though, `tap_b` rose 20.8 ps after `tap` fell, and the two taps' duties added up to 94.5 %. With the inverter at 3/12 and the second stages of the split at 4/12 the skew came down to 13.8 ps, but in the scratch copy the tap's mid code was then 49.57 % at ss and 50.69 % at ff, too close to the row's limit at ff. The gate's slow rising edge at ss was the cause. A 2/10 gate removes most of the difference between ss and ff, and 12 um nfets in the tap drivers bring both corners back to the mux output's duty.

## A balanced shared stage for both the taps and the power paths

The tap path first carried the duty by making the shared stage itself balanced at ss (5/16 um against 6/12 um, with a 2/5 um input stage). The chain's largest step at the tap came to 0.58 % at ss in bench trim_span, but in half_bridge_load the spread of the source crossing between loads at ss went from 1.53 ps to 3.36 ps, because the faster rising edge of `b` reaches the low side's turn-off sooner and cuts the gate overlap at the switch node's rising edge from 33.4 ps to 29.9 ps (runs on 04d85d7, schematic). Taking the overlap back with a weaker nor nfet (5 um to 4 um) held the crossing to 0.41 ps at ss but raised the rail power at 0.7 V and 20 ohm by 15 % at tt (6.42 mW against 5.59 mW) in a copy of that bench. So the taps now take their own copy of `b` from a small stage beside the shared stage, which keeps the 6/12 um shared stage and the first cut's switch-node timing. The tap drivers were centred again for it.

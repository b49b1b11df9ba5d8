# Trim switches stopped conducting near mid-supply at ss

## Cause

We tried the symmetric chain of two identical skewed stages (a trimmed one and one held at mid code, with a gate between them), each with a short res_high_po pull-down and a strong pfet pull-up, and moved the array to a transmission-gate switch so that the plates would follow the node rail to rail. In a one-stage deck driven from the LO through two inverters, schematic, the stage stopped tracking its code at ss.

The plates lag the node because, at ss, -40 C and 1.71 V, the nfet's threshold with its body effect and the pfet's threshold add up to about the supply. With the node near the sense inverter's trip point neither half of the gate is on hard. We stepped the node from 1.71 V to 0.45 V in 10 ps at ss. The 16-unit plate then took 54 ps to reach 1.0 V with one 0.42 um nfet and one 0.42 um pfet a unit. It took 17 ps with a 1 um nfet and two 0.42 um pfets, and 10 ps with lvt devices (1 um nfet, 1 um by 0.35 um pfet). The edge the array is meant to time has passed by then.

| Array switch a unit | Unit | Mean step tt / ss / ff (ps) | Node before slow edge, code 31, ss | Step 0 to 1 / 15 to 16, ss (ps) |
|---|---|---|---|---|
| 0.42 um nfet, 0.42 um pfet | 1 um | 1.73 / 1.81 / 1.53 | 1.54 V | 2.27 / 0.82 |
| 0.42 um nfet, 0.42 um pfet | 1.5 um | 1.42 / 1.74 / 1.62 | 1.58 V | 1.19 / 1.44 |
| 1 um nfet, two 0.42 um pfets | 1 um | 2.98 / not monotonic / 2.29 | 1.54 V | 5.36 / -2.86 |
| 1 um lvt nfet, 1 um lvt pfet | 1 um | 3.60 / not monotonic / 2.62 | 1.54 V | 7.13 / -8.79 |

The stage had a 257 ohm resistor (2.85 by 1 um), an 8 to 10 um nfet and a 16 to 24 um pull-up. The wider and lvt switches put so much diffusion and gate capacitance on the node that it no longer reached the rail before the next slow edge at ss, and the step between codes 15 and 16 went negative. With the small switches the step barely moved between corners (1.74 ps at ss against 1.62 ps at ff for the 1.5 um unit) because the discharge is limited by the nfet's saturation current rather than by the resistor. The array still loaded the edge by less than its units. Its msb step was smaller than 16 lsb steps, and the node did not recharge.

## Fix

None yet, and the latch chain and the nfet-switched array stay in the design. The two-stage chain needs an array whose plates follow the node within a few picoseconds at ss without adding more fixed capacitance than the units themselves. Two routes are open. The first is a bottom-plate switch to ground, whose nfet sees the full gate drive, with each unselected plate held so that it cannot be driven below ground. The second is a slow rising edge with nfet switches and a sense inverter that trips below vdda less the switch's threshold at ss.

The chain now has an array of its own, with MOS units whose plates are switched to ground and held up by a long pfet when unselected, which takes the first route (note on the duty trim range of the chain). The LO buffer keeps the nfet-switched MIM array.

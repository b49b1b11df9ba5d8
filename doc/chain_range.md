# Duty trim range of the chain

The chain's array must give at least +-5 % of the period at ff (41.7 ps over 31 steps, 1.34 ps a step) with no step above 0.6 % at ss (2.5 ps). Both hold only if the step grows by at most 2.5 / 1.34 = 1.86 times from ff to ss. That ratio is set by how the trimmed edge is timed, not by the unit, so we look at the stage first and choose the unit afterwards.

## What moves the step between corners

In an RC stage the step follows the resistor and the MIM. Measured in an operating point on the schematic, a res_high_po of 2.85 by 1 um is 257, 285 and 227 ohm at tt, ss and ff, so the resistor alone moves 1.26 times between ss and ff. The capacitor adds its own spread, and the first chain, whose delay element is resistor-dominated, showed 1.8 to 2.9 times. A stage with a short resistor (about 260 ohm) and an 8 to 10 um nfet is limited by the nfet's saturation current instead. In the one-stage deck its mean step was 1.42, 1.74 and 1.62 ps at tt, ss and ff with a 1.5 um unit, only 1.07 times from ff to ss. That covers +-6 % at ff (50.3 ps) at a mean step of 1.74 ps at ss. So five binary bits can give both figures, and the ratio is not what limits the chain.

## What limits it

Two things do, both at ss. The units must follow the node as it crosses the sense inverter's trip point. At 1.71 V and -40 C a transmission gate is barely on there, and a lone nfet leaves the plate at vdda less its threshold, which is below mid-supply. The other is time. At code 31 the trimmed node must fall past the trip point and recharge to the rail within a half period (208 ps), which with the present switches it does not (1.58 V of 1.71 V before the next slow edge). The measurements are in the failure note on the trim switches' dead zone.

## Choice of unit

Once the switch conducts through mid-supply, we would size the unit for the span at ff and let the step at ss follow, because the step ratio of a current-limited stage leaves margin on the step (1.74 ps mean against 2.5 ps). A span short of +-5 % cannot be recovered by calibration, while a step below 2.5 ps only costs resolution. All figures here come from the schematic, in the one-stage development deck driven from the LO through two inverters, not from the trim_span bench.

## Present chain in the trim_span bench

The latch chain stays in place for now. The trim_span bench on the schematic gives the figures below (one run a corner, LO at 50 %, both buffers and the chain at the same code). The duty at the mux output is taken from crossings at half the supply. The tap's figure is its mean within its own swing, as the detector averages it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty at mid code, mux output (%) | 44.2 | 43.6 | 44.6 |
| Duty at mid code, tap (%) | 38.3 | 38.1 | 40.3 |
| Span at the tap (% of period) | 4.9 | not toggling at the top codes | 3.6 |
| Largest step at the tap (ps) | 1.43 | not toggling at the top codes | 1.21 |
| Monotonic | no | no | no |
| Chains and mux, mA | 3.40 | 2.94 | 3.75 |

The mux output sits about 6 % of the period below 50 % at every corner, and the pre-driver takes another 4 to 6 % off by the tap, so the mid-code offset is set by the latch's extra gate and by the pre-driver rather than by the array.

# Duty trim range of the chain

The chain's array must give at least +-5 % of the period at ff (41.7 ps over 31 steps, 1.34 ps a step) with no step above 0.6 % at ss (2.5 ps). Both hold only if the step grows by at most 2.5 / 1.34 = 1.86 times from ff to ss. That ratio is set by how the trimmed edge is timed, not by the unit, so we look at the stage first and choose the unit afterwards.

## What moves the step between corners

In an RC stage the step follows the resistor and the MIM. Measured in an operating point on the schematic, a res_high_po of 2.85 by 1 um is 257, 285 and 227 ohm at tt, ss and ff, so the resistor alone moves 1.26 times between ss and ff. The capacitor adds its own spread, and the first chain, whose delay element is resistor-dominated, showed 1.8 to 2.9 times. A stage with a short resistor (about 260 ohm) and an 8 to 10 um nfet is limited by the nfet's saturation current instead. In the one-stage deck its mean step was 1.42, 1.74 and 1.62 ps at tt, ss and ff with a 1.5 um unit, only 1.07 times from ff to ss. That covers +-6 % at ff (50.3 ps) at a mean step of 1.74 ps at ss. So five binary bits can give both figures, and the ratio is not what limits the chain.

## What limits it

Two things do, both at ss. The units must follow the node as it crosses the sense inverter's trip point. At 1.71 V and -40 C a transmission gate is barely on there, and a lone nfet leaves the plate at vdda less its threshold, which is below mid-supply. The other is time. At code 31 the trimmed node must fall past the trip point and recharge to the rail within a half period (208 ps), which with the present switches it does not (1.58 V of 1.71 V before the next slow edge). The measurements are in the failure note on the trim switches' dead zone.

## Choice of unit

Once the switch conducts through mid-supply, we would size the unit for the span at ff and let the step at ss follow, because the step ratio of a current-limited stage leaves margin on the step (1.74 ps mean against 2.5 ps). A span short of +-5 % cannot be recovered by calibration, while a step below 2.5 ps only costs resolution. All figures here come from the schematic, in the one-stage development deck driven from the LO through two inverters, not from the trim_span bench.

## Present chain in the trim_span bench

The latch chain stays in place for now. The trim_span bench gives the figures below (schematic, signoff run of `.ci/run` on b067727, LO at 50 %, both buffers at mid skew code, the tap taken at the half bridge's shared stage `b`). The duty at the mux output and the tap's duty at mid code are taken as in the bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty at mid code, mux output (%) | 44.2 | 43.6 | 44.6 |
| Duty at mid code, tap (%) | 42.9 | 37.6 | 45.2 |
| Duty at codes 0 and 31, tap (%) | 33.9 and 48.0 | no carrier at the top codes | 40.5 and 47.6 |
| Span at the tap (% of period) | 14.1 | not measured | 7.1 |
| Largest step at the tap (ps) | 3.0 | not measured | 1.6 |
| Monotonic | yes | not measured | yes |
| Chains and mux, one branch (mA) | 3.40 | 2.94 | 3.75 |

The mux output sits about 6 % of the period below 50 % at every corner, so the mid-code offset is set by the latch's extra gate rather than by the array, and at tt and ff the duty at the tap does not reach 50 % at any code.

# Step at the tap at ss

## Cause

The trim_span row for the largest step (at most 2.5 ps at ss) is taken at the half bridge's tap. In that bench on de60141 (schematic) the chain's largest step at the mux output is 2.05 ps at ss, but the largest step at the tap is 4.97 ps, between codes 30 and 31.

The half bridge's input stage and tap path scale a change in duty at ss. In a scratch copy of the bench with crossings taken along the path at ss, the duty was as follows (the input stage's output `a` by its low time):

| Code | Mux output (%) | `a` (%) | `b` (%) | `tq` (%) | Tap, crossings (%) | Tap, bench (%) |
|---|---|---|---|---|---|---|
| 0 | 43.51 | 45.69 | 40.33 | 38.71 | 35.15 | 37.74 |
| 16 | 50.68 | 53.54 | 49.39 | 51.75 | 48.61 | 49.26 |
| 31 | 56.59 | 60.53 | 57.01 | 64.55 | 63.16 | 62.44 |

Over the codes the mux output moves by 13.1 % and `tq` by 25.8 %, most of it between `b` and `tq`. The tap's steps are about 1.5 times the chain's at the low codes and 3.4 times at the top one.

## What was tried

- The chain as built. Its mean step at the mux output is 1.76 ps at ss against 1.55 ps at ff, and the largest 2.05 ps, which meets the row at the mux output and not at the tap.
- A 6/12 um output inverter, for sharper edges into the bridge's input stage. In the scratch bench at ss the mux output moved to 54.27 % at mid code, and the tap gave 83.70, 82.04 and 81.21 % at codes 29, 30 and 31, no longer monotonic.
- A 4 by 0.5 um discharge nfet, so that the step is the same at ss and ff. The span at the mux output came to 12.21 % at ss and 12.31 % at ff, but the tap's steps at ss were still 3.25 ps from code 15 to 16 and 3.5 ps from code 30 to 31. The trimmed element's sense inverter then fired only 9 ps before its recharge began at code 31 at ss, against 22 ps, so this was not kept.

A chain step small enough for the tap at ss, about 0.74 ps at the top code, would bring the mean step at ss to about 0.9 ps and the span at ff to about 6 % of the period at the mux output, against the 10 % needed. The span and the step at the tap cannot both be met from the chain while the tap path multiplies the step at ss.

## Fix

None in the chain. The figure needs a tap path that carries the duty from the mux output through to the tap within about 1 %, which is the half bridge's part. The step at the mux output, which trim_span now prints as `mux_step_max_ps`, meets the budget at every corner.

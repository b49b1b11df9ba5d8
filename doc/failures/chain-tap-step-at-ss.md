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

None in the chain. The tap path in the half bridge was redesigned so that it carries the duty from the mux output through to the tap. Its stages had pfets at most twice their nfets and fanouts of 3 to 4, and at ss, -40 C the pfets are near threshold. In the same scratch bench at ss on e4c0f55 (schematic, the half bridge as on 625e0c2) the rising edges at code 31 took 59 ps from 20 to 80 % at `a`, 65 ps at `b` and 90 ps at `tq` against 41 to 62 ps for the falling ones, and on the narrow pulses `a` (at code 31), `b` and `tq` (at code 0) stopped short of the rail at 1.63, 1.67 and 1.46 V. `tq` also carried the tap_b driver's gate through the transmission gate.

The input stage is now 2/5 and the shared stage 5/16, for faster rising edges at `a` and `b`. In the tap path every stage has a pfet two to five times its nfet at a fanout of about 2, and each side of the complement split is buffered once more, so `tq` drives only two small stages. A 2/10 transmission gate keeps the mid-code duty the same at ss and ff, and 12/28 tap drivers centre it on the mux output. The tap is now driven from the gate side and `tap_b` from the inverter side. The sizes and their reasons are beside the devices, and the variants that missed are in the note "Tap path variants that missed at ss".

In the scratch bench at ss (schematic, commit 04d85d7) the duty is now as follows:

| Code | Mux output (%) | `a` (%) | `b` (%) | `tq` (%) | Tap, crossings (%) | Tap, bench (%) |
|---|---|---|---|---|---|---|
| 0 | 43.44 | 44.37 | 42.46 | 45.36 | 40.74 | 41.58 |
| 16 | 50.27 | 51.83 | 50.68 | 54.42 | 50.13 | 50.32 |
| 31 | 55.74 | 58.14 | 57.35 | 61.53 | 57.87 | 57.44 |

Bench trim_span on commit 04d85d7 (schematic) gives these figures:

| Figure | ss_m40C_1v71 | tt_27C_1v80 | ff_85C_1v89 |
|---|---|---|---|
| `duty_mux_mid_pct` (%) | 50.27 | 49.80 | 49.92 |
| `chain_duty_mid_pct` (%) | 50.32 | 49.99 | 50.39 |
| `mux_span_pct` (% of period) | 12.30 | 12.97 | 11.98 |
| `chain_span_pct` (% of period) | 15.86 | 14.09 | 12.24 |
| `mux_step_max_ps` (ps) | 1.90 | 1.98 | 1.85 |
| `chain_step_max_ps` (ps) | 2.43 | 2.12 | 1.88 |
| `chain_step_max_pct` (% of period) | 0.582 | 0.510 | 0.451 |

The mid code at the tap is within 0.5 % of the mux output at every corner, and the step row is met at ss with 0.018 % of the period to spare. The path still stretches the span by 1.29 times at ss, 1.09 at tt and 1.02 at ff. Most of what is left at ss comes from the input and shared stages (12.30 % at the mux, 14.88 % at `b`), whose loads are the mux's and the power path's, so the tap's duty follows the mux output within about 2 % at the end codes at ss rather than 1 %.

Bench xor_sign on 04d85d7 (schematic) now measures the XOR's swing in every case at ss, and `xor_swing` is 1.058 of the supply at ss, 1.042 at tt and 1.031 at ff. The high time's slope against input delay is 3.02 at tt and 2.54 at ff. At ss the runs with 10 ps of delay still merge two pulses, with 634 ps of high time against 161 ps. The taps' duty in bench half_bridge_load, from the ideal 50 % source, is as follows (the first column from the same bench on e4c0f55, with the half bridge as on 625e0c2):

| Figure | ss, before | ss, 04d85d7 | tt, 04d85d7 |
|---|---|---|---|
| `tap_duty_pct` (%) | 53.54 | 51.14 | 52.79 |
| `tap_b_duty_pct` (%) | 42.70 | 45.26 | 46.02 |
| `tap_skew_ps` (ps) | 12.56 | 12.66 | 4.87 |
| `idd_cal_ma` (mA) | 10.41 | 11.09 | 12.57 |
| `taps_toggle` | 1 | 1 | 1 |

The tap path costs about 0.7 mA more while `cal` is high. The faster shared stage also moves the switch timing that the power path takes from `b`. In bench half_bridge_load on 04d85d7 `source_phase_spread_ps` is 3.36 ps at ss against 1.53 ps before, and 0.06 ps at tt. In a scratch copy of that bench at ss and a 0.7 V rail (schematic), the new tap path with the old 2/4 input stage and 6/12 shared stage gives 1.41 ps, so the change comes from the shared stage's edges and not from the taps. The power path has to be balanced again against the new `b`.

With slow transistors and low passives (bench trim_span at the crossing corner `ss_m40C_1v71_low_rc`, 04d85d7, schematic) the mid code is 50.27 % at the mux and 49.96 % at the tap, against 50.69 % and 48.65 % on de60141, and the largest step at the tap is 2.43 ps (0.582 % of the period).

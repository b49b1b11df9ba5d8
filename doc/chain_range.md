# Duty trim range of the chain

The chain's array must give at least +-5 % of the period at ff (41.7 ps over 31 steps, 1.34 ps a step) with no step above 0.6 % at ss (2.5 ps). Both hold only if the step grows by at most 2.5 / 1.34 = 1.86 times from ff to ss, less whatever the largest step exceeds the mean by. Code 16 must also land at 50 % at every corner, because calibration trims I+ and Q+ about it.

## How the chain times its edges

Each chain has two identical delay elements, one on each buffered LO phase. An element's input gate turns the falling edge of its phase into a rising `start`, which lets a narrow nfet discharge the timed node through the array. A sense inverter fires when the node crosses its trip point. The element on `in_b` drives the output node `q` high through a pfet, and the element on `in` drives it low through an nfet. Both elements time from falling edges of matched buffers, so the buffers' own duty (53 to 55 %) drops out, as in the latch chain before it.

The fixed element carries the same array as the trimmed one, held at code 16. At mid code the two elements are then the same circuit with the same load, and their delays cancel at every corner whatever the ramp and the sense inverter do.

What is left is the gate between each element and `q`. The high side needs an active-low signal, and two like events cannot give opposite edges through the same number of static gates, so the set side runs through a nand with `en` and the reset side through a transmission gate of about the nand's delay. The output node is driven only while an element has fired and is held by a weak keeper between times. Sizing the two sides of `q` and its two output inverters then set the balance. In the first cut these stages were slow, and their rise and fall delays moved the mid-code duty from 46.5 to 50.4 % over the corners (failure note on slow output stages in the driven chain).

## What moves the step between corners

In an RC stage the step follows the resistor and the MIM. A 1 um MIM, the smallest the rules allow, is 3.46 fF at high capacitors and 1.98 fF at low ones, 1.75 times apart, so a MIM array alone uses up the ratio above. The array's units are now nfet gates (0.42 by 0.5 um), whose oxide moves by about 4 % either way.

The discharge is an nfet in saturation. In a one-element scratch deck (schematic, the element driven through two inverters and the input gate) a minimum-length 2 um nfet gave a mean step of 1.63, 1.74 and 1.41 ps at tt, ss and ff, 1.23 times from ff to ss. A 3 by 0.3 um nfet gains more from the cold at ss and gave 1.65, 1.63 and 1.55 ps. At 4 by 0.5 um the step was the same at ss and ff (1.60 and 1.62 ps), but the element's delay at code 31 grew by 11 ps at ss, which the timing below cannot spare. In the chain the rest of the path adds some spread, and the mean step at the mux output is 1.75, 1.76 and 1.55 ps at tt, ss and ff.

Each group's plate is switched to ground by an nfet whose gate is its bit, and held up by a long weak pfet when the bit is low. A selected unit then loads the node over its whole swing at every corner, which the top-plate nfet switch of the LO buffer's array does not do at ss (failure note on the trim switches' dead zone). An unselected plate floats up with the node, so the unit's channel never forms.

## What limits it

Time at ss. At code 31 the trimmed node's ramp and its sense inverter must finish before the rising edge of `in` pulls `start` down and starts the recharge. When the two met, the top steps grew to 3.4 ps at the mux and the carrier nearly stalled (failure note on the trimmed edge meeting its own recharge at ss). With 10 um input-gate pfets, the sense inverter fires 22 ps before `start` falls at code 31 at ss (scratch deck, de60141).

The tap path. The half bridge's stages from its input to the tap multiply a change in duty at ss by about 1.5 at the low codes and by 3.4 at the top one, so the step at the tap is not the chain's step there. The failure note on the step at the tap at ss gives the stage-by-stage figures and what was tried.

## Load on the mux output

The balance at mid code depends on the load after the mux, because the rising edge through the output inverter and the mux slows more with load than the falling one. In a scratch copy of the trim_span bench on de60141 (schematic, code 16), 10 fF more on the mux output moved its duty by -1.06, -2.31 and -0.58 % at tt, ss and ff. The driver_timing bench, which has that much more wire on the mux output, gives 48.7 % at tt. A 4/10 um output inverter with 8 um pfets in the mux cut the shift to -0.42, -1.17 and -0.22 %, but the half bridge's tap path then moved the tap's duty at mid code to 52.1 to 54.4 %, so it was not kept. The chain is balanced for the half bridge's input stage and 10 fF of wire, and should be checked again once the core's extracted wire load on the mux output is known.

## Present chain in the trim_span bench

Figures from the trim_span bench (schematic, commit de60141, LO at 50 %, both buffers at mid skew code, the tap taken at the half bridge's shared stage). The mux output is the chain's own figure; the tap adds the half bridge's input stage and tap path. The inverted chain's case is measured at the mux alone, because the detector's first section starts from the other level there and has not settled within the window.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty at mid code, mux output (%) | 49.93 | 50.68 | 49.98 |
| Duty at mid code, tap (%) | 49.81 | 49.27 | 50.83 |
| Inverted chain at mid code, mux output (%) | 49.41 | 50.03 | 49.55 |
| Duty at codes 0 and 31, mux output (%) | 43.10 and 56.08 | 43.51 and 56.59 | 44.15 and 55.66 |
| Duty at codes 0 and 31, tap (%) | 41.07 and 57.93 | 37.74 and 62.44 | 44.22 and 57.25 |
| Span at the mux output (% of period) | 12.98 | 13.08 | 11.51 |
| Span at the tap (% of period) | 16.86 | 24.71 | 13.04 |
| Largest step at the mux output (ps) | 1.98 | 2.05 | 1.82 |
| Largest step at the tap (ps) | 2.53 | 4.97 | 2.04 |
| Monotonic, mux output and tap | yes | yes | yes |
| Carrier at every code | yes | yes | yes |
| Chains and mux, one branch (mA) | 1.32 | 1.21 | 1.45 |

The largest step at the mux output is the one from code 15 to 16 at every corner, about 15 % above the mean, because each group's switch and hold add a little fixed load that the larger groups share over more units. All rows of the trim_span bench are met at every corner except the step at the tap at ss. In the same bench on 4a25669 the latch chain gave 44.2, 43.6 and 44.6 % at the mux at mid code, lost its carrier at the top codes at ss, and drew 3.40 mA at tt.

The input gates now present 8 um of nfet and 10 um of pfet to each buffer, against 16 and 12 um before. In the skew_span bench (schematic, commit 7fb1d3d, the same input gates as de60141) the skew step was 1.867 ps at tt and 2.639 ps at ss against 1.877 and 2.632 ps with the latch chain, and the span 45.4 and 60.1 ps against 44.8 and 59.0 ps. One buffer drew 1.40 and 1.29 mA against 1.47 and 1.35 mA.

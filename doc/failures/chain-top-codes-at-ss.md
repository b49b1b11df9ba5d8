# The trimmed edge met its own recharge at ss

## Cause

In the trim_span bench at ss on 4d6c678 (schematic) the chain toggled and was monotonic at every code, but its step at the mux output grew near the top. It was 1.8 to 2.0 ps up to code 26, then 2.36, 2.51, 2.88 and 3.42 ps from code 27 to 31, and the step at the tap reached 21.7 ps at code 31.

A scratch copy of the bench with probes on the trimmed element at ss showed why. Its input gate raised `start` 60.5 ps after `in` fell, and at code 31 the sense inverter's output crossed half supply 224 ps after `in` fell. By then `in` had risen again (210 ps) and `start` was already falling through 1.5 V (224 ps), so the element's pfet began to recharge the node while the sense inverter was still switching, and each further unit delayed its edge by more than the last.

## Fix

The input gates' pfets went from 6 to 10 um (7fb1d3d), which leaves each buffer 8 um of nfet and 10 um of pfet, still below the 16 and 12 um of the latch chain's gates. In the bench at ss on 7fb1d3d the largest step at the mux output was 2.18 ps, from code 15 to 16, and in a scratch sweep of the same chain the steps from code 27 to 31 were 1.65 to 1.76 ps. After the discharge nfet was lengthened (de60141), the sense inverter fires 22 ps before `start` falls at code 31 at ss, and a longer discharge that would have cut this to 9 ps was not kept (note on the step at the tap at ss).

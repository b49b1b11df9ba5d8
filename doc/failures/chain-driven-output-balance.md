# Slow output stages moved the driven chain's mid-code duty over corners

## Cause

The first cut of the chain on two matched delay elements drove its output node `q` with a 4 um pfet and a 2 um nfet, held it with a keeper of 0.42 by 0.5 um devices, and buffered it with a 1/2 um and a 3/6 um inverter. In a scratch copy of the trim_span bench on 4a25669 with the new chain (schematic, code 16), the mux output sat at 49.06, 46.50 and 50.41 % at tt, ss and ff, and the tap at 48.28, 41.76 and 51.08 %.

The elements themselves matched. The duty at `q` was 48.45, 48.7 and 48.5 % at the three corners, so the spread came after it. At tt `q` took 45 ps to switch `q_b` and `q_b` another 49 ps to switch the chain output. With stages that slow, the difference between their rising and falling delays changed from corner to corner by more than the 1 % that the mux output may move.

## Fix

`q` is now driven by a 6 um pfet and a 3 um nfet, the keeper's devices are 1 um long, and the output inverters are 1.5/3 um and 4/8 um. In the same scratch bench the mux output came to 50.07, 50.20 and 49.98 % at tt, ss and ff. The balance is sensitive to these sizes: widening the first inverter's pfet from 3 to 3.5 um moved the duty at mid code by 2.4 % at tt, so they should not be changed without running trim_span at all three corners.

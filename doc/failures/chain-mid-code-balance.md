# Mid-code balance of the latch chain overlapped set and reset

## Cause

We tried to centre the chain at code 16 at every corner by giving the fixed delay element the mid-code load (its top group switched on), so that both elements match at code 16, and by putting the missing latch gate's delay into the reset path after the sense inverter. Three versions failed in the schematic, in a deck with one chain on two `lo_buffer`s, the mux and the half bridge's first stage, at tt.

- Two inverters with a 2 by 2 um MIM between the trimmed element and the latch held reset high well past the point where the fixed element sets. The trimmed element only clears reset when its array has recharged, which at mid code is about as late as the fixed element fires, so the rising edge of the carrier waited for reset to fall and moved with the code.
- Holding back only the rising edge of reset, with a NOR of a fast and a slowed copy, kept the falling edge prompt, but the small gates now on the trimmed sense inverter loaded it far less than the latch's 26 um input on the fixed side. The trimmed element fired about 27 ps before the fixed one at the same code, the set and reset pulses overlapped, and `q_b` reached only 0.35 to 0.9 V.
- A low-trip sense inverter (strong nfet, weak pfet) spread the step over corners less (1.86 times from ff to ss for the element alone, against 2.9 for the present one), but its weak pfet took 100 to 170 ps to drive the latch input, and its step at ss rose to 3.4 ps for the first unit.

- Clearing each element's output from the other element's input, with a NOR sense gate in place of the sense inverter, did take the recharge out of the prompt edge. In the trim_span bench in a scratch copy of 369af3f the chain became monotonic at tt with 12.9 % of span and a largest step of 2.5 ps, but mid code moved to 41.7 % at the tap, the chain and mux drew 3.8 mA, and at ss the carrier was lost at some codes, so the change was not kept.

## Fix

None yet, and the chain stays as it was. A balanced chain needs the fixed and trimmed sense inverters to see the same load, and the extra delay on the reset path has to sit where it cannot hold reset into the set, for example by clearing reset from the element's input rather than from its recharged node. Its present figures, with the tap now taken at the half bridge's shared stage, are in the note on the duty trim range of the chain.

The latch chain was later replaced by two matched elements that drive the output node from either side, the fixed one carrying the trimmed one's array at code 16, with a transmission gate against the set side's extra nand (note on the duty trim range of the chain).

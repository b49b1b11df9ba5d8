# Two matched skewed stages did not centre the chain

## Cause

We tried a chain of two identical skewed stages with one gate between them, the first stage's array on the code and the second held at mid code, so that every gate sits once in the path of each output edge and mid code lands at 50 % by construction. The arrays switched each group's bottom plate to ground and held unselected plates at vdda through a weak pfet. Runs were schematic, in scratch decks with one branch's two chains on the first-cut LO buffers, the mux and the half bridge's input stage.

- A chain of this kind passes on the duty of its input, and the LO buffers' outputs were at 53.1, 54.4 and 51.5 % duty at tt, ss and ff. Mid code at the mux output came to 55.1 % at tt and 53.1 % at ff.
- One skewed stage alone moved its delay by 48, 76 and 30 ps over the code at tt, ss and ff (82 to 130 ps at tt). In the chain the duty moved by only 2.3 % at ff where the stage alone gives 7.2 %. The cause of that loss was not found.
- At ss the slow ramp and its sense inverter took 107 to 183 ps, which leaves too little of the 208 ps half period. The chain lost its carrier at mid code.
- One branch drew 2.9 mA on its chains and mux at tt, against 2.5 mA.

## Fix

None yet. The first-cut latch chain stays in the design, with its offset and range on the open list. A centred chain needs duty-preserving LO buffers (gates in identical pairs, or the chain taking the rising edges of both LO phases as the latch chain does) and a symmetric way to combine them, and a skewed stage whose full ramp fits in well under half a period at ss.

# A bottom-plate array of 1 um MIM units did not hold the step

## Cause

The first delay element for the new chain used the bottom-plate array with 1 by 1 um MIM units, the smallest the rules allow, and a minimum-length discharge nfet without a resistor. In a one-element scratch deck (schematic, the element driven through two inverters and the input gate):

- With a 4 um discharge nfet and a 6 um recharge pfet the node reached only 1.17 V before the next discharge at code 31 at ss, so codes 16 and 31 gave the same delay (151.6 ps) and the span at ss was 20.0 ps.
- With a 2 um discharge nfet and a 16 um recharge pfet the step from code 15 to 16 was 7.3 ps at tt against a mean of 2.39 ps, and at ss the sense inverter never fired at code 31, because the node had not come down to its trip point before the recharge began.

Even with both mended, the unit moves from 1.98 fF at low capacitors to 3.46 fF at high ones, 1.75 times, which leaves almost nothing of the 1.86 times that the span at ff and the step at ss allow between them.

## Fix

The chain's array uses nfet gates of 0.42 by 0.5 um as units, whose oxide moves by about 4 % either way. With a 2 um discharge nfet and a 12 um recharge pfet the same deck gave a mean step of 1.64, 1.72 and 1.42 ps at tt, ss and ff, and the node recharged at code 31 at every corner. The cause of the 7.3 ps step with the MIM units was not pursued once the MOS units worked.

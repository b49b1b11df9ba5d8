# Chain designs that lost their pulses at 2.4 GHz

## Cause

A trim unit of 2 by 2 um of MIM is about 9 fF, so a step of about 1.5 ps needs the trimmed edge to be driven hard, and the full array (31 units, 285 fF) then takes a good part of a half period. Three chains failed on this.

- Gates that cut and stretched the pulse (an AND of the input and its trimmed delay, behind a stage that stretched by a fixed delay) left intermediate pulses of half a period less the fixed delay, about 100 ps at tt. The delay elements could not recharge their arrays in that time, and above code 15 the output stopped following the code.
- Two skewed inverters in series, the second holding a fixed array, shortened the pulse into the second stage by the first stage's slow edge. At ss the second stage did not recharge and the output stopped toggling.
- In both, the gate that drove the 40 to 80 um input of a delay element was sized for a small load, and its slow edge ate much of the half period.

## Fix

Each delay element now has a full half period on its input. The chain gates the LO phase and its complement into two identical delay elements, and these set and reset a NOR latch. The fixed element sets the output after the rise of `in`, and the trimmed element resets it after the rise of `in_b`, so the code moves the falling edge alone (the rising edge moves by less than 1 ps over the code at tt). The slow edge of each element discharges through a short poly resistor, about 150 ohm with its nfet. The chain toggles at every code at tt, ss and ff. Its mid-code duty is about 45 % at all three corners, because the set path runs through one more latch gate than the reset path. An offset capacitor on the trimmed node took this back at tt but broke the chain at ss, so it was left out, and the offset stays open.

The latch has since given way to an output node driven from each element's side (note on the duty trim range of the chain), and each element still has a full half period on its input.

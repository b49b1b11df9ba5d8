# Bottom-plate array in the LO buffer spread its step over corners

## Cause

We tried a lower-current `lo_buffer` whose trimmed falling edge came from a skewed stage (an 8 um nfet over 75 ohm of poly, a 16 um pfet pull-up) into a bottom-plate array of 1 um MIM units. Each group's top plates sat on the timed node, and its bottom plates went to ground through an nfet when the bit was set. Runs were schematic, in a scratch deck with both buffers of a branch loaded by two parked chains as in `skew_span`, at codes 0, 1, 7, 8, 15, 16, 17, 23, 24, 30 and 31.

- With each unselected plate held at vdda by an always-on 0.42/2 um pfet, the unselected groups still loaded the edge, and the steps where a larger group took over (7 to 8, 15 to 16) came to 3.1 to 4.6 ps at tt against 1.2 to 1.8 ps within a group. A keeper that only restored the plate while the node was high, gated from the stage's input and scaled with each group, took the extra step out (1.1 to 1.5 ps at every code at tt).
- That buffer drew 0.79 mA at tt at mid code, against 1.47 mA for the present one. But its span was 20.8 ps at ff, short of 24 ps, with a largest step of 2.15 ps at ss, because the step grew 2.37 times from ff to ss.

Two things make that ratio. A 1 um MIM unit is 1.98 fF at ff and 3.46 fF at ss (1.75 times), measured in an ac run, while the discharge itself barely moves: 100 fF fell from the supply to half of it in 31.9 ps at ss and 28.7 ps at ff through the 8 um nfet alone, and 42.5 and 37.4 ps with the 75 ohm resistor. The rest comes from the per-unit delay falling with the code, because the discharge nfet's gate is still rising while the node falls. With ideal capacitors in place of the array the steps at ss fell from 3.73 ps at code 0 to 1.49 ps at code 31, and from 2.54 to 1.83 ps with a strong inverter in place of the gated input stage. Even then the largest step at ss was 2.57 times the mean step at ff, where the two skew rows need at most 2.07. The present buffer gives 2.34 (2.63 ps against 34.9 ps over 31 steps), because its nfet-switched units follow the node over less of the swing at ss than at ff.

## Fix

The units are now nfet gates (0.42 by 0.8 um) on the same bottom-plate switches, whose oxide moves far less between corners than a small MIM, and the timed stage is a plain 5 um nfet without the resistor. The note on the skew trim range gives the figures.

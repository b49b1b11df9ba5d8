# Skew trim range of the LO buffer

The Q buffers' array must cover the skew that calibration has to remove, at ff where its units are smallest, with a step of at most 1.6 ps at ss on the falling edge that the chains use.

## Range needed

We take 5 ps of I/Q skew from the LO, 3 ps for three sigma of mismatch between the I and Q paths, and 4 ps for the extraction asymmetry left once the Q branch carries the core's extracted wire loads. The mismatch figure is an estimate until the duty bench under mismatch measures the Q path against the I path, and the extraction figure will come from the extracted core. The range is then +-12 ps, a span of 24 ps at ff, or 0.77 ps a step over 31 steps. With at most 1.6 ps at ss, the step may grow by at most 2.07 times from ff to ss.

## Buffer

The `lo_buffer` gates the LO with `pd` in a NOR, and the NOR's rising edge starts a timed stage whose falling edge carries the array. The chains fire on the buffers' falling edges, so only that edge is trimmed. A 5 um nfet discharges the timed node in saturation, and a 12 um pfet restores it within the other half period.

The array has five binary groups of MOS units. Each unit is an nfet gate of 0.42 by 0.8 um on the timed node, with its source and drain on the group's plate. A set bit grounds the plate through an nfet, so the unit's oxide loads the node over its whole swing. A clear bit leaves the plate at vdda, where no channel can form under the gate, so the unit adds only its overlap and depletion charge. The plate is restored to vdda only while the stage's input holds the node high, because a keeper that stays on through the timed edge lets the unselected groups load it.

The step then follows the nfet's saturation current and the units' oxide. Between ss and ff the first moves by about 11 % (100 fF from the supply to half of it in 31.9 ps at ss and 28.7 ps at ff, in a scratch deck), and the oxide by a few percent, while a 1 um MIM unit moves 1.75 times (3.46 fF at ss, 1.98 fF at ff). The attempts with MIM units are in the failure note on the bottom-plate array in the LO buffer.

## Figures

From the skew_span bench (schematic, local `signoff run` on 625e0c2, both buffers at one code, each loading one input of each of its branch's two chains):

| Figure | tt | ss | ff |
|---|---|---|---|
| Span, code 0 to 31 (ps) | 36.0 | 34.2 | 36.1 |
| Largest step (ps) | 1.37 | 1.39 | 1.33 |
| Monotonic | yes | yes | yes |
| One buffer at mid code (mA) | 0.69 | 0.62 | 0.77 |

The per-unit delay still falls with the code, from about 1.4 ps at code 0 to 0.9 ps at code 31 at every corner (scratch deck with the same buffer), because the discharge nfet's gate is still rising during the node's fall at the low codes.

# Skew trim range of the LO buffer

The Q buffers' array must cover the skew that calibration has to remove, at ff where its units are smallest, with a step of at most 1.6 ps at ss on the falling edge that the chains use.

## Range needed

We take 5 ps of I/Q skew from the LO, 3 ps for three sigma of mismatch between the I and Q paths, and 4 ps for the extraction asymmetry left once the Q branch carries the core's extracted wire loads. The mismatch figure is an estimate until the duty bench under mismatch measures the Q path against the I path, and the extraction figure will come from the extracted core. The range is then +-12 ps, a span of 24 ps at ff, or 0.77 ps a step over 31 steps. With at most 1.6 ps at ss, the step may grow by 2.07 times from ff to ss.

## Present buffer

The present `lo_buffer` delays both edges with a balanced 8 um and 24 um stage into an nfet-switched array of 2 um units. In the skew_span bench (schematic, signoff run of `.ci/run` on b067727) it gives a span of 34.9 ps at ff, enough for +-17 ps, and a largest step of 2.63 ps at ss, so its step grows about 2.3 times from ff to ss. Shrinking the unit to bring the step at ss to 1.6 ps would cut the span at ff to about 21 ps, short of 24 ps. The same buffer also draws 1.47 mA at tt in that run against the architecture's budget of 0.8 mA, and its array at mid code (148 fF) alone takes about 0.64 mA.

A stage limited by a short resistor and its nfet's saturation current moved its step only 1.07 times between ff and ss in the chain's development deck. That would meet both skew figures with a unit of about 1 um, which also brings the array's current down to about 0.2 mA. It needs the same array switch that conducts through mid-supply at ss, which is still open (see the failure note on the trim switches' dead zone). The buffer stays as it is until that is settled.

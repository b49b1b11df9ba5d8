# Moving the sink cascode's gate did not cut the sink's idle current

## Cause

With the rail high, the sink of 4a25669 still carried a few hundred uA while the replica took nearly its whole set point. We first took this for leakage through the cascode into the sink diode, since with `vcasp` at 0.47 V the cascode turns on at a fold of about 0.9 V and the fold sits only 0.15 to 0.3 V above a rail at 0.45 to 0.7 V. Two gates were tried, schematic scratch runs on the follower of 4a25669 with the standing current at 0.4 uA and 2 kohm in series with the sink gate capacitor.

- The cascode's gate on the rail: at 0.7 V the fold then needs about 1.15 V before the cascode passes current, and `sink_10ma_0p7` in `stability` found no unity crossing at any corner, with M2 at zero current. The overhead in `follower_track` at tt rose from 2.17 to 2.42 mA.
- The cascode's gate on `nbias`: at ss the cascode could not turn on, and `sink_5ma_0p35`, `sink_10ma_0p7` and `reverse_0p01` had no crossing. At tt `rail_at_flip_v` rose to 0.110 V.

A closer look showed the cascode carrying only nA while the rail was high. The sink gate was held up by the capacitor from the rail, as described in the note on the sink gate capacitor.

## Fix

The cascode's gate stays on `vcasp`. The capacitor from the sink gate to the rail was removed instead.

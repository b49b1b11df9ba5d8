# Floor coupled from the magnitude did not speed up leaving zero

## Cause

To lift the floor on g2 only while the magnitude rises, a MIM capacitor was put from `mag` to the gate of the soft floor clamp, so that the floor would follow the magnitude for the first nanoseconds after a dwell. In `follower_track` at tt (schematic, the follower of 4a25669 with the sink changes of the note on the sink gate capacitor and a release device on the sink gate), `zero_exit_ns` went from 2.95 ns to 2.97 ns with 0.2 pF and to 2.97 ns with 0.5 pF. The clamp's gate sits on a node of a few hundred fF, and the floor replica pulls it back, so the floor moved by only part of the magnitude's rise. M2 at the floor is still far below the current it needs, so g2 had the same distance to climb. The capacitor also loads `mag` behind its 500 ohm source, and `follow_lag_ns` rose from 1.60 to 1.67 and 1.84 ns.

## Fix

The capacitor was left out. The floor now compares a replica of M2's current with a reference, which holds M2 at a higher current during the dwell (see the note on the rail stuck at zero after a dwell).

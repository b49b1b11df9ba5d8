# Higher reference for the soft floor clamp broke the reverse case at ff

## Cause

The floor clamp of 4a25669 is a source follower from a fixed gate voltage, the gate voltage of a 160 um replica of M2 at 0.3 uA. With the sink gate capacitor removed and a 0.29 pF Miller capacitor, the Q rail left zero 2.92 ns behind its magnitude in `follower_track` at tt (schematic), against a follow lag of 1.55 ns. The clamp held M2 at 5 uA during the dwell at tt but at 43 uA at ff, because the replica's drain sits at 0.6 V at ff and M2's at 1.9 V.

We raised the reference to 1 uA and to 2.5 uA. `zero_exit_ns` fell to 2.72 and 2.57 ns at tt, and `rail_rss_pp_db` from 0.21 to 0.18 and 0.17 dB. But in `stability` at ff_85C_1v89 the case `reverse_0p01` then had no unity crossing with either reference, since M2 carries only 0.12 to 0.18 mA there and the clamp's exponential tail already conducted.

## Fix

The clamp was replaced by one that compares a replica of M2's current with a reference, so it is either fully on or off, and the zero reference was moved so that M2 carries more in `reverse_0p01` (see the note on the rail stuck at zero after a dwell).

# Follower rail stuck at zero after a dwell there

## Cause

In the whole-circuit envelope bench at tt the message starts with I at full scale and Q at zero, and Q has sat at zero since the operating point. The Q rail then stayed near zero for about 6 ns after its magnitude began to rise, and the per-cycle rail RSS moved by 0.62 dB (schematic). Elsewhere in the message both rails lag by about 2 ns.

The `follower_track` testbench shows the same once Q is held at zero for 10 ns before the message. With the follower of the previous fix, the Q rail crossed 0.1 V 4.7 ns after its magnitude did, and the RSS moved by 0.47 dB at tt (schematic).

A smaller deck of the two followers on the tracking load shows the cause. With the magnitude at zero the rail cannot reach its target. At tt the zero reference puts that target 2 mV below ground, and the 0.46 mA that the bridge returns holds the rail a few millivolts above it through the sink's on-resistance. So the loop runs to its limits. During the dwell g2 sat at 0.06 V, far below M2's threshold, and X at 1.39 V, where the PMOS stage is off (balance is at 1.23 V). When the magnitude rose, X first had to come down through the Miller capacitor and g2 then had to climb 0.5 V before M2 conducted. The sink's control sat at its limit, with its replica off and the whole set point in the sink diode, but it does so near any zero rail. The replica's cascode did not move.

## Fix

A clamp now holds g2 at a floor during the dwell and takes the current for it from X, so X stays where the PMOS stage balances. The floor is the gate voltage of a 160 um replica of M2 at 0.3 uA. The replica's drain is held about a volt up by a shift device matched to the clamp, instead of at its gate, which narrowed the spread of the floor with DIBL. Its source is on vss, so the clamp cannot turn on backwards from g2 into X once the rail is up.

On hold a switch opens the clamp's path, since g2 is then held at ground on purpose. At first the reference itself was grounded on hold, but at 0.3 uA it needs a few hundred nanoseconds to come back. In a smaller deck at tt that holds for 20 ns and starts the message 40 ns later, the Q rail then left zero 5.1 ns behind its magnitude, against 3.5 ns with the switch in the clamp's path (schematic). In power-down the reference is grounded, so for a few hundred nanoseconds after a wake the loop leaves zero as it did before the fix.

The floor has to sit low. The `stability` case `reverse_0p01` (magnitude 10 mV above zero with the returned current) is at ff within about 3 mV of the rail's dwell level, and there M2 carries only 0.12 mA. A floor at 0.1 to 0.3 mA in M2 cut the lag leaving zero to about 2.2 ns at tt, but at ff the clamp then already conducted 0.3 to 1.7 uA into X in that case. It took over the loop, and the loop gain no longer crossed unity. At the floor used here the clamp carries 0.08 uA in that case, and its margin is 148 degrees at 1.5 MHz.

| Figure (schematic) | tt | ss | ff |
|---|---|---|---|
| `zero_exit_ns` in `follower_track`, before | 4.68 | | |
| `zero_exit_ns` in `follower_track` | 3.30 | 2.24 | 3.59 |
| `follow_lag_ns` in `follower_track` | 1.86 | 1.84 | 1.93 |
| `rail_rss_pp_db` in `follower_track`, before | 0.47 | | |
| `rail_rss_pp_db` in `follower_track` | 0.24 | 0.28 | 0.27 |
| `rail_at_flip_v` in `follower_track` (V) | 0.083 | 0.080 | 0.092 |
| `dwell_rail_mv` in `follower_track` | 4.4 | 4.1 | 6.1 |
| `phase_margin_deg` in `stability` | 64.0 | 78.7 | 49.6 |
| `mag_ref_error_mv` in `follower_dc` | 2.2 | -1.1 | 2.8 |
| `mag_full_scale_v` in `follower_dc` (V) | 1.431 | 1.481 | 1.401 |
| `mag_ref_span_mv_q` in `follower_load` | 5.2 | 2.1 | 6.9 |

In `follower_load`, with real half bridges on both rails, the Q rail 5 ns after it leaves zero is now 7.9 mV short of its target at tt, against 16.2 mV before. The followers draw 0.18 mA more in that bench, because the PMOS stage now keeps its current during the dwell instead of switching off.

## Still open

Leaving zero still takes 1.4 ns longer than following elsewhere at tt and 1.7 ns at ff. At ss the floor is relatively higher and the gap is 0.4 ns. What is left is g2's climb from the floor to where M2 carries the load, through the same Miller slew as elsewhere. A floor that only acts while the magnitude is at zero, and not at 10 mV, would need a comparator with a few millivolts of offset on `mag` and `mag_ref`.

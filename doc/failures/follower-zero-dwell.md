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

## Current-compared floor

Raising the soft clamp's floor broke `reverse_0p01` at ff, and coupling the floor from the magnitude did not help (see the notes on the soft floor level and on the magnitude-coupled floor). Looking at the exit in detail also showed a second delay: during the dwell the sink sits at full drive, and as the rail left zero it carried up to 6 mA out of M2 until its gate decayed through its own diode.

The floor on g2 is now a comparison of currents. A fifteenth of M2 on the same gate and rail draws against a reference of 1.5 uA. While it carries less, its drain rises and turns on the clamp, which takes current from X into g2 as before. Once it carries more, its drain falls to the rail and the clamp is fully off, so there is no exponential tail to take over the loop in `reverse_0p01`. The floor holds M2 near 70 uA at tt, 50 uA at ss and 200 uA at ff during the dwell. The zero reference's finger went from 4 to 3.95 um, which moves `mag_ref_error_mv` by about -2 mV at every corner, centres it, and lifts M2 in `reverse_0p01` to 0.38 mA at ff_85C_1v89 and 0.26 mA at ff_85C_1v71. That case now has a crossover at ff_85C_1v71 as well. A release device drags the sink gate down with the fold as soon as the replica takes the whole set point. The same commit also changed the sink and the PMOS stage (see the notes on the sink gate capacitor and on the PMOS stage current).

With the current floor first drawn from a 0.42 um PMOS, the floor sat at 0.15 mA at tt and 0.37 mA at ff, `zero_exit_ns` was 2.29 ns at tt, and `reverse_0p01` had no crossover at ff (schematic). The reference now comes from a 1 um device at l = 4.

| Figure (schematic, 8feacb2) | tt | ss | ff |
|---|---|---|---|
| `zero_exit_ns` in `follower_track` | 2.38 | 1.71 | 2.68 |
| `follow_lag_ns` in `follower_track` | 1.66 | 1.62 | 1.73 |
| `rail_rss_pp_db` in `follower_track` | 0.18 | 0.21 | 0.21 |
| `rail_at_flip_v` in `follower_track` (V) | 0.072 | 0.069 | 0.085 |
| `follower_overhead_ma` in `follower_track` | 1.39 | 1.43 | 1.34 |
| `ripple_2g4_mv_pp` in `follower_track` | 34.8 | 31.2 | 39.2 |
| `dwell_rail_mv` in `follower_track` | 4.2 | 4.8 | 6.9 |
| `phase_margin_deg` in `stability` | 62.3 | 69.9 | 47.9 |
| `mag_ref_error_mv` in `follower_dc` | 0.17 | -2.99 | -0.78 |
| `sink_ma` in `follower_dc` | 19.8 | 23.9 | 13.5 |
| `mag_full_scale_v` in `follower_dc` (V) | 1.431 | 1.471 | 1.400 |
| `mag_ref_span_mv_q` in `follower_load` | 5.7 | 2.6 | 7.8 |

At ff_85C_1v71 the lowest margin in `stability` is 47.6 degrees, and `reverse_0p01` has 95.4 degrees at 7.6 MHz with M2 at 0.26 mA (schematic scratch run on 8feacb2). In `follower_load` at tt the Q rail 5 ns after it leaves zero is 6.1 mV short of its target, against 7.9 mV before.

## Still open

Leaving zero still takes 0.7 ns longer than following elsewhere at tt and 0.95 ns at ff, where the floor cannot go higher without reaching what M2 carries in `reverse_0p01`. The floor's M2 current is about three times higher at ff than at tt, because the floor replica's drain sits lower against M2's at 85 C. What is left is g2's climb from the floor to where M2 carries the load, through the same Miller slew as elsewhere. A floor that tracks M2's current across the corners would let tt and ss sit higher.

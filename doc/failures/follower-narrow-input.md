# Follower rail lagged a falling magnitude by the slew of X

## Cause

On a falling magnitude M1's current drops, and X can rise only at the current of M1's source over the Miller capacitor. With M1 at 40 uA in a 40 um device and 1 pF of Miller capacitance, the gate of M2 fell at about 33 mV/ns, M2 still sourced 2.7 mA at the zero crossing, and the rail fell at about 30 mV/ns where a full-scale zero crossing asks 44 mV/ns. In the `follower_track` testbench at tt the rail of a branch was still 0.228 V at its sign flip (schematic). At a fixed crossover the slew of X is 2 pi f_u I/gm of M1, so a wide M1 in moderate inversion cannot slew fast enough at any Miller capacitor that keeps the margin.

Two further faults showed up once M1 was narrowed. At ss, -40 C, the PMOS stage went into triode with the gate of M2 near 1.4 V, X fell to 0.7 V and M1 lost its drain headroom, so a 0.7 V rail came out 47 to 85 mV low and the per-cycle RSS moved by 0.8 to 1.2 dB. The zero reference also moved by up to -11.5 mV at ss, because the replica's 3 um finger had a 6 mV higher threshold than M1's 6 um finger, and because the cascode bias stack of regular PMOS devices ran out of headroom at ss and let the replica's drain fall 0.4 V below X. With the smaller replica, `mag_ref` then rang by 20 to 55 mV under the bridge load in `follower_load`, since it had lost most of its gate capacitance.

## Fix

M1 is now 8 um in two 4 um fingers at the same 40 uA, well into strong inversion, and the Miller capacitor is 0.35 pF. The replica is one 4 um finger at half the current. The PMOS stage is 48 um wide and the power-down switch 90 um at l = 0.18, so X stays at 0.85 V at ss with a 0.7 V rail. The cascode diode and both cascodes are lvt, and 0.3 pF of MIM on `mag_ref` replaces the replica's lost gate area. The rail decoupling went from 48 to 36 pF, which also raised the lowest margin at ff.

The `follower_track` testbench now loads each rail with the half bridge's rail current as a square at the carrier, with a mean fitted to two real half bridges on ideal rails over the same message at tt. That mean is about 48 % above the 120 ohm load used before.

| Figure (schematic) | tt | ss | ff |
|---|---|---|---|
| `rail_at_flip_v` (V) | 0.083 | 0.080 | 0.092 |
| `rail_rss_pp_db` (dB) | 0.10 | 0.27 | 0.10 |
| `phase_margin_deg` in `stability` | 64.0 | 78.8 | 49.6 |
| `mag_ref_error_mv` in `follower_dc` | 2.2 | -1.1 | 2.8 |
| `sink_ma` in `follower_dc` | 13.9 | 16.5 | 9.9 |
| `ripple_2g4_mv_pp` in `follower_track` | 34.7 | 31.1 | 39.1 |
| `mag_ref_span_mv_q` in `follower_load` | 4.0 | 2.1 | 7.0 |

## Still open

Both followers draw 13.8 mA in `follower_track` at tt, of which 11.3 mA is the bridges' own rail current and 2.45 mA the followers' overhead, mostly the crossover current of M2 and the sink near a low rail. The architecture's budget of 11 mA for both followers cannot hold while the bridges alone take about 11 mA over a full-scale message.

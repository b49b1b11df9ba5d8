# Lighter PMOS stage lost the sinking margin at ff

## Cause

The PMOS stage's 320 uA pull-down is the largest static current of a follower. On the follower of 8feacb2 we compared 320 uA and 240 uA, and on an earlier candidate without the current-compared floor we tried 200 uA, each time with the cascode bias diode resized to the PMOS stage's new current density. Going from 320 to 240 uA, the overhead of both followers in `follower_track` at tt fell from 1.48 to 1.30 mA, and at ss `rail_rss_pp_db` fell from 0.27 to 0.17 dB, because the PMOS stage then keeps its saturation near a full-scale rail. But the second stage's gain and its pole at g2 fell with the current. In `stability` at ff_85C_1v89 the case `sink_10ma_0p7` fell to 45.0 degrees at 240 uA (44.3 at ff_85C_1v71), and to 42.1 degrees at 200 uA. All figures are schematic scratch runs with the named change.

A 0.31 pF Miller capacitor with 240 uA brought the lowest margin back to 49.3 degrees, but at ff `follow_lag_ns` rose to 1.94 ns, `rail_at_flip_v` to 0.097 V and `mag_ref_error_mv` moved to -3.2 mV. A larger nulling resistor (2.5 and 3.1 kohm, at 240 uA) to add phase at the crossover lifted the loop gain near 300 MHz, and `sink_5ma_0p35` fell to -16.1 degrees at ss and -2.1 degrees at tt.

## Fix

The pull-down is 280 uA with the 0.29 pF Miller capacitor and the 2 kohm resistor. The lowest margin is 47.9 degrees at ff_85C_1v89, the overhead at tt 1.39 mA and `rail_rss_pp_db` at ss 0.21 dB.

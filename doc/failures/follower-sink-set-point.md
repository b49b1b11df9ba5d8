# Lower sink set point lost the sinking margin

## Cause

Both followers draw 2.48 mA beyond the bridges' rail current over a message in the `follower_track` testbench at tt (schematic). About 1.6 mA of it is the sink's crossover current, because the sink takes up the rail whenever M2 carries less than 30 times the 100 uA set point. The static currents of the bias, the PMOS stage and the zero reference make up the rest, about 0.85 mA for both.

We tried the set point at 80 uA. The overhead fell to 2.19 mA at tt and 2.01 mA at ff, and the rail at a sign flip rose by less than 2 mV. But the sink's capacity fell with it, to 10.9 mA at tt and 8.0 mA at ff in `follower_dc`. At ff the `stability` case `sink_10ma_0p7` then had no unity crossing and the row could not be measured, and at tt its margin fell from 64.0 to 51.6 degrees (schematic). With 80 uA and the degeneration raised to about 1.5 kohm to restore the capacity, the margin at ff came back only to 46.3 degrees for 0.11 mA saved at tt.

## Fix

The set point stays at 100 uA. A set point at 70 uA put the rail at a flip at 0.097 V at ff, so there is no saving there either. The overhead can only come down with a sink control that keeps its full capacity with a lower crossover, or with the PMOS stage's 320 uA, which sets the falling slew of g2.

# Follower rail still lags a falling magnitude

## Cause

With the push-pull output in place, the `follower_track` testbench at tt gives a per-cycle rail RSS of 0.377 dB peak to peak, but the rail of a branch is still 0.228 V when its sign flips (schematic, both followers on the bridges' mean rail current and their reverse current near zero, magnitudes 0.7|cos| and 0.7|sin| at 10 MHz). The I rail reads 0.365 V at 20 ns, where the magnitude asks for 0.216 V. It falls at about 30 mV/ns instead of 44 mV/ns and bottoms out at 0.116 V at 28 ns, 3 ns after its zero.

The sink is not what limits the fall. On a falling magnitude M1's current drops, and X can only rise at the 40 uA of M1's current source over the 1 pF Miller capacitor, about 40 mV/ns. The gate of M2 follows X through that capacitor, so the rail falls no faster than that whatever the sink can take.

## What was tried

Cutting the Miller capacitor to 0.5 pF doubles the slew rate, but it lifts the crossover to 90 to 165 MHz at tt and the lowest margin in `stability` falls to 23.8 degrees.

## What the fix needs

X needs more current to slew with, either a larger standing current in M1 or a boost that adds current at X only while M1 is starved, and the crossover must then be held near 70 MHz at ss, for example with the Miller capacitor scaled to the new M1 current. Near a zero rail M3 runs in triode and the loop crossover falls to about 5 MHz (`stability`, case `reverse_0p01`), which also holds the rail up near its minimum. A delay on the sign path, as the architecture allows, would move the flip toward the rail's minimum.

## Fix

M1 was narrowed into strong inversion with a 0.35 pF Miller capacitor, as described in the note on the narrow input device. The rail at a sign flip is now 0.08 to 0.092 V over the three corners in `follower_track` (schematic), so no delay on the sign path is needed.

# Follower sink loop peaked at ss

## Cause

The sink device M3 is driven from a replica of M2 that shares its gate and its rail, so the sink answers the gate-source voltage of M2 and the output stage acts as a follower in both directions. The replica, the sink diode, M3 and the 48 pF decoupling capacitor also close a local loop of their own. With a 1/10 replica, an 80x sink mirror and 2 kohm of degeneration, the loop gain of the follower rose again to +11 dB near 250 MHz in the `stability` testbench at ss, -40 C, with 5 mA pushed into a 0.35 V rail. The margin measure found a crossing near 370 MHz with no usable margin. Lowering the degeneration alone made it worse at tt, because M2 then sat lower and the sink took more of the loop.

## Fix

The replica went down to 1/30 of M2 and the sink mirror to 40x with 1 kohm of degeneration, and 0.2 pF of MIM now runs from the sink gate to the rail. At high frequency that capacitor makes M3 act like a diode on the rail, which damps the local loop. The testbench now reads the margin at the last falling crossing of unity, so that a peak like this one shows as a failure. On the schematic the lowest margin is 67.9 degrees at tt, 72.2 at ss and 56.8 at ff, and the sink holds 10.6 to 14 mA at a 0.35 V rail within 20 mV in the `follower_dc` testbench.

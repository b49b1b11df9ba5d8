# Follower rang with its rail unloaded

## Cause

With the chip powered up, a magnitude applied and the LO stopped, the half bridges stop switching and the rails carry no DC load. On the follower of 6b7f08d both rails then oscillated without decay at about 300 MHz, 66 mV peak to peak around 0.494 V, in bench `idle` at ss_m40C_1v71 (schematic, whole circuit, full-scale CW magnitudes stepped in at 100 ns, LO pins held at rest). The stability bench had not seen it, because every case put 120 ohm on the rail, and with the idle cases added it gave -13.1 deg at ss_m40C_1v71, -10.0 deg with slow transistors at 85 C and 1.71 V, and 26.7 deg at tt (`return_0p5`).

With no load the rail still carries current. M2 and the sink fight at about 2.3 mA each at ss, because the sink comes on whenever M2 carries less than its crossover. Whenever the sink conducts, its path from the replica through the fold and the sink gate adds a lagging admittance of 80 to 250 mS to the rail (measured at a held g2, 10 to 200 MHz, ss), several times M2's 50 mS. With the 36 pF decoupling capacitor this peaks the rail's response to g2 by about 1.5 dB near 250 MHz, and its phase falls from -28 to -100 degrees between 200 and 500 MHz. The loop gain then came back to unity near 350 MHz, where its phase had passed -180 degrees. The sinking cases of the old bench sat within 1.2 to 5.3 dB of the same second crossing (gain margin at ss and ff), and the 120 ohm of the bench was what kept them below it.

The sink's low-frequency transconductance cannot be made small without losing either its capacity or its crossover: the sink has to go from its idle current to the 11.5 mA of `sink_10ma_0p7` while M2 moves by about 1 mA. The fix therefore works on the phase of the sink path and on the lift of the Miller zero.

## What was tried

All figures are schematic scratch runs on the follower of 6b7f08d with the change named. "Margin" is the lowest phase margin of the twelve stability cases, "track" the `rail_at_flip_v` of `follower_track` at tt / ff (0.072 / 0.085 V before), and the envelope figures are bench `envelope` at the three corners.

| Change | Margin tt / ss / ff | Other effect |
|---|---|---|
| 100 ohm and 12 pF added on the rail | 58.3 / 68.1 / 44.1 deg | every added capacitance cost the ff sinking case its margin |
| One decoupling unit behind 70 ohm (24 pF left bare) | 66.2 / 74.6 / 50.9 deg | whole circuit still rang (51 mV); untrimmed ripple 0.90 dB at tt; 2.4 GHz rail ripple 35 to 52 mV at tt with 100 ohm |
| 2 kohm and 4 pF from the sink gate to vss | 62.3 / 71.3 / 54.6 deg | track 0.086 / 0.097 V, follower overhead 1.39 to 3.5 mA |
| The same with 2 pF, the Miller capacitor at 0.25 pF and 320 uA in the PMOS stage | 50.9 / 59.9 / 45.7 deg | envelope rail tracking 0.45 dB at ss |
| 200 kohm and 0.1 pF into the replica's gate | 56.1 / 69.1 / 45.4 deg | track 0.097 / 0.104 V, overhead 4.2 mA |
| Miller capacitor at 0.47 pF | 77.8 / 18.0 / 70.1 deg | track 0.124 / 0.136 V |
| Nulling resistor alone, 0.5 to 2.5 kohm | none above 2 dB of gain margin at ss with the supply's bond wire | |
| Sink path at two and three times its current | -34.2 and -32.8 deg at ss | |
| Sink diode 6 or 8 um with more or less degeneration, cascode 4 or 16 um | at most 24 deg at ss, or the ff sinking case below 45 deg | |

Any shunt on the sink gate slowed the rail into each sign flip, because the flip needs the sink's full gain in the same band where the unloaded rail peaked.

## Fix

0.2 pF of MIM from the fold to the sink gate carries the replica's fast current around the fold's pole, which takes phase lag out of the sink path without a shunt. The nulling resistor went from 2.0 to 1.6 kohm, which takes the Miller zero's lift out of the band of the second crossing. In the stability bench the lowest margin is now 58.3, 68.9 and 47.3 deg at tt, ss and ff and 65.3 deg with slow transistors at 85 C and 1.71 V, with a gain margin of 5.0 dB or more, and bench `idle` settles to nanovolts at ss_m40C_1v71. `follower_track` gives 0.077, 0.071 and 0.088 V at a flip at tt, ss and ff, and the followers' overhead stays at 1.3 to 1.4 mA. The whole circuit keeps its figures. Against the local signoff run on 03210f6, whose netlists are those of 6b7f08d, the `.ci/run` on c8b86a7 gives an efficiency at ff of 2.81 % before and after, rail tracking of 0.28, 0.37 and 0.25 dB at tt, ss and ff (0.32, 0.35 and 0.25 dB before), 0.069, 0.064 and 0.095 V at a flip (0.068, 0.064 and 0.093 V), an untrimmed ripple of 0.79, 0.51 and 0.89 dB (0.79, 0.50 and 0.87 dB), a wake of 39.4 to 40.2 ns and 12.7 uA in power-down (schematic).

The stability bench feeds its followers from an ideal supply. With the supply pin's 1 nH bond wire and its 51 pF bank in a scratch copy, the margins are lower (46.8 deg at ff, and -32.6 deg at ss on the follower of 6b7f08d), so the whole-circuit `idle` bench is the case that holds the follower to its real supply.

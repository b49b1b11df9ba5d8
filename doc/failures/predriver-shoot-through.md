# Switch gates overlapping in the pre-driver

The first cut's pre-driver drove both switch gates with full inverters at a fanout of 1.7 to 3. Its edges were fast, but the two gates still crossed near 0.9 V, so both switches conducted for about 40 ps at each edge. In a single-bridge transient at tt with a 0.7 V rail and a 20 ohm load, the load took 3.18 mW at the fundamental out of 4.86 mW from the rail, and the bridge drew 10.8 mA on `vdda` with its taps parked. Simply scaling the final inverters down to save current made the edges slower and the overlap worse.

We then gave each final gate driver its pfet and its nfet on separate pre-driver nodes. The node that turns the pfet on falls through a weak nfet, so each switch turns on late and turns off at full speed. In the same run at tt the load took 2.89 mW out of 3.54 mW from the rail at 7.3 mA on `vdda`.

The non-overlap set this way still follows the corner. At ss, -40 C the weak pull-downs leave the low-side gate high for only 36 % of the period (sw fundamental 0.30 V against 0.43 V ideal), and at ff, 85 C the gates overlap again and the rail efficiency falls to 0.65.

The late turn-on also costs switch-node timing. In bench half_bridge_load at tt (schematic, 8 ohm and four decoupling units on the rail) the fundamental at the switch node moved 57.6 ps between the 10 - j10, 10 + j10 and 20 ohm loads, and the fitted source crossing moved 6.7 ps, against 21.6 ps and 0.07 ps for the previous pre-driver under the lighter rail of its older bench. The load current, not the switches, moves the switch node during the dead time, so hard and soft commutation differ by about the dead time. The same run drew 7.33 mA on `vdda` with the taps parked, with 2.65 ohm high side and 2.26 ohm low side.

Bench half_bridge_load now prints the dead time of each edge at 0.4 V of gate drive, with the high-side gate taken against ground on its falling edge, because the high side conducts again as a follower once the low side pulls the switch node down. With the 20 ohm load and a 0.7 V rail (schematic) the edge where the switch node rises has 32 ps of dead time at tt, 66 ps at ss and 20 ps at ff. At the edge where it falls the low-side gate passes 0.4 V while the high-side gate is still above it, by 59 ps at tt, 50 ps at ss and 65 ps at ff. The load took 2.84 mW at the fundamental out of 4.22 mW from the rail at tt, 2.06 mW out of 2.75 mW at ss and 3.01 mW out of 5.68 mW at ff.

A non-overlap that senses the opposite gate was tried and does not fit the 2.4 GHz half period at ss (see the note on sensed non-overlap).

## In the whole circuit

The split-gate pre-driver did worse in place than in the block bench. In the whole-circuit envelope run at tt (schematic, mid codes, the chains' 44 % duty at the mux) the output fell from 3.78 dBm to 0.24 dBm and the efficiency from 2.72 % to 1.52 %, with an untrimmed ripple of 3.6 dB. At ff the output was 1.71 dBm and the efficiency 1.79 %. The causes were not separated. Its late high-side turn-on shortens the chain's already short pulses further, and its shared stage had been shrunk to 2.5/5 um for current.

## Halved final pfets

We then went back to the first cut's pre-driver and halved its final pfets (92 um on the high side, 58 um on the low side), with the stages before them scaled to their smaller load, so that each switch turns on more slowly than the other turns off. In half_bridge_load at tt with a 0.7 V rail and 20 ohm, the first cut took 5.71 mW from the rail for 3.13 mW at the fundamental, with the gates overlapping by 37 ps and 45 ps at the two edges and 10.3 mA on `vdda`. The halved pfets took 4.03 mW for 2.96 mW, with 7 ps and 25 ps of overlap and 8.4 mA on `vdda`. In the whole circuit it did worse again. The envelope run (schematic, mid codes) gave 1.99 dBm and 2.15 % at tt, -0.91 dBm and 1.32 % at ss, and 2.85 dBm and 2.29 % at ff, where the first cut's pre-driver with the same gated taps and follower gave 3.76 dBm and 2.78 % at tt. The block bench drives the bridge with a 50 % carrier, while in the circuit the chains deliver about 44 % at mid code, and a slower turn-on takes a larger share of a shorter pulse.

## Halved final pfets behind the centred chain

Once the chains delivered 49 to 51 % duty at the tap, we ran the halved final pfets again (high side 92 um with its driver at 26/42 um, low side 58 um with its driver at 9/17 um). In the whole-circuit envelope run at ff (schematic, mid codes) the efficiency rose to 3.16 % from 2.87 % with the first cut's pre-driver and the same chain, the output fell to 3.20 dBm from 3.69 dBm, the supply current to 34.9 mA from 43.1 mA, and the followers drew 9.40 mA against 14.06 mA, because the rail no longer carries the shoot-through.

The switch-node crossing then moves with the load. In half_bridge_load (schematic) the spread of the source crossing between the three loads came to 4.41 ps at tt and 5.38 ps at ss, against 0.11 ps and 1.53 ps for the first cut. At the edge where the switch node rises the gates overlapped by 7 ps at tt and left 11 ps of dead time at ss, and the load current then moves the switch node before the high side takes it. The same bench gave 8.58 mA, 3.03 mW at the fundamental and 4.13 mW from the rail at tt, and 1.46 pF of switch gate. Halving the low-side pfet alone (its driver at 9/17 um) gave a spread of 6.70 ps at ss and 8.33 mA, and the low side halved with the high-side pfet at 138 um gave 6.32 ps and 7.90 mA. A spread of 4 to 7 ps is a phase error of 4 to 6 degrees that calibration cannot see, most of the 1 dB ripple limit, so the first cut's pre-driver stays.

## Status

The first cut's pre-driver stays, with the taps of the split-gate version gated at `b`. Its overlap and the rail power it costs stay open. Less overlap alone trades the rail's shoot-through for switch-node timing that follows the load, so a pre-driver that cuts the overlap must also make the switch-node edge faster than the load current can move it.

## Skewing each edge of the two paths

The first cut's gate paths turn each switch off about 10 ps later than they turn it on, which is where its overlap comes from. We then skewed single stages of the two paths, so that each switch turns off earlier while the final drivers keep their size and edge rate. The runs were a copy of the half_bridge_load deck on e4c0f55 (schematic) with the rail sweep cut to 0.7 V, run with the sign-off's ngspice start-up settings. The table gives the gate overlap at 0.4 V of drive at each switch-node edge (negative for an overlap), the spread of the source crossing between the three loads, and the rail power and fundamental into 20 ohm.

| Corner | Change | Rising edge (ps) | Falling edge (ps) | Spread (ps) | Rail (mW) | Fundamental (mW) |
|---|---|---|---|---|---|---|
| tt | first cut | -36.5 | -45.2 | 0.06 | 5.71 | 3.13 |
| tt | low-side nor pfets 19 to 14 um | -31.2 | -29.1 | 0.07 | 4.98 | 3.18 |
| tt | same at 12 um | -27.5 | -18.6 | 0.51 | 4.75 | 3.14 |
| tt | low-side ld nfet 12 to 8 um | -26.0 | -24.4 | 0.48 | 4.72 | 3.16 |
| tt | ld nfet 8 um, high-side final nfet 130 um | -21.4 | -23.4 | 1.35 | 4.60 | 3.18 |
| tt | ld nfet 6 um | -14.1 | -2.2 | 3.73 | 4.18 | 2.92 |
| tt | lc nfet 5 to 8 um, ld pfet 24 to 30 um, ld nfet 10 um | 3.2 | -24.4 | 6.32 | 4.21 | 3.15 |
| ss | first cut | -33.4 | -55.8 | 1.53 | 5.01 | 3.15 |
| ss | ld nfet 12 to 10 um | -26.8 | -46.8 | 3.03 | 4.57 | 3.18 |
| ss | ld nfet 10 um, high-side final nfet 120 um | -27.6 | -50.3 | 3.30 | 4.67 | 3.18 |
| ss | high-side final nfet 130 um with its drivers | -39.0 | -68.5 | 1.16 | 5.92 | 3.11 |

The spread follows the overlap at the rising edge, and nothing else we changed moved it as much. The high side is a source follower, so `sw` rises only as fast as `gh` climbs past the rail plus a threshold, and in that time the load current moves it. When the low side lets go while `gh` is already high, the switch node jumps at the low side's turn-off, whatever the load. That overlap is also most of the shoot-through. At ss the first cut sits at the edge of the 1.5 ps budget with 33 ps of overlap, and every change that took 5 to 7 ps of it away doubled the spread there. A larger overlap meets the timing at ss (1.16 ps) for 0.9 mW more from the rail.

The figure at ss is also sensitive to the simulation itself. The same deck run without the sign-off's ngspice start-up settings gave -38.0 ps of overlap and 0.68 ps of spread for the first cut at ss, so it carries about 1 ps of numerical spread there.

A separate gate node for the low side's final pfet, pulled down by a nand of `lc` and a delayed copy of it, was tried for the falling edge alone. Even with the shortest delay of the nand and its delay pair the low side turned on 20 to 40 ps after the high side turned off at tt, the spread rose to 2.0 to 2.9 ps, the fundamental fell to 2.2 to 2.6 mW and the pre-driver drew 11.5 mA, so the falling edge gives no room either. These runs did not use the sign-off's start-up settings.

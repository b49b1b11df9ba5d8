# Sink gate capacitor held the sink on through the message

## Cause

In the `follower_track` testbench at tt on 4a25669 (schematic), the sink of each follower averaged 0.8 mA over the message, and most of it did not fall near a zero rail. At 84 ns the Q rail stood at 0.68 V with M2 carrying 8.2 mA, and the sink still carried 0.51 mA. The 0.2 pF from the sink gate to the rail, there to damp the local loop of the replica, the sink and the decoupling capacitor, also carried the rail's slope into the sink gate. A rail rising at 30 to 44 mV/ns pushes 6 to 9 uA into the sink diode, which the degenerated 40x mirror turns into 0.3 to 0.6 mA, and the gate then decays slowly through its own diode. The 2.5 uA standing current alone set an idle of up to 0.2 mA in each sink. The same capacitor pulled the sink gate down while the rail fell, so the sink came on late near a zero crossing, which is why a wider sink replica had raised `rail_at_flip_v`.

## What was tried

All figures are scratch runs of the `stability` and `follower_track` decks on the follower of 4a25669 with the changes named, schematic. From the second item on, the standing current is 0.4 uA.

- The capacitor moved from the rail to vss, with a tenth of M2 as the sink replica: `stability` gave -27.8 degrees at tt and -33.2 degrees at ss in `sink_5ma_0p35`, because the slower sink gate peaked the local loop again.
- The capacitor removed with the thirtieth replica: the overhead fell to 1.89 mA at tt and every margin rose (58.5 degrees lowest, at ff). With a fifteenth replica the overhead fell to 1.32 mA, but `sink_5ma_0p35` went to -7.6 degrees at tt and -44.2 degrees at ss. The rail's response to g2 rose by 2.5 dB near 300 MHz at ss.
- A high-pass network (0.2 pF from the sink gate to a node held at ground through 2 kohm, 0.4 pF from that node to the rail) kept every case stable, but left 45.8 degrees at ff and `rail_at_flip_v` at 0.088 V at tt.
- A sink diode twice as wide with twice the set point and half the degeneration, for a faster sink gate, could not sink the 10 mA of `sink_10ma_0p7` at ff.

## Fix

The capacitor is gone. The degeneration of the sink diode is 3 kohm with 1 pF across it, so above about 50 MHz the sink gate sees the diode alone. That lowers the gain of the local loop where it peaked and moves the gate's pole up, while the full degeneration still sets the sink's capacity. The standing current is 0.4 uA. Together with the fifteenth replica and a 0.29 pF Miller capacitor, the overhead at tt went from 2.48 to 1.65 mA, with the lowest margin at 51.3 degrees at ff_85C_1v89 (before the floor and PMOS stage changes of 8feacb2).

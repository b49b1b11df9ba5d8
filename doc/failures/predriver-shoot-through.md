# Switch gates overlapping in the pre-driver

The previous pre-driver drove both switch gates with full inverters at a fanout of 1.7 to 3. Its edges were fast, but the two gates still crossed near 0.9 V, so both switches conducted for about 40 ps at each edge. In a single-bridge transient at tt with a 0.7 V rail and a 20 ohm load, the load took 3.18 mW at the fundamental out of 4.86 mW from the rail, and the bridge drew 10.8 mA on `vdda` with its taps parked. Simply scaling the final inverters down to save current made the edges slower and the overlap worse.

Each final gate driver now has its pfet and its nfet on separate pre-driver nodes. The node that turns the pfet on falls through a weak nfet, so each switch turns on late and turns off at full speed. In the same run at tt the load took 2.89 mW out of 3.54 mW from the rail at 7.3 mA on `vdda`.

The non-overlap set this way still follows the corner. At ss, -40 C the weak pull-downs leave the low-side gate high for only 36 % of the period (sw fundamental 0.30 V against 0.43 V ideal), and at ff, 85 C the gates overlap again and the rail efficiency falls to 0.65. A non-overlap that senses the opposite gate would hold at every corner and is the open fix.

The late turn-on also costs switch-node timing. In bench half_bridge_load at tt (schematic, 8 ohm and four decoupling units on the rail) the fundamental at the switch node moved 57.6 ps between the 10 - j10, 10 + j10 and 20 ohm loads, and the fitted source crossing moved 6.7 ps, against 21.6 ps and 0.07 ps for the previous pre-driver under the lighter rail of its older bench. The load current, not the switches, moves the switch node during the dead time, so hard and soft commutation differ by about the dead time. The same run drew 7.33 mA on `vdda` with the taps parked, with 2.65 ohm high side and 2.26 ohm low side.

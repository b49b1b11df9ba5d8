# Timing taps a stage apart

`tap` was taken from the input of the high-side gate driver and `tap_b` from its output, with a weak cross-coupled pair between them. In a single-bridge transient at tt the rising edge of `tap` led the falling edge of `tap_b` by 29 ps and the falling edge led by 25 ps, so the detector and the phase XOR saw a smeared complement.

Both taps now come from one gated node at `b`, the last node that both switch paths share. One side goes through an inverter and the other through a transmission gate of about the same delay, and a cross-coupled pair at half their strength aligns the two crossings before identical 2/4 tap drivers. The taps are meant to toggle only while `cal` is high and `pd` is low.

This split is not working yet. In bench half_bridge_load at tt (schematic) the taps never crossed half supply with `cal` high, and the tap skew measures found nothing. Weakening the cross-coupled pair to 0.42/0.84 and doubling the transmission gate did not free them in a single-bridge run at tt, where `tap` stayed at the supply and `tap_b` at ground, the opposite of the parked state. The cause is still open.

# Timing taps a stage apart, then stuck

## Taps a stage apart

`tap` was taken from the input of the high-side gate driver and `tap_b` from its output, with a weak cross-coupled pair between them. In a single-bridge transient at tt the rising edge of `tap` led the falling edge of `tap_b` by 29 ps and the falling edge led by 25 ps, so the detector and the phase XOR saw a smeared complement.

## Taps stuck with cal high

The next version gated `b` with a 3-input nand of `b`, `cal` and `pdb`, then split it into an inverter on one side and a transmission gate on the other, with a cross-coupled pair across the two outputs. In bench half_bridge_load at tt (schematic) the taps never crossed half supply with `cal` high. `tap` stayed at the supply and `tap_b` at ground.

The transmission gate ties the pair's second node to the nand output itself. The split inverter and the pair's other inverter then form a latch around the nand, and the nand's 1 um pull-up has to overpower the pair's 0.42 um nfet through the transmission gate. It does not, so the nand output stays low.

## Gated split without a latch

The taps now have no cross-coupled pair. `b` goes through a 2-input nand with `cal` and an inverter, and that node is split into an inverter and a transmission gate of about the same delay, each driving an 8/16 tap driver. With `cal` low the nand holds everything behind it still, `tap` parks low and `tap_b` high, and no path draws static current. Power-down needs no gate of its own here, because the carrier is held still in power-down.

Two sizing steps were needed on the way. Gating at `hq` instead of `b` left the taps at ss short of half supply, because `hq` has slow edges and a reduced swing. Driving the 8/16 tap drivers straight from the split stage held the taps at about 65 % and 35 % duty at half supply at tt, so a buffer now sits between the nand and the split. The transmission gate and the split inverter use single 6 um nfet fingers, because a 6 um nfet in two 3 um fingers hit a fatal BSIM4 parameter check at ff.

Bench half_bridge_load prints how far apart `tap` and `tap_b` switch (`tap_skew_ps`), each tap's duty at half supply, and `tap_duty_error_pct`, the sum of the two duties less 100 %.

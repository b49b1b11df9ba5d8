# A shorter power-down record read the bond-wire ringing

The powerdown bench averages the analog supply current over the last 20 ns of an 80 ns record. We tried a 60 ns record, averaged over 40 to 60 ns, to save a quarter of the bench's CPU time.

## Cause

The operating point is taken powered up, because `pd_a` comes from the logic and reads low until the logic has run. The supplies carry 17 mA at time zero, 135 mA of it on `vdda_fol` while the followers pull the rails from their `.ic` values. Power-down then cuts that current behind the 1 nH and 0.3 ohm bond wires, and the wire and the pin's decoupling ring down with a time constant of about 2L/R, 6.7 ns. The current that recharges the decoupling bank is still a few tenths of a microampere 50 ns later.

Bench `powerdown` at ff_85C_1v89 (schematic, commit e4c0f55, the 60 ns deck run side by side with the 80 ns one) gave these figures, all in uA. The 80 ns record was also averaged over other windows.

| Window | Full scale | Zero |
|---|---|---|
| 40 to 60 ns (60 ns record) | 12.52 | 11.15 |
| 50 to 70 ns | 11.30 | 10.49 |
| 55 to 75 ns | 11.10 | 10.25 |
| 60 to 80 ns (present) | 11.07 | 10.32 |

In 2 ns bins the total still swings by about 0.3 uA between 60 and 80 ns, so the present window is settled to a few hundredths of a microampere and no sooner one is.

## Why it was not kept

The 60 ns record read 12.5 uA against 11.1 uA, so the bench keeps its 80 ns record. A record of 75 ns moves the figure by at most 0.06 uA but saves only about 6 % of the bench, which we did not think worth a less settled reading.

The quiescent circuit took 449 accepted timepoints a nanosecond (35937 in 80 ns), almost as many as the switching envelope run, because each of the 16 corners of the four LO pulses in a carrier period is a breakpoint. With the LO phases as behavioural trapezoids the full-scale run took 18747 timepoints and 65990 Newton iterations against 105149, and read 11.0733 uA against 11.0735 uA (same corner and deck otherwise).

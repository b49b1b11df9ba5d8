# Polarity fit on one-cycle phasors

The envelope meter's polarity fit first took the same one-cycle phasors as the ripple figure, from a rectangular window between two rising edges of `lo_i_p` (meter at 9e4d651). On the ideal square bridge that the meter's tests use (both rails exactly 0.7 |cos| and 0.7 |sin|, no timing error) it read a branch gain of -0.054 dB, with the I polarities 0.036 dB high and the Q polarities 0.02 dB low, and the fitted model gave 0.055 dB of ripple where there is none.

## Cause

A rail that slopes across the window leaks into the fundamental at right angles to its own branch, and within one quadrant the slope of one rail follows the other rail (the Q rail rises as |cos| while I is positive and falls as |cos| while I is negative). So the leak of the Q branch is exactly proportional to the I rail with the I sign, and the fit puts it into the I gains, and the other way round. Adding the rails' slopes as extra columns did not help, because those columns are the other branch's rail columns again.

## Fix

The fit takes its own phasors through a Hann window from the centre of the cycle before to the centre of the cycle after. The window's response at twice the carrier is small, so the slope no longer leaks, and the same ideal bridge now reads 0.003 dB of branch gain and 0.004 dB of model ripple. The ripple figure itself still uses the one-cycle phasors, so that its value does not change.

# A step limit and breakpoint-free magnitudes did not shorten the envelope run

The envelope bench runs `tran 5p` with no maximum step, so ngspice limits each step to 5 ps, the smaller of the print step and a fiftieth of the run. We tried two ways to let it take fewer steps. Both figures below are from the schematic on commit e4c0f55, with the machine's cores fully loaded, so the CPU seconds are about twice those of a quiet machine.

## A 20 ps maximum step

Bench `envelope` at tt_27C_1v80 was run with `tran 5p 111n 0 20p`, side by side with the unchanged deck.

| | 5 ps (present) | 20 ps |
|---|---|---|
| Accepted timepoints | 58690 | 59056 |
| Rejected timepoints | 11194 | 12542 |
| Newton iterations | 226775 | 233631 |
| CPU seconds | 1363 | 1365 |
| `pout_dbm` | 4.0386 | 4.0386 |
| `efficiency_pct` | 3.6559 | 3.6558 |
| `ripple_untrimmed_db` | 0.84723 | 0.84696 |
| `rail_rss_pp_db` | 0.3204 | 0.3199 |
| `rail_at_flip_v` | 0.068198 | 0.068207 |
| `idd_ma` | 38.446 | 38.446 |

The mean step is 1.9 ps either way, so the truncation error of the switching nodes sets it and the limit never binds. About three quarters of the analysis time is spent loading the BSIM4 devices, at 3.2 iterations a timepoint.

## Magnitudes without breakpoints

The magnitude PWLs put a breakpoint every 0.25 ns, and ngspice cuts the step to a tenth at each one. Behavioural sources of the exact full-scale |cos| and |sin| have no breakpoints and differ from the PWLs by at most 22 uV. In a 20 ns scratch deck cut from the envelope deck at tt_27C_1v80 they gave 10316 accepted and 2107 rejected timepoints against 10521 and 2005, and 40790 Newton iterations against 40660. The LO edges and the circuit's own switching set the step here too.

## Why neither was kept

Neither saved CPU time, so the envelope deck keeps `tran 5p` and the sampled magnitudes. A static magnitude does lose its inner PWL points, because there the points change nothing.

The steps were set by the four LO pulse sources instead. Their 16 corners a carrier period are breakpoints, and ngspice drops to first order and cuts the step to a tenth at each one. The benches now make the same trapezoids in behavioural sources, which set no breakpoints, and the 5 ps limit still puts five timepoints on each 25 ps edge.

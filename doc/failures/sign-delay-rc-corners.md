# Sign delay from an RC

We delayed each driver's sign through a res_high_po resistor (0.69 um wide) and a 100 fF MIM into four inverters, so that the polarity would change near the rail's lowest point rather than at the baseband zero crossing. Two lengths of the resistor were run in the envelope bench on the schematic, with the flips taken at the delayed sign on each mux. The delay is from the sign pin to the mux, taken from the same runs.

| Run | Delay (ns) | `ripple_untrimmed_db` | `rail_at_flip_v` (V) | `flip_dip_db` |
|---|---|---|---|---|
| no delay, tt (0dc23e5) | 0 | 0.847 | 0.068 | 0.709 |
| no delay, ss (0dc23e5) | 0 | 0.410 | 0.063 | -0.023 |
| 32 um, tt (21b7740) | 1.69 to 1.71 | 0.940 | 0.053 | 0.805 |
| 32 um, ss (21b7740) | 2.29 to 2.49 | 0.907 | 0.075 | 0.386 |
| 32 um, ff (21b7740) | 1.31 to 1.32 | 0.629 | 0.049 | 0.532 |
| 38 um, tt (158896a) | 1.90 to 1.94 | 0.455 | 0.038 | 0.320 |
| 38 um, ss (158896a) | 2.60 to 2.81 | 1.109 | 0.075 | 0.887 |
| 38 um, ff (158896a) | 1.48 to 1.50 | 0.871 | 0.046 | 0.726 |

## Cause

The RC and the buffer make the delay 1.35 to 1.45 times longer at ss and 0.77 times as long at ff as at tt, because the resistor, the MIM and the buffer are all slow at ss. The rail's lag does not follow. Where the delayed flip leaves the rail undisturbed, the rail bottoms out at about 38 mV some 1.25 ns after the sign pin at ss and 1.5 to 1.75 ns after it at tt, so a delay that suits tt comes late at ss. (At ff the 32 um flip came at 1.3 ns, before the rail had reached its lowest, so those runs give no figure for the ff lag.) At ss the 32 um resistor flips at 2.3 to 2.5 ns, where the rail is rising again, and the untrimmed ripple there went from 0.41 to 0.91 dB.

The tt figure also depends on where the flip falls in the carrier cycle. With 32 um the rail at the flip fell from 68 to 53 mV at tt, but the ripple rose from 0.85 to 0.94 dB, because the Q flip and the rising I flip landed at worse places. With 38 um the flips moved about half a carrier cycle and the ripple fell to 0.455 dB. At ff it went the other way, 0.63 dB with 32 um and 0.87 dB with 38 um, with less rail at the flip in the second. The bench changes its sign lines at whole carrier periods, so each delay samples one place, while in the transceiver the place is arbitrary.

## Status

Neither length meets 0.8 dB at every corner (32 um meets it at ff alone, 38 um at tt alone), and both miss it at ss, where the driver without a delay met it. The delay was not kept, and the driver takes its sign straight from the pin. A delay that follows the follower's lag rather than the RC, or a flip held to one place in the carrier cycle, for example the sign taken on an edge of the other branch's LO, which falls at the centre of this branch's pulse, is the next thing to try.

# Crossings of the specification's ranges

The three sign-off corners put slow transistors with cold, low supply and high resistors and capacitors, and fast transistors with hot, high supply and low passives. We also ran each block's shortest bench at the crossings that the ranges allow: fast and hot at the low supply, and each transistor corner with the other passive corner. `make -j4 crossings` runs them through `bench/crossings.toml`, which adds these corners to the sign-off configuration. They are not part of CI. Every figure below is from the schematic, in the run of `make crossings` on commit 2840954.

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_m40C_1v71` | ss | 1.71 V | -40 C | high |
| `ff_85C_1v71` | ff | 1.71 V | 85 C | low |
| `ss_m40C_1v71_low_rc` | ss | 1.71 V | -40 C | low |
| `ff_85C_1v89_high_rc` | ff | 1.89 V | 85 C | high |

## Results

| Bench | Figure | ss_m40C_1v71 | ff_85C_1v71 | ss_m40C_1v71_low_rc | ff_85C_1v89_high_rc |
|---|---|---|---|---|---|
| `stability` | lowest phase margin (deg) | 78.7 | 48.3, and no crossover in one case | 61.5 | 66.0 |
| `follower_dc` | `mag_ref_error_mv` | -1.13 | 4.10 | -1.14 | 2.87 |
| `follower_dc` | `sink_ma` | 16.5 | 9.4 | 12.8 | 12.9 |
| `follower_dc` | `mag_full_scale_v` | 1.481 | 1.401 | 1.481 | 1.401 |
| `skew_span` | `skew_step_max_ps` | 2.63 | 1.62 | 2.18 | 1.65 |
| `skew_span` | `skew_span_ps` | 59.0 | 35.2 | 52.2 | 37.9 |
| `skew_span` | `idd_buffer_ma` | 1.35 | 1.36 | 1.27 | 1.68 |
| `trim_span` | duty at mid code, tap (%) | 37.6 | 41.8 | 31.4 | 46.3 |
| `trim_span` | duty at mid code, mux (%) | 43.6 | 43.2 | 40.0 | 45.4 |
| `trim_span` | carrier at every code | no | yes | no | yes |
| `trim_span` | span (% of period) | not measured | 8.7 | not measured | 8.8 |
| `trim_span` | largest step (% of period) | not measured | 0.51 | not measured | 0.46 |
| `trim_span` | `idd_chain_ma` | 2.94 | 3.29 | 2.96 | 3.83 |
| `half_bridge_load` | `idd_ma` | 9.15 | 10.0 | 9.15 | 11.4 |
| `half_bridge_load` | `ron_high_ohm` / `ron_low_ohm` | 3.04 / 2.15 | 3.43 / 2.79 | 3.04 / 2.15 | 2.70 / 2.64 |
| `half_bridge_load` | `source_phase_spread_ps` | 1.53 | 0.10 | 1.54 | 0.12 |
| `xor_sign` | sign decision | correct | correct | correct | correct |
| `xor_sign` | `xor_swing` | 0.02 | 1.02 | 0.01 | 1.04 |
| `detector_settle` | settling to half an LSB (ns) | 87.0 | 56.1 | 57.0 | 87.0 |
| `detector_settle` | decision sign | correct | correct | correct | correct |

## What the crossings showed

Fast and hot at the low supply is the hardest case for the follower. In the stability case of a rail near zero under the bridge's reverse current (10 mV above zero) M2 carries only 0.06 mA, the loop gain never reaches unity, and the bench finds no crossover to take a margin from. The loop cannot ring with a gain below one, but the case is unmeasured, so it stays on the open list. The same corner has the highest high-side switch resistance, 3.43 ohm at a 0.7 V rail, because the lvt switch has the least overdrive there.

The chain loses its carrier at the top codes with slow transistors whatever the passives, and with low passives its mid-code duty at the tap falls to 31 %. The phase XOR's runs with 10 ps of input delay give no pulse with slow transistors, as at the ss corner. These are the chain and XOR items already on the open list. With fast transistors and high passives the chain, the bridge and the detector behave as at ff. Nothing else stopped working at a crossing. The detector settles to half an LSB in 87 ns at most, and every decision sign was right.

## Later runs on the new follower and chain

The follower and the chain were redesigned after these runs, and two crossings were run again on the new blocks (schematic, outside CI). The whole table was not repeated.

| Case | Corner | Figure |
|---|---|---|
| `stability`, lowest margin of the six cases (8feacb2) | ff, 85 C, 1.71 V | 47.6 deg |
| `stability`, `reverse_0p01` (8feacb2) | ff, 85 C, 1.71 V | 95.4 deg at 7.6 MHz, M2 at 0.26 mA |
| `trim_span`, mid code at the mux / tap (de60141) | ss transistors, low passives | 50.69 % / 48.65 %, a carrier at every code |
| `trim_span`, mid code at the mux (de60141) | ff, 85 C, 1.71 V | 50.23 % |

The follower's dwell floor now keeps M2 conducting in the reverse case, so the loop has a crossover there. The chain keeps its carrier at every code with slow transistors and low passives, and its mid code at the tap misses the 49 to 51 % of the chain-centre row by 0.35 %, through the half bridge's tap path.

## Runs on the new tap path

The half bridge's tap path was then redesigned (its own copy of the shared stage, with faster stages to the taps), and the two slow-transistor, low-passive cases that were still open were run again on 03210f6 (schematic, outside CI).

| Case | Corner | Figure |
|---|---|---|
| `trim_span`, mid code at the tap | ss transistors, low passives | 50.07 %, a carrier at every code, largest step 0.50 % |
| `xor_sign`, `xor_swing` | ss transistors, low passives | 0.81 of the supply |

The chain now holds the chain-centre row at this crossing. The phase XOR swings 0.81 of the supply there, against 0.9 for the row, so that case stays on the open list.

## Follower with its idle cases

The stability bench gained six cases with the rail unloaded (the half bridge idle, with 0 or 0.4 mA returned into the rail), and the follower a lead capacitor across its sink cascode (design failure note on the unloaded follower rail). Its two follower benches were run again at the four crossings on 511adfa (schematic, outside CI), each also at 85 C where the slow-transistor crossings are concerned.

| Corner | `stability`, lowest of twelve cases | The same at 85 C | `follower_dc`, `sink_ma` |
|---|---|---|---|
| ss transistors, -40 C, 1.71 V, high passives | 68.9 deg | 65.3 deg | 23.9 mA |
| ss transistors, -40 C, 1.71 V, low passives | 49.9 deg | 46.1 deg | 18.4 mA |
| ff, 85 C, 1.71 V | 47.2 deg | | 12.9 mA |
| ff, 85 C, 1.89 V, high passives | 64.3 deg | | 17.9 mA |

Slow transistors with low passives, where the nulling resistor is smallest, come closest to the 45 deg of the row at 85 C.

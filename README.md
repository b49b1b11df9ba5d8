# Incora

Incora is a quadrature switch-mode PA driver for a 2.4 GHz transceiver on SKY130.
Two supply-modulated class-D half bridges drive a 50 ohm antenna port, one from
each end. The I half bridge switches its rail, the magnitude of I, at the I
carrier phase, and the Q half bridge switches the magnitude of Q at the Q phase,
so the load sees a fundamental proportional to I cos(wt) - Q sin(wt). The sign
of I and of Q is carried by the carrier polarity, because the chip has a single
1.8 V supply. Each polarity has its own tapered inverter chain with a 5-bit duty
trim, and on-chip detectors let the logic trim duty and I/Q skew by itself.

```
 mag_i --> [follower I] --rail_i--+                         +--rail_q-- [follower Q] <-- mag_q
                                  v                         v
 lo_i_p --> [lo_buffer] [chain I+ | trim] -+           +- [trim | chain Q+] [lo_buffer + skew] <-- lo_q_p
                                          mux --> [half bridge I]   [half bridge Q] <-- mux
 lo_i_n --> [lo_buffer] [chain I- | trim] -+  ^        | sw_i  sw_q |        ^ +- [trim | chain Q-] [lo_buffer + skew] <-- lo_q_n
                                       neg_i  |        +-[output_match]-+   neg_q
                                              |          rf_p 50R rf_n      |
                                    [detector I]                      [detector Q]   [detector IQ] <-- [phase_xor]
                                              |                             |             |
                                              +------ incora_ctrl (trim registers, cal, power-down) ---+
```

Each block group has its own supply pin (`vdda` for the half bridges and bias,
`vdda_drv`, `vdda_lo`, `vdda_det` and `vdda_fol`) with its own MIM decoupling, so
that the IP works behind bond wires and its current can be split by group.

## Results

Every figure below is from schematic simulation (junction areas and estimated
wire loads, no layout yet) in the `.ci/run` of a fresh clone of commit c8b86a7
(later commits change comments, documents, the context lines of one fault patch and the magnitude step that only bench `idle` uses), with every code at mid code,
because the calibration is not built yet. The envelope figures come from bench
`envelope` (one 10 MHz full-scale quadrature message period after 10 ns of
warm-up, every supply pin behind a 1 nH and 0.3 ohm bond wire, each LO pin driven
rail to rail with 25 ps ramps through 100 ohm), the wake figure from bench `wake`,
the power-down figure from bench `powerdown`, the phase margin from bench
`stability`, the idle rails from bench `idle` and the residual duty from bench
`duty` (30 fixed-seed mismatch samples at tt). Open rows are listed with their
measured causes in `signoff/pending`.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v71 | ff_85C_1v89 | Status |
|---|---|---|---|---|---|
| Output phasor turns (`function`) | 0.9 to 1.1 | 0.976 | 0.981 | 0.974 | met |
| Output fundamental, mean over the message | at least 2 dBm | 3.98 dBm | 4.02 dBm | 3.63 dBm | met |
| Efficiency, all supply power | at least 3 % | 3.58 % | 4.21 % | 2.81 % | missed at ff |
| Supply current at full scale | at most 56 mA at tt | 38.8 mA | 35.0 mA | 43.4 mA | met |
| Envelope ripple after trim | at most 1 dB | not measured | not measured | not measured | needs the calibration; untrimmed, the built circuit already misses 1 dB at ff and with slow transistors at 85 C and 1.71 V when the sign flips fall at some places in the carrier cycle, in the flip cycle, which the calibration does not trim |
| Wake-up to within 0.5 dB | at most 200 ns | 39.4 ns | 40.2 ns | 40.2 ns | met |
| Analog power-down current | at most 20 uA at ff | | | 12.7 uA | met |
| Follower phase margin, lowest over its rail loads (120 ohm with 0, 0.46, 7.9 or 15.8 mA pushed into the rail, or no resistive load with 0 or 0.4 mA, rails of 0.01 to 0.7 V, the rail's half bridge idle) | at least 45 deg | 58.3 deg | 68.9 deg | 47.3 deg | met |
| Calibration time | at most 6.4 us | | | | not built |
| Model against transistors | at most 0.5 dB | | | | not built |
| 5 dBm at typical (stretch) | at least 5 dBm | 3.98 dBm | | | missed, gates nothing |
| Residual duty, mean and 3 sigma (stretch) | within 1 % | -0.70 to 0.35 % | | | met, from the bench's own search on the I+ chain; the chip has no calibration yet |
| Logic reset test, unknown outputs | 0 | 0 | | | met |

The rows that the project adds for its own budgets, from the same run:

| Row | Budget | tt_27C_1v80 | ss_m40C_1v71 | ff_85C_1v89 | Status |
|---|---|---|---|---|---|
| Efficiency at mid codes (`efficiency_margin`) | at least 3.4 % | 3.58 % | 4.21 % | 2.81 % | missed at ff |
| Efficiency, chain codes at 31 | at least 3.4 % | 3.64 % | 4.03 % | 2.86 % | missed at ff |
| Rail RSS per carrier cycle, peak to peak | at most 0.4 dB | 0.28 dB | 0.37 dB | 0.25 dB | met |
| Rail at a sign flip | at most 0.1 V | 0.069 V | 0.064 V | 0.095 V | met |
| Envelope ripple at mid codes, at the benches' one sign placement (three of the four flips in the window) | at most 0.8 dB | 0.79 dB | 0.51 dB | 0.89 dB | missed at ff |
| Supply ripple at the IP's pins | at most 50 mV | 13.5 mV | 14.7 mV | 18.1 mV | met |
| Full-scale `mag` input | at most 1.51 V at ss | | 1.461 V | | met |
| Both followers at full scale | at most 11 mA at tt | 12.4 mA | | | missed |
| Detectors and XOR outside calibration | at most 0.01 mA at tt | 0.01 uA | | | met |
| `mag_ref` against the rail's zero | within 5 mV | 0.2 mV | -3.0 mV | -0.8 mV | met |
| Follower sink at 0.35 V | at least 3 mA | 19.8 mA | 23.9 mA | 13.5 mA | met |
| Follower phase margin with slow transistors at 85 C and 1.71 V, the same rail loads | at least 45 deg | | 65.3 deg | | met |
| Idle rails, peak to peak 300 to 500 ns after full-scale CW magnitudes are stepped in with the LO stopped | at most 1 mV at ss | | 11 pV | | met |
| Chain duty at mid code, at the tap | 49 to 51 % | 50.0 % | 50.6 % | 49.6 % | met |
| Carrier at every chain code | yes | yes | yes | yes | met |
| Chain monotonic | yes | yes | yes | yes | met |
| Chain span | at least 10 % at ff | | | 11.8 % | met |
| Chain step | at most 0.6 % at ss | | 0.50 % | | met |
| Chains and mux, one branch | at most 2.5 mA at tt | 1.31 mA | | | met |
| Skew step | at most 1.6 ps at ss | | 1.39 ps | | met |
| Skew span | at least 24 ps at ff | | | 36.1 ps | met |
| Skew monotonic | yes | yes | yes | yes | met |
| One LO buffer | at most 0.8 mA at tt | 0.69 mA | | | met |
| Searches that flip between codes 0 and 31 | 5 of 5 | 5 | 5 | 5 | met |
| I- and Q- decisions in opposite senses | yes | yes | yes | yes | met |
| Detector offset, sigma of 30 samples | at most 4 mV at tt | 2.3 mV | | | met |
| One half bridge with its taps | at most 7 mA at tt | 10.4 mA | | | missed |
| High-side switch at a 0.7 V rail | at most 2.5 ohm | 2.83 ohm | 3.04 ohm | 2.70 ohm | missed |
| Low-side switch | at most 2 ohm | 2.33 ohm | 2.15 ohm | 2.64 ohm | missed |
| Switch gate load | at most 1.4 pF | 1.64 pF | 1.63 pF | 1.64 pF | missed |
| Switch node | at most 0.75 pF | 0.53 pF | 0.50 pF | 0.50 pF | met |
| Switch-node crossing between loads | at most 1.5 ps | 0.13 ps | 0.85 ps | 0.14 ps | met |
| Timing taps toggle with `cal` | yes | yes | yes | yes | met |
| Phase XOR swing | at least 0.9 of supply | 1.04 | 1.01 | 1.03 | met |

At tt the supply current splits into 20.9 mA on `vdda` (the half bridges with
their taps, and the bias), 2.6 mA on `vdda_drv` (chains and muxes), 2.9 mA on
`vdda_lo` (LO buffers), 0.01 uA on `vdda_det` (detectors and XOR, idle outside
calibration) and 12.4 mA on `vdda_fol` (followers), with 0.10 mW drawn from the
four LO inputs. Full scale took `mag_i` = 1.45 V at tt, 1.46 V at ss and 1.40 V
at ff, each 0.7 V above its `mag_ref`. The crossings of the ranges (`make -j4
crossings`, outside CI) are recorded in `doc/crossings.md`, and the parts of the
untrimmed envelope ripple in `doc/ripple_parts.md`.

Each whole-circuit bench logs its ngspice CPU time. The LO phases are trapezoids
in behavioural sources, which set no breakpoints, and the wake bench runs a 20 ns
reference and an 80 ns wake record. In the run above one `envelope` run took 294
to 316 CPU seconds, one `envelope_codes31` run 227 to 235, one `wake` run 272 to
298, the `powerdown` bench 247 at ff and the `idle` bench 21 at ss. The whole
`.ci/run` took 15.4 minutes of wall time and 106 CPU minutes (105 user, 1 sys) on
the machine's 8 cores with no other simulation running, within the 30 minutes and
150 CPU minutes that CI is budgeted.

## Getting started

The project needs ngspice 45, Icarus Verilog, Verilator, Python 3 with NumPy and
pytest, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, which is
the project's sign-off. Only a `signoff run` whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list in `signoff/pending`.

Run the main job, the full-scale envelope at the typical corner (pass
`CORNER=ss_m40C_1v71` or `CORNER=ff_85C_1v89` for the others):

    make envelope

It prints every figure of the bench on one line, then one line for each row that
the bench feeds, saying met, missed or not measured. `signoff sim` exits with 1
both when a simulation fails and when a row of the bench is still open, so `make`
then ends in `Error 1`. A failed simulation says so in place of the figures (for
example "ngspice failed" or "the measure ... found nothing") and prints none. If
the figures are printed, the simulation ran, and the row lines say which limits
are still open. Those are listed with their reasons in `signoff/pending`.

Run the tests (the meter's unit tests, then `signoff run` on every configuration
in `signoff/`):

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file, hand-written, with the reason for each size beside the device. `incora.spice` is the top level. |
| `bench/` | ngspice testbenches. Whole-circuit benches are Python scripts that write and run the deck. `crossings.toml` adds the crossing corners for `make crossings`. |
| `rtl/` | `incora_ctrl`, the trim registers, the calibration mode and power-down, and its d_cosim wrapper. |
| `meter/` | The envelope meter, which projects each carrier cycle onto the fundamental and measures the rails' tracking. |
| `tb/` | Logic testbenches. |
| `tests/` | Unit tests of the meter, test inputs in `tests/cases/`, and the planted faults in `tests/faults/`. |
| `signoff/` | Sign-off configuration, the locked limits, and the pending list. |
| `doc/` | The datasheet, the design review, the crossings, the trim range analyses, the parts of the untrimmed ripple and the notes on design failures. |

# Incora datasheet

Incora is a quadrature switch-mode PA driver for 2.4 GHz on SKY130. Two class-D
half bridges, each switched between its own supply-modulated rail and ground,
drive the two ends of a lumped L-match into a 50 ohm antenna port. The rail of
the I half bridge is the magnitude of I and the rail of the Q half bridge is the
magnitude of Q. The sign of each is carried by the carrier polarity, so a
negative I selects the inverted I carrier. The output phasor then follows
I + jQ, turning once per period of a quadrature message.

## Operation

The four LO phases enter through `lo_buffer` cells, which stop the LO at their
first gate in power-down and carry the skew trim on the Q phases. Each branch has
two chains, one per carrier polarity, and a transmission-gate mux picks one by
the sign bit, so only the selected chain toggles. A chain fires two matched
delay elements on the falling edges of the two LO phases, so the buffers' own duty
drops out. One drives its output high and the other, loaded by a 5-bit array of
MOS units, drives it low, so the code moves the duty and leaves the rising edge
alone. The skew trim in the Q buffers uses the same kind of array on their falling
edges. The half bridge's pre-driver then drives an lvt nfet high
side (with a minimum pfet beside it) and an nfet low side. Its timing taps take
their own copy of the pre-driver's shared stage, so that the tap path can be fast
enough to carry the chain's duty at ss without moving the switch-node timing.

Each rail comes from a super-source follower with a push-pull output. M1 follows
the magnitude with its source on the rail, a PMOS stage drives the gate of the
output follower M2, and a sink device pulls the rail down whenever a small replica
of M2 carries less than its set point, so both directions act through the one
compensated node. While a rail dwells at zero, a clamp that compares a replica of
M2's current with a small reference keeps M2 just conducting, so the
rail leaves zero with little extra lag. The transceiver
drives `mag_i` and `mag_q` as the magnitude on top of `mag_ref_i` and `mag_ref_q`,
which are the gate-source voltages of replicas of M1 with their drains held at the
voltage of M1's drain. For example, a full-scale I of 0.7 V is
`mag_i = mag_ref_i + 0.7 V`, 1.45 V at tt in the schematic `.ci/run` on
c8b86a7. While `cal` is high the followers hold both rails at ground.

The detectors (two-section RC low-passes into a StrongARM latch) compare each
branch's timing taps with each other, and the XOR of the two branches with its
complement. The taps, the XOR and the detectors only toggle while the logic's
`cal` is high, so outside calibration they draw leakage alone. In this version
`cal` follows a synchronised `cal_req` while the circuit is powered up, and the
strobe is held low because the calibration sequence is not built yet.

Each block group has its own supply pin and its own MIM decoupling, because in
the package every pin comes in through a bond wire of about 1 nH. The pins are
tied together on the board. Keeping them apart on the die also lets a test
measure each group's current.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdda`, `vss` | supply | 1.71 to 1.89 V analog supply of the half bridges with their taps and the bias, and ground |
| `vdda_drv` | supply | chains and muxes, same voltage as `vdda` |
| `vdda_lo` | supply | LO buffers, same voltage as `vdda` |
| `vdda_det` | supply | detectors and phase XOR, same voltage as `vdda` |
| `vdda_fol` | supply | followers, same voltage as `vdda` |
| `vccd` | supply | logic supply, the same voltage as `vdda` |
| `lo_i_p`, `lo_i_n`, `lo_q_p`, `lo_q_n` | in | 2.4 GHz LO, four phases, Q a quarter period after I, rail to rail with edges no slower than the testbenches' 25 ps ramps through 100 ohm at every corner. Slower rising edges shrink the duty trim at the slow corner and can make it non-monotonic. |
| `mag_i`, `mag_q` | in | magnitude above `mag_ref_i`, `mag_ref_q`, up to VDDA - 0.2 V in all |
| `mag_ref_i`, `mag_ref_q` | out | zero reference of each magnitude input |
| `neg_i`, `neg_q` | in | sign, high selects the inverted carrier |
| `ibias` | in | 10 uA reference current, kept in power-down |
| `rf_p`, `rf_n` | out | to the 50 ohm load |
| `pd` | in | power-down, high is off |
| `clk`, `rst_n` | in | 40 MHz logic clock and reset |
| `trim_load`, `trim_data[24:0]` | in | code load, taken at the next clock edge |
| `cal_req` | in | calibration mode request, synchronised to `clk` |
| `trim_code[24:0]` | out | codes in force: I+ [4:0], Q+ [9:5], skew [14:10], I- [19:15], Q- [24:20] |

## Results

The figures, their corners and the runs that made them are in the table of the
README. Every figure so far comes from schematic simulation, with junction areas
and estimated wire loads, in ngspice with the PDK's models.

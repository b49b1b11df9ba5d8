# Design failures

Each note here gives one failure met while the design was built, its cause and its fix (or what is left open). Every figure in these notes comes from schematic simulation in ngspice with the PDK's models, junction areas and estimated wire loads, in the block testbench, scratch deck or whole-circuit testbench that the note names. Nothing here comes from the model or from an extracted layout, because neither exists yet. The note on the envelope meter is the exception, as its figures come from the synthetic waveforms of the meter's own tests.

| Block | Notes |
|---|---|
| Follower | `follower-gate-headroom`, `follower-no-sink`, `follower-replica-dibl`, `follower-replica-ringing`, `follower-rz-zero`, `follower-sink-local-loop`, `follower-tracking-slew`, `follower-narrow-input`, `follower-zero-dwell`, `follower-sink-set-point`, `follower-sink-gate-coupling`, `follower-sink-cascode-gate`, `follower-soft-floor-level`, `follower-magnitude-coupled-floor`, `follower-pmos-stage-current`, `follower-unloaded-rail` |
| Chain and trim array | `chain-pulse-stages`, `chain-mid-code-balance`, `chain-two-stage-symmetric`, `chain-mim-units`, `chain-driven-output-balance`, `chain-top-codes-at-ss`, `chain-tap-step-at-ss`, `trim-node-precharge`, `trim-array-floating-plate`, `trim-switch-dead-zone`, `nfet-bin-fatal-at-ss` |
| LO buffer | `lo-buffer-duty-at-ss`, `lo-buffer-bottom-plate-array` |
| Half bridge | `predriver-first-stage-fanout`, `predriver-path-balance`, `predriver-shoot-through`, `predriver-interlock-cycle-time`, `tap-complement-skew`, `tap-path-variants-at-ss` |
| Detector and phase XOR | `detector-driver-resistance`, `detector-kickback`, `detector-latch-hysteresis`, `xor-pulse-resolution` |
| Driver | `sign-delay-rc-corners` |
| Power-down | `powerdown-pfet-leakage`, `powerdown-unknown-at-operating-point` |
| Envelope meter | `meter-one-cycle-polarity-fit` |
| Whole-circuit benches | `bench-envelope-step-limit`, `bench-powerdown-short-record` |

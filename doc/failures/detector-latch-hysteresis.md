# Detector offset set by its latches, not by its pair

## Cause

Bench `duty` measures the comparator's offset by bisecting a forced difference at the filter inputs. With the first-cut detector it read 8.8 mV at nominal (schematic, tt, no mismatch), and over 30 fixed-seed mismatch samples at tt its sigma was 9.6 mV against the architecture's 4 mV (local signoff run on 50948ad). The SR latch hung its NAND gates directly on the StrongARM's outputs, and a gate's input load depends on the state of its other input, so the latch that held the last decision loaded one output more than the other. The cross-coupled devices were 2 by 0.15 um, whose own threshold mismatch is several millivolts.

## Fix

Each StrongARM output now drives one small inverter of its own, and a NOR latch on those inverters holds the decision, so both outputs see the same load in either state. The input pair went from 3/1 um to 8/1 um and the cross-coupled devices to 2/0.5 um. The nominal offset in `duty` fell to -1.8 mV, and the sigma over 30 samples at tt to 2.1 mV (signoff run of `.ci/run` on b067727, schematic).

#!/usr/bin/env python3
"""Wake-up from power-down with stored codes and a static full-scale I input."""

from pathlib import Path

import incora_bench as bench

RELEASE_S = 10e-9
# A wake slower than about 49 ns leaves less than the 20 ns of hold that the settle
# figure needs, and so fails the bench.
WAKE_STOP_S = 80e-9
REFERENCE_STOP_S = 20e-9
FINAL_FROM_S = 10e-9
# Codes other than mid code, loaded before power-down and kept through it
STORED_CODES = int("10001" * 5, 2)

CONTROL = """set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(lo_i_p)
tran 5p {stop:g}
wrdata {name}.txt v(rf_p) v(rf_n) v(lo_i_p)"""


def amplitudes(folder, name, stop, release):
    logic = bench.compile_logic(folder)
    text = bench.deck(f"Incora {name}", bench.top(stop, static_deg=0.0, pd_release=release, codes=STORED_CODES),
                      CONTROL.format(stop=stop, name=name), logic)
    _, seconds = bench.simulate(folder, name, text)
    waves = bench.envelope.read_waves(folder / f"{name}.txt")
    return bench.envelope.cycle_amplitudes(waves, "rf_p", "rf_n", "lo_i_p", 1e-9, stop), seconds


def main():
    folder = Path(bench.setting("dir"))

    # Final value from a run that starts powered up
    (centres, amplitude), reference_seconds = amplitudes(folder, "reference", REFERENCE_STOP_S, None)
    final = amplitude[centres >= FINAL_FROM_S].mean()

    (centres, amplitude), wake_seconds = amplitudes(folder, "wake", WAKE_STOP_S, RELEASE_S)
    settle = bench.envelope.settle_time(centres, amplitude, final, RELEASE_S)
    bench.report({
        "settle_ns": 1e9 * settle,
        "final_dbm": 10 * bench.envelope.np.log10(final ** 2 / 100 / 1e-3),
        "end_dbm": 10 * bench.envelope.np.log10(amplitude[-10:].mean() ** 2 / 100 / 1e-3),
        "cpu_s": reference_seconds + wake_seconds,
    })


if __name__ == "__main__":
    bench.run(main, "wake")

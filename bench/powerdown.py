#!/usr/bin/env python3
"""Analog supply current in power-down with the LO running, at full-scale and zero magnitude."""

from pathlib import Path

import incora_bench as bench

STOP_S = 80e-9
WINDOW = "from=60n to=80n"
ANALOG = [name for name in bench.SUPPLIES if name != "vccd"]

# The rails start charged, as they are when power-down follows full-scale output.
CONTROL = f"""save {" ".join(f"i(v{name})" for name in ANALOG)}
tran 5p {STOP_S:g}
{chr(10).join(f"meas tran idd_{name} avg i(v{name}) {WINDOW}" for name in ANALOG)}"""


def main():
    folder = Path(bench.setting("dir"))
    logic = bench.compile_logic(folder)
    figures, seconds = {}, 0.0
    # The magnitude inputs are held at the top of their range and at ground.
    for name, level in (("full_scale", "{vdd - 0.2}"), ("zero", "0")):
        body = bench.top(STOP_S, static_deg=45.0, powered_down=True, mag_fixed=level)
        body += "\n.ic v(xtop.rail_i)=0.7 v(xtop.rail_q)=0.7"
        log, spent = bench.simulate(folder, f"powerdown_{name}", bench.deck(f"Incora power-down, {name}", body, CONTROL, logic))
        found = bench.measures(log, [f"idd_{supply}" for supply in ANALOG])
        figures[f"idd_{name}_ua"] = -1e6 * sum(found[f"idd_{supply}"] for supply in ANALOG)
        figures[f"idd_follower_{name}_ua"] = -1e6 * found["idd_vdda_fol"]
        seconds += spent
    figures = {"idd_ua": max(figures["idd_full_scale_ua"], figures["idd_zero_ua"])} | figures
    figures["cpu_s"] = seconds
    bench.report(figures)


if __name__ == "__main__":
    bench.run(main, "powerdown")

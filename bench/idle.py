#!/usr/bin/env python3
"""Full-scale CW magnitudes stepped in with the LO stopped, so that the rails carry no DC load."""

from pathlib import Path

import incora_bench as bench

STEP_S = 100e-9
STOP_S = 600e-9
# The rails have settled well before this window, so what moves in it is a loop that rings.
WINDOW = "from=400n to=600n"
RAILS = ("rail_i", "rail_q")

CONTROL = f"""save v(xtop.rail_i) v(xtop.rail_q) v(vdda_fol) v(mag_i) v(mag_ref_i)
tran 0.1n {STOP_S:g}
{chr(10).join(f"meas tran pp_{rail} pp v(xtop.{rail}) {WINDOW}" for rail in RAILS)}
{chr(10).join(f"meas tran mean_{rail} avg v(xtop.{rail}) {WINDOW}" for rail in RAILS)}
meas tran pp_vdda_fol pp v(vdda_fol) {WINDOW}
meas tran mag_i_v find v(mag_i) at=590n
meas tran mag_ref_v find v(mag_ref_i) at=590n"""


def main():
    folder = Path(bench.setting("dir"))
    logic = bench.compile_logic(folder)
    body = bench.top(STOP_S, static_deg=45.0, mag_step=STEP_S, lo_stopped=True)
    log, seconds = bench.simulate(folder, "idle", bench.deck("Incora idle rails", body, CONTROL, logic))
    found = bench.measures(log, [f"pp_{rail}" for rail in RAILS] + [f"mean_{rail}" for rail in RAILS]
                           + ["pp_vdda_fol", "mag_i_v", "mag_ref_v"])
    bench.report({
        "rail_pp_mv": 1e3 * max(found[f"pp_{rail}"] for rail in RAILS),
        **{f"{rail}_pp_mv": 1e3 * found[f"pp_{rail}"] for rail in RAILS},
        **{f"{rail}_v": found[f"mean_{rail}"] for rail in RAILS},
        "vdda_fol_pp_mv": 1e3 * found["pp_vdda_fol"],
        "mag_step_v": found["mag_i_v"] - found["mag_ref_v"],
        "cpu_s": seconds,
    })


if __name__ == "__main__":
    bench.run(main, "idle")

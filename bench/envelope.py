#!/usr/bin/env python3
"""Full-scale quadrature message on the whole circuit, measured by the envelope meter."""

import argparse
from pathlib import Path

import incora_bench as bench

START_S = 10e-9
STOP_S = START_S + 1 / bench.MESSAGE_HZ + 1e-9
WINDOW = f"from={START_S:g} to={START_S + 1 / bench.MESSAGE_HZ:g}"

# Supply pins by block group, as the top level splits them
GROUPS = {
    "vdda": "bridge",
    "vdda_drv": "chain",
    "vdda_lo": "lo_buffer",
    "vdda_det": "detector",
    "vdda_fol": "follower",
    "vccd": "logic",
}

CONTROL = f"""set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(lo_i_p) v(mag_i) v(neg_i) v(neg_q) v(xtop.rail_i) v(xtop.rail_q)
+ {" ".join(f"i(v{name}) v({name})" for name in GROUPS)} i(vvbias)
+ i(blo_i_p) i(blo_i_n) i(blo_q_p) i(blo_q_n)
+ v(lo_i_p_source) v(lo_i_n_source) v(lo_q_p_source) v(lo_q_n_source)
tran 5p {STOP_S:g}
{chr(10).join(f"meas tran idd_{name} avg i(v{name}) {WINDOW}" for name in GROUPS)}
{chr(10).join(f"meas tran ripple_{name} pp v({name}) {WINDOW}" for name in GROUPS)}
meas tran idd_bias avg i(vvbias) {WINDOW}
let p_lo = -(v(lo_i_p_source)*i(blo_i_p) + v(lo_i_n_source)*i(blo_i_n) + v(lo_q_p_source)*i(blo_q_p) + v(lo_q_n_source)*i(blo_q_n))
meas tran p_lo_w avg p_lo {WINDOW}
meas tran mag_full_scale find v(mag_i) at={START_S:g}
wrdata waves.txt v(rf_p) v(rf_n) v(lo_i_p) v(xtop.rail_i) v(xtop.rail_q) v(neg_i) v(neg_q)"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--chain-code", type=int, help="code of the four chains (I+, Q+, I-, Q-) in place of mid code")
    args = parser.parse_args()

    folder = Path(bench.setting("dir"))
    vdd = float(bench.setting("vdd"))
    vccd = float(bench.setting("vccd"))
    codes = bench.MID_CODES
    if args.chain_code is not None:
        codes = bench.chain_codes(args.chain_code)
    logic = bench.compile_logic(folder)
    text = bench.deck("Incora envelope", bench.top(STOP_S, START_S, codes=codes), CONTROL, logic)
    log, seconds = bench.simulate(folder, "envelope", text)
    found = bench.measures(log, [f"idd_{name}" for name in GROUPS] + [f"ripple_{name}" for name in GROUPS]
                           + ["idd_bias", "p_lo_w", "mag_full_scale"])
    waves = bench.envelope.read_waves(folder / "waves.txt")
    meter = bench.envelope.measure(waves, "rf_p", "rf_n", "lo_i_p", bench.MESSAGE_HZ, START_S)
    rails = bench.envelope.rail_tracking(waves, ("xtop.rail_i", "xtop.rail_q"), ("neg_i", "neg_q"), "lo_i_p",
                                         START_S, START_S + 1 / bench.MESSAGE_HZ, vdd)
    parts = bench.envelope.ripple_parts(waves, "rf_p", "rf_n", ("xtop.rail_i", "xtop.rail_q"), ("neg_i", "neg_q"),
                                        "lo_i_p", bench.MESSAGE_HZ, START_S, vdd)

    current = {name: -found[f"idd_{name}"] for name in GROUPS}
    analog_a = sum(value for name, value in current.items() if name != "vccd")
    supply_w = vdd * (analog_a - found["idd_bias"]) + vccd * current["vccd"] + found["p_lo_w"]
    pout_w = 1e-3 * 10 ** (meter["pout_dbm"] / 10)
    figures = {
        "turns": meter["turns"],
        "pout_dbm": meter["pout_dbm"],
        "efficiency_pct": 100 * pout_w / supply_w,
        "idd_ma": 1e3 * (analog_a + current["vccd"]),
        **{f"idd_{group}_ma": 1e3 * current[name] for name, group in GROUPS.items()},
        "p_lo_mw": 1e3 * found["p_lo_w"],
        "supply_ripple_mv": 1e3 * max(found[f"ripple_{name}"] for name in GROUPS),
        **{f"ripple_{group}_mv": 1e3 * found[f"ripple_{name}"] for name, group in GROUPS.items()},
        "ripple_untrimmed_db": meter["ripple_db"],
        "rail_rss_pp_db": rails["rail_rss_pp_db"],
        "rail_at_flip_v": rails["rail_at_flip_v"],
        "rail_rss_max_v": rails["rail_rss_max_v"],
        "rail_rss_min_v": rails["rail_rss_min_v"],
        "mag_full_scale_v": found["mag_full_scale"],
    }
    figures |= {name: value for name, value in meter.items() if name.startswith("envelope_")}
    figures |= parts
    figures["cpu_s"] = seconds
    bench.report(figures)


if __name__ == "__main__":
    bench.run(main, "envelope")

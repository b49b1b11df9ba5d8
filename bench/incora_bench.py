"""Whole-circuit testbench parts shared by the envelope and wake benches."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meter"))

import envelope  # noqa: E402

# Levels above the leaf cells, which the sign-off netlist does not carry
LEVELS = ["lo_buffer", "chain", "driver", "core_i", "incora"]
CARRIER_HZ = 2.4e9
MESSAGE_HZ = 10e6
FULL_SCALE_V = 0.7
CODE_BITS = 25
MID_CODES = int("10000" * 5, 2)
# Supply pins of the IP, one for each block group, and the bond wire that feeds each
SUPPLIES = ("vdda", "vdda_drv", "vdda_lo", "vdda_det", "vdda_fol", "vccd")
BOND_HENRY = 1e-9
BOND_OHM = 0.3


def chain_codes(code, skew=16):
    """Code word with the four chains at one code and the skew at its own."""
    fields = [code, code, skew, code, code]
    return sum(value << (5 * index) for index, value in enumerate(fields))


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name.upper()} is not set; run this bench through signoff")
    return value


def compile_logic(folder):
    sources = [ROOT / "rtl" / "incora_ctrl.sv", ROOT / "rtl" / "incora_ctrl_cosim.sv"]
    target = folder / "incora_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "incora_ctrl_cosim", "-o", str(target), *map(str, sources)], check=True)
    return target.name


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def step_points(changes, level, stop, edge=50e-12):
    """PWL of a logic level that changes at the given times."""
    points, state = [(0.0, level(False))], False
    for time in changes:
        points += [(time, level(state)), (time + edge, level(not state))]
        state = not state
    return points + [(stop, level(state))]


def message(stop, start, static_deg=None, scale=FULL_SCALE_V, step=0.25e-9, mag_step=None):
    """Magnitude PWLs and sign change times of I and Q for one full-scale message period.

    mag_step holds a static input at zero until that time, then steps it in 1 ns.
    """
    def angle(time):
        if static_deg is not None:
            return math.radians(static_deg)
        return 2 * math.pi * MESSAGE_HZ * max(time - start, 0.0)

    # A static input gets only its end points, because ngspice cuts the step at every PWL point.
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    if static_deg is not None:
        times = [0.0, stop] if mag_step is None else [0.0, mag_step, mag_step + 1e-9, stop]

    def size(time):
        return 0.0 if static_deg is not None and mag_step is not None and time <= mag_step else scale

    magnitude_i = [(time, size(time) * abs(math.cos(angle(time)))) for time in times]
    magnitude_q = [(time, size(time) * abs(math.sin(angle(time)))) for time in times]
    signs_i, signs_q = [], []
    if static_deg is None:
        period = 1 / MESSAGE_HZ
        signs_i = [start + period / 4, start + 3 * period / 4]
        signs_q = [start + period / 2]
    negative_i = math.cos(angle(0.0)) < 0
    negative_q = math.sin(angle(0.0)) < 0
    return magnitude_i, magnitude_q, (negative_i, signs_i), (negative_q, signs_q)


def top(stop, start=10e-9, static_deg=None, pd_release=None, codes=MID_CODES, powered_down=False, magnitude=FULL_SCALE_V,
        mag_fixed=None, mag_step=None, lo_stopped=False):
    """Sources, load and the top-level instance.

    pd_release is the time at which power-down is released; powered_down holds it
    for the whole run. mag_fixed drives both magnitude inputs from a fixed voltage
    in place of the DACs that follow mag_ref. mag_step holds a static magnitude at
    zero until that time. lo_stopped holds each LO pair at rest, positive pins low.
    """
    period = 1 / CARRIER_HZ
    edge = 25e-12
    lines = ["* Supplies, each pin through a bond wire"]
    for name in SUPPLIES:
        level = "{vccd}" if name == "vccd" else "{vdd}"
        lines += [f"v{name} {name}_source 0 {level}",
                  f"r{name}_wire {name}_source {name}_wire {BOND_OHM:g}",
                  f"l{name}_wire {name}_wire {name} {BOND_HENRY:g}"]
    lines += [
        "vvbias bias_supply 0 {vdd}",
        "",
        "* Reference current, from a cascoded source of about 1 Mohm",
        "ireference bias_supply ibias 10u",
        "rreference bias_supply ibias 1meg",
        "",
        "* LO phases through a divider's output resistance",
    ]
    # The phases are trapezoids in behavioural sources rather than pulse sources, because
    # ngspice drops to first order and cuts the step to a tenth at every corner of a pulse.
    # The 5 ps step limit of tran 5p still puts five timepoints on each 25 ps edge.
    for name, quarter in (("lo_i_p", 0), ("lo_q_p", 1), ("lo_i_n", 2), ("lo_q_n", 3)):
        if lo_stopped:
            level = "{vdd}" if name.endswith("_n") else "0"
            lines += [f"v{name} {name}_source 0 {level}", f"r{name} {name}_source {name} 100"]
            continue
        delay = f"{quarter * period / 4:.6g}"
        phase = f"(time-{delay}-{period:.6g}*floor((time-{delay})/{period:.6g}))"
        level = f"min(min({phase}/{edge:g}, 1), ({period / 2 + edge:.6g}-{phase})/{edge:g})"
        lines += [f"b{name} {name}_source 0 v = time < {delay} ? 0 : {{vdd}}*max(0, {level})",
                  f"r{name} {name}_source {name} 100"]

    magnitude_i, magnitude_q, (negative_i, signs_i), (negative_q, signs_q) = message(stop, start, static_deg, magnitude,
                                                                                      mag_step=mag_step)
    lines += [
        "",
        "* Baseband: the magnitude DACs take mag_ref through their reference filter, the sign lines are logic",
        f"vmagnitude_i magnitude_i 0 {pwl(magnitude_i)}",
        f"vmagnitude_q magnitude_q 0 {pwl(magnitude_q)}",
        "rreference_i mag_ref_i reference_i 10k",
        "creference_i reference_i 0 1p",
        "rreference_q mag_ref_q reference_q 10k",
        "creference_q reference_q 0 1p",
        *(["bmag_i mag_i_source 0 v = v(reference_i) + v(magnitude_i)",
           "bmag_q mag_q_source 0 v = v(reference_q) + v(magnitude_q)"] if mag_fixed is None else
          [f"vmag_i mag_i_source 0 {mag_fixed}", f"vmag_q mag_q_source 0 {mag_fixed}"]),
        "rmag_i mag_i_source mag_i 500",
        "rmag_q mag_q_source mag_q 500",
        f"vneg_i neg_i_source 0 {sign_pwl(negative_i, signs_i, stop)}",
        f"vneg_q neg_q_source 0 {sign_pwl(negative_q, signs_q, stop)}",
        "rneg_i neg_i_source neg_i 1k",
        "rneg_q neg_q_source neg_q 1k",
        "",
        "* Logic inputs: 40 MHz clock, reset, code load at the first clock edge, power-down",
        "vclk clk_source 0 pulse(0 {vccd} 2.5n 100p 100p 12.4n 25n)",
        "vrst_n rst_n_source 0 pwl(0 0 1n 0 1.1n {vccd})",
        "vtrim_load trim_load_source 0 pwl(0 0 1n 0 1.1n {vccd} 5n {vccd} 5.1n 0)",
        "vcal_req cal_req_source 0 0",
    ]
    if powered_down:
        lines.append("vpd pd_source 0 {vccd}")
    elif pd_release is None:
        lines.append("vpd pd_source 0 0")
    else:
        lines.append(f"vpd pd_source 0 pwl(0 {{vccd}} {pd_release:.6g} {{vccd}} {pd_release + 100e-12:.6g} 0)")
    for name in ("clk", "rst_n", "trim_load", "cal_req", "pd"):
        lines.append(f"r{name} {name}_source {name} 1k")
    data = []
    for bit in reversed(range(CODE_BITS)):
        level = "{vccd}" if codes >> bit & 1 else "0"
        lines.append(f"vtrim_data{bit} trim_data{bit} 0 {level}")
        data.append(f"trim_data{bit}")
    code_nets = [f"trim_code{bit}" for bit in reversed(range(CODE_BITS))]
    lines += [
        "",
        "* Antenna port",
        "rload rf_p rf_n 50",
        "",
        "xtop vdda vdda_drv vdda_lo vdda_det vdda_fol vccd 0 lo_i_p lo_i_n lo_q_p lo_q_n mag_i mag_q mag_ref_i mag_ref_q",
        "+ neg_i neg_q ibias rf_p rf_n pd clk rst_n trim_load cal_req",
        "+ " + " ".join(data),
        "+ " + " ".join(code_nets) + " incora",
    ]
    return "\n".join(lines)


def sign_pwl(start_negative, changes, stop):
    high = float(setting("vdd"))
    return pwl(step_points(changes, lambda state: high if state != start_negative else 0.0, stop))


def deck(title, body, control, logic_file):
    header = setting("header")
    netlist = setting("netlist")
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "spice" / f"{level}.spice"}"' for level in LEVELS]
    lines += [f'.model incora_logic d_cosim simulation="ivlng" sim_args=["{logic_file}"]', ".options klu", body,
              ".control", control, ".endc", ".end", ""]
    return "\n".join(lines)


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)


def simulate(folder, name, text):
    """Run one deck in the folder; returns the log and the ngspice CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise BenchError(f"ngspice failed on {name}: {found[0] if found else f'exit {done.returncode}'}; see {folder / (name + '.log')}")
    return log, seconds


def measures(log, names):
    """Values of the named measures; a measure that failed or is absent stops the bench."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not match or "failed" in match[0].lower():
            raise BenchError(f"measure {name} did not run")
        found[name] = float(match[1])
    return found


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main, name):
    """Run a bench's main, and turn a failed simulation or measurement into exit code 1."""
    try:
        main()
    except (BenchError, envelope.MeterError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)

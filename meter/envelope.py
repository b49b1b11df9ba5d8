#!/usr/bin/env python3
"""Envelope meter: per-carrier-cycle fundamental of a bridge output."""

import argparse
import math
import sys

import numpy as np

LOAD_OHM = 50.0
SAMPLES_PER_CYCLE = 1024
ANGLES_DEG = (0, 45, 90, 135, 180, 225, 270, 315)


class MeterError(Exception):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeterError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeterError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time" or len(names) < 2 or len(set(names)) != len(names):
        raise MeterError(f"{path}: the first line must name the columns, time first")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeterError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise MeterError(f"{path}:{number}: expected {len(names)} finite numbers")
        rows.append(row)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeterError(f"{path}: time does not rise on every row")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(waves, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise MeterError(f"no column {name} (there are: {', '.join(waves)})")


def rising_crossings(time, signal):
    level = 0.5 * (signal.max() + signal.min())
    if signal.max() - signal.min() <= 0:
        raise MeterError("the carrier reference never moves")
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def phasors(time, signal, edges):
    """Complex fundamental of each cycle between reference edges: v = |p| cos(wt + arg p).

    The baseband level moves within a cycle, and a ramp leaks into the fundamental.
    So the ramp is taken from the mean levels of the neighbouring cycles and removed
    before the projection.
    """
    grid = (np.arange(SAMPLES_PER_CYCLE) + 0.5) / SAMPLES_PER_CYCLE
    cycles = np.array([np.interp(start + grid * (stop - start), time, signal)
                       for start, stop in zip(edges[:-1], edges[1:])])
    slope = np.gradient(cycles.mean(axis=1))
    cycles = cycles - slope[:, None] * (grid - 0.5)
    return 2.0 * (cycles * np.exp(-2j * np.pi * grid)).mean(axis=1)


def measure(waves, positive, negative, reference, message_hz, start_s):
    time = column(waves, "time")
    stop_s = start_s + 1.0 / message_hz
    if time[0] > start_s or time[-1] < stop_s:
        raise MeterError(f"the waveform runs {time[0]:.4g} to {time[-1]:.4g} s and does not cover the message period "
                         f"{start_s:.4g} to {stop_s:.4g} s")
    signal = column(waves, positive) - (column(waves, negative) if negative else 0.0)
    edges = rising_crossings(time, column(waves, reference))
    edges = edges[(edges >= start_s) & (edges <= stop_s)]
    if len(edges) < 9:
        raise MeterError(f"only {len(edges)} carrier edges in the message period")
    fundamental = phasors(time, signal, edges)
    centres = 0.5 * (edges[:-1] + edges[1:])
    amplitude = np.abs(fundamental)
    if amplitude.min() <= 0:
        raise MeterError("the output has no fundamental in some carrier cycle")

    power_w = amplitude ** 2 / (2.0 * LOAD_OHM)
    steps = np.angle(fundamental[1:] / fundamental[:-1])
    turns = steps.sum() / (2 * np.pi) * (1.0 / message_hz) / (centres[-1] - centres[0])
    figures = {
        "turns": turns,
        "pout_dbm": 10 * np.log10(power_w.mean() / 1e-3),
        "ripple_db": 20 * np.log10(amplitude.max() / amplitude.min()),
        "envelope_max_dbm": 10 * np.log10(power_w.max() / 1e-3),
        "envelope_min_dbm": 10 * np.log10(power_w.min() / 1e-3),
        "cycles": len(fundamental),
    }
    message_deg = 360.0 * message_hz * (centres - start_s)
    for angle in ANGLES_DEG:
        nearest = np.argmin(np.abs((message_deg - angle + 180) % 360 - 180))
        figures[f"envelope_{angle:03d}_dbm"] = 10 * np.log10(power_w[nearest] / 1e-3)
    return figures


def window_edges(waves, reference, start_s, stop_s):
    """Time column and the rising reference edges inside a window the record must cover."""
    time = column(waves, "time")
    if time[0] > start_s or time[-1] < stop_s:
        raise MeterError(f"the waveform runs {time[0]:.4g} to {time[-1]:.4g} s and does not cover {start_s:.4g} to {stop_s:.4g} s")
    edges = rising_crossings(time, column(waves, reference))
    edges = edges[(edges >= start_s) & (edges <= stop_s)]
    if len(edges) < 3:
        raise MeterError(f"only {len(edges)} carrier edges between {start_s:.4g} and {stop_s:.4g} s")
    return time, edges


def cycle_amplitudes(waves, positive, negative, reference, start_s, stop_s):
    """Centre time and fundamental amplitude of every carrier cycle in the window."""
    time, edges = window_edges(waves, reference, start_s, stop_s)
    signal = column(waves, positive) - (column(waves, negative) if negative else 0.0)
    return 0.5 * (edges[:-1] + edges[1:]), np.abs(phasors(time, signal, edges))


def cycle_means(time, signal, edges):
    """Mean of a signal over each carrier cycle between reference edges."""
    grid = (np.arange(SAMPLES_PER_CYCLE) + 0.5) / SAMPLES_PER_CYCLE
    return np.array([np.interp(start + grid * (stop - start), time, signal).mean()
                     for start, stop in zip(edges[:-1], edges[1:])])


def level_crossings(time, signal, level):
    """Times at which a logic signal crosses the level, either way."""
    above = signal >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def rail_tracking(waves, rails, signs, reference, start_s, stop_s, logic_high):
    """Rail RSS flatness and the rail left at each sign flip.

    rails and signs are (I, Q) column names. The RSS of the two rails is averaged
    over each carrier cycle, and its peak to peak over the window is given in dB.
    At every crossing of a sign line, the rail of that branch is averaged over the
    carrier cycle that holds the crossing, and the largest of these is returned.
    """
    time, edges = window_edges(waves, reference, start_s, stop_s)
    rail_i, rail_q = (column(waves, name) for name in rails)
    rss = cycle_means(time, np.sqrt(rail_i ** 2 + rail_q ** 2), edges)
    if rss.min() <= 0:
        raise MeterError("the rails are both at zero in some carrier cycle")

    at_flip = []
    for rail, sign in zip((rail_i, rail_q), signs):
        for flip in level_crossings(time, column(waves, sign), logic_high / 2):
            if not edges[0] <= flip < edges[-1]:
                continue
            cycle = np.searchsorted(edges, flip, side="right") - 1
            at_flip.append(cycle_means(time, rail, edges[cycle:cycle + 2])[0])
    if not at_flip:
        raise MeterError("no sign flip inside the window")
    return {
        "rail_rss_pp_db": 20 * np.log10(rss.max() / rss.min()),
        "rail_rss_max_v": rss.max(),
        "rail_rss_min_v": rss.min(),
        "rail_at_flip_v": max(at_flip),
        "sign_flips": len(at_flip),
    }


PARTS = ("rails", "polarity_delay", "polarity_gain", "skew", "branch_gain", "load")


def centred_phasors(time, signal, edges):
    """Complex fundamental of each inner cycle, through a two-cycle Hann window.

    The window runs from the centre of the cycle before to the centre of the cycle
    after. The fit takes these in place of the one-cycle phasors, because in a one-cycle
    window the slope of one branch's rail leaks into the other branch's direction,
    which reads as 0.05 dB of branch gain on an ideal bridge.
    """
    grid = (np.arange(2 * SAMPLES_PER_CYCLE) + 0.5) / (2 * SAMPLES_PER_CYCLE)
    window = 1.0 - np.cos(2 * np.pi * grid)
    centres = 0.5 * (edges[:-1] + edges[1:])
    samples = np.array([np.interp(start + grid * (stop - start), time, signal)
                        for start, stop in zip(centres[:-2], centres[2:])])
    # The window opens half a cycle after a rising edge.
    return -2.0 * (window * samples * np.exp(-4j * np.pi * grid)).mean(axis=1)


def cycle_record(waves, positive, negative, rails, signs, reference, start_s, stop_s, logic_high):
    """Output phasors, rails and signs of every inner carrier cycle in the window."""
    time, edges = window_edges(waves, reference, start_s, stop_s)
    if len(edges) < 5:
        raise MeterError(f"only {len(edges)} carrier edges between {start_s:.4g} and {stop_s:.4g} s")
    signal = column(waves, positive) - (column(waves, negative) if negative else 0.0)
    inner = edges[1:-1]
    record = {
        "centres": 0.5 * (inner[:-1] + inner[1:]),
        "carrier_hz": (len(edges) - 1) / (edges[-1] - edges[0]),
        "output": centred_phasors(time, signal, edges),
        "one_cycle": phasors(time, signal, edges)[1:-1],
        "flip": np.zeros(len(inner) - 1, dtype=bool),
    }
    for branch, rail, sign in zip("iq", rails, signs):
        record[f"rail_{branch}"] = cycle_means(time, column(waves, rail), inner)
        record[f"negative_{branch}"] = cycle_means(time, column(waves, sign), inner) > logic_high / 2

        # The output flips up to a cycle after the sign line, behind the mux and the
        # half bridge, and the Hann window reaches one cycle either side.
        flips = level_crossings(time, column(waves, sign), logic_high / 2)
        held = np.searchsorted(inner, flips[(flips >= edges[0]) & (flips < edges[-1])], side="right") - 1
        for offset in (-1, 0, 1, 2):
            record["flip"][np.clip(held + offset, 0, len(inner) - 2)] = True
    return record


def model_columns(record, rail_i, rail_q):
    """Rails laid out for the six gains: I+, I-, Q+, Q-, then I and Q against the other branch's sign."""
    negative_i, negative_q = record["negative_i"], record["negative_q"]
    sign_i, sign_q = 1 - 2 * negative_i, 1 - 2 * negative_q
    return np.column_stack([rail_i * ~negative_i, rail_i * negative_i, rail_q * ~negative_q, rail_q * negative_q,
                            rail_i * sign_q, rail_q * sign_i])


def fit_polarities(record):
    """Complex gains of the cycle model from the output phasors against the rails.

    A cycle is modelled as p = a(sign I) rail_i + b(sign Q) rail_q, and each branch
    also gets a term that turns with the sign of I times Q. The two bridge ends see
    conjugate loads that swap with that sign, so their switch nodes commutate
    differently in alternate quadrants. Cycles near a sign flip are left out.
    """
    columns = model_columns(record, record["rail_i"], record["rail_q"])
    used = ~record["flip"]
    if np.linalg.matrix_rank(columns[used]) < columns.shape[1]:
        raise MeterError("the window must hold cycles of every sign of I and Q to fit the six gains of the cycle model")
    gains, *_ = np.linalg.lstsq(columns[used], record["output"][used], rcond=None)
    error = record["output"][used] - columns[used] @ gains
    residual = np.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(record["output"][used]) ** 2))
    return gains, residual


def branch_phasor(positive, negative):
    """Gain of a branch halfway between its two polarities, in magnitude and phase."""
    return positive * np.sqrt(-negative / positive)


def branch_errors(gains, carrier_hz):
    """Delay and gain between the polarities of each branch, between the branches and between the loads.

    Delays are of the inverted chain against the positive one, of Q against a
    quarter period after I, and of a branch with I times Q positive against negative,
    each positive when late.
    """
    omega = 2 * np.pi * carrier_hz
    positive_i, negative_i, positive_q, negative_q, load_i, load_q = gains
    errors = {}
    for branch, positive, negative, load in (("i", positive_i, negative_i, load_i), ("q", positive_q, negative_q, load_q)):
        ratio = -negative / positive
        errors[f"polarity_delay_{branch}_s"] = -np.angle(ratio) / omega
        errors[f"polarity_gain_{branch}_db"] = 20 * np.log10(np.abs(ratio))
        share = load / branch_phasor(positive, negative)
        errors[f"load_delay_{branch}_s"] = -np.angle((1 + share) / (1 - share)) / omega
        errors[f"load_gain_{branch}_db"] = 20 * np.log10(np.abs((1 + share) / (1 - share)))
    between = branch_phasor(positive_q, negative_q) / branch_phasor(positive_i, negative_i)
    errors["iq_skew_s"] = -(np.angle(between) - math.copysign(np.pi / 2, np.angle(between))) / omega
    errors["branch_gain_db"] = 20 * np.log10(np.abs(between))
    return errors


def remove_errors(gains, kept):
    """The six gains with every error part not in kept set to its ideal."""
    gains = np.array(gains, dtype=complex)
    for first in (0, 2):
        positive, negative = gains[first], gains[first + 1]
        ratio = -negative / positive
        middle = branch_phasor(positive, negative)
        if "polarity_delay" not in kept:
            ratio = np.abs(ratio)
        if "polarity_gain" not in kept:
            ratio = np.exp(1j * np.angle(ratio))
        # Both chains move by half the ratio, so the branch's own phasor stays put.
        gains[first], gains[first + 1] = middle / np.sqrt(ratio), -middle * np.sqrt(ratio)
    between = branch_phasor(gains[2], gains[3]) / branch_phasor(gains[0], gains[1])
    if "skew" not in kept:
        gains[2:] *= np.exp(1j * (math.copysign(np.pi / 2, np.angle(between)) - np.angle(between)))
    if "branch_gain" not in kept:
        gains[2:] /= np.abs(between)
    if "load" not in kept:
        gains[4:] = 0.0
    return gains


def ideal_rails(record, message_hz, start_s):
    """Rails of exactly |cos| and |sin| of the message at the mean measured RSS."""
    level = np.hypot(record["rail_i"], record["rail_q"]).mean()
    theta = 2 * np.pi * message_hz * (record["centres"] - start_s)
    return level * np.abs(np.cos(theta)), level * np.abs(np.sin(theta))


def predicted(record, gains, kept, message_hz, start_s):
    """Amplitude of every cycle in the fitted model with only the error parts in kept."""
    rails = (record["rail_i"], record["rail_q"]) if "rails" in kept else ideal_rails(record, message_hz, start_s)
    return np.abs(model_columns(record, *rails) @ remove_errors(gains, kept))


def ripple_db(amplitude):
    return 20 * np.log10(amplitude.max() / amplitude.min())


def ripple_parts(waves, positive, negative, rails, signs, reference, message_hz, start_s, logic_high):
    """Gain and delay of each polarity, and the untrimmed ripple split into its parts.

    Each part is given twice: the ripple of the model with that part removed and all
    others kept, and with that part alone. The parts do not add, because the ripple
    is a peak to peak over cycles that each part hits in different places. The model
    cannot see the cycle in which a branch changes polarity, so that cycle's own dip
    below the model, in the one-cycle phasor that the ripple is taken from, is given
    apart, with the ripple of the cycles away from the flips.
    """
    record = cycle_record(waves, positive, negative, rails, signs, reference, start_s, start_s + 1.0 / message_hz,
                          logic_high)
    gains, residual = fit_polarities(record)
    errors = branch_errors(gains, record["carrier_hz"])
    model = predicted(record, gains, set(PARTS), message_hz, start_s)
    measured = np.abs(record["one_cycle"])
    away = ~record["flip"]
    figures = {}
    for name, value in errors.items():
        if name.endswith("_s"):
            figures[name[:-2] + "_ps"] = 1e12 * value
        else:
            figures[name] = value
    figures |= {
        "fit_residual_pct": 100 * residual,
        "ripple_model_db": ripple_db(model),
        "ripple_between_flips_db": ripple_db(measured[away]),
        "flip_dip_db": np.max(20 * np.log10(model[~away] / measured[~away])),
    }
    for part in PARTS:
        others = set(PARTS) - {part}
        figures[f"ripple_without_{part}_db"] = ripple_db(predicted(record, gains, others, message_hz, start_s))
        figures[f"ripple_{part}_alone_db"] = ripple_db(predicted(record, gains, {part}, message_hz, start_s))
    return figures


def settle_time(centres, amplitude, final, release_s, tolerance_db=0.5, hold_s=20e-9):
    """Time from release until the envelope stays within the tolerance of its final value.

    The envelope must then stay inside for at least hold_s to the end of the record,
    because a record that stops while it is still moving would read short.
    """
    if final <= 0:
        raise MeterError("the final amplitude must be positive")
    error_db = np.abs(20 * np.log10(np.maximum(amplitude, 1e-30) / final))
    after = centres >= release_s
    if not np.any(after):
        raise MeterError("the record ends before the release")
    outside = np.nonzero(after & (error_db > tolerance_db))[0]
    settled_at = centres[outside[-1]] if len(outside) else release_s
    if centres[-1] - settled_at < hold_s:
        raise MeterError(f"the envelope is within {tolerance_db} dB for only {1e9 * (centres[-1] - settled_at):.3g} ns "
                         f"at the end of the record, less than {1e9 * hold_s:.3g} ns")
    return settled_at - release_s


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file with a header line")
    parser.add_argument("--positive", default="rf_p")
    parser.add_argument("--negative", default="rf_n", help="empty for a single-ended output")
    parser.add_argument("--reference", default="lo_i_p")
    parser.add_argument("--message-hz", type=float, default=10e6)
    parser.add_argument("--start", type=float, default=10e-9, help="start of the message period, s")
    parser.add_argument("--prefix", default="", help="put before every figure name")
    parser.add_argument("--rails", nargs=2, metavar=("I", "Q"), help="rail columns, to split the ripple by polarity")
    parser.add_argument("--signs", nargs=2, metavar=("I", "Q"), default=("neg_i", "neg_q"), help="sign columns, high when negative")
    parser.add_argument("--logic-high", type=float, default=1.8, help="high level of the sign lines, V")
    args = parser.parse_args(argv)
    try:
        waves = read_waves(args.waves)
        figures = measure(waves, args.positive, args.negative, args.reference, args.message_hz, args.start)
        if args.rails:
            figures |= ripple_parts(waves, args.positive, args.negative, args.rails, args.signs, args.reference,
                                    args.message_hz, args.start, args.logic_high)
    except MeterError as error:
        print(f"envelope meter: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
    args = parser.parse_args(argv)
    try:
        figures = measure(read_waves(args.waves), args.positive, args.negative, args.reference, args.message_hz, args.start)
    except MeterError as error:
        print(f"envelope meter: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Envelope meter against square waves with a known answer."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meter"))
import envelope  # noqa: E402

# A 400 ps carrier puts every edge of the 1 ps grid at the same place in its cycle,
# so the synthetic I and Q squares carry no sampling skew.
CARRIER_HZ = 2.5e9
MESSAGE_HZ = 10e6
START_S = 10e-9
STEP_S = 1e-12


def square(phase_cycles, duty):
    """0/1 square whose high time is centred on phase 0."""
    return (np.mod(phase_cycles + duty / 2, 1.0) < duty).astype(float)


def bridge(stop_s=START_S + 1 / MESSAGE_HZ + 1e-9, rail=0.7, duty=0.5, swap=False, gain_q=1.0, dip_at=None,
           delay_i_s=0.0, delay_q_s=0.0, skew_s=0.0, load_i_s=0.0):
    """Quadrature bridge output: I on rf_p, Q on rf_n, sign by carrier polarity.

    delay_i_s and delay_q_s hold back the inverted carrier of each branch, skew_s
    holds back both Q carriers, and load_i_s holds back I where I times Q is positive.
    """
    time = np.arange(0.0, stop_s, STEP_S)
    theta = 2 * np.pi * MESSAGE_HZ * (time - START_S)
    i_part, q_part = np.cos(theta), np.sin(theta)
    if swap:
        i_part, q_part = q_part, i_part
    envelope_scale = np.ones_like(time)
    if dip_at is not None:
        envelope_scale -= 0.3 * np.exp(-(((time - dip_at) / 2e-9) ** 2))
    carrier = CARRIER_HZ * (time + STEP_S / 2)
    late_i = CARRIER_HZ * (delay_i_s * (i_part < 0) + load_i_s * (i_part * q_part > 0))
    late_q = CARRIER_HZ * (skew_s + delay_q_s * (q_part < 0))
    rail_i = rail * envelope_scale * np.abs(i_part)
    rail_q = gain_q * rail * envelope_scale * np.abs(q_part)
    return time, {
        "rf_p": rail_i * square(carrier + 0.5 * (i_part < 0) - late_i, duty),
        "rf_n": rail_q * square(carrier - 0.25 + 0.5 * (q_part < 0) - late_q, duty),
        "lo_i_p": 1.8 * square(carrier + 0.25, 0.5),
        "rail_i": rail_i,
        "rail_q": rail_q,
        "neg_i": 1.8 * (i_part < 0),
        "neg_q": 1.8 * (q_part < 0),
    }


def write(path, time, columns):
    names = ["time"] + [f"v({name})" for name in columns]
    table = np.column_stack([time] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    return path


def run_meter(path, *extra):
    done = subprocess.run([sys.executable, str(ROOT / "meter" / "envelope.py"), str(path), *extra],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


@pytest.fixture(scope="module")
def full_scale(tmp_path_factory):
    path = tmp_path_factory.mktemp("waves") / "full.txt"
    return write(path, *bridge())


def expected_dbm(rail, duty):
    amplitude = 2 * rail / math.pi * math.sin(math.pi * duty)
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def test_full_scale_power_and_turns(full_scale):
    code, figures, _ = run_meter(full_scale)
    assert code == 0
    assert figures["pout_dbm"] == pytest.approx(expected_dbm(0.7, 0.5), abs=0.05)
    assert figures["turns"] == pytest.approx(1.0, abs=0.02)
    assert figures["ripple_db"] < 0.1


def test_halved_amplitude_reads_six_db_lower(tmp_path):
    path = write(tmp_path / "half.txt", *bridge(rail=0.35))
    _, figures, _ = run_meter(path)
    assert figures["pout_dbm"] == pytest.approx(expected_dbm(0.7, 0.5) - 6.02, abs=0.05)


def test_duty_sets_fundamental(tmp_path):
    path = write(tmp_path / "duty.txt", *bridge(duty=0.3))
    _, figures, _ = run_meter(path)
    assert figures["pout_dbm"] == pytest.approx(expected_dbm(0.7, 0.3), abs=0.05)


def test_swapped_iq_turns_backwards(tmp_path):
    path = write(tmp_path / "swap.txt", *bridge(swap=True))
    code, figures, _ = run_meter(path)
    assert code == 0
    assert figures["turns"] == pytest.approx(-1.0, abs=0.02)


def test_gain_error_shows_as_ripple(tmp_path):
    path = write(tmp_path / "gain.txt", *bridge(gain_q=0.8))
    _, figures, _ = run_meter(path)
    # A one-cycle window lets the modulated third harmonic in, about 0.04 dB at 10 MHz.
    assert figures["ripple_db"] == pytest.approx(20 * math.log10(1 / 0.8), abs=0.1)
    assert figures["envelope_000_dbm"] - figures["envelope_090_dbm"] == pytest.approx(20 * math.log10(1 / 0.8), abs=0.1)


@pytest.mark.parametrize("dip_at", [START_S + 20e-9, START_S + 80e-9])
def test_ripple_finds_dip_early_or_late(tmp_path, dip_at):
    path = write(tmp_path / "dip.txt", *bridge(dip_at=dip_at))
    _, figures, _ = run_meter(path)
    assert figures["ripple_db"] == pytest.approx(20 * math.log10(1 / 0.7), abs=0.1)
    assert figures["envelope_max_dbm"] - figures["envelope_min_dbm"] == pytest.approx(figures["ripple_db"], abs=1e-3)


def test_truncated_waveform_fails(tmp_path):
    path = write(tmp_path / "short.txt", *bridge(stop_s=START_S + 0.6 / MESSAGE_HZ))
    code, figures, error = run_meter(path)
    assert code != 0 and not figures
    assert "does not cover" in error


def test_missing_file_fails(tmp_path):
    code, figures, error = run_meter(tmp_path / "absent.txt")
    assert code != 0 and not figures and "cannot read" in error


@pytest.mark.parametrize("name", ["garbled_waves.txt", "headerless_waves.txt"])
def test_garbled_file_fails(name):
    code, figures, _ = run_meter(ROOT / "tests" / "cases" / name)
    assert code != 0 and not figures


def test_missing_column_fails(full_scale):
    code, _, error = run_meter(full_scale, "--reference", "lo_q_p")
    assert code != 0 and "no column" in error


def run_parts(path, *extra):
    return run_meter(path, "--rails", "rail_i", "rail_q", *extra)


def test_polarity_delays_and_skew_are_recovered(tmp_path):
    path = write(tmp_path / "timing.txt", *bridge(delay_i_s=6e-12, delay_q_s=-4e-12, skew_s=3e-12))
    code, figures, _ = run_parts(path)
    assert code == 0
    assert figures["polarity_delay_i_ps"] == pytest.approx(6.0, abs=0.1)
    assert figures["polarity_delay_q_ps"] == pytest.approx(-4.0, abs=0.1)
    # The skew is taken between the branches halfway between their polarities.
    assert figures["iq_skew_ps"] == pytest.approx(3.0 - 4.0 / 2 - 6.0 / 2, abs=0.1)
    for name in ("polarity_gain_i_db", "polarity_gain_q_db", "branch_gain_db", "load_gain_i_db", "load_gain_q_db"):
        assert abs(figures[name]) < 0.01
    assert abs(figures["load_delay_i_ps"]) < 0.1 and abs(figures["load_delay_q_ps"]) < 0.1
    assert figures["ripple_rails_alone_db"] < 0.01
    assert figures["ripple_without_polarity_delay_db"] < figures["ripple_model_db"] - 0.1
    assert figures["ripple_model_db"] == pytest.approx(figures["ripple_db"], abs=0.1)


def test_skew_alone_sets_the_ripple(tmp_path):
    path = write(tmp_path / "skew.txt", *bridge(skew_s=3e-12))
    _, figures, _ = run_parts(path)
    assert figures["iq_skew_ps"] == pytest.approx(3.0, abs=0.1)
    error = math.sin(2 * math.pi * CARRIER_HZ * 3e-12)
    assert figures["ripple_skew_alone_db"] == pytest.approx(10 * math.log10((1 + error) / (1 - error)), abs=0.02)
    assert figures["ripple_without_skew_db"] < 0.01


def test_load_delay_is_kept_apart_from_the_polarities(tmp_path):
    path = write(tmp_path / "load.txt", *bridge(load_i_s=3e-12))
    _, figures, _ = run_parts(path)
    assert figures["load_delay_i_ps"] == pytest.approx(3.0, abs=0.1)
    assert abs(figures["load_delay_q_ps"]) < 0.1
    for name in ("polarity_delay_i_ps", "polarity_delay_q_ps"):
        assert abs(figures[name]) < 0.1
    # Half the load delay sits in the skew, because it is taken across all four quadrants.
    assert figures["iq_skew_ps"] == pytest.approx(-1.5, abs=0.1)
    assert figures["ripple_load_alone_db"] > 0.1
    assert figures["ripple_without_load_db"] == pytest.approx(figures["ripple_skew_alone_db"], abs=0.02)


def test_rail_dip_is_put_on_the_rails(tmp_path):
    path = write(tmp_path / "dip.txt", *bridge(dip_at=START_S + 20e-9))
    _, figures, _ = run_parts(path)
    assert figures["ripple_rails_alone_db"] == pytest.approx(20 * math.log10(1 / 0.7), abs=0.1)
    assert figures["ripple_without_rails_db"] < 0.01


def test_parts_fail_on_a_truncated_waveform(tmp_path):
    path = write(tmp_path / "short.txt", *bridge(stop_s=START_S + 0.6 / MESSAGE_HZ))
    code, figures, error = run_parts(path)
    assert code != 0 and not figures
    assert "does not cover" in error
    with pytest.raises(envelope.MeterError, match="does not cover"):
        envelope.ripple_parts(envelope.read_waves(path), "rf_p", "rf_n", ("rail_i", "rail_q"), ("neg_i", "neg_q"),
                              "lo_i_p", MESSAGE_HZ, START_S, 1.8)


def test_parts_fail_without_a_sign_column(full_scale):
    code, figures, error = run_parts(full_scale, "--signs", "neg_i", "neg_x")
    assert code != 0 and not figures and "no column" in error

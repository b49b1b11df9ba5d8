"""Rail tracking figures against rails with a known answer."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meter"))
import envelope  # noqa: E402

CARRIER_HZ = 2.5e9
MESSAGE_HZ = 10e6
START_S = 10e-9
STOP_S = START_S + 1 / MESSAGE_HZ
STEP_S = 5e-12
RAILS = ("rail_i", "rail_q")
SIGNS = ("neg_i", "neg_q")


def waves(gain_i=0.7, gain_q=0.7, lag_i_s=0.0, lag_q_s=0.0):
    """Rails following |cos| and |sin| with their own gain and lag; sign lines switch at the zero crossings."""
    time = np.arange(0.0, STOP_S + 2e-9, STEP_S)
    theta = 2 * np.pi * MESSAGE_HZ * (time - START_S)
    lagged = lambda lag: 2 * np.pi * MESSAGE_HZ * (time - START_S - lag)
    return {
        "time": time,
        "v(rail_i)": gain_i * np.abs(np.cos(lagged(lag_i_s))),
        "v(rail_q)": gain_q * np.abs(np.sin(lagged(lag_q_s))),
        "v(neg_i)": 1.8 * (np.cos(theta) < 0),
        "v(neg_q)": 1.8 * (np.sin(theta) < 0),
        "v(lo_i_p)": 1.8 * (np.mod(CARRIER_HZ * time, 1.0) < 0.5),
    }


def tracking(record):
    return envelope.rail_tracking(record, RAILS, SIGNS, "lo_i_p", START_S, STOP_S, 1.8)


def test_ideal_rails():
    figures = tracking(waves())
    assert figures["rail_rss_pp_db"] < 0.01
    # A cycle that holds a flip averages |cos| over at most one carrier period.
    assert figures["rail_at_flip_v"] < 0.7 * 2 * math.pi * MESSAGE_HZ / CARRIER_HZ
    assert figures["sign_flips"] == 3


def test_gain_mismatch_sets_the_rss_spread():
    figures = tracking(waves(gain_q=0.35))
    assert figures["rail_rss_pp_db"] == pytest.approx(20 * math.log10(0.7 / 0.35), abs=0.02)
    assert figures["rail_rss_max_v"] == pytest.approx(0.7, abs=0.005)


def test_lagging_rail_at_its_flip():
    lag = 5e-9
    expected = 0.7 * math.sin(2 * math.pi * MESSAGE_HZ * lag)
    assert tracking(waves(lag_i_s=lag))["rail_at_flip_v"] == pytest.approx(expected, abs=0.01)


def test_worst_flip_in_both_orders():
    small, large = 1e-9, 4e-9
    expected = 0.7 * math.sin(2 * math.pi * MESSAGE_HZ * large)
    first = tracking(waves(lag_i_s=small, lag_q_s=large))["rail_at_flip_v"]
    second = tracking(waves(lag_i_s=large, lag_q_s=small))["rail_at_flip_v"]
    assert first == pytest.approx(expected, abs=0.01)
    assert second == pytest.approx(expected, abs=0.01)


def test_missing_rail_fails():
    record = waves()
    del record["v(rail_q)"]
    with pytest.raises(envelope.MeterError):
        tracking(record)


def test_short_record_fails():
    record = {name: values[: len(values) // 2] for name, values in waves().items()}
    with pytest.raises(envelope.MeterError):
        tracking(record)


def test_no_flip_fails():
    record = waves()
    record["v(neg_i)"] = np.zeros_like(record["time"])
    record["v(neg_q)"] = np.zeros_like(record["time"])
    with pytest.raises(envelope.MeterError):
        tracking(record)

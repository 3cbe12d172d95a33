"""Timepoints of quiet periods, branch edges and ring runs."""

import pytest

from conversion_cost import cost, read_columns, rising_edges

PERIOD = 200e-9
NAMES = ["clk", "step", "early", "sig"]


def square(time, high_from, high_to):
    return 1.2 if high_from <= time < high_to else 0.0


def waveform(edge_points=100, ring_points=400, ring_ns=2.0):
    """Ten clock periods of ten timepoints each, a step rising in period 3 and falling in period 8 with
    extra points at each edge, and a ring run in period 6 from the early edge to the signal edge."""
    times = {index * PERIOD / 10 for index in range(100)}
    edge_at = 3 * PERIOD + 100e-9
    clear_at = 8 * PERIOD + 100e-9
    times |= {edge_at + index * 1e-12 for index in range(edge_points)}
    times |= {clear_at + index * 1e-12 for index in range(edge_points)}
    early_at = 6 * PERIOD + 120e-9
    signal_at = early_at + ring_ns * 1e-9
    times |= {early_at + (index + 0.5) * ring_ns * 1e-9 / ring_points for index in range(ring_points)}
    # a point just ahead of each edge keeps it sharp
    times |= {edge - 1e-15 for edge in (edge_at, clear_at, early_at, signal_at)}
    times |= {edge_at, clear_at, early_at, signal_at}
    times = sorted(times)
    waves = {
        "clk": [1.2 if (time % PERIOD) < PERIOD / 2 - 1e-15 else 0.0 for time in times],
        "step": [square(time, edge_at, clear_at) for time in times],
        "early": [square(time, early_at, 7 * PERIOD) for time in times],
        "sig": [square(time, signal_at, 7 * PERIOD) for time in times],
    }
    return times, waves


def test_counts_each_kind_of_period():
    times, waves = waveform()
    figures = cost(times, waves, 0.6)
    assert figures["timepoints_quiet_period"] == 10
    assert figures["timepoints_edge_period"] == pytest.approx(110, abs=1)
    assert figures["timepoints_ring_ns"] == pytest.approx(200, rel=0.02)
    assert figures["ring_runs"] == 1


def test_ring_density_scales_with_points_not_length():
    times, waves = waveform(ring_points=200, ring_ns=4.0)
    assert cost(times, waves, 0.6)["timepoints_ring_ns"] == pytest.approx(50, rel=0.02)


def test_signal_first_is_no_ring_run():
    times, waves = waveform()
    # swap the branches: the signal edge now leads, so the ring stays at rest
    waves["early"], waves["sig"] = waves["sig"], waves["early"]
    with pytest.raises(ValueError, match="ring never ran"):
        cost(times, waves, 0.6)


def test_rising_edge_is_interpolated():
    assert rising_edges([0.0, 1.0, 2.0], [0.0, 0.0, 1.2], 0.6) == [pytest.approx(1.5)]
    assert rising_edges([0.0, 1.0, 2.0], [1.2, 0.0, 0.0], 0.6) == []


def test_reads_one_time_column():
    text = "0 0 1 0 0\n1e-9 1.2 0 0 0\n"
    times, waves = read_columns(text, NAMES)
    assert times == [0.0, 1e-9]
    assert waves["clk"] == [0.0, 1.2] and waves["step"] == [1.0, 0.0]


@pytest.mark.parametrize("text", ["", "0 1 0 1\n", "0 0 0 0 x\n1 0 1 0 1\n", "1 0 1 0 1\n0 0 0 0 0\n"])
def test_refuses_garbled_data(text):
    with pytest.raises(ValueError):
        read_columns(text, NAMES)

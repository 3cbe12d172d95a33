"""Simulation cost of one conversion, from its timepoints."""

import statistics


def read_columns(text, names):
    """Time and one waveform a name, from a wrdata file with a single time column."""
    times, waves = [], {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + len(names):
            raise ValueError(f"line {number}: expected {1 + len(names)} columns, got {len(fields)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
        times.append(numbers[0])
        for index, name in enumerate(names):
            waves[name].append(numbers[index + 1])
    if len(times) < 2:
        raise ValueError("no waveform data")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("time runs backwards")
    return times, waves


def rising_edges(times, values, threshold):
    """Times at which values cross threshold upwards, linearly interpolated."""
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def falling_edges(times, values, threshold):
    return rising_edges(times, [-value for value in values], -threshold)


def points_between(times, begin, end):
    """Number of timepoints in the half-open window [begin, end)."""
    return sum(1 for time in times if begin <= time < end)


def ring_runs(early_edges, signal_edges, period):
    """Windows from an early edge to the signal edge that follows it within a period."""
    runs = []
    for early in early_edges:
        later = [signal for signal in signal_edges if early < signal < early + period]
        if later:
            runs.append((early, later[0]))
    return runs


def cost(times, waves, threshold):
    """Timepoints of a quiet clock period, of a period with a branch edge and no ring run, and of a
    nanosecond of ring run."""
    clock = rising_edges(times, waves["clk"], threshold)
    if len(clock) < 3:
        raise ValueError("fewer than three clock edges")
    period = statistics.median(later - earlier for earlier, later in zip(clock, clock[1:]))
    step_edges = (rising_edges(times, waves["step"], threshold)
                  + falling_edges(times, waves["step"], threshold))
    runs = ring_runs(rising_edges(times, waves["early"], threshold),
                     rising_edges(times, waves["sig"], threshold), period)

    quiet, edge = [], []
    for begin, end in zip(clock, clock[1:]):
        if any(begin <= run_begin < end or begin < run_end <= end for run_begin, run_end in runs):
            continue
        points = points_between(times, begin, end)
        if any(begin <= step < end for step in step_edges):
            edge.append(points)
        else:
            quiet.append(points)
    if not quiet or not edge:
        raise ValueError("no quiet period or no period with a branch edge")
    if not runs:
        raise ValueError("the ring never ran")

    ring_points = sum(points_between(times, begin, end) for begin, end in runs)
    ring_seconds = sum(end - begin for begin, end in runs)
    return {
        "timepoints_quiet_period": statistics.median(quiet),
        "timepoints_edge_period": statistics.mean(edge),
        "timepoints_ring_ns": ring_points / (ring_seconds * 1e9),
        "ring_ns": ring_seconds * 1e9,
        "ring_runs": len(runs),
    }

"""TDC bench: free ring and start-to-stop sweep"""

import bisect
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from conversion_cost import falling_edges, rising_edges  # noqa: E402
from converter import environment, finish, start, write_run  # noqa: E402
from spice_values import need, read_values  # noqa: E402
from tdc_decode import COUNTER_BITS, TURN  # noqa: E402
from tdc_sweep import SAMPLES, SweepError, analyse, level, load  # noqa: E402

DECK = "benches/tdc.sp"
READINGS = 608
SEGMENTS = 16
FREE_SAMPLES = "tdc_free.txt"
FREE_COLUMNS = (["v(start)", "v(xtdc.n14)"] + [f"v(c{i})" for i in range(COUNTER_BITS)] + ["v(ovf)"])
FREE_RUN = ["ring_running_ua", "ring_points_per_ns"]
# The counter wraps after this many turns, and the overflow bit sets with the wrap
WRAP = 2 ** COUNTER_BITS
PARALLEL = "TDC_PARALLEL_RUNS"
# The whole-converter runs are longer than any segment and set CI's wall time, so the segments yield
NICENESS = 19


def segments(readings, count):
    """First reading and length of each segment, covering every reading once."""
    if count < 1 or readings % count:
        raise ValueError(f"{readings} readings do not split into {count} equal segments")
    size = readings // count
    return [(index * size, size) for index in range(count)]


def parallel_runs(environ=os.environ):
    """How many ngspice runs go at once, all segments unless TDC_PARALLEL_RUNS sets fewer."""
    text = environ.get(PARALLEL)
    if text is None:
        return min(SEGMENTS, os.cpu_count() or 1)
    try:
        count = int(text)
    except ValueError:
        raise SystemExit(f"{PARALLEL}={text!r} is not a whole number") from None
    if count < 1:
        raise SystemExit(f"{PARALLEL}={text!r} must be at least 1")
    return count


# Free ring

def load_free(path):
    """Time and the free-ring waveforms from the bench's wrdata file, with its header line."""
    if not os.path.isfile(path):
        raise SweepError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise SweepError(f"{path} holds no waveform")
    header = lines[0]
    missing = [name for name in ["time"] + FREE_COLUMNS if name not in header]
    if missing:
        raise SweepError(f"{path} lacks columns {missing}")
    index = {name: header.index(name) for name in ["time"] + FREE_COLUMNS}

    times, waves = [], {name: [] for name in FREE_COLUMNS}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = {name: float(fields[column]) for name, column in index.items()}
        except ValueError as error:
            raise SweepError(f"{path} line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise SweepError(f"{path} line {number} holds a value that is not finite")
        if times and values["time"] <= times[-1]:
            raise SweepError(f"{path} line {number}: time does not grow")
        times.append(values["time"])
        for name in FREE_COLUMNS:
            waves[name].append(values[name])
    return times, waves


def value_at(times, values, moment):
    """Waveform value at a moment inside the run, linearly interpolated."""
    if not times[0] <= moment <= times[-1]:
        raise SweepError(f"{moment:.4g} s lies outside the run")
    i = bisect.bisect_left(times, moment)
    if times[i] == moment:
        return values[i]
    share = (moment - times[i - 1]) / (times[i] - times[i - 1])
    return values[i - 1] + share * (values[i] - values[i - 1])


def rail(times, values, moment, vdd):
    """Logic level of a waveform at a moment, or None between the rails."""
    try:
        return level(value_at(times, values, moment), vdd)
    except SweepError:
        return None


def free_ring(times, waves, vdd):
    """LSB, range and counter check of a free-running ring.

    The last stage rests high, falls half a turn after the start and rises at the end of each turn. At
    each of its falls the counter, clocked 22 stage delays into a turn, must hold the number of whole
    turns so far, modulo the wrap, with the overflow bit low. The overflow bit must set within a turn
    after the counter wraps. The range runs from the start to the overflow."""
    half = vdd / 2
    starts = rising_edges(times, waves["v(start)"], half)
    if not starts:
        raise SweepError("the start never rises")
    started = starts[0]
    ring = waves["v(xtdc.n14)"]
    if value_at(times, ring, started) < half:
        raise SweepError("the last stage is not at rest when the ring starts")
    overflows = [moment for moment in rising_edges(times, waves["v(ovf)"], half)
                 if moment > started]
    overflow = overflows[0] if overflows else None
    end = overflow if overflow is not None else times[-1]
    falls = [moment for moment in falling_edges(times, ring, half) if started < moment < end]
    rises = [moment for moment in rising_edges(times, ring, half) if started < moment < end]
    if len(rises) < 3:
        raise SweepError(f"only {len(rises)} whole turns before the overflow")

    # Compare the counter at every turn
    # The counter ripples, and a carry into c6 takes about a turn, so a bit that the last counter clock
    # toggled may still hold its old level or sit between the rails. The next compare holds it to its
    # new level. c0 toggles at every clock and is always held to its level.
    mismatches = []
    for moment in falls:
        turns = bisect.bisect_left(rises, moment)
        due, before = turns % WRAP, (turns - 1) % WRAP
        wrong = []
        for i in range(COUNTER_BITS):
            bit = rail(times, waves[f"v(c{i})"], moment, vdd)
            rippling = i > 0 and turns > 0 and (due ^ before) >> i & 1
            if bit == due >> i & 1 or (rippling and bit in (None, before >> i & 1)):
                continue
            wrong.append(f"c{i} {'between the rails' if bit is None else bit}")
        flag = rail(times, waves["v(ovf)"], moment, vdd)
        if turns < WRAP and flag != 0:
            wrong.append(f"overflow {'between the rails' if flag is None else flag}")
        if wrong:
            mismatches.append(f"turn {turns}, count {due} due: {', '.join(wrong)}")

    # Check that the overflow comes with the wrap
    if overflow is None:
        mismatches.append(f"no overflow after {len(rises)} turns")
    elif len(falls) not in (WRAP, WRAP + 1):
        mismatches.append(f"overflow after {len(rises)} whole turns, {WRAP - 1} or {WRAP} due")

    lsb = (rises[-1] - rises[0]) / ((len(rises) - 1) * TURN)
    return {"lsb": lsb, "range": None if overflow is None else overflow - started,
            "compares": len(falls), "mismatches": mismatches}


def report_free(ring):
    """Print the free-ring figures, leaving out the range where no overflow came."""
    print(f"lsb_free_ps = {ring['lsb'] * 1e12:.4g}")
    if ring["range"] is not None:
        print(f"range_ns = {ring['range'] * 1e9:.4g}")
    for mismatch in ring["mismatches"]:
        print(f"counter mismatch, {mismatch}")
    print(f"counter_compares = {ring['compares']}")
    print(f"counter_mismatches = {len(ring['mismatches'])}")


# Runs

def run_all(decks, parallel):
    """Run decks with at most parallel of them at once, returning their logs and CPU seconds."""
    waiting, running, logs, seconds = list(decks), [], {}, {}
    try:
        while waiting or running:
            while waiting and len(running) < parallel:
                deck = waiting.pop(0)
                running.append((deck, start(deck, NICENESS)))
            deck, process = running.pop(0)
            logs[deck] = finish(deck, process)
            seconds[deck] = process.cpu_seconds
            print(f"{deck.parent.name} done in {process.cpu_seconds:.0f} CPU s", flush=True)
    except BaseException:
        for _, process in running:
            process.kill()
            process.wait()
        raise
    return [logs[deck] for deck in decks], [seconds[deck] for deck in decks]


def main():
    _, _, folder = environment()
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise SystemExit("SIGNOFF_VDD is not set")
    vdd = float(vdd)
    parallel = parallel_runs()
    print(f"{SEGMENTS} sweep segments, {parallel} runs at once", flush=True)

    # Run the free ring up to its overflow
    free_deck = write_run(folder / "free_ring", DECK, {"free_ring": 1})
    (free_log,), (free_seconds,) = run_all([free_deck], 1)
    for name, value in zip(FREE_RUN, need(read_values(free_log), FREE_RUN, free_deck.parent.name)):
        print(f"{name} = {value:.4g}")
    try:
        ring = free_ring(*load_free(str(free_deck.parent / FREE_SAMPLES)), vdd)
    except SweepError as error:
        raise SystemExit(f"tdc free ring: {error}") from None
    report_free(ring)

    # Sweep in segments with the free ring's LSB
    parts = segments(READINGS, SEGMENTS)
    decks = [write_run(folder / f"segment{first:03d}", DECK,
                       {"first": first, "readings": size, "lsb": repr(ring["lsb"])})
             for first, size in parts]
    _, seconds = run_all(decks, parallel)
    print(f"free_cpu_seconds = {free_seconds:.1f}")
    print(f"cpu_seconds = {free_seconds + sum(seconds):.1f}")

    # Join the segments and judge the whole sweep
    # A sweep that cannot be judged prints no linearity figure, so its rows fail, while the free-ring
    # figures above still stand.
    delays, readings = [], []
    try:
        # The read-out at the end of each run repeats the next segment's first reading, so it is left out
        for deck, (_, size) in zip(decks, parts):
            segment_delays, segment_readings = load(str(deck.parent / SAMPLES), vdd, size)
            delays += segment_delays
            readings += segment_readings
        analyse(delays, readings)
    except (SweepError, ValueError) as error:
        print(f"tdc sweep: {error}", file=sys.stderr)


if __name__ == "__main__":
    main()

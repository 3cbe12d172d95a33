"""TDC sweep linearity"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tdc_decode import COUNTER_BITS, STAGES, TURN, reading  # noqa: E402

SAMPLES = "tdc_samples.txt"
COLUMNS = (["reading", "delay"] + [f"v(q{i})" for i in range(STAGES)]
           + [f"v(c{i})" for i in range(COUNTER_BITS)] + ["v(ovf)", "v(corr)", "v(hit)"])
# Sweeps finer than this many points a code are refused
LEAST_POINTS_PER_CODE = 2
# A sweep must cover at least one ring turn of whole codes
LEAST_CODES = 30


class SweepError(Exception):
    pass


def level(value, vdd):
    """Logic level of a sampled output, refusing anything between 20% and 80% of the supply."""
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise SweepError(f"output at {value:.3f} V is not settled to a rail")


def load(path, vdd):
    """Delays and decoded readings from the bench's sample file, in file order."""
    if not os.path.isfile(path):
        raise SweepError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SweepError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SweepError(f"{path} lacks columns {missing}")
    index = {name: header.index(name) for name in COLUMNS}

    delays, readings = [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = {name: float(fields[index[name]]) for name in COLUMNS}
        except ValueError as error:
            raise SweepError(f"{path} line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise SweepError(f"{path} line {number} holds a value that is not finite")
        # skip the initial state before the first reading
        if values["reading"] < 0:
            continue
        bits = {name: level(values[name], vdd) for name in COLUMNS[2:]}
        if bits["v(hit)"] != 1 or bits["v(ovf)"] != 0:
            raise SweepError(f"reading {values['reading']:.0f} is not valid (hit {bits['v(hit)']}, ovf {bits['v(ovf)']})")
        q = [bits[f"v(q{i})"] for i in range(STAGES)]
        count = sum(bits[f"v(c{i})"] << i for i in range(COUNTER_BITS))
        delays.append(values["delay"])
        readings.append(reading(q, count, bits["v(corr)"]))
    return delays, readings


def segments(delays):
    """Split a sweep into runs of equal steps, as (first index, end index, step).

    A run may start below the end of the one before it, so that segments can overlap."""
    if len(delays) < 2:
        raise SweepError("a sweep needs at least two points")
    parts = []
    start = 0
    for i in range(1, len(delays)):
        gap = delays[i] - delays[i - 1]
        if i == start + 1:
            if gap <= 0:
                raise SweepError(f"delay does not grow at point {i}")
            continue
        step = delays[start + 1] - delays[start]
        if not math.isclose(gap, step, rel_tol=0.05):
            parts.append((start, i, step))
            start = i
    if len(delays) - start < 2:
        raise SweepError("a segment of one point has no step")
    parts.append((start, len(delays), delays[start + 1] - delays[start]))
    return parts


def code_widths(delays, readings):
    """Width of every code strictly between the first and the last of each segment (code density)."""
    widths = {}
    for start, end, step in segments(delays):
        part = readings[start:end]
        low, high = sorted((part[0], part[-1]))
        for code in range(low + 1, high):
            widths[code] = widths.get(code, 0.0) + step * part.count(code)
    return widths


def linearity(delays, readings):
    """LSB and worst absolute DNL from code density over whole codes."""
    widths = code_widths(delays, readings)
    if len(widths) < LEAST_CODES:
        raise SweepError(f"only {len(widths)} whole codes, at least {LEAST_CODES} needed")
    lsb = sum(widths.values()) / len(widths)
    if lsb <= 0:
        raise SweepError("no whole code was hit")
    points = sum(1 for start, end, step in segments(delays) for _ in range(start, end))
    if points < LEAST_POINTS_PER_CODE * len(widths):
        raise SweepError(f"{points} points for {len(widths)} codes, at least {LEAST_POINTS_PER_CODE} a code needed")
    dnl = max(abs(width / lsb - 1) for width in widths.values())
    return lsb, dnl


def check_boundary(readings):
    """Refuse a sweep that does not run from below to above the first counter boundary."""
    if min(readings) >= TURN or max(readings) <= TURN:
        raise SweepError(f"readings {min(readings)} to {max(readings)} do not cross the counter boundary at {TURN}")


def steps_back(delays, readings):
    """Number of times the reading falls as the delay grows, over all segments in order of delay."""
    ordered = [value for _, value in sorted(zip(delays, readings), key=lambda pair: pair[0])]
    return sum(1 for before, after in zip(ordered, ordered[1:]) if after < before)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, SAMPLES)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"reading {path} at {vdd} V", flush=True)
        delays, readings = load(path, vdd)
        print(f"{len(readings)} readings from {min(readings)} to {max(readings)}", flush=True)
        print(f"{len(segments(delays))} segments", flush=True)
        check_boundary(readings)
        lsb, dnl = linearity(delays, readings)
        back = steps_back(delays, readings)
    except KeyError:
        print("SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except (SweepError, ValueError) as error:
        print(f"tdc sweep: {error}", file=sys.stderr)
        return 1
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"dnl_lsb = {dnl:.3f}")
    print(f"steps_back = {back}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""TDC start-to-stop sweep in parallel segments"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import environment, finish, start, write_run  # noqa: E402
from spice_values import analysis_seconds, need, read_values  # noqa: E402
from tdc_sweep import SAMPLES, SweepError, analyse, load  # noqa: E402

DECK = "benches/tdc.sp"
READINGS = 384
SEGMENTS = 8
FREE_RUN = ["lsb_free_ps", "range_ns", "ring_running_ua", "ring_points_per_ns"]


def segments(readings, count):
    """First reading and length of each segment, covering every reading once."""
    if count < 1 or readings % count:
        raise ValueError(f"{readings} readings do not split into {count} equal segments")
    size = readings // count
    return [(index * size, size) for index in range(count)]


def main():
    _, _, folder = environment()
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise SystemExit("SIGNOFF_VDD is not set")

    # Run every segment at once, one thread each
    decks = [write_run(folder / f"segment{first:03d}", DECK, {"first": first, "readings": size})
             for first, size in segments(READINGS, SEGMENTS)]
    runs = [start(deck) for deck in decks]
    logs = [finish(deck, run) for deck, run in zip(decks, runs)]

    # Report the free ring, which every segment runs alike
    free = need(read_values(logs[0]), FREE_RUN, decks[0].parent.name)
    for name, value in zip(FREE_RUN, free):
        print(f"{name} = {value:.4g}")
    print(f"cpu_seconds = {sum(analysis_seconds(log) for log in logs):.1f}")

    # Join the segments and judge the whole sweep
    # A sweep that cannot be judged prints no linearity figure, so its rows fail, while the free-ring
    # figures above still stand.
    delays, readings = [], []
    try:
        # The read-out at the end of each run repeats the next segment's first reading, so it is left out
        for deck, (_, size) in zip(decks, segments(READINGS, SEGMENTS)):
            segment_delays, segment_readings = load(str(deck.parent / SAMPLES), float(vdd), size)
            delays += segment_delays
            readings += segment_readings
        analyse(delays, readings)
    except (SweepError, ValueError) as error:
        print(f"tdc sweep: {error}", file=sys.stderr)


if __name__ == "__main__":
    main()

"""Segments of the TDC sweep."""

import pytest

from tdc_bench import segments


def test_segments_cover_every_reading_once():
    parts = segments(384, 8)
    assert parts[0] == (0, 48) and parts[-1] == (336, 48)
    covered = [first + index for first, size in parts for index in range(size)]
    assert covered == list(range(384))


@pytest.mark.parametrize("count", [0, 5])
def test_segments_refuse_an_uneven_split(count):
    with pytest.raises(ValueError):
        segments(384, count)

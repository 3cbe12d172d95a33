"""TDC decode and sweep tests"""

import csv
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import tdc_decode  # noqa: E402
import tdc_sweep  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "tdc_decode.csv")
VDD = 1.2


def ring_state(position):
    """Sampled ring q0..q14 a given number of stage delays into a turn."""
    flipped = [0] * tdc_decode.STAGES
    if position <= tdc_decode.STAGES:
        for i in range(position):
            flipped[i] = 1
    else:
        for i in range(position - tdc_decode.STAGES, tdc_decode.STAGES):
            flipped[i] = 1
    return [bit ^ rest for bit, rest in zip(flipped, tdc_decode.REST)]


def load_cases():
    with open(CASES) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    header, body = rows[0], rows[1:]
    assert header == ["q", "c", "corr", "reading"]
    return [([int(bit) for bit in q], int(c), int(corr), int(value)) for q, c, corr, value in body]


def write_samples(path, delays, readings, vdd=VDD):
    """Bench-style sample file for a list of readings without correction."""
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + tdc_sweep.COLUMNS) + "\n")
        for k, (delay, value) in enumerate(zip(delays, readings)):
            count, position = divmod(value, tdc_decode.TURN)
            bits = ring_state(position) + [(count >> i) & 1 for i in range(tdc_decode.COUNTER_BITS)] + [0, 0, 1]
            levels = [f"{bit * vdd:.4e}" for bit in bits]
            handle.write(" ".join([f"{k * 8e-9:.4e}", str(k), f"{delay:.6e}"] + levels) + "\n")


def staircase(widths, step=1e-12):
    """Readings of a sweep in equal steps, with the number of points of each code given."""
    delays, readings = [], []
    for code, points in enumerate(widths):
        readings += [code] * points
    delays = [k * step for k in range(len(readings))]
    return delays, readings


# Decode

def test_rest_pattern_reads_zero():
    assert tdc_decode.reading(list(tdc_decode.REST), 0, 0) == 0


@pytest.mark.parametrize("position", range(tdc_decode.TURN))
def test_every_position_of_a_turn(position):
    assert tdc_decode.fine(ring_state(position)) == position
    assert tdc_decode.reading(ring_state(position), 3, 1) == 4 * tdc_decode.TURN + position


def test_decode_rejects_bad_input():
    with pytest.raises(ValueError):
        tdc_decode.fine([1, 0, 1])
    with pytest.raises(ValueError):
        tdc_decode.reading(list(tdc_decode.REST), 128, 0)
    with pytest.raises(ValueError):
        tdc_decode.reading(list(tdc_decode.REST), 0, 2)


def test_simulated_cases():
    cases = load_cases()
    assert len(cases) >= 40
    print(f"{len(cases)} simulated readings")
    for q, c, corr, value in cases:
        assert tdc_decode.reading(q, c, corr) == value, (q, c, corr)


def test_cases_cover_the_boundary():
    cases = load_cases()
    assert any(tdc_decode.fine(q) == 29 and c == 0 for q, c, _, _ in cases)
    assert any(tdc_decode.fine(q) == 0 and c == 1 for q, c, _, _ in cases)
    assert any(tdc_decode.fine(q) > 15 for q, _, _, _ in cases)
    assert any(0 < tdc_decode.fine(q) <= 15 for q, _, _, _ in cases)


# Linearity

def test_perfect_staircase():
    delays, readings = staircase([8] * 40)
    lsb, dnl = tdc_sweep.linearity(delays, readings)
    assert lsb == pytest.approx(8e-12)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert tdc_sweep.steps_back(delays, readings) == 0


def test_one_code_twice_as_wide():
    widths = [8] * 40
    widths[20] = 16
    delays, readings = staircase(widths)
    lsb, dnl = tdc_sweep.linearity(delays, readings)
    # 38 inner codes of 8 points and one of 16
    assert lsb == pytest.approx((37 * 8 + 16) / 38 * 1e-12)
    assert dnl == pytest.approx(16 / (lsb / 1e-12) - 1)
    assert 0.9 < dnl < 1.0


def test_missing_code():
    widths = [8] * 40
    widths[12] = 0
    delays, readings = staircase(widths)
    _, dnl = tdc_sweep.linearity(delays, readings)
    assert dnl == pytest.approx(1.0)


def test_swapped_pair_steps_back_once():
    delays, readings = staircase([8] * 40)
    readings[100], readings[104] = readings[104], readings[100]
    assert readings[100] > readings[101]
    assert tdc_sweep.steps_back(delays, readings) == 1


@pytest.mark.parametrize("order", [(12, 11), (11, 12)])
def test_worst_of_two_wide_codes(order):
    widths = [8] * 40
    widths[10], widths[30] = order
    delays, readings = staircase(widths)
    lsb, dnl = tdc_sweep.linearity(delays, readings)
    assert dnl == pytest.approx(12 / (lsb / 1e-12) - 1)


@pytest.mark.parametrize("order", [(4, 10), (10, 4)])
def test_worst_of_wide_and_narrow_codes(order):
    widths = [8] * 40
    widths[10], widths[30] = order
    delays, readings = staircase(widths)
    lsb, dnl = tdc_sweep.linearity(delays, readings)
    assert dnl == pytest.approx(1 - 4 / (lsb / 1e-12))


def test_segments_are_joined():
    first_delays, first = staircase([8] * 36)
    second = [code + 50 for code in first[:40]]
    second_delays = [1e-9 + k * 2e-12 for k in range(40)]
    delays = first_delays + second_delays
    parts = tdc_sweep.segments(delays)
    assert [(start, end) for start, end, _ in parts] == [(0, 288), (288, 328)]
    widths = tdc_sweep.code_widths(delays, first + second)
    assert widths[51] == pytest.approx(16e-12)
    assert 34 not in widths or widths[34] == pytest.approx(8e-12)


def test_overlapping_segments():
    delays, readings = staircase([8] * 40)
    coarse_delays, coarse = delays[:200:4], readings[:200:4]
    fine_delays, fine = delays[180:], readings[180:]
    joined_delays, joined = coarse_delays + fine_delays, coarse + fine
    parts = tdc_sweep.segments(joined_delays)
    assert [(start, end) for start, end, _ in parts] == [(0, 50), (50, 190)]
    assert tdc_sweep.steps_back(joined_delays, joined) == 0
    late = list(joined)
    late[-1] = 0
    assert tdc_sweep.steps_back(joined_delays, late) == 1


def test_delay_that_does_not_grow():
    with pytest.raises(tdc_sweep.SweepError):
        tdc_sweep.segments([0, 1e-12, 2e-12, 2e-12, 2e-12])


def test_too_few_points():
    delays, readings = staircase([1] * 40)
    with pytest.raises(tdc_sweep.SweepError):
        tdc_sweep.linearity(delays, readings)


def test_sweep_short_of_the_boundary():
    _, readings = staircase([8] * 30)
    with pytest.raises(tdc_sweep.SweepError):
        tdc_sweep.check_boundary(readings)
    _, readings = staircase([8] * 32)
    tdc_sweep.check_boundary(readings)


def test_too_few_codes():
    delays, readings = staircase([8] * 20)
    with pytest.raises(tdc_sweep.SweepError):
        tdc_sweep.linearity(delays, readings)


# Sample file

def run_sweep(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "tdc_sweep.py")],
                          env=environment, capture_output=True, text=True)


def test_sample_file_end_to_end(tmp_path):
    delays, readings = staircase([8] * 40)
    write_samples(tmp_path / tdc_sweep.SAMPLES, delays, readings)
    result = run_sweep(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "dnl_lsb = 0.000" in result.stdout
    assert "steps_back = 0" in result.stdout
    assert "lsb_ps = 8.000" in result.stdout


def test_sample_file_missing(tmp_path):
    result = run_sweep(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_sample_file_garbled(tmp_path):
    delays, readings = staircase([8] * 40)
    path = tmp_path / tdc_sweep.SAMPLES
    write_samples(path, delays, readings)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    assert run_sweep(tmp_path).returncode != 0


def test_sample_file_truncated(tmp_path):
    delays, readings = staircase([8] * 40)
    path = tmp_path / tdc_sweep.SAMPLES
    write_samples(path, delays, readings)
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    assert run_sweep(tmp_path).returncode != 0


def test_unsettled_output_fails(tmp_path):
    delays, readings = staircase([8] * 40)
    path = tmp_path / tdc_sweep.SAMPLES
    write_samples(path, delays, readings)
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[5] = "6.0000e-01"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tdc_sweep.SweepError):
        tdc_sweep.load(str(path), VDD)


def test_reading_without_stop_fails(tmp_path):
    delays, readings = staircase([8] * 40)
    path = tmp_path / tdc_sweep.SAMPLES
    write_samples(path, delays, readings)
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[-1] = "0.0000e+00"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tdc_sweep.SweepError):
        tdc_sweep.load(str(path), VDD)

"""Code from output levels, endpoint INL and log parsing."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from metrics import code_from_outputs, endpoint_inl_percent
from spice_values import analysis_seconds, need, read_values, timepoints
from test_conversion_cost import waveform

ROOT = Path(__file__).resolve().parent.parent


def levels(count, fine, high=1.2):
    values = {f"count{bit}": high * ((count >> bit) & 1) for bit in range(8)}
    values |= {f"fine{bit}": high * ((fine >> bit) & 1) for bit in range(8)}
    return values


def test_code_from_levels():
    assert code_from_outputs(levels(11, 64), 0.6) == (11, 64, 11.25)


def test_code_keeps_bit_order():
    # 0b00000001 and 0b10000000 must not read alike
    assert code_from_outputs(levels(1, 128), 0.6)[2] == pytest.approx(1.5)
    assert code_from_outputs(levels(128, 1), 0.6)[2] == pytest.approx(128 + 1 / 256)


def test_code_at_low_supply():
    assert code_from_outputs(levels(255, 255, high=1.08), 0.54) == (255, 255, 255 + 255 / 256)


def test_code_refuses_a_missing_bit():
    values = levels(3, 3)
    del values["fine7"]
    with pytest.raises(ValueError, match="fine7"):
        code_from_outputs(values, 0.6)


def test_code_refuses_a_level_between_rails():
    values = levels(3, 3)
    values["count2"] = 0.55
    with pytest.raises(ValueError, match="count2"):
        code_from_outputs(values, 0.6)
    values["count2"] = math.nan
    with pytest.raises(ValueError):
        code_from_outputs(values, 0.6)


def test_inl_of_a_straight_line_is_zero():
    assert endpoint_inl_percent([2, 5, 8], [4.0, 10.0, 16.0]) == pytest.approx(0)


def test_inl_known_bow():
    # mid point 0.12 above the end-point line, range 12
    assert endpoint_inl_percent([2, 5, 8], [4.0, 10.12, 16.0]) == pytest.approx(1.0)
    assert endpoint_inl_percent([2, 5, 8], [4.0, 9.88, 16.0]) == pytest.approx(1.0)


def test_inl_picks_the_worst_in_either_order():
    low_first = endpoint_inl_percent([2, 4, 6, 8], [4.0, 8.06, 12.12, 16.0])
    high_first = endpoint_inl_percent([2, 4, 6, 8], [4.0, 8.12, 12.06, 16.0])
    assert low_first == pytest.approx(1.0)
    assert high_first == pytest.approx(1.0)


def test_inl_does_not_depend_on_point_order():
    assert endpoint_inl_percent([8, 2, 5], [16.0, 4.0, 10.12]) == pytest.approx(1.0)


def test_inl_of_a_falling_code_is_positive():
    assert endpoint_inl_percent([2, 5, 8], [16.0, 9.88, 4.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("capacitances, codes", [([2, 8], [4.0, 16.0]), ([2, 5, 5], [4, 8, 9]), ([2, 5, 8], [4, 8, 4]),
                                                 ([2, 5, 8], [4, math.nan, 16])])
def test_inl_refuses_bad_input(capacitances, codes):
    with pytest.raises(ValueError):
        endpoint_inl_percent(capacitances, codes)


def test_log_values():
    text = "count0              =  1.200000e+00\nTotal analysis time (seconds) = 12.5\nnoise here\ncode = 1e-3 extra\n"
    values = read_values(text)
    assert values == {"count0": 1.2, "code": 0.001}
    assert analysis_seconds(text) == 12.5
    assert timepoints("Transient timepoints = 1125\nTransient iterations = 2248\n") == 1125
    with pytest.raises(ValueError, match="done_time"):
        need(values, ["count0", "done_time"], "log")


def test_log_without_time_fails():
    with pytest.raises(ValueError):
        analysis_seconds("count0 = 1\n")
    with pytest.raises(ValueError):
        timepoints("Transient timepoints = many\n")


def run_post(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "convert_post.py")], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def write_edges(folder):
    times, waves = waveform()
    rows = [" ".join([repr(time)] + [repr(waves[name][index]) for name in ["clk", "step", "early", "sig"]])
            for index, time in enumerate(times)]
    (folder / "edges.txt").write_text("\n".join(rows) + "\n")


def test_post_prints_the_code(tmp_path):
    lines = [f"{name} = {value}" for name, value in levels(11, 64).items()]
    lines += ["done_time = 2.05e-05", "release_time = 2e-06", "threshold_v = 0.6",
              "Total analysis time (seconds) = 300", "Transient timepoints = 4321"]
    write_edges(tmp_path)
    done = run_post(tmp_path, "\n".join(lines) + "\n")
    assert done.returncode == 0, done.stderr
    assert "code = 11.250000" in done.stdout
    assert "done_us = 18.500" in done.stdout
    assert "cpu_seconds = 300.0" in done.stdout
    assert "timepoints = 4321" in done.stdout
    assert read_values(done.stdout)["timepoints_ring_ns"] == pytest.approx(200, rel=0.02)


def test_post_fails_without_edges(tmp_path):
    lines = [f"{name} = {value}" for name, value in levels(11, 64).items()]
    lines += ["done_time = 2.05e-05", "release_time = 2e-06", "threshold_v = 0.6",
              "Total analysis time (seconds) = 300", "Transient timepoints = 4321"]
    assert run_post(tmp_path, "\n".join(lines) + "\n").returncode != 0


def test_post_fails_on_a_garbled_log(tmp_path):
    assert run_post(tmp_path, "count0 = 1.2\ngarbage\n").returncode != 0
    (tmp_path / "run.log").unlink()
    assert subprocess.run([sys.executable, str(ROOT / "scripts" / "convert_post.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True).returncode != 0

"""Controller testbench in Icarus."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/cdc_clock_gate.sv", "rtl/cdc_tdc_decode.sv", "rtl/cdc_ctrl.sv", "tests/rtl/tb_cdc_ctrl.sv"]


def test_controller_bench(tmp_path):
    image = tmp_path / "tb_cdc_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_cdc_ctrl", *SOURCES], cwd=ROOT, check=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, check=True)
    print(done.stdout)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", done.stdout, re.M)
    assert summary, "the testbench printed no summary"
    failures = [line for line in done.stdout.splitlines() if line.startswith("FAIL")]
    assert int(summary[2]) == 0 and not failures, "\n".join(failures)
    assert int(summary[1]) >= 30

"""Code of one conversion, from the output levels in run.log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import result  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    log = Path(folder, "run.log")
    if not log.is_file():
        sys.exit(f"{log} is missing")
    figures = result(str(log), log.read_text(errors="replace"), folder)
    print(f"count = {figures['count']}")
    print(f"fine = {figures['fine']}")
    print(f"code = {figures['code']:.6f}")
    print(f"done_us = {figures['done_us']:.3f}")
    print(f"cpu_seconds = {figures['cpu_seconds']:.1f}")
    print(f"timepoints = {figures['timepoints']}")
    print(f"timepoints_quiet_period = {figures['timepoints_quiet_period']:.0f}")
    print(f"timepoints_edge_period = {figures['timepoints_edge_period']:.0f}")
    print(f"timepoints_ring_ns = {figures['timepoints_ring_ns']:.0f}")


if __name__ == "__main__":
    main()

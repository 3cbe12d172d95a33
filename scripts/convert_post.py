"""Code of one conversion, from the output levels in run.log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from metrics import code_from_outputs  # noqa: E402
from spice_values import analysis_seconds, need, read_values  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    log = Path(folder, "run.log")
    if not log.is_file():
        sys.exit(f"{log} is missing")
    text = log.read_text(errors="replace")
    values = read_values(text)
    threshold, done_time, release = need(values, ["threshold_v", "done_time", "release_time"], str(log))
    count, fine, code = code_from_outputs(values, threshold)
    print(f"count = {count}")
    print(f"fine = {fine}")
    print(f"code = {code:.6f}")
    print(f"done_us = {1e6 * (done_time - release):.3f}")
    print(f"cpu_seconds = {analysis_seconds(text, str(log)):.1f}")


if __name__ == "__main__":
    main()

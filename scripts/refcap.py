"""Production trim at 27 C and 1.2 V, then the reference capacitor converted at the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import convert  # noqa: E402
from trim import best_trim  # noqa: E402

# Reference-capacitor code that production trims to: the typical part at code 16, 27 C and 1.2 V
TARGET_CODE = 8.0
TESTER = [".temp 27"]
START = 16


def main():
    tester = {"refsel": 1, "vdd": 1.2}
    print(f"trim search at 27 C and 1.2 V, target {TARGET_CODE}", flush=True)
    tried = {START: convert(f"trim_{START}", tester | {"trim": START}, TESTER)["code"]}
    trim = best_trim(tried[START], START, TARGET_CODE)
    # Confirm the estimate and step once more if the result points elsewhere
    for _ in range(2):
        if trim in tried:
            break
        tried[trim] = convert(f"trim_{trim}", tester | {"trim": trim}, TESTER)["code"]
        trim = best_trim(tried[trim], trim, TARGET_CODE)
    trim = min(tried, key=lambda code: abs(tried[code] - TARGET_CODE))
    print(f"trim_code = {trim}")
    print(f"code_tester = {tried[trim]:.6f}")

    if float(os.environ["SIGNOFF_TEMP"]) == 27 and float(os.environ["SIGNOFF_VDD"]) == 1.2:
        code = tried[trim]
    else:
        code = convert("corner", {"refsel": 1, "trim": trim})["code"]
    error = 100 * (code / TARGET_CODE - 1)
    print(f"code_corner = {code:.6f}")
    print(f"error_signed_pct = {error:.4f}")
    print(f"error_pct = {abs(error):.4f}")


if __name__ == "__main__":
    main()

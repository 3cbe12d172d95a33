"""Endpoint INL at 2, 5 and 8 pF and the conversion time at 8 pF."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import convert_all  # noqa: E402
from metrics import endpoint_inl_percent  # noqa: E402

CAPACITANCES_PF = [2, 5, 8]


def main():
    runs = convert_all({f"cx_{picofarads}p": ({"cx": f"{picofarads}p"}, ()) for picofarads in CAPACITANCES_PF})
    results = {picofarads: runs[f"cx_{picofarads}p"] for picofarads in CAPACITANCES_PF}
    for picofarads in CAPACITANCES_PF:
        print(f"code_{picofarads}p = {results[picofarads]['code']:.6f}")
        print(f"cpu_{picofarads}p_seconds = {results[picofarads]['cpu_seconds']:.1f}")
    inl = endpoint_inl_percent(CAPACITANCES_PF, [results[picofarads]["code"] for picofarads in CAPACITANCES_PF])
    print(f"inl_pct = {inl:.4f}")
    print(f"time_8p_us = {results[8]['done_us']:.3f}")


if __name__ == "__main__":
    main()

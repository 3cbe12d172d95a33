"""Trim code choice for the reference capacitor."""

import math

CODES = 32
K_FIRST = 0.685
K_LAST = 0.715


def k_ref(trim):
    """Vref/VDD at a trim code."""
    if not 0 <= trim < CODES:
        raise ValueError(f"trim code {trim} is outside 0 to {CODES - 1}")
    return K_FIRST + trim * (K_LAST - K_FIRST) / (CODES - 1)


def predicted(code, trim_from, trim_to):
    """The code scales with ln(VDD/Vref), so a reading at one trim predicts another."""
    if not math.isfinite(code) or code <= 0:
        raise ValueError(f"code {code} cannot be scaled")
    return code * math.log(1 / k_ref(trim_to)) / math.log(1 / k_ref(trim_from))


def best_trim(code, trim_from, target):
    """The trim code whose predicted code lies nearest the target."""
    return min(range(CODES), key=lambda trim: (abs(predicted(code, trim_from, trim) - target), trim))

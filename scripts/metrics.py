"""Converter figures computed from simulation results."""

import math

COUNT_BITS = [f"count{bit}" for bit in range(8)]
FINE_BITS = [f"fine{bit}" for bit in range(8)]


def logic_level(volts, threshold, name):
    """One output bit, refusing a level near the threshold."""
    if not math.isfinite(volts):
        raise ValueError(f"{name} is {volts}")
    if abs(volts - threshold) < 0.4 * threshold:
        raise ValueError(f"{name} = {volts:.3f} V is neither low nor high (threshold {threshold:.3f} V)")
    return int(volts > threshold)


def word(values, names, threshold):
    """An unsigned word from its bit levels, names listed from bit 0 up."""
    return sum(logic_level(values[name], threshold, name) << bit for bit, name in enumerate(names))


def code_from_outputs(values, threshold):
    """Count, fine and the code count + fine/256 from the output levels."""
    missing = [name for name in COUNT_BITS + FINE_BITS if name not in values]
    if missing:
        raise ValueError(f"no level for {', '.join(missing)}")
    count = word(values, COUNT_BITS, threshold)
    fine = word(values, FINE_BITS, threshold)
    return count, fine, count + fine / 256


def endpoint_inl_percent(capacitances, codes):
    """Worst distance from the line through the end points, in percent of the code range."""
    if len(capacitances) != len(codes) or len(codes) < 3:
        raise ValueError("endpoint INL needs three or more capacitance and code pairs")
    points = sorted(zip(capacitances, codes))
    if len({capacitance for capacitance, _ in points}) != len(points):
        raise ValueError("endpoint INL needs distinct capacitances")
    (first_c, first_code), (last_c, last_code) = points[0], points[-1]
    span = last_code - first_code
    if span == 0 or not all(math.isfinite(code) for _, code in points):
        raise ValueError("codes give no range")
    slope = span / (last_c - first_c)
    worst = max(abs(code - (first_code + slope * (capacitance - first_c))) for capacitance, code in points)
    return 100 * worst / abs(span)


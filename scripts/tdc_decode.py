"""TDC reading decode"""

STAGES = 15
TURN = 2 * STAGES
COUNTER_BITS = 7

# Ring level at rest, while clr holds it stopped
REST = tuple(1 - i % 2 for i in range(STAGES))


def fine(q):
    """Stage delays since the last turn edge, 0 to 29, from the sampled ring q0..q14."""
    if len(q) != STAGES or any(bit not in (0, 1) for bit in q):
        raise ValueError(f"expected {STAGES} bits, got {q!r}")
    flipped = [bit ^ rest for bit, rest in zip(q, REST)]
    ones = sum(flipped)
    if flipped[0]:
        return ones
    return 0 if ones == 0 else TURN - ones


def reading(q, c, corr):
    """Reading in LSB: 30 (c + corr) + fine, where c is the 7-bit turn count c6..c0."""
    if not 0 <= c < 2 ** COUNTER_BITS or corr not in (0, 1):
        raise ValueError(f"counter {c!r} or correction {corr!r} out of range")
    return TURN * (c + corr) + fine(q)

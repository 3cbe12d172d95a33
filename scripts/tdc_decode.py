"""TDC reading decode"""

STAGES = 15
TURN = 2 * STAGES
COUNTER_BITS = 7

# Ring level at rest, while clr holds it stopped
REST = tuple(1 - i % 2 for i in range(STAGES))


def outputs(levels):
    """TDC outputs q0..q14 for sampled stage levels: each sampling flip-flop gives out the inverse."""
    return [1 - level for level in levels]


def flipped(q):
    """Stages whose sampled level differs from the rest level, from the TDC outputs q0..q14."""
    if len(q) != STAGES or any(bit not in (0, 1) for bit in q):
        raise ValueError(f"expected {STAGES} bits, got {q!r}")
    return [level ^ rest for level, rest in zip(outputs(q), REST)]


def second_half(q):
    """True when the wave has passed the last stage, 15 to 29 stage delays into a turn."""
    return flipped(q)[STAGES - 1] == 1


def fine(q):
    """Stage delays since the last turn edge, 0 to 29, from the TDC outputs q0..q14.

    The half turn is taken from the last stage, whose rising edge ends a turn, so that it agrees with the
    counter. Counting flipped stages rather than locating one edge keeps a single bubble to one LSB."""
    ones = sum(flipped(q))
    return TURN - ones if second_half(q) else ones


def reading(q, c, corr):
    """Reading in LSB from the TDC outputs q0..q14, the 7-bit turn count c6..c0 and the correction bit.

    The counter advances 22 stage delays into each turn. corr is the latched counter clock, high once that
    edge has passed, so in the second half of a turn it means that the count already includes the current
    turn and one is taken off."""
    if not 0 <= c < 2 ** COUNTER_BITS or corr not in (0, 1):
        raise ValueError(f"counter {c!r} or correction {corr!r} out of range")
    turns = c - (corr if second_half(q) else 0)
    return max(0, TURN * turns + fine(q))

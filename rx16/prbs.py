"""PRBS7 (x^7 + x^6 + 1), the pattern the bench transmitter sends and the lane compares."""

SEED = 0x7F  # fixed seed: all ones, the usual start of a PRBS7 generator


def prbs7(count, seed=SEED):
    """The first `count` bits of PRBS7 from `seed` (7 bits, not zero), one bit a shift, as 0/1 ints.

    The register shifts left; the new bit is the XOR of bits 7 and 6 (taps of x^7 + x^6 + 1), and
    is also the bit sent. Any 7 consecutive bits predict the next, which is what a
    self-synchronising checker uses.
    """
    state = seed & 0x7F
    if not state:
        raise ValueError("prbs7: the seed must be a non-zero 7-bit value")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits

"""PI control wires and code statistics, shared by the cocotb tests and the training entry."""

from collections import Counter

CODES = 64
UNITS = 16


def decode_pi(th, pol_i, pol_q):
    """The PI code that thermometer word th and the two polarities select.

    The code follows from the signed weights of the I and Q sides, so a side with no unit may have either
    polarity. A word that is not a thermometer selects no code and raises ValueError."""
    if not 0 <= th < 1 << UNITS or th & (th + 1):
        raise ValueError(f"PI word {th:#06x} is not a thermometer code")
    if pol_i not in (0, 1) or pol_q not in (0, 1):
        raise ValueError(f"PI polarities {pol_i}, {pol_q} are not bits")
    on_q = bin(th).count("1")
    weight_i = (UNITS - on_q) * (-1 if pol_i else 1)
    weight_q = on_q * (-1 if pol_q else 1)
    if weight_i > 0 and weight_q >= 0:
        return weight_q
    if weight_i <= 0 and weight_q > 0:
        return UNITS - weight_i
    if weight_i < 0 and weight_q <= 0:
        return 2 * UNITS + (-weight_q)
    return 3 * UNITS + weight_i


def toggled_wires(before, after):
    """How many of the 18 wires (th, pol_i, pol_q) differ between two states, each (th, pol_i, pol_q)."""
    return bin(before[0] ^ after[0]).count("1") + (before[1] != after[1]) + (before[2] != after[2])


def code_step(before, after):
    """The signed step from one code to the next, the short way round (-32 ... 31)."""
    return (after - before + CODES // 2) % CODES - CODES // 2


def unwrap(codes):
    """Positions that follow the codes through 63 -> 0 and back, starting at the first code."""
    if not codes:
        return []
    positions = [codes[0]]
    for before, after in zip(codes, codes[1:]):
        positions.append(positions[-1] + code_step(before, after))
    return positions


def code_spread(codes):
    """The lowest and highest code over a run (as codes, taken through the wrap), their distance and the
    histogram, as (lowest, highest, peak_to_peak, {code: count})."""
    if not codes:
        raise ValueError("no codes to describe")
    positions = unwrap(codes)
    low, high = min(positions), max(positions)
    return low % CODES, high % CODES, high - low, dict(sorted(Counter(codes).items()))

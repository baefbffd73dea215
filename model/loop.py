"""The CDR in lock as a Markov chain, and the stationary distribution of its code.

The chain steps once a decision of the loop filter. Its state is the code, the integral path's count and drift
register, and the direction of the last walk at a quadrant boundary of the PI (a walk on through it flips a
polarity first, which takes a cycle of its own). A decision sums the fresh beats' votes, drawn from the noisy
S-curve's chances at that code, against the dead zone and the bias; the proportional step moves the code and the
count by one fraction unit (half a count as built), and the count adds to the drift register, which takes an extra
step of the code each time it passes 512. The time spent at each code between decisions follows the walker and the
stale beats as built.

The error level is taken as fast beside the code (it steps at most once in 8 beats, the code about once in 250):
at each code the level's own chain on its 5 mV codes gives its spread, and a window's votes are averaged over it.

Left out: the gear's whole count steps and the dead zone's release while the loop lags (they depend on the last 32
decisions; in lock at 0 ppm the RTL does not lag), the pattern's memory from one window to the next and the votes'
sharing of d1 samples (each window's sum is averaged over the PRBS7's alignments), holdover (PRBS7 always carries
phase evidence), a frequency offset, the drift register's exact value (it is held in 8 bins, each decision moving
it a bin with the chance that the count gives) and the regular spacing of the bias's carried quarters (each
decision takes one with the chance that the bias gives)."""

from dataclasses import dataclass

import numpy as np

from .bathtub import crossing_set
from .eye import eye_width
from .margin import fold
from .params import CK0_EDGE, CODES, UI
from .scurve import median_level, nearest, sample_chances, vote_split, zeros

# rx_regs' reset values, and the constants of rx_cdr_filter and rx_level
FRESH_BEATS = 2
STALE_BEATS = 5
DEAD_ZONE = 3
VOTE_BIAS = 0
EXTRA_DRIFT = 512
FRACTION_BITS = 1
LEVEL_BEATS = 8
BEAT_PERIODS = 4
QUADRANT = 16

REACH = 10
COUNT_REACH = 6
DRIFT_BINS = 8
LEVEL_REACH = 4
WEIGHT_FLOOR = 1e-15


@dataclass(frozen=True)
class Rules:
    """The loop's registers: beats summed a decision, stale beats after a walk, dead zone in votes, and the vote
    bias in quarter votes (positive moves the lock point earlier); and the count's fraction bits below its whole
    units, by one of which a proportional step moves it."""
    fresh_beats: int = FRESH_BEATS
    stale_beats: int = STALE_BEATS
    dead_zone: int = DEAD_ZONE
    bias: int = VOTE_BIAS
    fraction_bits: int = FRACTION_BITS


@dataclass
class Lock:
    """A lock point's stationary distribution: the codes over its basin, their positions about the code nearest
    the stable zero, and their shares of time."""
    zero: float
    codes: np.ndarray
    positions: np.ndarray
    shares: np.ndarray
    count_rms: float
    count_edge: float

    def weights(self, floor=WEIGHT_FLOOR):
        """{code: share} of the codes whose share reaches floor."""
        return {int(code): float(share) for code, share in zip(self.codes, self.shares) if share >= floor}

    @property
    def mean_code(self):
        return float(round(self.zero) + self.shares @ self.positions)

    @property
    def rms_codes(self):
        mean = self.shares @ self.positions
        return float(np.sqrt(self.shares @ (self.positions - mean) ** 2))

    @property
    def edge_share(self):
        return float(self.shares[0] + self.shares[-1])


def window_sums(late, early, periods):
    """Chances of each vote sum -periods ... periods over a window of consecutive clock periods, for each row of
    late and early chances, averaged over the window's alignment on the pattern."""
    late, early = np.atleast_2d(late), np.atleast_2d(early)
    alignments = late.shape[1]
    index = (np.arange(alignments)[:, None] + np.arange(periods)[None, :]) % alignments
    sums = np.zeros((late.shape[0], alignments, 2 * periods + 1))
    sums[..., periods] = 1.0
    for k in range(periods):
        up = late[:, index[:, k]][..., None]
        down = early[:, index[:, k]][..., None]
        still = np.clip(1 - up - down, 0.0, None)
        sums = sums * still + np.roll(sums, 1, axis=-1) * up + np.roll(sums, -1, axis=-1) * down
    return np.clip(sums.mean(axis=1), 0.0, None)


def level_shares(one_high, one_low):
    """Shares of the error level's codes (rows of chances at each clock period). In lock the search steps once in
    8 beats by the sign of their d0 = 1 samples above the level less those under it. Those samples were taken
    before its last step (the deserialiser, the votes and the sum take about 7 of the 8 beats), so each step
    follows the level before the last: a chain on pairs (level before, level now). The 32 samples of a step are
    taken as drawn alike from the pattern's mean chances, which gives the spread of every alignment's to 0.003."""
    periods = BEAT_PERIODS * LEVEL_BEATS
    sums = window_sums(one_high.mean(axis=1, keepdims=True), one_low.mean(axis=1, keepdims=True), periods)
    up, down = sums[:, periods + 1:].sum(axis=1), sums[:, :periods].sum(axis=1)
    size = len(up)
    transitions = np.zeros((size * size, size * size))
    for before in range(size):
        for now in range(size):
            for step, chance in ((1, up[before]), (-1, down[before]), (0, 1 - up[before] - down[before])):
                after = min(max(now + step, 0), size - 1)
                transitions[before * size + now, now * size + after] += chance
    return stationary_vector(transitions).reshape(size, size).sum(axis=0)


def window_table(params, signal, codes, noise_v, rj_s, offsets_v, fresh_beats):
    """For each code, the chances of each vote sum of a decision window, averaged over the error level's spread."""
    lsb = params["lsb_v"][2]
    periods = BEAT_PERIODS * fresh_beats
    table = []
    for code in codes:
        middle = round((median_level(params, signal, code) + offsets_v[2]) / lsb)
        levels = (middle + np.arange(-LEVEL_REACH, LEVEL_REACH + 1)) * lsb
        one_high, one_low, rising, falling = sample_chances(params, signal, code, levels, noise_v, rj_s, offsets_v)
        late, early = vote_split(one_high, one_low, rising, falling)
        table.append(level_shares(one_high, one_low) @ window_sums(late, early, periods))
    return np.array(table)


def decisions(sums, dead_zone, bias_votes):
    """(up, down) chances at each code: the window decides down when its sum plus the bias exceeds the dead zone,
    and up when it falls below minus the dead zone."""
    periods = (sums.shape[1] - 1) // 2
    total = np.arange(-periods, periods + 1) + bias_votes
    return sums[:, total < -dead_zone].sum(axis=1), sums[:, total > dead_zone].sum(axis=1)


def stationary_vector(transitions):
    """Stationary distribution of a row-stochastic matrix by state reduction without subtraction (Grassmann,
    Taksar and Heyman), which keeps the relative accuracy of shares far below the largest one. The reduction keeps
    to the matrix's band, as its fill-in does. A state whose chance of return underflows takes no share."""
    a = np.array(transitions, dtype=float)
    rows, columns = np.nonzero(a)
    band = int(np.max(np.abs(rows - columns))) if len(rows) else 0
    for k in range(len(a) - 1, 0, -1):
        low = max(k - band, 0)
        leaving = a[k, low:k].sum()
        if leaving > 0:
            a[low:k, k] /= leaving
            a[low:k, low:k] += np.outer(a[low:k, k], a[k, low:k])
        else:
            a[low:k, k] = 0.0
    share = np.zeros(len(a))
    share[0] = 1.0
    for k in range(1, len(a)):
        low = max(k - band, 0)
        share[k] = share[low:k] @ a[low:k, k]
        # rescaled as it goes, since the first state may hold a share far below the largest
        if share[k] > 1e100:
            share[:k + 1] /= share[k]
    return share / share.sum()


class Chain:
    """The loop's chain between decisions about a centre code: its states (position, arrival, count in fraction
    units, drift bin), their transitions, and the beats spent at each position after a decision from each state.

    up and down are the decision chances at each position. A proportional step moves the position and the count,
    an extra step the position alone. The count stops at count_reach fraction units either way, as the RTL's stops
    at 248 whole units. The drift register (-512 ... 512) is held in bins: each decision moves it a bin the count's
    way with the chance count / bin width, and one that leaves the range takes an extra step and the drift back by
    512, so that the extra steps come about as regularly as the register spaces them."""

    def __init__(self, up, down, centre, positions, rules=Rules(), count_reach=COUNT_REACH, bins=DRIFT_BINS):
        lowest, highest = int(positions[0]), int(positions[-1])
        boundary = {p for p in positions if (centre + p) % QUADRANT == 0}
        # the position varies slowest, so that the transitions keep to a band
        self.states = [(p, arrival, h, b) for p in positions for arrival in ((-1, 1) if p in boundary else (0,))
                       for h in range(-count_reach, count_reach + 1) for b in range(bins)]
        index = {state: i for i, state in enumerate(self.states)}
        self.transitions = np.zeros((len(self.states), len(self.states)))
        self.beats = np.zeros((len(self.states), len(positions)))
        after_walk = max(rules.stale_beats - 1, 0) + rules.fresh_beats
        plain = max(rules.fresh_beats, 2)
        width = 2 * EXTRA_DRIFT / bins

        def arrived(p, direction):
            return direction if p in boundary else 0

        for i, (p, arrival, h, b) in enumerate(self.states):
            count = h >> rules.fraction_bits
            turn = min(abs(count) / width, 1.0)
            drifted, extra = b + int(np.sign(count)), 0
            if drifted >= bins:
                drifted, extra = drifted - bins // 2, 1
            elif drifted < 0:
                drifted, extra = drifted + bins // 2, -1
            step_up, step_down = up[p - lowest], down[p - lowest]
            for proportional, chance in ((1, step_up), (-1, step_down), (0, 1 - step_up - step_down)):
                for added, b_after, added_chance in ((extra, drifted, turn), (0, b, 1 - turn)):
                    weight = chance * added_chance
                    if weight <= 0:
                        continue
                    move = proportional + added
                    h_after = min(max(h + proportional, -count_reach), count_reach)
                    if move == 0:
                        self.transitions[i, index[(p, arrival, h_after, b_after)]] += weight
                        self.beats[i, p - lowest] += weight * plain
                        continue
                    # the walk: a cycle a code, and one more to flip a polarity on through a boundary
                    direction = 1 if move > 0 else -1
                    here, coming = p, arrival
                    for _ in range(abs(move)):
                        flip = here in boundary and coming == direction
                        self.beats[i, here - lowest] += weight * (1 + flip)
                        here = min(max(here + direction, lowest), highest)
                        coming = direction
                    self.beats[i, here - lowest] += weight * after_walk
                    self.transitions[i, index[(here, arrived(here, direction), h_after, b_after)]] += weight


def stable_zeros(pull):
    """Stable zeros of the loop's pull at the 64 codes (the chance of a step down less that of a step up, or the
    mean vote) as fractional codes. The loop steps the code down on late votes whichever way the PI turns, so a zero
    is stable where the pull rises through zero as the code rises."""
    return zeros(pull, 1.0)


def basin(pull, centre, reach=REACH):
    """(lowest, highest) positions about a centre code over which the pull leads back to it: up below the centre
    and down above it, up to reach codes either way. Beyond lies the next lock point's."""
    lowest = 0
    while lowest < reach and pull[(centre - lowest - 1) % CODES] <= 0:
        lowest += 1
    highest = 0
    while highest < reach and pull[(centre + highest + 1) % CODES] >= 0:
        highest += 1
    return -lowest, highest


def settle(chain, zero, codes, positions, rules=Rules()):
    """The chain's stationary distribution as a lock point: each position's share of time."""
    share = stationary_vector(chain.transitions)
    time = share[:, None] * chain.beats
    time /= time.sum()

    # the count's spread over time, as a check against the RTL's, and the share at the ends of its range
    units = np.array([state[2] for state in chain.states])
    count = units >> rules.fraction_bits
    spent = time.sum(axis=1)
    count_mean = float(spent @ count)
    count_rms = float(np.sqrt(spent @ (count - count_mean) ** 2))
    count_edge = float(spent[np.abs(units) == np.abs(units).max()].sum()) if units.any() else 0.0
    return Lock(zero, codes, positions, time.sum(axis=0), count_rms, count_edge)


def eye_codes(params, signal):
    """The two codes, a UI apart, whose d0 instants lie nearest the eye centre of the slicer input."""
    times, _, _ = crossing_set(signal)
    _, mean_crossing = eye_width(times)
    distance = np.abs(fold(CK0_EDGE + np.array(params["pi.clk_i_s"]) - mean_crossing - UI / 2))
    first = int(np.argmin(distance))
    other = (first + CODES // 4 + np.arange(CODES // 2)) % CODES
    return first, int(other[np.argmin(distance[other])])


def lock_points(params, signal, noise_v=None, rj_s=6e-12, offsets_v=(0.0, 0.0, 0.0), rules=Rules(),
                reach=REACH):
    """The stationary distribution of the code about the stable zero of the loop's pull nearest the eye centre in
    each UI (two, which start phases reach alike). At a small swing the pull may cross zero near the eye's edges
    as well, with a shallow basin that the loop's dither leaves."""
    noise_v = params["noise.slicer_rms_v"] if noise_v is None else noise_v
    sums = window_table(params, signal, range(CODES), noise_v, rj_s, offsets_v, rules.fresh_beats)
    # the bias in whole votes, with its quarters carried into one more vote as often as they add up to one
    carried = (rules.bias & 3) / 4
    (up, down), (up_carried, down_carried) = (decisions(sums, rules.dead_zone, (rules.bias >> 2) + carry)
                                              for carry in (0, 1))
    up = (1 - carried) * up + carried * up_carried
    down = (1 - carried) * down + carried * down_carried
    pull = down - up
    found = stable_zeros(pull)
    if not found:
        return []
    locks = []
    for zero in sorted({nearest(found, code) for code in eye_codes(params, signal)}):
        centre = int(round(zero)) % CODES
        lowest, highest = basin(pull, centre, reach)
        positions = np.arange(lowest, highest + 1)
        codes = (centre + positions) % CODES
        chain = Chain(up[codes], down[codes], centre, positions, rules)
        locks.append(settle(chain, zero, codes, positions, rules))
    return locks

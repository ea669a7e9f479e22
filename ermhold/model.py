"""Behavioural model of the sample-and-hold, one held sample at a time."""

from dataclasses import dataclass, field

import numpy as np

FULL_SCALE = 1.6          # V, differential
SWING = FULL_SCALE / 4    # V a side at full scale
SAMPLE_PERIOD = 1e-6      # s
SOURCE_RESISTANCE = 1e3   # Ohm a side, as in the benches
SLOPE_STEP = 1e-9         # s, half the span of the input's slope


class ModelError(Exception):
    pass


@dataclass
class Amplifiers:
    """Both OTAs at the operating points of three held levels, and the transfer loop's feedback factor."""
    levels: np.ndarray    # V, differential output at each operating point
    gain1: np.ndarray
    gain2: np.ndarray
    offset1: np.ndarray   # V, input-referred
    offset2: np.ndarray
    beta: float

    def at(self, level):
        def curve(values):
            return float(np.interp(level, self.levels, values))
        return curve(self.gain1), curve(self.gain2), curve(self.offset1), curve(self.offset2)

    @property
    def top_plate(self):
        """Cp/Cs, the top plate's own capacitance against Cs, from the feedback factor."""
        return 1 / self.beta - 1


@dataclass
class Injection:
    """Output-referred differential error that the switches leave, on a grid of (previous, present) samples."""
    levels: np.ndarray    # V
    table: np.ndarray     # V, table[previous, present]

    def at(self, present, previous):
        present = float(np.clip(present, self.levels[0], self.levels[-1]))
        previous = float(np.clip(previous, self.levels[0], self.levels[-1]))
        row = [np.interp(present, self.levels, line) for line in self.table]
        return float(np.interp(previous, self.levels, row))


@dataclass
class Absorption:
    """What `a` carries beyond the linear lag behind it while OTA1 absorbs the current of Cs in
    phi1, as a differential voltage cubic·u'³ of the input's slope u'. It comes from one
    full-scale sine at 490 kHz, so it holds near that frequency and amplitude."""
    cubic: float = 0.0    # V/(V/s)³

    def at(self, slope):
        return self.cubic * slope ** 3


@dataclass
class Acquisition:
    """The input path in the sampling phase, each side against the level of that side."""
    levels: np.ndarray    # V, single-ended
    ron_p: np.ndarray     # Ohm, S_in
    ron_n: np.ndarray
    channel_p: np.ndarray  # s, Rsource times S_in's own capacitance, mostly its PMOS channel
    channel_n: np.ndarray
    cs: float             # F
    behind_a: float       # s, OTA1's share of the lag, the same at every level
    absorption: Absorption = field(default_factory=Absorption)

    def lag(self, level, side):
        ron = np.interp(level, self.levels, self.ron_p if side == "p" else self.ron_n)
        channel = np.interp(level, self.levels, self.channel_p if side == "p" else self.channel_n)
        return (SOURCE_RESISTANCE + ron) * self.cs + channel + self.behind_a

    def whole(self, level):
        """Lag of x at a level, the mean of both sides, in s."""
        return (self.lag(level, "p") + self.lag(level, "n")) / 2

    def even_lag(self, common_mode, swing=SWING):
        """Signed even part of the lag about an input common mode, in s: the mean lag of the
        two sides at common_mode ± swing less the lag at common_mode itself.

        The differential sample cancels the odd part, and this even part sets the third harmonic,
        about ω/4 of it against the fundamental."""
        if common_mode - swing < self.levels[0] or common_mode + swing > self.levels[-1]:
            raise ModelError(f"the lag is known from {self.levels[0]:.2f} V to {self.levels[-1]:.2f} V, "
                             f"short of {common_mode:.2f} V ± {swing:.2f} V")
        edges = (self.whole(common_mode + swing) + self.whole(common_mode - swing)) / 2
        return float(edges - self.whole(common_mode))

    def spread(self, low, high, channel=True):
        """Largest less smallest lag of one side over a range of levels, in s, with or without
        the channel term."""
        inside = (self.levels >= low) & (self.levels <= high)
        spreads = []
        for ron, own in ((self.ron_p, self.channel_p), (self.ron_n, self.channel_n)):
            lag = (SOURCE_RESISTANCE + ron[inside]) * self.cs + (own[inside] if channel else 0)
            spreads.append(float(lag.max() - lag.min()))
        return max(spreads)


@dataclass
class Transfer:
    slew: float           # V/s, differential
    tau: float            # s, single pole after slewing
    window: float         # s, from the start of the move to the end of phi2


@dataclass
class Noise:
    sampled: float        # V rms, held on Cs at the end of phi1
    frozen: float         # V rms, held on Ch at the end of phi2
    hold: float           # V rms, at the output while the ADC converts

    @property
    def total(self):
        return float(np.sqrt(self.sampled ** 2 + self.frozen ** 2 + self.hold ** 2))


@dataclass
class Parameters:
    amplifiers: Amplifiers
    injection: Injection
    acquisition: Acquisition
    transfer: Transfer
    noise: Noise
    common_mode: float    # V, input and output common mode (vcm)


def sampled(parameters, source, moment, shift=0.0):
    """The input difference that Cs holds when S_az opens at `moment`, with the input common mode
    `shift` away from vcm.

    Each side reaches x through the source resistor and S_in, so it lags by (Rsource + Ron(v))·Cs
    at its own level, plus the source resistor times S_in's own capacitance, plus OTA1's share
    behind a. What a carries beyond that linear share is taken off the sample.

    The top plate's own capacitance Cp is frozen with Cs when S_az opens, and the transfer brings
    a back to its autozero level, so the held sample carries what a held (1 + Cp/Cs) times.
    Cp/Cs is 1/β - 1."""
    acquisition = parameters.acquisition
    middle = parameters.common_mode + shift
    now = source(moment)
    lag_p = acquisition.lag(middle + now / 2, "p")
    lag_n = acquisition.lag(middle - now / 2, "n")
    slope = (source(moment + SLOPE_STEP) - source(moment - SLOPE_STEP)) / (2 * SLOPE_STEP)
    behind = acquisition.absorption.at(slope)
    across = source(moment - lag_p) / 2 + source(moment - lag_n) / 2 - behind
    return across - parameters.amplifiers.top_plate * (acquisition.behind_a * slope + behind)


def settled(parameters, sample):
    """Where the transfer loop settles: finite loop gain, and the offsets that autozero leaves."""
    gain1, gain2, offset1, offset2 = parameters.amplifiers.at(sample)
    loop = parameters.amplifiers.beta * gain1 * gain2
    return (sample - offset2 / gain1 - offset1 / (1 + gain1)) / (1 + 1 / loop)


def transferred(parameters, previous, target):
    """The output at the end of phi2: slewing from the previous sample, then a single pole."""
    transfer = parameters.transfer
    step = target - previous
    linear = transfer.slew * transfer.tau
    if abs(step) <= linear:
        remaining = step * np.exp(-transfer.window / transfer.tau)
    else:
        slewing = (abs(step) - linear) / transfer.slew
        if slewing >= transfer.window:
            remaining = np.sign(step) * (abs(step) - transfer.slew * transfer.window)
        else:
            remaining = np.sign(step) * linear * np.exp(-(transfer.window - slewing) / transfer.tau)
    return target - remaining


def held(parameters, previous, sample):
    """One held sample from the sample before it and what Cs took."""
    target = settled(parameters, sample) + parameters.injection.at(sample, previous)
    return transferred(parameters, previous, target)


def record(parameters, source, moments, first=0.0, seed=None, shift=0.0):
    """Held samples for a source function of time, sampled at `moments`, with the input common
    mode `shift` away from vcm.

    With a seed, each sample also gets the three noise terms, drawn afresh every time."""
    random = np.random.default_rng(seed) if seed is not None else None
    noise = parameters.noise
    values, previous = [], first
    for moment in moments:
        sample = sampled(parameters, source, moment, shift)
        if random is not None:
            sample += random.normal(0, noise.sampled)
        value = held(parameters, previous, sample)
        if random is not None:
            value += random.normal(0, noise.frozen)
        previous = value
        if random is not None:
            value += random.normal(0, noise.hold)
        values.append(value)
    return np.array(values)


def hold_error_pct(parameters, levels, skip=0):
    """DC hold error as the dc bench judges it: the worst sample whose input equals the one before."""
    moments = np.arange(len(levels)) * SAMPLE_PERIOD

    def source(moment):
        index = int(np.clip(np.round(moment / SAMPLE_PERIOD), 0, len(levels) - 1))
        return levels[index]

    values = record(parameters, source, moments, first=levels[0])
    errors = [values[index] - levels[index] for index in range(max(skip, 1), len(levels))
              if abs(levels[index] - levels[index - 1]) < 1e-9]
    if not errors:
        raise ModelError("no sample whose input equals the one before")
    return max(abs(error) for error in errors) / FULL_SCALE * 100, values

"""Figures of the held output, read from the waveform file that a transient bench writes."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FULL_SCALE = 1.6          # V, differential
FIRST_DECISION = 40e-9    # s after phi1 rises, when the ADC takes its first bit
SETTLE_TOLERANCE = 0.0005 * FULL_SCALE
SAMPLE_PERIOD = 1e-6      # s
HOLD_TIME = 500e-9        # s of hold judged by the droop row
STARTUP_LIMIT = 20e-6     # s from the supply at 90% to the first rise of valid


class MeasureError(Exception):
    pass


@dataclass
class Sample:
    expected: float   # V, input difference when the sample was taken
    start: float      # s, first ADC decision
    end: float        # s, phi1 falls
    worst: float      # V, error of largest magnitude in the window, signed
    mean: float       # V, mean error in the window


def read(path, scale="time", least=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path} has no header line starting with '{scale}'")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if len(rows) < least:
        raise MeasureError(f"{path} has {len(rows)} rows, fewer than {least}")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows do not match the {len(names)} columns {names}")
    data = np.array(rows).T
    if np.any(np.diff(data[0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    return dict(zip(names, data))


def crossings(time, signal, level, rising):
    """Times at which signal crosses level upwards (rising) or downwards, by linear interpolation."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level[index] if np.ndim(level) else level) - signal[index]
    fraction = fraction / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phases(time, clock, supply):
    """(rise, fall) of every complete high phase of a clock line, judged at half the supply."""
    level = supply / 2
    rises = crossings(time, clock, level, True)
    falls = crossings(time, clock, level, False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    return found


def at(time, signal, moment):
    return float(np.interp(moment, time, signal))


def held_samples(time, output, source, clock, supply):
    """One Sample for each sampling phase that follows another: the value taken
    at the end of one phase is held at the output through the whole of the next."""
    samples = []
    intervals = phases(time, clock, supply)
    for (_, taken), (rise, fall) in zip(intervals, intervals[1:]):
        expected = at(time, source, taken)
        window = (time >= rise + FIRST_DECISION) & (time <= fall)
        if not window.any():
            raise MeasureError(f"the hold phase from {rise * 1e9:.1f} ns has no point after the first decision")
        error = output[window] - expected
        worst = error[np.argmax(np.abs(error))]
        samples.append(Sample(expected, rise + FIRST_DECISION, fall, float(worst), float(error.mean())))
    return samples


def supply_up(time, supply):
    """When the supply first reaches 90% of its final value."""
    risen = np.nonzero(supply >= 0.9 * supply[-1])[0]
    if not len(risen):
        raise MeasureError("the supply never reaches 90% of its final value")
    return time[risen[0]]


def valid_rises(time, valid, supply, limit=STARTUP_LIMIT):
    """Rising edges of valid; the first must come within the start-up limit of the supply."""
    rises = crossings(time, valid, supply / 2, True)
    up = supply_up(time, supply)
    if not len(rises):
        raise MeasureError("valid never rises")
    if rises[0] - up > limit:
        raise MeasureError(f"valid first rises {(rises[0] - up) * 1e6:.2f} us after the supply, "
                           f"later than the start-up limit of {limit * 1e6:.0f} us")
    return rises


def valid_at(time, valid, supply, moment):
    return at(time, valid, moment) > at(time, supply, moment) / 2


def flagged(samples, time, valid, supply):
    """The samples that valid marks: high at the first decision."""
    return [sample for sample in samples if valid_at(time, valid, supply, sample.start)]


def valid_samples(data):
    """All held samples of a run, and the index of the first that valid flags."""
    valid_rises(data["time"], data["valid"], data["supply"])
    samples = held_samples(data["time"], data["outd"], data["ind"], data["phi1"], data["supply"])
    marked = flagged(samples, data["time"], data["valid"], data["supply"])
    if not marked:
        raise MeasureError("valid flags no held sample")
    return samples, samples.index(marked[0])


def error_pct(samples):
    if not samples:
        raise MeasureError("no held sample to judge")
    return max(abs(sample.worst) for sample in samples) / FULL_SCALE * 100


def settling_times(time, output, clock, supply, tolerance=SETTLE_TOLERANCE, judged=lambda rise: True):
    """Settling time of every transfer phase at least twice as long as the shortest,
    among those that `judged` accepts by their start."""
    intervals = phases(time, clock, supply)
    if not intervals:
        raise MeasureError("no complete transfer phase")
    shortest = min(fall - rise for rise, fall in intervals)
    long = [interval for interval in intervals if interval[1] - interval[0] >= 1.8 * shortest and judged(interval[0])]
    if not long:
        raise MeasureError("no transfer phase twice as long as the others, so there is no final value")
    found = []
    for rise, fall in long:
        final = at(time, output, fall)
        inside = (time >= rise) & (time <= fall)
        outside = np.nonzero(inside & (np.abs(output - final) > tolerance))[0]
        found.append(float(time[outside[-1]] - rise) if len(outside) else 0.0)
    return found


def droops(time, output, clock, supply, hold=HOLD_TIME, judged=lambda rise: True):
    """Change of the output over `hold` from the first decision, in every hold phase long enough
    that `judged` accepts by its start."""
    found = []
    for rise, fall in phases(time, clock, supply):
        if not judged(rise):
            continue
        start = rise + FIRST_DECISION
        if start + hold <= fall:
            found.append(abs(at(time, output, start + hold) - at(time, output, start)))
    if not found:
        raise MeasureError(f"no hold phase is {(FIRST_DECISION + hold) * 1e9:.0f} ns long")
    return found


def startup_time(time, supply, samples, limit=0.001 * FULL_SCALE):
    """From the supply at 90% of its final value to the first held sample that is,
    with every sample after it, within the limit."""
    t90 = supply_up(time, supply)
    good = [abs(sample.worst) <= limit for sample in samples]
    if not good or not good[-1]:
        raise MeasureError("the last held sample is not within 0.1% of full scale, so the circuit never started")
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return samples[first].start - t90


def common_mode(time, common, supply, samples):
    """Largest distance of the output common mode from half the supply, and its largest movement
    within one window, over the windows (first decision to the end of phi1) of the given samples."""
    if not samples:
        raise MeasureError("no held sample to judge")
    distance = movement = 0.0
    for sample in samples:
        window = (time >= sample.start) & (time <= sample.end)
        if not window.any():
            raise MeasureError(f"the hold window from {sample.start * 1e9:.1f} ns has no point")
        level = common[window]
        distance = max(distance, float(np.max(np.abs(level - supply[window] / 2))))
        movement = max(movement, float(np.ptp(level)))
    return distance, movement


def input_charges(time, current, clock, supply, after):
    """Charge that the source gives the input pin in each sampling phase that starts after `after`,
    signed, from the current into the pin."""
    charges = []
    for rise, fall in phases(time, clock, supply):
        if rise < after:
            continue
        inside = (time > rise) & (time < fall)
        moments = np.concatenate(([rise], time[inside], [fall]))
        values = np.interp(moments, time, current)
        charges.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(moments))))
    if not charges:
        raise MeasureError("no sampling phase after valid rises")
    return charges


def print_samples(samples, judged):
    print("  sample   input V    error mV (worst)   error mV (mean)")
    for number, sample in enumerate(samples):
        mark = "" if sample in judged else " not valid"
        print(f"  {number:6d}  {sample.expected:+8.4f}  {sample.worst * 1e3:+12.4f}   {sample.mean * 1e3:+12.4f}{mark}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["held", "dc", "offset", "settle", "droop", "startup"])
    parser.add_argument("--file", default=None, help="waveform file (default: held.dat in $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    path = options.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "held.dat"
    try:
        data = read(path)
        time, supply, valid = data["time"], data["supply"], data["valid"]
        rises = valid_rises(time, valid, supply)

        def phase_valid(rise):
            return valid_at(time, valid, supply, rise + FIRST_DECISION)

        if options.figure == "settle":
            times = settling_times(time, data["outd"], data["phi2"], supply, judged=phase_valid)
            print(f"time_ns = {max(times) * 1e9:.2f}")
            return 0
        if options.figure == "droop":
            print(f"droop_uv = {max(droops(time, data['outd'], data['phi1'], supply, judged=phase_valid)) * 1e6:.3f}")
            return 0
        samples = held_samples(time, data["outd"], data["ind"], data["phi1"], supply)
        judged = flagged(samples, time, valid, supply)
        print_samples(samples, judged)
        if options.figure == "startup":
            enable = data["en"]
            falls = crossings(time, enable, supply / 2, False)
            for rise in crossings(time, enable, supply / 2, True):
                after = rises[rises > rise]
                if not len(after) or after[0] - rise > STARTUP_LIMIT:
                    raise MeasureError(f"valid does not rise within {STARTUP_LIMIT * 1e6:.0f} us of en rising "
                                       f"at {rise * 1e6:.3f} us")
            before = [sample for sample in samples if not len(falls) or sample.end < falls[0]]
            wrong = [sample for sample in judged if abs(sample.worst) > 0.001 * FULL_SCALE]
            if wrong:
                raise MeasureError(f"{len(wrong)} samples flagged valid are off by more than 0.1% of full scale, "
                                   f"the first held from {wrong[0].start * 1e6:.3f} us")
            print(f"valid_samples = {len(judged)}")
            print(f"time_us = {startup_time(time, supply, before) * 1e6:.3f}")
            return 0
        if options.figure == "dc":
            # only samples whose input equals the one before, so no step is in them
            judged = [now for before, now in zip(samples, samples[1:])
                      if now in judged and abs(now.expected - before.expected) < 1e-6]
        if options.figure == "offset":
            if not judged:
                raise MeasureError("no held sample to judge")
            print(f"offset_mv = {np.mean([sample.mean for sample in judged]) * 1e3:.4f}")
            return 0
        print(f"error_pct = {error_pct(judged):.5f}")
        if options.figure == "held":
            distance, movement = common_mode(time, data["outc"], supply, judged)
            print(f"out_cm_mv = {distance * 1e3:.2f}")
            print(f"out_cm_move_mv = {movement * 1e3:.2f}")
            charges = input_charges(time, data["iin"], data["phi1"], supply, rises[0])
            print(f"in_charge_pc = {max(abs(charge) for charge in charges) * 1e12:.3f}")
            print(f"in_current_ua = {np.mean(np.abs(charges)) / SAMPLE_PERIOD * 1e6:.3f}")
        return 0
    except (MeasureError, KeyError) as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

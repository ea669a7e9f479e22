"""Spectrum of a coherent sine record of held samples, read from the waveform file of the sine bench."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ermhold.measure import MeasureError, held_samples, read, valid_samples

RECORD = 64               # held samples in the record
CYCLES = 31               # input cycles in the record
SAMPLE_PERIOD = 1e-6      # s


@dataclass
class Spectrum:
    amplitude: float      # V, fundamental
    sfdr_db: float        # fundamental over the largest other bin, DC left out
    h3_dbc: float         # third harmonic against the fundamental
    worst_error: float    # V, largest distance of a sample from the fitted sine, signed
    lag: float            # s, delay of the held fundamental behind the input sampled at phi1 falling


def harmonic_bin(order, cycles, length):
    """Bin where a harmonic lands after sampling, folded into 0 to length/2."""
    folded = (order * cycles) % length
    return min(folded, length - folded)


def amplitudes(values):
    """Peak amplitude of every bin from DC to Nyquist."""
    length = len(values)
    spectrum = np.abs(np.fft.rfft(values)) / length
    spectrum[1:(length + 1) // 2] *= 2
    return spectrum


def harmonics(values, cycles, orders=range(2, 8)):
    """Level of each harmonic against the fundamental, in dBc, where it lands after sampling."""
    values = np.asarray(values, dtype=float)
    found = amplitudes(values)
    fundamental = found[cycles]
    if not fundamental > 0:
        raise MeasureError("the record has no fundamental")
    return {order: float(20 * np.log10(max(found[harmonic_bin(order, cycles, len(values))], 1e-30) / fundamental))
            for order in orders}


def analyse(values, expected, cycles=CYCLES, sample_period=SAMPLE_PERIOD):
    """Figures of one coherent record. values are the held samples, expected the input at each sampling edge."""
    values = np.asarray(values, dtype=float)
    expected = np.asarray(expected, dtype=float)
    length = len(values)
    if length < 8 or len(expected) != length:
        raise MeasureError(f"a record of {length} held samples is too short to judge")
    if not 0 < cycles < length / 2:
        raise MeasureError(f"{cycles} cycles in {length} samples is not below Nyquist")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(expected)):
        raise MeasureError("the record holds a value that is not a number")

    found = amplitudes(values)
    fundamental = found[cycles]
    if fundamental <= 0:
        raise MeasureError("the record has no fundamental")
    spurs = np.delete(found, [0, cycles])
    sfdr = 20 * np.log10(fundamental / max(spurs.max(), 1e-30))
    third = found[harmonic_bin(3, cycles, length)]
    h3 = 20 * np.log10(max(third, 1e-30) / fundamental)

    # Least-squares sine at the input frequency: offset, cosine and sine terms
    index = np.arange(length)
    angle = 2 * np.pi * cycles * index / length
    basis = np.column_stack([np.ones(length), np.cos(angle), np.sin(angle)])
    fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ fit
    worst = residual[np.argmax(np.abs(residual))]

    # Phase of the output against the input, both taken at the same edges
    held_phase = np.angle(np.fft.rfft(values)[cycles])
    input_phase = np.angle(np.fft.rfft(expected)[cycles])
    shift = np.angle(np.exp(1j * (input_phase - held_phase)))
    frequency = cycles / (length * sample_period)
    lag = shift / (2 * np.pi * frequency)
    return Spectrum(float(fundamental), float(sfdr), float(h3), float(worst), float(lag))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip", type=int, default=0, help="held samples of warm-up, not judged")
    parser.add_argument("--valid", action="store_true", help="judge from the first sample that valid flags")
    parser.add_argument("--samples", type=int, default=RECORD, help="held samples in the record")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="input cycles in the record")
    parser.add_argument("--file", default=None, help="waveform file (default: held.dat in $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    path = options.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "held.dat"
    try:
        data = read(path)
        if options.valid:
            samples, first = valid_samples(data)
            samples = samples[first:]
        else:
            samples = held_samples(data["time"], data["outd"], data["ind"], data["phi1"], data["supply"])
        judged = samples[options.skip:options.skip + options.samples]
        if len(judged) < options.samples:
            raise MeasureError(f"{len(samples)} held samples, but {options.skip} of warm-up and "
                               f"{options.samples} judged were asked for")
        values = [sample.expected + sample.mean for sample in judged]
        expected = [sample.expected for sample in judged]
        figures = analyse(values, expected, options.cycles)
    except (MeasureError, KeyError) as error:
        print(f"spectrum failed: {error}", file=sys.stderr)
        return 1
    print(f"amplitude_v = {figures.amplitude:.5f}")
    print(f"lag_ns = {figures.lag * 1e9:.3f}")
    print(f"sfdr_db = {figures.sfdr_db:.2f}")
    print(f"h3_dbc = {figures.h3_dbc:.2f}")
    for order, level in harmonics(values, options.cycles).items():
        if order != 3:
            print(f"h{order}_dbc = {level:.2f}")
    print(f"worst_error_mv = {abs(figures.worst_error) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

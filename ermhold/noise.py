"""Output noise estimate of the sample-and-hold from the spectra that the noise bench writes.

Each term is one .noise run with the clock static in one phase, so the sum is an
estimate and not a periodic noise analysis.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ermhold.measure import MeasureError, read

BOLTZMANN = 1.380649e-23
LOWEST = 1e3      # Hz, both ends of the integration
HIGHEST = 10e9
OP_CHECK_MV = 5   # the operating point against the transient
CM_SETTLE_MV = 0.5   # output common-mode movement a cycle before the snapshots, as in the stab deck
TERMS = ("sampled", "frozen", "hold")


def rms(frequency, density):
    """RMS of a noise density in V/sqrt(Hz) over its whole frequency range.

    The power is integrated over ln f, on which a decade-spaced spectrum is smooth."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or not np.all(np.isfinite(power)) or np.any(frequency <= 0):
        raise MeasureError("the spectrum is empty or holds a non-finite value")
    if frequency[0] > LOWEST * 1.001 or frequency[-1] < HIGHEST * 0.999:
        raise MeasureError(f"the spectrum spans {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz, "
                           f"not {LOWEST:.0e} Hz to {HIGHEST:.0e} Hz")
    logf = np.log(frequency)
    integrand = power * frequency
    return float(np.sqrt(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(logf))))


def ktc(capacitance, kelvin):
    """kT/C of a differential pair of capacitors, in V rms."""
    return float(np.sqrt(2 * BOLTZMANN * kelvin / capacitance))


def estimate(folder):
    """The three terms, the analytic kT/C of Cs and the total, all in V rms."""
    folder = Path(folder)
    conditions = read(folder / "conditions.dat", scale="cs", least=1)
    capacitance = float(conditions["cs"][0])
    kelvin = float(conditions["kelvin"][0])
    op_check = float(conditions["op_check_mv"][0])
    if not 1e-13 < capacitance < 1e-10 or not 200 < kelvin < 450:
        raise MeasureError(f"Cs of {capacitance:.3g} F at {kelvin:.1f} K is not a capacitor on a die")
    if op_check > OP_CHECK_MV:
        raise MeasureError(f"the operating point is {op_check:.3g} mV off the transient")
    moved = float(conditions["cm_moved_mv"][0])
    if moved > CM_SETTLE_MV:
        raise MeasureError(f"the output common mode still moved by {moved:.3g} mV a cycle before the snapshots")
    terms = {}
    for term in TERMS:
        spectrum = read(folder / f"{term}.dat", scale="frequency")
        terms[term] = rms(spectrum["frequency"], spectrum["onoise_spectrum"])
    floor = ktc(capacitance, kelvin)
    if terms["sampled"] < floor:
        raise MeasureError(f"the sampled term {terms['sampled'] * 1e6:.1f} uVrms lies below kT/C of Cs "
                           f"({floor * 1e6:.1f} uVrms), so the bench read the wrong node")
    total = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    return terms, floor, capacitance, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)
    try:
        terms, floor, capacitance, total = estimate(options.folder)
    except (MeasureError, KeyError, IndexError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        return 1
    print("estimate from .noise of each phase with static clocks, not a periodic noise analysis")
    print(f"cs_pf = {capacitance * 1e12:.4f}")
    print(f"ktc_uvrms = {floor * 1e6:.2f}")
    for term, value in terms.items():
        print(f"{term}_uvrms = {value * 1e6:.2f}")
    print(f"total_uvrms = {total * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

from pathlib import Path

import numpy as np
import pytest

from ermhold import spectrum
from test_measure import held_record, write

CASES = Path(__file__).parent / "cases"
AMPLITUDE = 0.792
SKIP = 2


def sine(third_dbc=None, phase=0.3, spur=None, errors=None):
    """Levels of a coherent record: 31 cycles in 64 samples, with an optional third
    harmonic, an optional spur of (bin, amplitude) and optional per-sample errors."""
    index = np.arange(spectrum.RECORD + SKIP + 1) - SKIP
    angle = 2 * np.pi * spectrum.CYCLES * index / spectrum.RECORD + phase
    levels = AMPLITUDE * np.sin(angle)
    if third_dbc is not None:
        levels += AMPLITUDE * 10 ** (third_dbc / 20) * np.sin(3 * angle)
    if spur:
        bin_number, size = spur
        levels += size * np.cos(2 * np.pi * bin_number * index / spectrum.RECORD)
    held = np.zeros(len(levels) - 1)
    if errors:
        for position, size in errors.items():
            held[SKIP + position] = size
    return list(levels), list(held)


def run_file(tmp_path, capsys, levels, errors):
    time, output, source, phi1, supply = held_record(levels, errors)
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply})
    status = spectrum.main(["--skip", str(SKIP), "--file", str(tmp_path / "held.dat")])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def test_harmonic_bins_fold_below_nyquist():
    assert spectrum.harmonic_bin(1, 31, 64) == 31
    assert spectrum.harmonic_bin(2, 31, 64) == 2
    assert spectrum.harmonic_bin(3, 31, 64) == 29
    assert spectrum.harmonic_bin(5, 31, 64) == 27


@pytest.mark.parametrize("third_dbc", [-70.0, -55.0])
def test_known_third_harmonic(tmp_path, capsys, third_dbc):
    status, figures = run_file(tmp_path, capsys, *sine(third_dbc))
    assert status == 0
    assert figures["h3_dbc"] == pytest.approx(third_dbc, abs=0.5)
    assert figures["sfdr_db"] == pytest.approx(-third_dbc, abs=0.5)
    assert figures["amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert figures["lag_ns"] == pytest.approx(0.0, abs=0.01)
    # the harmonic is the whole residual of the fitted sine
    assert figures["worst_error_mv"] == pytest.approx(AMPLITUDE * 10 ** (third_dbc / 20) * 1e3, rel=0.01)


def test_spur_at_nyquist_counts_at_full_amplitude():
    # one-sided scaling doubles every bin but DC and Nyquist; a spur there must not read 6 dB high
    index = np.arange(spectrum.RECORD)
    angle = 2 * np.pi * spectrum.CYCLES * index / spectrum.RECORD
    values = AMPLITUDE * np.sin(angle) + 1e-3 * np.cos(np.pi * index)
    figures = spectrum.analyse(values, AMPLITUDE * np.sin(angle))
    assert figures.sfdr_db == pytest.approx(20 * np.log10(AMPLITUDE / 1e-3), abs=0.01)


def test_largest_spur_sets_sfdr():
    levels, errors = sine(-70.0, spur=(5, AMPLITUDE * 10 ** (-62 / 20)))
    values = np.array(levels[SKIP:SKIP + spectrum.RECORD])
    figures = spectrum.analyse(values, values)
    assert figures.sfdr_db == pytest.approx(62.0, abs=0.01)
    assert figures.h3_dbc == pytest.approx(-70.0, abs=0.01)


def test_lag_of_a_delayed_record():
    index = np.arange(spectrum.RECORD)
    frequency = spectrum.CYCLES / (spectrum.RECORD * spectrum.SAMPLE_PERIOD)
    moments = index * spectrum.SAMPLE_PERIOD
    expected = AMPLITUDE * np.sin(2 * np.pi * frequency * moments)
    held = AMPLITUDE * np.sin(2 * np.pi * frequency * (moments - 2.75e-9))
    assert spectrum.analyse(held, expected).lag == pytest.approx(2.75e-9, rel=1e-3)


# Errors in pairs half a record apart, adding to zero, are orthogonal to the
# offset and to the fundamental, so the residual of each sample is its own error.
@pytest.mark.parametrize("errors", [
    {3: 1.4e-3, 35: 1.4e-3, 10: 0.6e-3, 42: 0.6e-3, 20: -2e-3, 52: -2e-3},
    {3: -2e-3, 35: -2e-3, 10: 0.6e-3, 42: 0.6e-3, 20: 1.4e-3, 52: 1.4e-3},
    {3: 2e-3, 35: 2e-3, 10: -0.6e-3, 42: -0.6e-3, 20: -1.4e-3, 52: -1.4e-3},
])
def test_worst_error_in_either_order(tmp_path, capsys, errors):
    status, figures = run_file(tmp_path, capsys, *sine(errors=errors))
    assert status == 0
    assert figures["worst_error_mv"] == pytest.approx(2.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    assert spectrum.main(["--file", str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails():
    assert spectrum.main(["--file", str(CASES / "garbled.dat")]) == 1


def test_short_record_fails(tmp_path, capsys):
    levels, errors = sine()
    status, _ = run_file(tmp_path, capsys, levels[:40], errors[:39])
    assert status == 1


def test_missing_column_fails(tmp_path):
    time, output, source, phi1, supply = held_record(*sine())
    write(tmp_path / "held.dat", {"time": time, "outd": output, "phi1": phi1, "supply": supply})
    assert spectrum.main(["--skip", str(SKIP), "--file", str(tmp_path / "held.dat")]) == 1


def test_not_a_number_fails():
    index = np.arange(spectrum.RECORD)
    values = np.sin(2 * np.pi * spectrum.CYCLES * index / spectrum.RECORD)
    values[7] = np.nan
    with pytest.raises(spectrum.MeasureError):
        spectrum.analyse(values, values)


def test_harmonics_where_they_fold():
    index = np.arange(spectrum.RECORD)
    angle = 2 * np.pi * spectrum.CYCLES * index / spectrum.RECORD
    values = AMPLITUDE * (np.sin(angle) + 10 ** (-70 / 20) * np.sin(3 * angle) + 10 ** (-82 / 20) * np.cos(5 * angle))
    found = spectrum.harmonics(values, spectrum.CYCLES)
    assert found[3] == pytest.approx(-70.0, abs=0.01)
    assert found[5] == pytest.approx(-82.0, abs=0.01)
    assert found[2] < -200


def test_record_starts_where_valid_rises(tmp_path, capsys):
    # a 20 mV error on the first two samples, which valid does not flag
    levels, errors = sine(third_dbc=-70.0)
    errors[SKIP - 2] = errors[SKIP - 1] = 20e-3
    time, output, source, phi1, supply = held_record(levels, errors)
    valid = np.where(time >= 0.5e-6 + (SKIP + 0.8) * 1e-6, supply, 0.0)
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": valid})
    assert spectrum.main(["--valid", "--file", str(tmp_path / "held.dat")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["h3_dbc"]) == pytest.approx(-70.0, abs=0.5)
    assert spectrum.main(["--file", str(tmp_path / "held.dat")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sfdr_db"]) < 60


def test_valid_never_rising_fails(tmp_path):
    time, output, source, phi1, supply = held_record(*sine())
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": np.zeros_like(time)})
    assert spectrum.main(["--valid", "--file", str(tmp_path / "held.dat")]) == 1

from pathlib import Path

import numpy as np
import pytest

from ermhold import measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 1e-9


def clock(time, period=1e-6, start=0.5e-6, high=0.48e-6):
    phase = (time - start) % period
    return np.where((time >= start) & (phase < high), VDD, 0.0)


def held_record(levels, errors, spike=None):
    """A clean sample-and-hold: each phi1 holds the level taken at the end of
    the phi1 before, off by the given error."""
    time = np.arange(0, 0.5e-6 + len(levels) * 1e-6 + 0.02e-6, STEP)
    phi1 = clock(time)
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for number, level in enumerate(levels):
        source[time >= number * 1e-6] = level
    for number in range(1, len(levels)):
        hold = (time >= 0.5e-6 + number * 1e-6) & (time < 1.0e-6 + number * 1e-6)
        output[hold] = levels[number - 1] + errors[number - 1]
    if spike:
        moment, size = spike
        output[np.argmin(np.abs(time - moment))] += size
    return time, output, source, phi1, np.full_like(time, VDD)


def valid_from(time, moment):
    return np.where(time >= moment, VDD, 0.0)


def write(path, columns):
    names = list(columns)
    rows = np.array([columns[name] for name in names]).T
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_error_of_known_samples():
    time, output, source, phi1, supply = held_record([0.8, -0.8, 0.3, 0.5], [0.4e-3, -1.2e-3, 0.1e-3, 0.0])
    samples = measure.held_samples(time, output, source, phi1, supply)
    assert [round(sample.expected, 6) for sample in samples] == [0.8, -0.8, 0.3]
    assert [round(sample.worst * 1e3, 6) for sample in samples] == [0.4, -1.2, 0.1]
    assert measure.error_pct(samples) == pytest.approx(1.2e-3 / 1.6 * 100)


@pytest.mark.parametrize("errors", [[0.2e-3, -0.9e-3], [-0.9e-3, 0.2e-3]])
def test_worst_sample_in_either_order(errors):
    time, output, source, phi1, supply = held_record([0.8, -0.8, 0.0], errors)
    samples = measure.held_samples(time, output, source, phi1, supply)
    assert measure.error_pct(samples) == pytest.approx(0.9e-3 / 1.6 * 100)


def test_window_starts_at_first_decision():
    # A 5 mV glitch 20 ns after phi1 rises comes before the first decision;
    # the same glitch 60 ns after it is read by the ADC.
    early = held_record([0.8, -0.8, 0.0], [0.0, 0.0], spike=(1.52e-6, 5e-3))
    late = held_record([0.8, -0.8, 0.0], [0.0, 0.0], spike=(1.56e-6, 5e-3))
    assert measure.error_pct(measure.held_samples(*early)) < 1e-9
    assert measure.error_pct(measure.held_samples(*late)) == pytest.approx(5e-3 / 1.6 * 100)


def common_record(shifts):
    """Output common mode that sits at vcm plus the first value of each pair through the
    first 100 ns of a hold window and at the second value after that."""
    time, output, source, phi1, supply = held_record([0.0] * (len(shifts) + 1), [0.0] * len(shifts))
    common = supply / 2
    for number, (early, late) in enumerate(shifts, start=1):
        rise = 0.5e-6 + number * 1e-6
        common = np.where((time >= rise) & (time < rise + 0.1e-6), VDD / 2 + early, common)
        common = np.where((time >= rise + 0.1e-6) & (time < rise + 0.5e-6), VDD / 2 + late, common)
    return time, common, supply, measure.held_samples(time, output, source, phi1, supply)


def test_common_mode_of_known_windows():
    # 30 mV high at the first decision falling to 10 mV; 4 mV low throughout
    time, common, supply, samples = common_record([(30e-3, 10e-3), (-4e-3, -4e-3)])
    distance, movement = measure.common_mode(time, common, supply, samples)
    assert distance == pytest.approx(30e-3)
    assert movement == pytest.approx(20e-3)


@pytest.mark.parametrize("shifts", [[(-50e-3, -45e-3), (20e-3, 5e-3)], [(20e-3, 5e-3), (-50e-3, -45e-3)]])
def test_common_mode_worst_window_in_either_order(shifts):
    # the farthest window (50 mV low) is not the one that moves most (15 mV)
    time, common, supply, samples = common_record(shifts)
    distance, movement = measure.common_mode(time, common, supply, samples)
    assert distance == pytest.approx(50e-3)
    assert movement == pytest.approx(15e-3)


def test_common_mode_before_first_decision_is_not_judged():
    time, common, supply, samples = common_record([(0.0, 0.0)])
    rise = 1.5e-6
    common = np.where((time >= rise) & (time < rise + 30e-9), VDD / 2 + 0.2, common)
    assert measure.common_mode(time, common, supply, samples) == (pytest.approx(0.0), pytest.approx(0.0))


def test_common_mode_follows_the_supply():
    # vcm is half of a supply that sits at 1.62 V, not at the nominal 1.8 V
    time, common, supply, samples = common_record([(0.0, 0.0)])
    supply = np.full_like(time, 1.62)
    distance, _ = measure.common_mode(time, np.full_like(time, 0.81 + 7e-3), supply, samples)
    assert distance == pytest.approx(7e-3)


def test_common_mode_needs_a_sample():
    time, common, supply, _ = common_record([(0.0, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.common_mode(time, common, supply, [])


def charge_record(charges, after=0.0):
    """A rectangular current of 100 ns at the start of each sampling phase, carrying the given
    charge, and nothing in the transfer phases."""
    time = np.arange(0, 0.5e-6 + len(charges) * 1e-6 + 0.02e-6, STEP)
    current = np.zeros_like(time)
    for number, charge in enumerate(charges):
        start = 0.5e-6 + number * 1e-6
        current[(time >= start + 10e-9) & (time < start + 110e-9)] = charge / 100e-9
    return time, current, clock(time), np.full_like(time, VDD)


def test_input_charge_of_known_pulses():
    time, current, phi1, supply = charge_record([2e-12, -1.5e-12, 0.5e-12])
    charges = measure.input_charges(time, current, phi1, supply, 0.0)
    assert charges == pytest.approx([2e-12, -1.5e-12, 0.5e-12], rel=0.02)


def test_input_charge_skips_phases_before_valid():
    time, current, phi1, supply = charge_record([9e-12, 1e-12, 2e-12])
    assert measure.input_charges(time, current, phi1, supply, 1.2e-6) == pytest.approx([1e-12, 2e-12], rel=0.02)


def test_input_charge_counts_only_the_sampling_phase():
    time, current, phi1, supply = charge_record([0.0, 0.0])
    current[(time >= 1.1e-6) & (time < 1.2e-6)] = 1e-12 / 100e-9
    assert measure.input_charges(time, current, phi1, supply, 0.0) == pytest.approx([0.0, 0.0], abs=1e-16)


def test_input_charge_needs_a_phase_after_valid():
    time, current, phi1, supply = charge_record([1e-12])
    with pytest.raises(measure.MeasureError):
        measure.input_charges(time, current, phi1, supply, 5e-6)


@pytest.mark.parametrize("charges", [[1e-12, -3e-12], [-3e-12, 1e-12]])
def test_command_prints_largest_input_charge_in_either_order(tmp_path, capsys, charges):
    time, current, phi1, supply = charge_record(charges + [0.0])
    _, output, source, _, _ = held_record([0.0] * 3, [0.0] * 2)
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": valid_from(time, 0.1e-6), "outc": np.full_like(time, VDD / 2),
                                  "iin": current})
    assert measure.main(["held", "--file", str(tmp_path / "held.dat")]) == 0
    printed = capsys.readouterr().out
    assert "in_charge_pc = 3.000" in printed
    assert "in_current_ua = 1.333" in printed


def test_command_prints_common_mode(tmp_path, capsys):
    time, common, supply, _ = common_record([(12e-3, -3e-3), (6e-3, 6e-3), (-8e-3, -8e-3)])
    _, output, source, phi1, _ = held_record([0.0] * 4, [0.0] * 3)
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": valid_from(time, 0.1e-6), "outc": common, "iin": np.zeros_like(time)})
    assert measure.main(["held", "--file", str(tmp_path / "held.dat")]) == 0
    printed = capsys.readouterr().out
    assert "out_cm_mv = 12.00" in printed
    assert "out_cm_move_mv = 15.00" in printed


def test_held_without_common_mode_fails(tmp_path):
    time, output, source, phi1, supply = held_record([0.0, 0.8, -0.8], [0.0, 0.0])
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": valid_from(time, 0.1e-6), "iin": np.zeros_like(time)})
    assert measure.main(["held", "--file", str(tmp_path / "held.dat")]) == 1


def test_held_without_input_current_fails(tmp_path):
    time, output, source, phi1, supply = held_record([0.0, 0.8, -0.8], [0.0, 0.0])
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": valid_from(time, 0.1e-6), "outc": np.full_like(time, VDD / 2)})
    assert measure.main(["held", "--file", str(tmp_path / "held.dat")]) == 1


def test_settling_of_known_exponential():
    tau = 30e-9
    time = np.arange(0, 3.2e-6, 0.5e-9)
    phi2 = np.where((time >= 0.5e-6) & (time < 1.0e-6), VDD, 0.0)
    phi2 = np.where((time >= 1.5e-6) & (time < 2.5e-6), VDD, phi2)
    output = np.where(time >= 1.5e-6, 0.8 - 1.6 * np.exp(-(time - 1.5e-6) / tau), -0.8)
    found = measure.settling_times(time, output, phi2, np.full_like(time, VDD))
    assert found == [pytest.approx(tau * np.log(1.6 / measure.SETTLE_TOLERANCE), abs=1e-9)]


def test_settling_needs_a_long_phase():
    time = np.arange(0, 3e-6, 1e-9)
    phi2 = clock(time)
    with pytest.raises(measure.MeasureError):
        measure.settling_times(time, np.zeros_like(time), phi2, np.full_like(time, VDD))


@pytest.mark.parametrize("slopes", [(200.0, -600.0), (-600.0, 200.0)])
def test_droop_picks_the_larger_hold(slopes):
    time = np.arange(0, 4.2e-6, 1e-9)
    phi1 = np.where(((time >= 0.5e-6) & (time < 1.5e-6)) | ((time >= 2.5e-6) & (time < 3.5e-6)), VDD, 0.0)
    output = np.where(time < 2e-6, slopes[0] * (time - 0.5e-6), slopes[1] * (time - 2.5e-6))
    found = measure.droops(time, output, phi1, np.full_like(time, VDD))
    assert max(found) == pytest.approx(600.0 * measure.HOLD_TIME, rel=1e-3)


def test_startup_counts_from_supply_at_ninety_percent():
    levels = [0.8, -0.8] * 6
    errors = [50e-3, 20e-3, 3e-3, 0.5e-3, -0.2e-3, 2e-3, 0.3e-3, 0.1e-3, 0.1e-3, 0.1e-3, 0.1e-3]
    time, output, source, phi1, _ = held_record(levels, errors)
    supply = np.clip(time / 4e-6, 0, 1) * VDD
    samples = measure.held_samples(time, output, source, phi1, np.full_like(time, VDD))
    # sample 5 (2 mV) is the last bad one, so sample 6 counts; its window opens at 7.54 us
    assert measure.startup_time(time, supply, samples) == pytest.approx(7.54e-6 - 3.6e-6, abs=2e-9)


def test_startup_that_never_settles_fails():
    time, output, source, phi1, supply = held_record([0.8, -0.8, 0.8], [0.0, 5e-3])
    samples = measure.held_samples(time, output, source, phi1, supply)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(time, supply, samples)


def test_command_prints_error(tmp_path, capsys):
    time, output, source, phi1, supply = held_record([0.0, 0.8, -0.8, 0.8], [0.0, 0.16e-3, -0.32e-3])
    valid = valid_from(time, 2.4e-6)
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": valid, "outc": supply / 2, "iin": np.zeros_like(time)})
    assert measure.main(["held", "--file", str(tmp_path / "held.dat")]) == 0
    assert "error_pct = 0.02000" in capsys.readouterr().out


def test_samples_before_valid_are_not_judged(tmp_path, capsys):
    # the 5 mV sample is held from 1.54 us, before valid rises at 2.4 us
    time, output, source, phi1, supply = held_record([0.0, 0.8, -0.8, 0.8], [5e-3, 0.16e-3, -0.32e-3])
    for moment, expected in [(2.4e-6, "error_pct = 0.02000"), (1.4e-6, "error_pct = 0.31250")]:
        write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                      "valid": valid_from(time, moment), "outc": supply / 2,
                                      "iin": np.zeros_like(time)})
        assert measure.main(["held", "--file", str(tmp_path / "held.dat")]) == 0
        assert expected in capsys.readouterr().out


@pytest.mark.parametrize("moment", [None, 21e-6])
def test_valid_missing_or_late_fails(tmp_path, moment):
    time, output, source, phi1, supply = held_record([0.8] * 24, [0.0] * 23)
    valid = np.zeros_like(time) if moment is None else valid_from(time, moment)
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": valid, "outc": supply / 2, "iin": np.zeros_like(time)})
    assert measure.main(["held", "--file", str(tmp_path / "held.dat")]) == 1


def test_startup_fails_on_a_bad_sample_flagged_valid(tmp_path):
    # after a power-down the first held value is stale; valid must still be low there
    levels = [0.8, -0.8] * 5
    errors = [0.0] * 6 + [40e-3, 0.0, 0.0]
    time, output, source, phi1, supply = held_record(levels, errors)
    valid = valid_from(time, 2.4e-6) * ((time < 6.3e-6) | (time > 8.3e-6))
    enable = np.where((time > 6.3e-6) & (time < 8.2e-6), 0.0, VDD)
    columns = {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply, "valid": valid,
               "en": enable}
    write(tmp_path / "held.dat", columns)
    assert measure.main(["startup", "--file", str(tmp_path / "held.dat")]) == 0
    columns["valid"] = valid_from(time, 2.4e-6)
    write(tmp_path / "held.dat", columns)
    assert measure.main(["startup", "--file", str(tmp_path / "held.dat")]) == 1


def test_startup_fails_when_valid_stays_low_after_enable(tmp_path):
    levels = [0.8, -0.8] * 20
    time, output, source, phi1, supply = held_record(levels, [0.0] * 39)
    enable = np.where((time > 6.3e-6) & (time < 8.2e-6), 0.0, VDD)
    valid = valid_from(time, 2.4e-6) * (time < 6.3e-6)
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": valid, "en": enable})
    assert measure.main(["startup", "--file", str(tmp_path / "held.dat")]) == 1


def test_offset_is_signed_mean(tmp_path, capsys):
    time, output, source, phi1, supply = held_record([0.0] * 4, [-0.7e-3] * 3)
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": valid_from(time, 0.1e-6)})
    assert measure.main(["offset", "--file", str(tmp_path / "held.dat")]) == 0
    assert "offset_mv = -0.7000" in capsys.readouterr().out


def test_dc_judges_only_repeated_inputs(tmp_path, capsys):
    # the 3 mV error follows a step, so the dc figure leaves it out
    time, output, source, phi1, supply = held_record([0.8, 0.8, -0.8, -0.8, 0.0], [0.1e-3, 0.2e-3, 3e-3, -0.4e-3])
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": source, "phi1": phi1, "supply": supply,
                                  "valid": valid_from(time, 0.1e-6)})
    assert measure.main(["dc", "--file", str(tmp_path / "held.dat")]) == 0
    assert "error_pct = 0.02500" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert measure.main(["held", "--file", str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails():
    assert measure.main(["held", "--file", str(CASES / "garbled.dat")]) == 1


def test_missing_column_fails(tmp_path):
    time, output, source, phi1, supply = held_record([0.0, 0.8], [0.0])
    write(tmp_path / "held.dat", {"time": time, "outd": output, "phi1": phi1, "supply": supply})
    assert measure.main(["held", "--file", str(tmp_path / "held.dat")]) == 1

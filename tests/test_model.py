import numpy as np
import pytest

from ermhold import model, model_bench, spectrum
from ermhold.measure import MeasureError, read
from test_measure import write

DC_LEVELS = [0.8] * 5 + [-0.8] * 3
GRID = np.array([-0.8, 0.0, 0.8])


def parameters(gain1=np.inf, gain2=np.inf, beta=1.0, injection=None, ron=50.0):
    """An ideal circuit unless told otherwise: flat on-resistance and a transfer that always settles."""
    levels = np.linspace(0.2, 1.6, 15)
    return model.Parameters(
        amplifiers=model.Amplifiers(GRID, np.full(3, gain1), np.full(3, gain2), np.zeros(3), np.zeros(3), beta),
        injection=model.Injection(GRID, np.zeros((3, 3)) if injection is None else injection),
        acquisition=model.Acquisition(levels, np.full(15, ron), np.full(15, ron), np.zeros(15), np.zeros(15),
                                      2.5e-12, 10e-9),
        transfer=model.Transfer(slew=10e6, tau=10e-9, window=480e-9),
        noise=model.Noise(60e-6, 90e-6, 80e-6),
        common_mode=0.9)


# Spectrum of the long record

@pytest.mark.parametrize("sign", [1, -1])
def test_known_spur(sign):
    index = np.arange(model_bench.LONG_RECORD)
    angle = 2 * np.pi * model_bench.LONG_CYCLES * index / model_bench.LONG_RECORD
    expected = 0.792 * np.sin(angle)
    spur = sign * 0.792 * 10 ** (-85 / 20) * np.cos(2 * np.pi * 123 * index / model_bench.LONG_RECORD)
    figures = spectrum.analyse(expected + spur, expected, model_bench.LONG_CYCLES)
    assert figures.sfdr_db == pytest.approx(85, abs=0.01)


# DC hold error

def test_ideal_circuit_holds_exactly():
    error, values = model.hold_error_pct(parameters(), DC_LEVELS, skip=3)
    assert error == pytest.approx(0, abs=1e-9)
    assert values == pytest.approx(DC_LEVELS, abs=1e-12)


def test_finite_gain():
    gain1, gain2, beta = 1000.0, 100.0, 0.9
    error, values = model.hold_error_pct(parameters(gain1, gain2, beta), DC_LEVELS, skip=3)
    loop = beta * gain1 * gain2
    assert values[-1] == pytest.approx(-0.8 * loop / (1 + loop), rel=1e-9)
    assert error == pytest.approx(0.8 / (1 + loop) / model.FULL_SCALE * 100, rel=1e-6)


def test_injection_follows_both_samples():
    # 10 uV a volt of the present sample, and 5 uV a volt of the previous one
    table = np.array([[10e-6 * present + 5e-6 * previous for present in GRID] for previous in GRID])
    _, values = model.hold_error_pct(parameters(injection=table), DC_LEVELS, skip=3)
    assert values[5] + 0.8 == pytest.approx(-8e-6 + 4e-6, abs=1e-10)
    assert values[6] + 0.8 == pytest.approx(-8e-6 - 4e-6, abs=1e-10)


def test_slewing_leaves_a_residue():
    fast = parameters()
    slow = parameters()
    slow.transfer = model.Transfer(slew=1e6, tau=10e-9, window=480e-9)
    assert model.transferred(fast, -0.8, 0.8) == pytest.approx(0.8, abs=1e-12)
    assert model.transferred(slow, -0.8, 0.8) == pytest.approx(-0.8 + 0.48, abs=1e-9)


# Input common mode

CURVE = 0.5e-9            # s/V², even lag about vcm
TILT = 5e-9               # s/V³, turns the even part with the common mode


def bent_lag():
    """A channel lag of CURVE·u² + TILT·u³ about vcm, so the even part about vcm + shift is
    (CURVE + 3·TILT·shift)·d²: 2 ns/V² at vcm + 0.1 V and -1 ns/V² at vcm - 0.1 V."""
    bent = parameters()
    levels = np.linspace(0.2, 1.6, 281)
    offset = levels - 0.9
    channel = CURVE * offset ** 2 + TILT * offset ** 3
    bent.acquisition = model.Acquisition(levels, np.full(281, 50.0), np.full(281, 50.0), channel, channel,
                                         2.5e-12, 0.0)
    return bent


@pytest.mark.parametrize("shift, curve", [(0.1, 2e-9), (0.0, 0.5e-9), (-0.1, -1e-9)])
def test_even_lag_follows_the_common_mode(shift, curve):
    acquisition = bent_lag().acquisition
    assert acquisition.even_lag(0.9 + shift) == pytest.approx(curve * 0.4 ** 2, rel=1e-3)


def test_even_lag_outside_the_runs_fails():
    with pytest.raises(model.ModelError):
        bent_lag().acquisition.even_lag(1.3)


@pytest.mark.parametrize("shift, curve", [(0.1, 2e-9), (-0.1, -1e-9)])
def test_third_harmonic_at_each_common_mode(shift, curve):
    # A delay of curve·u²/4 on a sine u = A·sin(wt) leaves +(curve·A³·w/16)·cos(3wt)
    length, cycles = 256, 127
    frequency = cycles / (length * model.SAMPLE_PERIOD)
    moments = np.arange(length) * model.SAMPLE_PERIOD
    source = model_bench.sine(frequency)
    values = model.record(bent_lag(), source, moments, shift=shift)
    omega = 2 * np.pi * frequency
    angle = omega * moments
    basis = np.column_stack([np.ones(length), np.cos(angle), np.sin(angle)])
    fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ fit
    third = 2 / length * residual @ np.cos(3 * angle)
    expected = curve * model_bench.AMPLITUDE ** 3 * omega / 16
    assert third == pytest.approx(expected, rel=0.05)
    figures = spectrum.analyse(values, [source(moment) for moment in moments], cycles)
    assert figures.h3_dbc == pytest.approx(20 * np.log10(abs(expected) / model_bench.AMPLITUDE), abs=0.3)


def tracking_run(path, slope_cubic, level_cubic, cycles=7.1):
    """a follows the current of Cs with a 10 ns lag and a cube of the slope, and carries a cube of
    the level, which the fit must keep apart."""
    time = np.arange(0, cycles / model_bench.TRACK_FREQUENCY, 1e-9)
    omega = 2 * np.pi * model_bench.TRACK_FREQUENCY
    across = model_bench.AMPLITUDE * np.sin(omega * time)
    slope = model_bench.AMPLITUDE * omega * np.cos(omega * time)
    at_a = 1e-4 + 10e-9 * slope + slope_cubic * slope ** 3 + level_cubic * across ** 3
    write(path / "track.dat", {"time": time, "x_d": across + at_a, "a_d": at_a, "ind": across,
                               "phi1": np.full_like(time, 1.8), "supply": np.full_like(time, 1.8)})


@pytest.mark.parametrize("sign", [1, -1])
def test_absorption_from_a_tracking_run(tmp_path, sign):
    full = model_bench.AMPLITUDE * 2 * np.pi * model_bench.TRACK_FREQUENCY
    slope_cubic, level_cubic = sign * 400e-6 / full ** 3, -sign * 40e-6 / model_bench.AMPLITUDE ** 3
    tracking_run(tmp_path, slope_cubic, level_cubic)
    found, lag = model_bench.absorption(tmp_path)
    assert found.cubic == pytest.approx(slope_cubic, rel=0.02)
    assert lag == pytest.approx(10e-9, rel=0.01)


def test_absorption_needs_two_cycles(tmp_path):
    tracking_run(tmp_path, 0.0, 0.0, cycles=1.5)
    with pytest.raises(model_bench.BenchError):
        model_bench.absorption(tmp_path)


def test_absorption_comes_off_the_sample():
    # 400 uV of cos³ at full slope leaves a third harmonic of 100 uV in quadrature, taken off
    absorbing = parameters()
    full = model_bench.AMPLITUDE * 2 * np.pi * 127 / 256 * 1e6
    absorbing.acquisition.absorption = model.Absorption(400e-6 / full ** 3)
    absorbing.acquisition.behind_a = 0.0
    length, cycles = 256, 127
    moments = np.arange(length) * model.SAMPLE_PERIOD
    source = model_bench.sine(cycles / (length * model.SAMPLE_PERIOD))
    values = model.record(absorbing, source, moments)
    angle = 2 * np.pi * cycles / length * np.arange(length)
    assert 2 / length * values @ np.cos(3 * angle) == pytest.approx(-100e-6, rel=0.02)


@pytest.mark.parametrize("beta", [0.8, 0.9])
def test_top_plate_carries_a_into_the_sample(beta):
    # With Cp/Cs = 1/beta - 1, a's 10 ns share of the lag and 400 uV of cube at full slope
    # reach the sample (1 + Cp/Cs) times, read at a zero crossing of the input
    frequency = 490e3
    full = model_bench.AMPLITUDE * 2 * np.pi * frequency
    plain = parameters(ron=0.0)
    plain.acquisition.cs = 1e-15
    plain.acquisition.absorption = model.Absorption(400e-6 / full ** 3)
    loaded = parameters(beta=beta, ron=0.0)
    loaded.acquisition = plain.acquisition
    source = model_bench.sine(frequency)
    extra = model.sampled(loaded, source, 0.0) - model.sampled(plain, source, 0.0)
    assert extra == pytest.approx(-(1 / beta - 1) * (10e-9 * full + 400e-6), rel=1e-3)


def test_top_plate_adds_to_the_lag():
    moments = np.arange(256) * model.SAMPLE_PERIOD
    source = model_bench.sine(127 / 256 * 1e6)
    inputs = [source(moment) for moment in moments]
    plain = spectrum.analyse(model.record(parameters(), source, moments), inputs, 127)
    loaded = spectrum.analyse(model.record(parameters(beta=0.8), source, moments), inputs, 127)
    assert loaded.lag - plain.lag == pytest.approx(0.25 * 10e-9, abs=0.02e-9)


def test_flat_on_resistance_does_not_distort():
    moments = np.arange(256) * model.SAMPLE_PERIOD
    source = model_bench.sine(127 / 256 * 1e6)
    values = model.record(parameters(), source, moments)
    figures = spectrum.analyse(values, [source(moment) for moment in moments], 127)
    assert figures.sfdr_db > 200


# Parameters from the block runs

def test_missing_block_run(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.amplifiers(tmp_path)


def test_garbled_block_run(tmp_path):
    (tmp_path / "ron.dat").write_text("v-sweep ron_p ron_n\n0.3 12.0 oops\n")
    with pytest.raises(MeasureError):
        model_bench.acquisition(tmp_path, tmp_path, 12e-9, 0.9)


def test_bench_fails_on_garbled_runs(tmp_path, monkeypatch, capsys):
    names = {"loops": ["amp_0.dat", "amp_-0.8.dat", "amp_0.8.dat", "transfer.dat", "capacitor.dat",
                       "sampled.dat", "frozen.dat", "hold.dat"],
             "dc": ["held.dat"], "ron": ["ron.dat", "cs.dat"], "lag": ["lag.dat"], "inject": ["inject.dat"],
             "track": ["track.dat"]}
    for folder, files in names.items():
        (tmp_path / folder).mkdir()
        for name in files:
            (tmp_path / folder / name).write_text("level gain1\n1.0 not-a-number\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert model_bench.main(["--reuse"]) == 1
    assert "dc_agree_pct" not in capsys.readouterr().out


def test_record_needs_its_common_mode(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_CMSHIFT", raising=False)
    assert model_bench.main(["--record", "--reuse"]) == 1


@pytest.mark.parametrize("middle", [0.9, 0.8])
def test_record_at_another_common_mode_fails(tmp_path, middle):
    time = np.arange(0, 3e-6, 1e-9)
    write(tmp_path / "held.dat", {"time": time, "outd": np.zeros_like(time), "ind": np.zeros_like(time),
                                  "incm": np.full_like(time, middle), "phi1": np.zeros_like(time),
                                  "supply": np.full_like(time, 1.8), "valid": np.zeros_like(time)})
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_sine(tmp_path, 0.1, 0.9)


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1


def test_reversal_gives_slew_and_pole(tmp_path):
    # +0.8 V to -0.8 V in the second phi2: 10 V/us, then a 5 ns pole from 50 mV out
    time = np.arange(0, 3.02e-6, 1e-9)
    phi1 = np.where((time % 1e-6 >= 0.5e-6) & (time % 1e-6 < 0.98e-6), 1.8, 0.0)
    output = np.full_like(time, 0.8)
    begin, slew, tau = 2.0e-6, 10e6, 5e-9
    linear_end = begin + 1.55 / slew
    moving = (time >= begin) & (time < linear_end)
    output[moving] = 0.8 - slew * (time[moving] - begin)
    after = time >= linear_end
    output[after] = -0.8 + 0.05 * np.exp(-(time[after] - linear_end) / tau)
    write(tmp_path / "held.dat", {"time": time, "outd": output, "ind": output, "phi1": phi1,
                                  "supply": np.full_like(time, 1.8)})
    transfer = model_bench.transfer_figures(read(tmp_path / "held.dat"))
    assert transfer.slew == pytest.approx(slew, rel=0.01)
    assert transfer.tau == pytest.approx(tau, rel=0.1)

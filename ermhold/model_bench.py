"""Model bench: block simulations at one corner, the model built from them, and the model against the transistors."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ermhold import model, noise, spectrum
from ermhold.measure import MeasureError, phases, read, valid_samples
from ermhold.model import FULL_SCALE, SAMPLE_PERIOD

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OP_CHECK_MV = 5
LONG_RECORD = 4096
LONG_CYCLES = 2007        # 489.99 kHz at 1 MS/s
SHORT_RECORD = 100
SHORT_CYCLES = 49         # 490 kHz
AMPLITUDE = 0.792         # V, 99% of full scale
SHIFT = 0.1               # V, input common mode either side of vcm
HARMONICS = range(2, 8)
SEED = 1
SETTLE_MARGIN = 20e-9     # s before phi1 rises
AMPLITUDE_SWEEP_DB = np.arange(0, -21, -2)   # dB below AMPLITUDE, for the datasheet's SFDR curve
SHIFT_CHECK = 1e-3        # V, input common mode of the transistor record against the one asked for
TRACK_FREQUENCY = 490e3   # Hz, the sine of benches/model_track.sp
TRACK_STEP = 1e-9         # s


class BenchError(Exception):
    pass


# Decks

def compose(path, top=True, root=ROOT):
    """The lines of a deck with its fixtures read in. The cells' own files are left out,
    since the netlist that signoff hands over holds them, and so is the deck's vdd. $ROOT,
    which signoff resolves in the decks that it runs itself, becomes root."""
    lines = path.read_text().splitlines()
    kept = []
    for line in lines:
        include = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if include:
            target = (path.parent / include[1]).resolve()
            if target.parent.name == "spice" and target.name != "ermhold.spice":
                continue
            kept += compose(target, top=False, root=root)
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            continue
        elif not top and line.strip().lower() == ".end":
            continue
        else:
            kept.append(line.replace("$ROOT", str(root)))
    return kept


def deck(path, header, netlist, params=None, root=ROOT):
    """A deck for ngspice with signoff's header and netlist. Each of params replaces the deck's own
    .param of that name, so no value depends on which of two definitions ngspice keeps."""
    params = params or {}
    lines = compose(path, root=root)
    title, body = lines[0], lines[1:]
    for name in params:
        body = [line for line in body if not re.match(rf"\s*\.param\s+{name}\s*=", line, re.I)]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    extra = [f".param {name}={value:.6g}" for name, value in params.items()]
    return "\n".join([title, f'.include "{netlist}"', f'.include "{header}"', *body, *extra, ".end", ""])


FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                    r"no such vector|Unable to open|failed!|is not a valid .* line", re.M)


def simulate(name, path, folder, header, netlist, params=None, outputs=()):
    """Runs one deck with ngspice in its own folder, and fails on any error or missing output."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice lowercases the file names in a .model line, such as d_cosim's, so the decks get the
    # project's root as a path of dots from the run folder, which any checkout spells the same
    root = os.path.relpath(ROOT, folder)
    (folder / "run.sp").write_text(deck(path, header, netlist, params, root))
    start = time.time()
    done = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    bad = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    # The kit's models need ngspice's hsa mode, which signoff's .spiceinit sets. A deck run outside
    # signoff loads them without it and gives other figures with no error.
    if not bad and "Compatibility modes selected" not in log:
        bad = ["no compatibility mode selected; run the bench through signoff"]
    if done.returncode or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[0] if bad else f'exit {done.returncode}'}); see {folder}/run.log")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"{name}: ngspice wrote no {', '.join(missing)}; see {folder}/run.log")
    return folder, time.time() - start


def table(path, least=1):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    first = path.read_text().split("\n", 1)[0].split()
    if not first:
        raise MeasureError(f"{path} has no header line")
    return read(path, scale=first[0], least=least)


def scalar(data, name):
    return float(data[name][0])


# Parameters from the block runs

def amplifiers(folder):
    """Gains and offsets of both OTAs from the sampling phase, where OTA1 autozeros and OTA2 holds.

    OTA2 is far from linear at full scale, so its gain there is the chord from 0 V to the level,
    the ratio that sets where the transfer loop settles. OTA1's input stays within a few uV of its
    autozero level in either phase, so its small-signal gain serves."""
    rest = table(folder / "amp_0.dat")
    gain1_rest, gain2_rest = scalar(rest, "gain1"), scalar(rest, "gain2")
    # b = A1·(a + Vos1), out = A2·(c + Vos2)
    offset1 = scalar(rest, "b_d") / gain1_rest - scalar(rest, "a_d")
    offset2 = scalar(rest, "out_d") / gain2_rest - scalar(rest, "c_d")
    levels, gain1, gain2 = [], [], []
    for level in ("-0.8", "0", "0.8"):
        data = table(folder / f"amp_{level}.dat")
        if scalar(data, "op_check_mv") > OP_CHECK_MV:
            raise BenchError(f"the operating point at {level} V is {scalar(data, 'op_check_mv'):.2f} mV off the transient")
        small1, small2 = scalar(data, "gain1"), scalar(data, "gain2")
        if small1 < 10 or small2 < 10:
            raise BenchError(f"OTA gains of {small1:.3g} and {small2:.3g} at {level} V are no amplifier's")
        out, inside = scalar(data, "out_d"), scalar(data, "c_d")
        chord = (out - scalar(rest, "out_d")) / (inside - scalar(rest, "c_d")) if level != "0" else gain2_rest
        levels.append(out)
        gain1.append(small1)
        gain2.append(chord)
    transfer = table(folder / "transfer.dat")
    if scalar(transfer, "op_check_mv") > OP_CHECK_MV:
        raise BenchError(f"the transfer phase's operating point is {scalar(transfer, 'op_check_mv'):.2f} mV off the transient")
    beta = scalar(transfer, "beta")
    if not 0.5 < beta <= 1.0:
        raise BenchError(f"a feedback factor of {beta:.3g} is not this circuit's")
    order = np.argsort(levels)
    pick = lambda values: np.array(values)[order]
    return model.Amplifiers(pick(levels), pick(gain1), pick(gain2), np.full(3, offset1), np.full(3, offset2), beta)


def small_gain2(folder):
    return min(scalar(table(folder / f"amp_{level}.dat"), "gain2") for level in ("-0.8", "0.8"))


def lag_at_rest(folder):
    data = table(folder / "amp_0.dat")
    return scalar(data, "lag")


def acquisition(ron_folder, lag_folder, behind, vcm):
    """S_in's on-resistance from the dc sweep, and the rest of each input path's lag from the .ac
    run at each level: what the .ac lag holds beyond (Rsource + Ron)·Cs is the source resistor
    charging S_in's own capacitance."""
    data = table(ron_folder / "ron.dat", least=20)
    levels = data[next(iter(data))]
    cs = scalar(table(ron_folder / "cs.dat"), "cs")
    if not 1e-13 < cs < 1e-10:
        raise BenchError(f"Cs of {cs:.3g} F is not a capacitor on a die")
    ron_p, ron_n = data["ron_p"], data["ron_n"]
    lags = table(lag_folder / "lag.dat", least=20)
    lag_levels = lags[next(iter(lags))]
    values = [ron_p, ron_n, lags["lag_p"], lags["lag_n"]]
    if not all(np.all(np.isfinite(value)) for value in values):
        raise BenchError("the input path's runs hold a value that is not a number")
    ron_p, ron_n = (np.interp(lag_levels, levels, ron) for ron in (ron_p, ron_n))
    channel_p = lags["lag_p"] - (model.SOURCE_RESISTANCE + ron_p) * cs
    channel_n = lags["lag_n"] - (model.SOURCE_RESISTANCE + ron_n) * cs
    at_rest = float(np.interp(vcm, lag_levels, (lags["lag_p"] + lags["lag_n"]) / 2))
    return model.Acquisition(lag_levels, ron_p, ron_n, channel_p, channel_n, cs, behind - at_rest)


def absorption(folder):
    """What a carries beyond a linear lag while the clock stands in phi1 and the input is the
    record's sine: a least-squares fit of a to the slope of the voltage across Cs and its cube,
    and to that voltage and its cube, over the last two input cycles, with an offset and a drift.
    The linear slope term is the lag behind a, which the .ac run gives, and the terms in the
    voltage are the part of a that moves with the sine's phase rather than with the current,
    which is gone at DC. Only the cube of the slope is kept."""
    data = read(folder / "track.dat")
    time = data["time"]
    period = 1 / TRACK_FREQUENCY
    moments = np.arange(time[-1] - 2 * period, time[-1], TRACK_STEP)
    if moments[0] < time[0]:
        raise BenchError(f"the tracking run holds {(time[-1] - time[0]) * 1e6:.2f} us, short of two input cycles")
    across = np.interp(moments, time, data["x_d"] - data["a_d"])
    at_a = np.interp(moments, time, data["a_d"])
    slope = np.gradient(across, moments)
    scale_slope, scale_level = np.abs(slope).max(), np.abs(across).max()
    if scale_level < 0.5 * AMPLITUDE:
        raise BenchError(f"the tracking run's input reaches {scale_level:.3f} V, not the record's {AMPLITUDE} V")
    drift = (moments - moments.mean()) / period
    basis = np.column_stack([np.ones_like(moments), drift, slope / scale_slope, (slope / scale_slope) ** 3,
                             across / scale_level, (across / scale_level) ** 3])
    fit, *_ = np.linalg.lstsq(basis, at_a, rcond=None)
    rest = float(np.std(at_a - basis @ fit))
    if not np.all(np.isfinite(fit)) or rest > 0.05 * np.std(at_a):
        raise BenchError(f"a in the tracking run does not follow the current of Cs ({rest * 1e6:.1f} uV left over)")
    return model.Absorption(fit[3] / scale_slope ** 3), fit[2] / scale_slope


def injection(folder, beta):
    """Output-referred error left by the switches, for each (previous, present) pair of the run.

    a floats in phi2 with x on the new sample, so its drift from the autozero level is charge that
    the loop must cancel with -1/beta of it at the output. Ch is crossed, so a drift of c in hold
    moves the output by the same amount and sign."""
    data = read(folder / "inject.dat")
    time, supply = data["time"], data["supply"]
    ones = phases(time, data["phi1"], supply)
    twos = phases(time, data["phi2"], supply)
    before = 2e-9

    def value(name, moment):
        return float(np.interp(moment, time, data[name]))

    found = {}
    for (rise, fall), (_, next_fall) in list(zip(ones, ones[1:]))[2:]:
        transfer = [phase for phase in twos if fall < phase[0] < next_fall]
        if not transfer:
            continue
        end = transfer[0][1]
        present = round(value("present", fall), 3)
        previous = round(value("output", rise + 100e-9), 3)
        drift_a = value("a_d", end - before) - value("a_d", fall - before)
        drift_c = value("c_d", next_fall - before) - value("c_d", end - before)
        found[(previous, present)] = -drift_a / beta + drift_c
    levels = sorted({present for _, present in found})
    if len(levels) < 3 or len(found) != len(levels) ** 2:
        raise BenchError(f"the injection run gave {len(found)} pairs of {len(levels)} levels, not every pair")
    grid = np.array([[found[(previous, present)] for present in levels] for previous in levels])
    return model.Injection(np.array(levels), grid)


def transfer_figures(data):
    """Slew rate, pole and the time left in phi2, from the full-scale reversal of the dc run.

    The slew rate is the mean slope from 30% to 70% of the step, and the move starts where that
    line leaves the old level. The loop rings after slewing, so the pole is the one that, after
    that slewing, settles to 0.05% of full scale exactly when the transistors do."""
    time, output, supply = data["time"], data["outd"], data["supply"]
    ones = phases(time, data["phi1"], supply)
    for (_, fall), (rise, _) in zip(ones, ones[1:]):
        # S_casc opens some 10 ns before phi1 rises, and its kick must stay out of the final value
        stop = rise - SETTLE_MARGIN
        start, end = np.interp(fall, time, output), np.interp(stop, time, output)
        step = end - start
        if abs(step) < 1.0:
            continue
        inside = (time >= fall) & (time <= stop)
        t, v = time[inside], output[inside]
        progress = (v - start) / step
        early = t[np.nonzero(progress < 0.3)[0][-1]]
        late = t[np.nonzero(progress < 0.7)[0][-1]]
        slew = 0.4 * abs(step) / (late - early)
        begin = early - 0.3 * abs(step) / slew
        tolerance = 0.0005 * FULL_SCALE
        outside = np.nonzero(np.abs(v - end) > tolerance)[0]
        settling = t[outside[-1]] - begin

        def excess(tau):
            linear = slew * tau
            return (abs(step) - linear) / slew + tau * np.log(linear / tolerance) - settling

        low, high = tolerance / slew, abs(step) / slew
        if excess(low) >= 0:
            return model.Transfer(slew, low, float(stop - begin))
        if excess(high) <= 0:
            raise BenchError("the reversal settles more slowly than any single pole after slewing")
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if excess(middle) < 0 else (low, middle)
        return model.Transfer(slew, float(low), float(stop - begin))
    raise BenchError("the dc run holds no full-scale reversal")


def noise_terms(folder):
    capacitor = table(folder / "capacitor.dat")
    snapshots = [table(path) for path in sorted(folder.glob("amp_*.dat")) + [folder / "transfer.dat"]]
    checks = [scalar(snapshot, "op_check_mv") for snapshot in snapshots]
    moved = [scalar(snapshot, "cm_moved_mv") for snapshot in snapshots]
    (folder / "conditions.dat").write_text(
        "cs kelvin op_check_mv cm_moved_mv\n"
        f"{scalar(capacitor, 'cs'):.10e} {scalar(capacitor, 'kelvin'):.6f} {max(checks):.6f} {max(moved):.6f}\n")
    terms, floor, _, _ = noise.estimate(folder)
    return model.Noise(terms["sampled"], terms["frozen"], terms["hold"]), floor


# Records

def sine(frequency, amplitude=AMPLITUDE, phase=0.0):
    return lambda moment: amplitude * np.sin(2 * np.pi * frequency * moment + phase)


def transistor_dc(folder):
    data = read(folder / "held.dat")
    samples, first = valid_samples(data)
    judged = [now for before, now in zip(samples[first:], samples[first + 1:])
              if abs(now.expected - before.expected) < 1e-6]
    if not judged:
        raise MeasureError("the dc run has no held sample to judge")
    return data, samples, first, max(abs(sample.worst) for sample in judged) / FULL_SCALE * 100


def transistor_sine(folder, shift, vcm):
    data = read(folder / "held.dat")
    middle = float(np.mean(data["incm"]))
    if abs(middle - (vcm + shift)) > SHIFT_CHECK:
        raise BenchError(f"the sine run's input common mode is {middle:.4f} V, not vcm {shift:+.3f} V")
    samples, first = valid_samples(data)
    judged = samples[first:first + SHORT_RECORD]
    if len(judged) < SHORT_RECORD:
        raise MeasureError(f"the sine run holds {len(judged)} samples after valid, fewer than {SHORT_RECORD}")
    ones = phases(data["time"], data["phi1"], data["supply"])
    moments = np.array([fall for _, fall in ones[first:first + SHORT_RECORD]])
    values = [sample.expected + sample.mean for sample in judged]
    expected = [sample.expected for sample in judged]
    before = samples[first - 1].expected + samples[first - 1].mean if first else 0.0
    return moments, values, before, spectrum.analyse(values, expected, SHORT_CYCLES)


def long_record(parameters, shift=0.0, seed=None, amplitude=AMPLITUDE):
    frequency = LONG_CYCLES / (LONG_RECORD * SAMPLE_PERIOD)
    moments = np.arange(LONG_RECORD) * SAMPLE_PERIOD
    source = sine(frequency, amplitude)
    values = model.record(parameters, source, moments, seed=seed, shift=shift)
    return values, np.array([source(moment) for moment in moments])


def shift_name(shift):
    return {-SHIFT: "low", 0.0: "mid", SHIFT: "high"}[shift]


# The bench

def write_columns(path, **columns):
    """A record for the datasheet's plots, one named column a quantity."""
    names = list(columns)
    rows = np.array([np.asarray(columns[name], dtype=float) for name in names]).T
    np.savetxt(path, rows, header=" ".join(names), comments="")


def run(folder, header, netlist, corner, record_shift=None, reuse=False):
    """The model at one corner from its block runs. With record_shift, the whole circuit's sine
    record at that input common mode goes beside the model instead of the model's own records."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vcm = vdd / 2
    runs = {}

    def block(name, path, outputs, params=None):
        if reuse and all((folder / name / output).is_file() for output in outputs):
            return folder / name
        result, seconds = simulate(name, path, folder, header, netlist, params, outputs)
        runs[name] = seconds
        return result

    # A record runs one ngspice at a time, so that two corners can run side by side.
    workers = 1 if record_shift is not None else 3
    with ThreadPoolExecutor(max_workers=workers) as pool:
        loops_job = pool.submit(block, "loops", BENCHES / "model_loops.sp",
                                ["amp_0.dat", "amp_-0.8.dat", "amp_0.8.dat", "transfer.dat", "capacitor.dat",
                                 "sampled.dat", "frozen.dat", "hold.dat"])
        dc_job = pool.submit(block, "dc", BENCHES / "dc.sp", ["held.dat"])
        ron_job = pool.submit(block, "ron", BENCHES / "model_ron.sp", ["ron.dat", "cs.dat"])
        lag_job = pool.submit(block, "lag", BENCHES / "model_lag.sp", ["lag.dat"])
        loops_folder = loops_job.result()
        b_level = scalar(table(loops_folder / "amp_0.dat"), "b_cm")
        inject_job = pool.submit(block, "inject", BENCHES / "model_inject.sp", ["inject.dat"], {"vb": b_level})
        track_job = pool.submit(block, "track", BENCHES / "model_track.sp", ["track.dat"], {"cmshift": 0.0})
        ron_folder, lag_folder, dc_folder = ron_job.result(), lag_job.result(), dc_job.result()
        inject_folder, track_folder = inject_job.result(), track_job.result()
        sine_folder = None
        if record_shift is not None:
            sine_folder = block("sine", BENCHES / "sine.sp", ["held.dat"], {"cmshift": record_shift})

    amps = amplifiers(loops_folder)
    acquisition_terms = acquisition(ron_folder, lag_folder, lag_at_rest(loops_folder), vcm)
    acquisition_terms.absorption, tracked_lag = absorption(track_folder)
    dc_data, dc_samples, dc_first, transistor_pct = transistor_dc(dc_folder)
    noise_figures, floor = noise_terms(loops_folder)
    parameters = model.Parameters(amps, injection(inject_folder, amps.beta), acquisition_terms,
                                  transfer_figures(dc_data), noise_figures, vcm)

    print("model of Ermhold at corner", corner, "from block runs of the extracted core")
    print(f"gain1_db = {20 * np.log10(amps.gain1.min()):.2f}")
    print(f"gain2_db = {20 * np.log10(amps.gain2.min()):.2f}")
    print(f"gain2_small_signal_db = {20 * np.log10(small_gain2(loops_folder)):.2f}")
    print(f"loop_gain_db = {20 * np.log10(amps.beta * (amps.gain1 * amps.gain2).min()):.2f}")
    print(f"beta = {amps.beta:.4f}")
    print(f"offset1_uv = {np.abs(amps.offset1).max() * 1e6:.3f}")
    print(f"offset2_uv = {np.abs(amps.offset2).max() * 1e6:.3f}")
    print(f"injection_worst_uv = {np.abs(parameters.injection.table).max() * 1e6:.2f}")
    print(f"injection_spread_uv = {np.ptp(parameters.injection.table) * 1e6:.2f}")
    print(f"slew_v_per_us = {parameters.transfer.slew * 1e-6:.2f}")
    print(f"pole_tau_ns = {parameters.transfer.tau * 1e9:.3f}")
    print(f"cs_pf = {acquisition_terms.cs * 1e12:.4f}")
    low, high = vcm - 0.5, vcm + 0.5
    print(f"ron_in_worst_ohm = {max(acquisition_terms.ron_p.max(), acquisition_terms.ron_n.max()):.1f}")
    print(f"acq_ron_spread_ns = {acquisition_terms.spread(low, high, channel=False) * 1e9:.4f}")
    print(f"acq_lag_spread_ns = {acquisition_terms.spread(low, high) * 1e9:.4f}")
    print(f"acq_lag_behind_a_ns = {acquisition_terms.behind_a * 1e9:.3f}")
    full_slope = AMPLITUDE * 2 * np.pi * TRACK_FREQUENCY
    print(f"acq_behind_a_tracked_ns = {tracked_lag * 1e9:.3f}")
    print(f"acq_absorb_uv = {acquisition_terms.absorption.cubic * full_slope ** 3 * 1e6:+.2f}")
    print(f"acq_absorb_lag_ns = {acquisition_terms.absorption.cubic * full_slope ** 2 * 1e9:+.4f}")
    print(f"acq_top_plate_ratio = {amps.top_plate:.4f}")
    print(f"acq_top_plate_lag_ns = {amps.top_plate * acquisition_terms.behind_a * 1e9:.3f}")

    # Even part of the lag at both ends of the input common mode and at vcm
    even = {shift: acquisition_terms.even_lag(vcm + shift) for shift in (-SHIFT, 0.0, SHIFT)}
    for shift, value in even.items():
        print(f"acq_even_lag_{shift_name(shift)}_ns = {value * 1e9:+.4f}")
    widest = max(even, key=lambda shift: abs(even[shift]))
    print(f"acq_even_lag_ns = {even[widest] * 1e9:+.4f}")
    print(f"  acq_even_lag_ns is the one of largest magnitude, at vcm {widest:+.1f} V; low, mid and high are "
          f"vcm - {SHIFT} V, vcm and vcm + {SHIFT} V")

    # DC hold error against the transistors
    levels = [s.expected for s in dc_samples]
    model_pct, model_values = model.hold_error_pct(parameters, levels, dc_first)
    print("  sample   input V   transistor mean mV   model mV")
    worst_mean = 0.0
    for number, (sample, value) in enumerate(zip(dc_samples, model_values)):
        mark = " not valid" if number < dc_first else ""
        print(f"  {number:6d}  {sample.expected:+8.4f}  {sample.mean * 1e3:+14.4f}  {(value - sample.expected) * 1e3:+12.4f}{mark}")
        if number >= dc_first:
            worst_mean = max(worst_mean, abs(sample.mean - (value - sample.expected)))
    print(f"dc_transistor_pct = {transistor_pct:.5f}")
    print(f"dc_model_pct = {model_pct:.5f}")
    print(f"dc_agree_pct = {abs(model_pct - transistor_pct):.5f}")
    print(f"dc_mean_agree_pct = {worst_mean / FULL_SCALE * 100:.5f}")

    if sine_folder:
        beside(parameters, sine_folder, folder, record_shift, vcm)
    else:
        own_records(parameters, folder, floor)
    print("block runs, wall time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in runs.items()))


def own_records(parameters, folder, floor):
    """The long record at vcm and at both ends of the input common mode; sfdr_db is the worse end."""
    records, found = {}, {}
    for shift in (-SHIFT, 0.0, SHIFT):
        records[shift], inputs = long_record(parameters, shift)
        found[shift] = spectrum.analyse(records[shift], inputs, LONG_CYCLES)
    worse = min((-SHIFT, SHIFT), key=lambda shift: found[shift].sfdr_db)
    write_columns(folder / "long_record.dat", input=inputs, model=records[worse],
                  model_low=records[-SHIFT], model_mid=records[0.0], model_high=records[SHIFT])
    for shift in (-SHIFT, 0.0, SHIFT):
        print(f"sfdr_{shift_name(shift)}_db = {found[shift].sfdr_db:.2f}")
        print(f"h3_{shift_name(shift)}_dbc = {found[shift].h3_dbc:.2f}")
    print(f"sfdr_db = {found[worse].sfdr_db:.2f}")
    print(f"sfdr_shift_v = {worse:+.1f}")
    print(f"  sfdr_db is the record at vcm {worse:+.1f} V, the worse end of the input common mode")
    print(f"h3_dbc = {found[worse].h3_dbc:.2f}")

    # SFDR against amplitude, at the worse end
    sweep = []
    for level_db in AMPLITUDE_SWEEP_DB:
        values, inputs_now = long_record(parameters, worse, amplitude=AMPLITUDE * 10 ** (level_db / 20))
        sweep.append(spectrum.analyse(values, inputs_now, LONG_CYCLES).sfdr_db)
    write_columns(folder / "amplitude_sweep.dat", level_db=AMPLITUDE_SWEEP_DB, sfdr_db=sweep)
    print("  sfdr against the input level, dB below 99% of full scale, at the same common mode")
    for level_db, value in zip(AMPLITUDE_SWEEP_DB, sweep):
        print(f"  {level_db:+4d} dB  {value:6.2f} dB")

    # Noise, at the worse end
    clean = records[worse]
    noisy, _ = long_record(parameters, worse, seed=SEED)
    held_noise = float(np.std(noisy - clean))
    noisy_figures = spectrum.analyse(noisy, inputs, LONG_CYCLES)
    noise_figures = parameters.noise
    print(f"sfdr_noisy_db = {noisy_figures.sfdr_db:.2f}")
    print("noise: three terms of the .noise estimate, drawn afresh for every sample")
    print(f"noise_sampled_uvrms = {noise_figures.sampled * 1e6:.2f}")
    print(f"noise_frozen_uvrms = {noise_figures.frozen * 1e6:.2f}")
    print(f"noise_hold_uvrms = {noise_figures.hold * 1e6:.2f}")
    print(f"ktc_uvrms = {floor * 1e6:.2f}")
    print(f"noise_rms_uv = {held_noise * 1e6:.2f}")
    print(f"snr_db = {20 * np.log10(FULL_SCALE / 2 / np.sqrt(2) / held_noise):.2f}")


def beside(parameters, sine_folder, folder, shift, vcm):
    """The transistors' sine record and the model on the same sampling instants."""
    moments, held, before, transistor = transistor_sine(sine_folder, shift, vcm)
    source = sine(SHORT_CYCLES / (SHORT_RECORD * SAMPLE_PERIOD))
    short = model.record(parameters, source, moments, first=before, shift=shift)
    inputs = [source(moment) for moment in moments]
    write_columns(folder / "short_record.dat", moment=moments, input=inputs, transistor=held, model=short)
    figures = spectrum.analyse(short, inputs, SHORT_CYCLES)
    frequency = SHORT_CYCLES / (SHORT_RECORD * SAMPLE_PERIOD)
    print(f"  transistors and model on the same {SHORT_RECORD} valid samples of a {frequency * 1e-3:.0f} kHz sine, "
          f"input common mode at vcm {shift:+.3f} V")
    print(f"sfdr_transistor_db = {transistor.sfdr_db:.2f}")
    print(f"sfdr_model_db = {figures.sfdr_db:.2f}")
    print(f"sfdr_difference_db = {figures.sfdr_db - transistor.sfdr_db:+.2f}")
    found = spectrum.harmonics(held, SHORT_CYCLES)
    modelled = spectrum.harmonics(short, SHORT_CYCLES)
    for order in HARMONICS:
        print(f"h{order}_transistor_dbc = {found[order]:.2f}")
        print(f"h{order}_model_dbc = {modelled[order]:.2f}")
    print(f"lag_transistor_ns = {transistor.lag * 1e9:.3f}")
    print(f"lag_model_ns = {figures.lag * 1e9:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", action="store_true",
                        help="run the whole circuit's sine record at the input common mode of $SIGNOFF_CMSHIFT "
                             "and put the model beside it (outside CI)")
    parser.add_argument("--reuse", action="store_true", help="read the block runs already in $SIGNOFF_DIR")
    options = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        shift = float(os.environ["SIGNOFF_CMSHIFT"]) if options.record else None
    except KeyError as error:
        print(f"model bench: {error} is not set; run it through signoff"
              + (" with --at cmshift=V" if options.record else ""), file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"model bench: $SIGNOFF_CMSHIFT is no number ({error})", file=sys.stderr)
        return 1
    try:
        run(folder, header, netlist, corner, shift, options.reuse)
    except (BenchError, MeasureError, model.ModelError, KeyError, IndexError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

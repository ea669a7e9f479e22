"""Datasheet plots from the runs of make plots."""

import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ermhold.spectrum import amplitudes  # noqa: E402
from ermhold.measure import FULL_SCALE, SETTLE_TOLERANCE, flagged, held_samples, phases, read  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NETLIST = "extracted core (drawn blocks from Magic, bias and clocks schematic)"


def commit():
    subject = subprocess.run(["git", "log", "-1", "--format=%h %s"], capture_output=True, text=True)
    return subject.stdout.strip() or "an uncommitted tree"


def run_file(runs, bench, corner, name):
    found = sorted(Path(runs).glob(f"**/spec/{bench}/{corner}/{name}"))
    if not found:
        sys.exit(f"{runs}/**/spec/{bench}/{corner}/{name} is missing: run make plots")
    return found[-1]


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                pass
    return found


def caption(axes, text):
    axes.figure.text(0.01, 0.01, textwrap.fill(text, 110), fontsize=7, color="0.3")


def held_error(runs, out, source):
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for corner in CORNERS:
        data = read(run_file(runs, "func", corner, "held.dat"))
        samples = held_samples(data["time"], data["outd"], data["ind"], data["phi1"], data["supply"])
        samples = flagged(samples, data["time"], data["valid"], data["supply"])
        levels = [sample.expected for sample in samples]
        errors = [sample.worst / FULL_SCALE * 100 for sample in samples]
        axes.plot(levels, errors, "o", label=corner)
    axes.axhline(0.1, color="0.5", linestyle="--")
    axes.axhline(-0.1, color="0.5", linestyle="--")
    axes.set_xlabel("input (V, differential)")
    axes.set_ylabel("worst held error (% FS)")
    axes.set_title("Held error against input level, func bench")
    axes.legend()
    caption(axes, f"func at four corners, {NETLIST}; {source}")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(Path(out) / "held_error.png", dpi=90)


def settling(runs, out, source):
    data = read(run_file(runs, "settle", "tt", "held.dat"))
    time, output, clock, supply = data["time"], data["outd"], data["phi2"], data["supply"]
    intervals = phases(time, clock, supply)
    shortest = min(fall - rise for rise, fall in intervals)
    rise, fall = [interval for interval in intervals if interval[1] - interval[0] >= 1.8 * shortest][-1]
    window = (time >= rise - 20e-9) & (time <= fall)
    final = np.interp(fall, time, output)
    figure, (whole, close) = plt.subplots(2, 1, figsize=(6.4, 5), sharex=True)
    whole.plot((time[window] - rise) * 1e9, output[window])
    whole.set_ylabel("output (V)")
    whole.set_title("Settling of a 1.6 V step, transfer phase, tt")
    close.plot((time[window] - rise) * 1e9, (output[window] - final) * 1e3)
    close.axhline(SETTLE_TOLERANCE * 1e3, color="0.5", linestyle="--")
    close.axhline(-SETTLE_TOLERANCE * 1e3, color="0.5", linestyle="--")
    close.set_ylim(-5, 5)
    close.set_xlabel("time from the start of the transfer phase (ns)")
    close.set_ylabel("error to final (mV)")
    caption(close, f"settle at tt, {NETLIST}; {source}")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(Path(out) / "settling.png", dpi=90)


def transfer_loop(runs, out, source):
    data = read(run_file(runs, "stab", "tt", "transfer_loop.dat"), scale="frequency")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5), sharex=True)
    gain.semilogx(data["frequency"], data["gain_db"])
    gain.axhline(0, color="0.5", linestyle="--")
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("Transfer loop at 0 V output, tt")
    phase.semilogx(data["frequency"], data["phase_deg"])
    phase.axhline(-180, color="0.5", linestyle="--")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    caption(phase, f"stab at tt, Middlebrook's double injection, {NETLIST}; {source}")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(Path(out) / "transfer_loop.png", dpi=90)


def noise_terms(runs, out, source):
    terms = ["sampled_uvrms", "frozen_uvrms", "hold_uvrms", "total_uvrms"]
    values = {corner: figures(run_file(runs, "noise", corner, "post.log")) for corner in CORNERS}
    figure, axes = plt.subplots(figsize=(6.4, 4))
    width = 0.2
    for number, term in enumerate(terms):
        heights = [values[corner][term] for corner in CORNERS]
        axes.bar(np.arange(len(CORNERS)) + (number - 1.5) * width, heights, width, label=term.split("_")[0])
    axes.axhline(200, color="0.5", linestyle="--")
    axes.set_xticks(np.arange(len(CORNERS)), CORNERS)
    axes.set_ylabel("output noise (uVrms, differential)")
    axes.set_title("Noise estimate by term (.noise plus kT/C)")
    axes.legend()
    caption(axes, f"noise at four corners, an estimate, {NETLIST}; {source}")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(Path(out) / "noise_terms.png", dpi=90)


def record_spectrum(values):
    values = np.asarray(values, dtype=float)
    found = amplitudes(values)
    return np.arange(len(found)) / len(values), 20 * np.log10(np.maximum(found, 1e-30) / found.max())


def columns(path):
    names = Path(path).read_text().split("\n", 1)[0].split()
    return dict(zip(names, np.loadtxt(path, skiprows=1).T))


def model_spectrum(runs, out, source):
    long = columns(run_file(runs, "model", "tt", "long_record.dat"))
    worse = figures(run_file(runs, "model", "tt", "command.log"))["sfdr_shift_v"]
    record = run_file(runs, "record", "tt_cmshift_*", "short_record.dat")
    short = columns(record)
    shift = float(record.parent.name.rsplit("_", 1)[-1])
    figure, (whole, beside) = plt.subplots(2, 1, figsize=(6.4, 6))
    frequency, level = record_spectrum(long["model"])
    whole.plot(frequency * 1e3, level, linewidth=0.8)
    whole.set_ylim(-140, 5)
    whole.set_ylabel("dBc")
    whole.set_title(f"Model, 4096 samples of 490 kHz at 1 MS/s, tt, input at vcm {worse:+.1f} V", fontsize=10)
    for name, label in (("transistor", "transistors"), ("model", "model")):
        frequency, level = record_spectrum(short[name])
        beside.plot(frequency * 1e3, level, "o-", markersize=3, linewidth=0.8, label=label)
    beside.set_ylim(-120, 5)
    beside.set_xlabel("frequency (kHz)")
    beside.set_ylabel("dBc")
    beside.set_title(f"The same 100 samples, transistors and model, input at vcm {shift:+.1f} V", fontsize=10)
    beside.legend()
    caption(beside, f"model bench at tt, and make record at tt, block runs and the transistor record on the "
                    f"{NETLIST}; {source}")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(Path(out) / "model_spectrum.png", dpi=90)


def sfdr_amplitude(runs, out, source):
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for corner in CORNERS:
        sweep = columns(run_file(runs, "model", corner, "amplitude_sweep.dat"))
        worse = figures(run_file(runs, "model", corner, "command.log"))["sfdr_shift_v"]
        axes.plot(sweep["level_db"], sweep["sfdr_db"], "o-", markersize=3, label=f"{corner}, vcm {worse:+.1f} V")
    axes.axhline(80, color="0.5", linestyle="--")
    axes.set_xlabel("input level (dB below 99% of full scale)")
    axes.set_ylabel("SFDR (dB)")
    axes.set_title("Model, 4096 samples of 490 kHz at 1 MS/s, worse end of input common mode", fontsize=9)
    axes.legend()
    caption(axes, f"model bench at four corners, block runs on the {NETLIST}; {source}")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(Path(out) / "sfdr_amplitude.png", dpi=90)


def main(runs="build/plots", out="doc", source=None):
    source = source or f"make plots at commit {commit()}"
    held_error(runs, out, source)
    settling(runs, out, source)
    transfer_loop(runs, out, source)
    noise_terms(runs, out, source)
    model_spectrum(runs, out, source)
    sfdr_amplitude(runs, out, source)
    print(f"wrote held_error, settling, transfer_loop, noise_terms, model_spectrum and sfdr_amplitude in {out} "
          f"from {runs}")


if __name__ == "__main__":
    main(*sys.argv[1:])

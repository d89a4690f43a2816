import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hohold import measure, model

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 5e6
READ_DELAY = 90e-9
SETTLE_LIMIT_MV = 0.7
FINAL_AFTER = 480e-9
FULL_SCALE_VPP = 1.4
HOLD_CAPACITANCE = 1e-12
NOISE_LOW_HZ = 1e3
SPECTRUM_SAMPLES = 1024
SPECTRUM_CYCLES = 103
THD_SAMPLES = 128
THD_CYCLES = [1, 3, 5, 7, 11, 13, 17, 23, 29, 37, 43, 53, 61]
THD_AMPLITUDES_VPP = [0.2, 0.4, 0.7, 1.0, 1.2, 1.4, 1.6]
RESOLUTION = 100

# thd bench of run CI on the extracted core, 13 cycles in 128 samples
TRANSISTOR_THD = {"tt": -86.3, "slow": -69.3, "fast": -89.8}
TRANSISTOR_THD_CYCLES = 13

EXTRACTED_LINE = re.compile(r"^\* sh_core, extracted by ")
SCHEMATIC_LINE = re.compile(r"^\.subckt sh_core ", re.IGNORECASE)

BIST_TRACES = ["tm", "tmc", "clr", "fail", "done", "pass"]


def core_source(cells):
    """Whether the run simulated the extracted core or its schematic, from the cells file beside its deck."""
    try:
        lines = Path(cells).read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {cells}: {error}") from error
    if any(EXTRACTED_LINE.match(line) for line in lines):
        return "extracted core"
    if any(SCHEMATIC_LINE.match(line) for line in lines):
        return "schematic core"
    raise measure.MeasurementError(f"{cells} holds no sh_core")


def settling(time, clock, output, final_after):
    """Time from the last CLK falling edge, and the error against the output final_after seconds later."""
    level = 0.5 * (clock.max() + clock.min())
    falls = measure.crossings(time, clock, level, "fall")
    if len(falls) == 0:
        raise measure.MeasurementError("the record holds no CLK falling edge")
    final = measure.sample(time, output, [falls[-1] + final_after])[0]
    return time - falls[-1], output - final


def integrated_noise(frequency, density, low):
    """RMS of a noise density in V/sqrt(Hz), integrated from low to the end of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasurementError("the noise sweep holds fewer than two points")
    if np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("the noise sweep is garbled")
    if not frequency[0] <= low < frequency[-1]:
        raise measure.MeasurementError(f"the sweep does not reach down to {low:g} Hz")
    inside = frequency > low
    f = np.concatenate([[low], frequency[inside]])
    power = np.concatenate([[np.interp(low, frequency, density ** 2)], density[inside] ** 2])
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))))


def sampled_noise(temperature_c, capacitance):
    """Differential kT/C noise of two hold capacitors, in V rms."""
    if capacitance <= 0 or temperature_c < -273.15:
        raise measure.MeasurementError("the capacitance or temperature is not physical")
    return float(np.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance))


def noise_estimate(frequency, density, temperature_c):
    hold = integrated_noise(frequency, density, NOISE_LOW_HZ)
    sampled = sampled_noise(temperature_c, HOLD_CAPACITANCE)
    total = float(np.hypot(hold, sampled))
    signal = FULL_SCALE_VPP / (2 * np.sqrt(2))
    return {"hold_output_uv": 1e6 * hold, "sampled_uv": 1e6 * sampled, "total_uv": 1e6 * total,
            "snr_db": 20 * np.log10(signal / total)}


def model_samples(parameters, folder, cycles, samples, amplitude_vpp=FULL_SCALE_VPP):
    held = model.run_model(parameters, folder, frequency_hz=cycles * SAMPLE_RATE / samples,
                           amplitude_vpp=amplitude_vpp, samples=samples)
    held = np.asarray(held, dtype=float)
    if held.shape != (samples,) or not np.all(np.isfinite(held)):
        raise measure.MeasurementError(f"the model returned {held.size} samples where {samples} were asked for")
    return held


def figure(height=3.0):
    return plt.figure(figsize=(6.0, height), dpi=RESOLUTION)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=RESOLUTION)
    plt.close(fig)
    print(f"wrote {path}")


def plot_hold(path, cells, corner, out):
    table = measure.read_table(path, ["time", "clk", "p2", "outp", "outn", "out"])
    source = core_source(cells)
    since, error = settling(table["time"], table["clk"], table["out"], FINAL_AFTER)
    at_read = 1e3 * abs(measure.sample(since, error, [READ_DELAY])[0])
    window = (since > -20e-9) & (since < 150e-9)

    fig = figure(4.2)
    top = fig.add_subplot(2, 1, 1)
    top.plot(1e9 * since[window], table["outp"][window], label="OUTP")
    top.plot(1e9 * since[window], table["outn"][window], label="OUTN")
    top.plot(1e9 * since[window], table["out"][window], label="OUTP - OUTN")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.set_title(f"One hold, full-scale input, {source}, {corner}", fontsize=10)
    top.grid(alpha=0.3)

    bottom = fig.add_subplot(2, 1, 2, sharex=top)
    settled = window & (since > 0)
    bottom.semilogy(1e9 * since[settled], 1e3 * np.maximum(np.abs(error[settled]), 1e-7))
    bottom.axhline(SETTLE_LIMIT_MV, color="red", linewidth=0.8, label="0.7 mV")
    bottom.axvline(1e9 * READ_DELAY, color="gray", linewidth=0.8, linestyle="--", label="read at 90 ns")
    bottom.set_xlabel("time from CLK falling edge (ns)")
    bottom.set_ylabel("|error| (mV)")
    bottom.set_ylim(1e-5, 1e3)
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)
    save(fig, out / "datasheet_hold.png")
    return at_read


def plot_spectrum(parameters, label, folder, out):
    held = model_samples(parameters, folder / "spectrum", SPECTRUM_CYCLES, SPECTRUM_SAMPLES)
    amplitude = measure.spectrum_amplitudes(held)
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude[SPECTRUM_CYCLES])
    frequency = np.arange(len(amplitude)) * SAMPLE_RATE / SPECTRUM_SAMPLES
    thd = measure.thd_dbc(held, SPECTRUM_CYCLES)

    fig = figure()
    axes = fig.add_subplot(1, 1, 1)
    axes.plot(frequency[1:] / 1e6, level[1:], linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-180, 10)
    axes.set_title(f"Output spectrum, {SPECTRUM_SAMPLES} samples, "
                   f"{1e-3 * SPECTRUM_CYCLES * SAMPLE_RATE / SPECTRUM_SAMPLES:.2f} kHz, {label}", fontsize=10)
    axes.text(0.98, 0.95, f"THD {thd:.1f} dBc\nthe model is noiseless, so the floor is clipped",
              transform=axes.transAxes, ha="right", va="top", fontsize=8)
    axes.grid(alpha=0.3)
    save(fig, out / "datasheet_spectrum.png")
    return thd


def plot_thd(parameters, label, folder, out):
    frequency = np.array(THD_CYCLES) * SAMPLE_RATE / THD_SAMPLES
    thd = [measure.thd_dbc(model_samples(parameters, folder / f"thd_{cycles}", cycles, THD_SAMPLES), cycles)
           for cycles in THD_CYCLES]
    cycles = TRANSISTOR_THD_CYCLES
    by_amplitude = [measure.thd_dbc(model_samples(parameters, folder / f"thd_{cycles}_{amplitude}vpp", cycles,
                                                  THD_SAMPLES, amplitude), cycles)
                    for amplitude in THD_AMPLITUDES_VPP]

    fig = figure(5.2)
    axes = fig.add_subplot(2, 1, 1)
    axes.plot(frequency / 1e6, thd, marker="o", markersize=3, label=label)
    for corner, value in TRANSISTOR_THD.items():
        axes.plot(TRANSISTOR_THD_CYCLES * SAMPLE_RATE / THD_SAMPLES / 1e6, value, marker="s", linestyle="none",
                  label=f"extracted core, {corner}, run CI")
    axes.axhline(-62, color="red", linewidth=0.8, label="limit")
    axes.set_xlabel("input frequency (MHz), 1.4 Vpp")
    axes.set_ylabel("THD (dBc)")
    axes.set_title(f"THD, {THD_SAMPLES} samples, 20 mVpp VDD ripple", fontsize=10)
    axes.legend(fontsize=7, loc="upper right", bbox_to_anchor=(1.0, 0.93))
    axes.grid(alpha=0.3)

    axes = fig.add_subplot(2, 1, 2)
    axes.plot(THD_AMPLITUDES_VPP, by_amplitude, marker="o", markersize=3, label=label)
    axes.axhline(-62, color="red", linewidth=0.8)
    axes.set_xlabel(f"differential input amplitude (Vpp), {1e-3 * cycles * SAMPLE_RATE / THD_SAMPLES:.1f} kHz")
    axes.set_ylabel("THD (dBc)")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    save(fig, out / "datasheet_thd.png")
    return dict(zip(THD_CYCLES, thd)), dict(zip(THD_AMPLITUDES_VPP, by_amplitude))


def plot_bist(path, cells, corner, out):
    table = measure.read_table(path, ["time", "outp", "outn", "vcm", "start"] + BIST_TRACES)
    source = core_source(cells)
    vdd = max(float(table["start"].max()), 1e-3)
    start = measure.crossings(table["time"], table["start"], 0.5 * vdd, "rise")
    if len(start) != 1:
        raise measure.MeasurementError(f"expected one start request, found {len(start)}")
    time = 1e6 * (table["time"] - start[0])

    fig = figure(4.4)
    top = fig.add_subplot(2, 1, 1)
    top.plot(time, table["outp"], linewidth=0.6, label="OUTP")
    top.plot(time, table["outn"], linewidth=0.6, label="OUTN")
    top.plot(time, table["vcm"], linewidth=0.8, color="black", label="VCM")
    top.set_ylabel("V")
    top.legend(loc="upper center", fontsize=7, ncol=3)
    top.set_title(f"Self-test, {source}, {corner}", fontsize=10)
    top.grid(alpha=0.3)

    bottom = fig.add_subplot(2, 1, 2, sharex=top)
    for offset, name in enumerate(reversed(BIST_TRACES)):
        bottom.plot(time, offset * 1.5 + table[name] / vdd, linewidth=0.8)
    bottom.set_yticks([offset * 1.5 + 0.5 for offset in range(len(BIST_TRACES))])
    bottom.set_yticklabels([name.upper() for name in reversed(BIST_TRACES)], fontsize=8)
    bottom.set_xlabel("time from start (us)")
    bottom.grid(alpha=0.3, axis="x")
    save(fig, out / "datasheet_bist.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots of hohold and print its noise estimate")
    parser.add_argument("--hold", required=True, help="run folder of the datasheet_hold bench")
    parser.add_argument("--bist", required=True, help="run folder of the bist bench")
    parser.add_argument("--noise", required=True, help="run folder of the datasheet_noise bench")
    parser.add_argument("--temperature", required=True, type=float, help="temperature of the noise run in C")
    parser.add_argument("--parameters", required=True, help="model_parameters.txt of the model bench")
    parser.add_argument("--label", required=True, help="where the model's parameters come from, for the plots")
    parser.add_argument("--work", required=True, help="folder for the model runs")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    out = Path(args.out)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        parameters = model.read_parameters(args.parameters)
        hold = Path(args.hold)
        error = plot_hold(hold / "hold.txt", hold / "cells.spice", hold.name, out)
        print(f"settle_error_mv = {error:.4g}")

        bist = Path(args.bist)
        plot_bist(bist / "bist.txt", bist / "cells.spice", bist.name, out)

        noise = Path(args.noise)
        table = measure.read_table(noise / "noise_hold.txt", ["frequency", "density"])
        # ngspice has no periodic noise analysis, so this is .noise in hold plus the kT/C of the sampling
        print(f"noise estimate from .noise in hold plus kT/C, {core_source(noise / 'cells.spice')}, {noise.name}:")
        for name, value in noise_estimate(table["frequency"], table["density"], args.temperature).items():
            print(f"{name} = {value:.4g}")

        print(f"model_spectrum_thd_dbc = {plot_spectrum(parameters, args.label, work, out):.4g}")
        by_frequency, by_amplitude = plot_thd(parameters, args.label, work, out)
        for cycles, value in by_frequency.items():
            print(f"model_thd_dbc at {1e-3 * cycles * SAMPLE_RATE / THD_SAMPLES:.1f} kHz = {value:.4g}")
        for amplitude, value in by_amplitude.items():
            print(f"model_thd_dbc at {amplitude:.2g} Vpp = {value:.4g}")
    except (measure.MeasurementError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

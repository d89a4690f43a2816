import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from hohold import fit, measure, netlist as netlists
from hohold.netlist import project_paths

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("transfer", "ramp", "ramp_supply", "step", "clock", "analyzer")
MODEL_SOURCES = (ROOT / "rtl/hohold_model.sv", ROOT / "benches/model/thd_tb.sv")
PARAMETER_FILE = "model_parameters.txt"
READ_DELAY = 90e-9
PERIOD = 200e-9
THD_SKIP = 4
THD_FREQUENCY = 507.8125e3
THD_AMPLITUDE = 1.4
THD_SAMPLES = 128
# The comparison with the transistors takes 48 samples of 5 cycles, 10.65 us in
# place of 26.5 us. The 1 MHz ripple then lies 0.4 bins below the second
# harmonic, as it does in the 128-sample record, and the transistors read the
# same THD within 0.5 dB at tt, slow and fast (design notes, CI on two cores).
COMPARISON_SAMPLES = 48
COMPARISON_CYCLES = 5
COMPARISON_FREQUENCY = COMPARISON_CYCLES / (COMPARISON_SAMPLES * PERIOD)
RIPPLE = 20e-3

# The THD test never powers the macro down, so the wake-up constant is not fitted.
# This value is an estimate, not a fit, and acts only after PD is released.
WAKE_TIME_CONSTANT_NS = 300.0
MODEL_INPUTS = (
    "source_resistance_ohm", "switch_resistance_ohm", "switch_centre_v", "switch_curvature_per_v2",
    "switch_quartic_per_v4", "switch_supply_v", "switch_supply_per_v",
    "sample_capacitance_f", "aperture_delay_ns", "gain", "offset_v", "third_order_per_v2",
    "fifth_order_per_v4", "hold_delay_ns", "slew_rate_v_per_ns", "settling_time_constant_ns",
    "common_offset_v", "common_kick_ratio", "common_time_constant_ns", "wake_time_constant_ns",
    "stimulus_low_ratio", "stimulus_high_ratio", "difference_window_ratio", "common_window_ratio",
)

# printed name, parameter, scale
FIGURES = (
    ("gain", "gain", 1.0),
    ("offset_mv", "offset_v", 1e3),
    ("third_order_ppm_per_v2", "third_order_per_v2", 1e6),
    ("fifth_order_ppm_per_v4", "fifth_order_per_v4", 1e6),
    ("switch_resistance_ohm", "switch_resistance_ohm", 1.0),
    ("switch_curvature_pct_per_v2", "switch_curvature_per_v2", 1e2),
    ("switch_quartic_pct_per_v4", "switch_quartic_per_v4", 1e2),
    ("switch_supply_pct_per_v", "switch_supply_per_v", 1e2),
    ("sample_capacitance_pf", "sample_capacitance_f", 1e12),
    ("aperture_delay_ns", "aperture_delay_ns", 1.0),
    ("hold_delay_ns", "hold_delay_ns", 1.0),
    ("slew_rate_v_per_us", "slew_rate_v_per_ns", 1e3),
    ("settling_time_constant_ns", "settling_time_constant_ns", 1.0),
    ("common_offset_mv", "common_offset_v", 1e3),
    ("common_kick_pct", "common_kick_ratio", 1e2),
    ("common_time_constant_ns", "common_time_constant_ns", 1.0),
    ("stimulus_low_pct_of_vdd", "stimulus_low_ratio", 1e2),
    ("stimulus_high_pct_of_vdd", "stimulus_high_ratio", 1e2),
    ("difference_window_pct_of_vdd", "difference_window_ratio", 1e2),
    ("common_window_pct_of_vdd", "common_window_ratio", 1e2),
)


class ModelError(RuntimeError):
    pass


def complete(text, header, netlist):
    """A deck of benches/model with the corner's header and netlist filled in."""
    for token in ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"):
        if token not in text:
            raise ModelError(f"a block deck lacks {token}")
    text = "\n".join(project_paths(line) for line in text.splitlines()) + "\n"
    return text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))


def thd_deck(header, netlist):
    """The thd bench on the comparison record, with the corner's header and netlist and absolute includes."""
    text = (ROOT / "benches/thd.sp").read_text()
    stop = (THD_SKIP + COMPARISON_SAMPLES) * PERIOD + 0.25e-6
    changes = {f"{THD_FREQUENCY / 1e3:.7g}k)": f"{COMPARISON_FREQUENCY / 1e3:.13g}k)",
               "tran 0.1n 26.5u 0 0.5n": f"tran 0.1n {stop * 1e6:.4g}u 0 0.5n"}
    for old, new in changes.items():
        if old not in text:
            raise ModelError(f"the thd bench no longer holds {old!r}, which the comparison record replaces")
        text = text.replace(old, new)
    try:
        return netlists.deck(text, header, netlist, ", model comparison")
    except ValueError as error:
        raise ModelError(str(error)) from error


def simulate(folder, name, text):
    """Run one deck with ngspice in folder and return the path of its wrdata file."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    output = folder / f"{name}.txt"
    if result.returncode != 0:
        raise ModelError(f"ngspice ended with code {result.returncode} on {name} (see {folder / name}.log)")
    if not output.exists():
        raise ModelError(f"ngspice wrote no {output.name} for {name}")
    return output


def transistor_thd(path):
    table = measure.read_table(path, ["time", "clk", "out"])
    _, held = measure.held_values(table["time"], table["clk"], table["out"], READ_DELAY, THD_SKIP,
                                  COMPARISON_SAMPLES)
    return measure.thd_dbc(held, coherent_cycles(COMPARISON_FREQUENCY, COMPARISON_SAMPLES))


def coherent_cycles(frequency_hz, samples):
    cycles = frequency_hz * samples * PERIOD
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ModelError(f"{frequency_hz} Hz gives {cycles:.6g} cycles in {samples} samples, not a whole number")
    if np.gcd(int(round(cycles)), samples) != 1:
        raise ModelError(f"{int(round(cycles))} cycles and {samples} samples share a factor, so the samples repeat")
    return int(round(cycles))


def write_parameters(parameters, path):
    path.write_text("".join(f"{name} = {parameters[name]:.10g}\n" for name in MODEL_INPUTS))


def read_parameters(path):
    parameters = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            parameters[name.strip()] = float(value)
        except ValueError as error:
            raise ModelError(f"{path}: cannot read the line {line!r}") from error
    return parameters


def compile_model(folder):
    binary = Path(folder) / "thd_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(parameters, folder, frequency_hz=THD_FREQUENCY, amplitude_vpp=THD_AMPLITUDE, samples=THD_SAMPLES,
              supply_v=1.8, ripple_vpp=RIPPLE):
    """Held differential samples of the model on a coherent sine.

    parameters is a dict of the model's inputs or the path of a parameter file.
    The samples are read 90 ns after each CLK falling edge, after the first four.
    """
    if not isinstance(parameters, dict):
        parameters = read_parameters(parameters)
    missing = [name for name in MODEL_INPUTS if name not in parameters]
    if missing:
        raise ModelError(f"the parameters lack {', '.join(missing)}")
    coherent_cycles(frequency_hz, samples)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_model(folder)
    output = folder / "held.txt"
    output.unlink(missing_ok=True)
    arguments = [f"+{name}={parameters[name]:.12g}" for name in MODEL_INPUTS]
    arguments += [f"+frequency_hz={frequency_hz:.12g}", f"+amplitude_vpp={amplitude_vpp:.12g}",
                  f"+samples={int(samples)}", f"+supply_v={supply_v:.12g}", f"+ripple_vpp={ripple_vpp:.12g}",
                  f"+out={output}"]
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "held samples" not in result.stdout:
        raise ModelError(f"the model run failed (see {folder / 'model.log'})")
    try:
        held = np.loadtxt(output, ndmin=1)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model's samples: {error}") from error
    if held.shape != (samples,) or not np.all(np.isfinite(held)):
        raise ModelError(f"the model wrote {held.size} samples, not {samples} finite ones")
    return held


def model_thd(parameters, folder, supply_v, frequency_hz=THD_FREQUENCY, samples=THD_SAMPLES):
    held = run_model(parameters, folder, frequency_hz=frequency_hz, samples=samples, supply_v=supply_v)
    return measure.thd_dbc(held, coherent_cycles(frequency_hz, samples))


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the hohold model at one corner and compare its THD")
    # signoff runs each corner as a job of its own, as many at once as there are cores
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, at most 4")
    args = parser.parse_args(argv)
    jobs = min(max(args.jobs, 1), 4)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"error: the model bench needs the signoff environment: {error}", file=sys.stderr)
        return 1

    # transistor THD first, since it is the longest run
    # The core's parallel fingers run as one device each, the same circuit without mismatch.
    blocks = folder / "blocks"
    try:
        if not netlists.nominal(header):
            raise ModelError("the model is fitted without mismatch, and this run has it")
        merged = folder / "cells_merged.spice"
        merged.write_text(netlists.merge_fingers(netlist.read_text()))
        netlist = merged
        runs = {"thd": (folder / "thd", thd_deck(header, netlist))}
        for name in DECKS:
            runs[name] = (blocks, complete((ROOT / f"benches/model/{name}.sp").read_text(), header, netlist))
    except (OSError, ValueError, ModelError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, where, name, text) for name, (where, text) in runs.items()}
        for name, future in futures.items():
            try:
                future.result()
            except (OSError, ModelError) as error:
                failures.append(f"{name}: {error}")
    if failures:
        for failure in failures:
            print(f"error: model: {failure}", file=sys.stderr)
        return 1

    try:
        transistor = transistor_thd(folder / "thd/thd.txt")
        parameters = fit.fit_all(blocks, vdd)
        parameters["wake_time_constant_ns"] = WAKE_TIME_CONSTANT_NS
        write_parameters(parameters, folder / PARAMETER_FILE)
        model = model_thd(folder / PARAMETER_FILE, folder / "model", vdd)
        compared = model_thd(folder / PARAMETER_FILE, folder / "comparison", vdd,
                             COMPARISON_FREQUENCY, COMPARISON_SAMPLES)
    except (measure.MeasurementError, fit.FitError, ModelError, OSError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    print(f"model fitted at {corner} from the netlist that signoff hands over, its core's fingers merged")
    print(f"thd_dbc = {model:.4g}")
    print(f"comparison_thd_dbc = {compared:.4g}")
    print(f"transistor_thd_dbc = {transistor:.4g}")
    print(f"thd_error_db = {abs(compared - transistor):.4g}")
    for printed, name, scale in FIGURES:
        print(f"{printed} = {scale * parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Figures of the hohold benches, printed as `name = value` lines for signoff.

Each bench deck writes its waveforms with wrdata into its run folder; this
reads them, reads every held value 90 ns after a CLK falling edge, and prints
the bench's figures. A missing, short or garbled file ends with exit code 1.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hohold import measure

READ_DELAY = 90e-9
THD_CYCLES = 13
THD_SAMPLES = 128
# Ten samples after three hold two periods of the 1 MHz ripple. Against 25 after
# five they move the rejection by at most 0.51 dB over the ten seeds, less than the
# 0.63 dB that halving the tolerance moves it (design notes, CI on two cores).
PSRR_SKIP = 3
PSRR_BIN = 2
PSRR_SAMPLES = 10
OFFSET_SKIP = 4
OFFSET_SAMPLES = 2
PERIOD = 200e-9
APERTURE_RANGE = 5e-9
OUTPUT_COMMON_MODE = 0.8
BIST_CYCLES = 32


def function(table):
    edges, held = measure.held_values(table["time"], table["clk"], table["out"], READ_DELAY, 4, 16)
    strobe = table["p1e"]
    falls = measure.crossings(table["time"], strobe, 0.5 * (strobe.max() + strobe.min()), "fall")
    instants = []
    for edge in edges:
        near = falls[np.abs(falls - edge) < 20e-9]
        if len(near) != 1:
            raise measure.MeasurementError(f"no single sampling edge near the CLK edge at {edge:.4g} s")
        instants.append(near[0])
    figures = {}
    try:
        aperture, error = measure.aperture_fit(table["time"], table["in"], np.array(instants), held, APERTURE_RANGE)
        figures["aperture_ns"] = 1e9 * aperture
    except measure.MeasurementError:
        # held values that do not follow the input are a circuit failure, judged at the strobe edge itself
        aperture = 0.0
        error = measure.worst_error(held, measure.sample(table["time"], table["in"], instants))
    sampled = measure.sample(table["time"], table["in"], np.array(instants) + aperture)
    _, common = measure.held_values(table["time"], table["clk"], table["cm"], READ_DELAY, 4, 16)
    figures["error_mv"] = 1e3 * error
    figures["swing_mv"] = 1e3 * float(np.max(np.abs(sampled)))
    figures["cm_error_mv"] = 1e3 * measure.worst_error(common, np.full_like(common, OUTPUT_COMMON_MODE))
    return figures


def settle(table):
    time, clock = table["time"], table["clk"]
    level = 0.5 * (clock.max() + clock.min())
    last = measure.crossings(time, clock, level, "fall")[-1]
    early, final = measure.sample(time, table["out"], [last + READ_DELAY, last + 990e-9])
    return {"error_mv": 1e3 * abs(early - final), "final_mv": 1e3 * final}


def thd(table):
    _, held = measure.held_values(table["time"], table["clk"], table["out"], READ_DELAY, 4, THD_SAMPLES)
    return {"thd_dbc": measure.thd_dbc(held, THD_CYCLES)}


def psrr(table):
    edges, held = measure.held_values(table["time"], table["clk"], table["out"], READ_DELAY, PSRR_SKIP,
                                        PSRR_SAMPLES)
    supply = measure.sample(table["time"], table["vdd"], edges + READ_DELAY)
    return {"rejection_db": measure.rejection_db(supply, held, PSRR_BIN),
            "ripple_out_uv": 1e6 * measure.tone_amplitude(held, PSRR_BIN)}


def offset(table):
    # the held offset settles within 0.2 uV by the fifth hold, so two holds give its mean
    _, held = measure.held_values(table["time"], table["clk"], table["out"], READ_DELAY, OFFSET_SKIP, OFFSET_SAMPLES)
    return {"offset_mv": 1e3 * abs(float(np.mean(held))), "spread_mv": 1e3 * float(np.ptp(held))}


def wake(table):
    time, down = table["time"], table["pd"]
    release = measure.crossings(time, down, 0.5 * (down.max() + down.min()), "fall")
    if len(release) != 1:
        raise measure.MeasurementError(f"expected one power-down release, found {len(release)}")
    clock = table["clk"]
    edges = measure.crossings(time, clock, 0.5 * (clock.max() + clock.min()), "fall")
    first = edges[edges >= release[0] + 3e-6 - 1e-9]
    settled = edges[edges >= release[0] + 8e-6 - 1e-9]
    if len(first) == 0 or len(settled) == 0:
        raise measure.MeasurementError("the record does not reach 8 us after the power-down release")
    early, final = measure.sample(time, table["out"], [first[0] + READ_DELAY, settled[0] + READ_DELAY])
    return {"error_mv": 1e3 * abs(early - final), "settled_mv": 1e3 * final}


def power(table):
    time = table["time"]
    return {"iactive_ma": 1e3 * measure.mean_over(time, table["isupply"], 1e-6, 3e-6),
            "ivcm_ua": 1e6 * measure.mean_over(time, table["ivcm"], 1e-6, 3e-6)}


def standby(table):
    time = table["time"]
    return {"istandby_ua": 1e6 * measure.mean_over(time, table["isupply"], 0.5e-6, 1e-6),
            "ivcm_na": 1e9 * measure.mean_over(time, table["ivcm"], 0.5e-6, 1e-6)}


def stability(table):
    frequency = table["frequency"]
    figures = {}
    margins = {}
    for name in ("dm", "cmh", "cms", "cmhb", "cmsb"):
        loop = table[f"{name}_re"] + 1j * table[f"{name}_im"]
        margins[name], crossover = measure.phase_margin(frequency, loop)
        figures[f"{name}_gain_db"] = 20.0 * np.log10(abs(loop[0]))
        figures[f"{name}_crossover_mhz"] = crossover / 1e6
    figures["dm_pm_deg"] = margins["dm"]
    figures["cm_pm_deg"] = min(margins["cmh"], margins["cms"], margins["cmhb"], margins["cmsb"])
    figures["cm_hold_pm_deg"] = margins["cmh"]
    figures["cm_sample_pm_deg"] = margins["cms"]
    figures["cm_hold_break_pm_deg"] = margins["cmhb"]
    figures["cm_sample_break_pm_deg"] = margins["cmsb"]
    return figures


def bist(table):
    time, clock = table["time"], table["clk"]
    vdd = float(np.median(table["vdd"]))
    level = 0.5 * vdd
    start = measure.crossings(time, table["start"], level, "rise")
    if len(start) != 1:
        raise measure.MeasurementError(f"expected one start request, found {len(start)}")
    deadline = start[0] + BIST_CYCLES * PERIOD
    done = measure.crossings(time, table["done"], level, "rise")
    done = done[done > start[0]]
    finished = len(done) > 0 and done[0] <= deadline
    # the bench ends the run once DONE is high, where PASS has risen with it
    if not finished and deadline > time[-1]:
        raise measure.MeasurementError("the record ends before the self-test deadline with no result")
    passed = finished and measure.sample(time, table["pass"], [min(deadline, time[-1])])[0] > level
    figures = {"pass": 1.0 if passed else 0.0}
    if finished:
        figures["cycles"] = (done[0] - start[0]) / PERIOD

    # stimulus levels, read at the end of each sample phase in test mode
    falls = measure.crossings(time, clock, 0.5 * (clock.max() + clock.min()), "fall")
    instants = falls[(falls > start[0]) & (falls < deadline)] - 2e-9
    test = measure.sample(time, table["tm"], instants) > level
    select = measure.sample(time, table["tmc"], instants) > level
    stimulus = measure.sample(time, table["vtcm"], instants) / measure.sample(time, table["vdd"], instants)
    low, high = stimulus[test & select], stimulus[test & ~select]
    if len(low) == 0 or len(high) == 0:
        raise measure.MeasurementError("the self-test never applied both stimulus levels")
    figures["vtcm_low_ratio"] = float(np.mean(low))
    figures["vtcm_high_ratio"] = float(np.mean(high))

    # excursions watched by the analyzer, after the clear is released
    watched = (table["tm"] > level) & (table["clr"] < level) & (time < deadline)
    if not np.any(watched):
        raise measure.MeasurementError("the analyzer never watched the outputs")
    difference = table["outp"][watched] - table["outn"][watched]
    common = 0.5 * (table["outp"][watched] + table["outn"][watched]) - table["vcm"][watched]
    figures["difference_peak_mv"] = 1e3 * float(np.max(np.abs(difference)))
    figures["common_peak_mv"] = 1e3 * float(np.max(np.abs(common)))
    span = time[watched]
    figures["ivcm_ua"] = 1e6 * measure.mean_over(time, table["ivcm"], span[0], span[-1])

    # least margin at the inputs of each pair of window comparators
    # The safe side is the one that the comparator inputs hold most of the time, so the
    # margin means something only on a run that passes.
    for window in ("difference", "common"):
        margins = []
        for side in ("high", "low"):
            signal = table[f"{window}_{side}"][watched]
            margins.append(float(np.min(signal * np.sign(np.median(signal)))))
        figures[f"{window}_margin_mv"] = 1e3 * min(margins)
    return figures


BENCHES = {
    "function": (function, ["time", "clk", "out", "in", "p1e", "cm"]),
    "settle": (settle, ["time", "clk", "out"]),
    "thd": (thd, ["time", "clk", "out"]),
    "psrr": (psrr, ["time", "clk", "out", "vdd"]),
    "offset": (offset, ["time", "clk", "out"]),
    "wake": (wake, ["time", "clk", "out", "pd"]),
    "power": (power, ["time", "isupply", "ivcm"]),
    "standby": (standby, ["time", "isupply", "ivcm"]),
    "bist": (bist, ["time", "clk", "outp", "outn", "vcm", "ivcm", "done", "pass", "fail", "tm", "tmc", "clr", "vtcm", "vdd", "start",
                       "difference_high", "difference_low", "common_high", "common_low"]),
    "stability": (stability, ["frequency", "dm_re", "dm_im", "cmh_re", "cmh_im", "cms_re", "cms_im",
                              "cmhb_re", "cmhb_im", "cmsb_re", "cmsb_im"]),
}


def report(bench, path):
    """Print the figures of one bench from its wrdata file; 1 on a missing, short or garbled file."""
    compute, columns = BENCHES[bench]
    try:
        figures = compute(measure.read_table(path, columns))
    except measure.MeasurementError as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"error: {bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of one hohold bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--file", help="wrdata file (default: BENCH.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: neither --file nor SIGNOFF_DIR is given", file=sys.stderr)
            return 1
        path = Path(folder) / f"{args.bench}.txt"
    return report(args.bench, path)


if __name__ == "__main__":
    sys.exit(main())

import numpy as np
from scipy import optimize

from hohold import measure

READ_DELAY = 90e-9
SOURCE_RESISTANCE = 200.0
SAMPLE_CAPACITANCE = 1e-12
INPUT_COMMON_MODE = 0.9
OUTPUT_COMMON_MODE = 0.8
TRANSFER_SKIP = 2
TRANSFER_LEVELS = 15
RAMP_SKIP = 2
RAMP_SAMPLES = 16
STEP_SKIP = 1
STEP_HOLDS = 4
SUPPLY_STEP = 0.05

COLUMNS = {
    "transfer": ["time", "clk", "in", "out"],
    "ramp": ["time", "clk", "in", "out"],
    "ramp_supply": ["time", "clk", "in", "out"],
    "step": ["time", "clk", "out", "common"],
    "clock": ["time", "clk", "p1e", "p2"],
    "analyzer": ["time", "difference", "common", "fail", "clr", "tmc", "vtcm", "supply"],
}


class FitError(ValueError):
    """A block record that is missing, short or garbled, or a fit that cannot stand."""


def clock_falls(time, clock):
    return measure.crossings(time, clock, 0.5 * (clock.max() + clock.min()), "fall")


def held_samples(table, skip, count):
    """Input at each CLK falling edge and the output 90 ns later."""
    try:
        edges, held = measure.held_values(table["time"], table["clk"], table["out"], READ_DELAY, skip, count)
    except measure.MeasurementError as error:
        raise FitError(str(error)) from error
    return edges, measure.sample(table["time"], table["in"], edges), held


def held_transfer(table):
    """Gain, offset and odd-order terms of the held output over the input swing."""
    _, level, held = held_samples(table, TRANSFER_SKIP, TRANSFER_LEVELS)
    if np.ptp(level) < 1.0:
        raise FitError(f"the transfer spans {np.ptp(level):.3g} V of input, less than the 1 V it needs")
    basis = np.column_stack([np.ones_like(level), level, level ** 3, level ** 5])
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    offset, gain, third, fifth = coefficients
    if not 0.5 < gain < 2.0:
        raise FitError(f"the held transfer has a gain of {gain:.4g}, so the output does not follow the input")
    residual = held - basis @ coefficients
    if np.max(np.abs(residual)) > 1e-3:
        raise FitError(f"the held transfer leaves {1e3 * np.max(np.abs(residual)):.3g} mV unexplained")
    return {"gain": float(gain), "offset_v": float(offset),
            "third_order_per_v2": float(third / gain), "fifth_order_per_v4": float(fifth / gain)}


def held(parameters, sampled):
    squared = sampled * sampled
    return parameters["gain"] * sampled * (1.0 + parameters["third_order_per_v2"] * squared
                                           + parameters["fifth_order_per_v4"] * squared ** 2) + parameters["offset_v"]


def invert_held(parameters, output):
    """The sampled difference that the held transfer maps to output."""
    sampled = (output - parameters["offset_v"]) / parameters["gain"]
    for _ in range(20):
        step = 1e-6
        slope = (held(parameters, sampled + step) - held(parameters, sampled - step)) / (2 * step)
        sampled = sampled - (held(parameters, sampled) - output) / slope
    return sampled


def tracking(table, transfer, aperture_delay_ns):
    """Switch resistance and its curvature from held values on ramps of both slopes.

    A plate tracking a ramp of slope s through a resistance R(v) lags it by
    s (Rs + R(v)) C. With bottom-plate sampling the lag is frozen when P1E falls,
    the aperture delay after the CLK edge at which the ramp passes its level.
    The differential lag is the mean of the two sides' time constants, which
    for R(v) = R0 (1 + k2 x^2 + k4 x^4) with x = v - Vcm about the input common
    mode is (Rs + R0) C + R0 C (k2 L^2 / 4 + k4 L^4 / 16) at a differential
    level L. The quartic term follows the peak of a transmission gate's
    resistance at mid-supply, which at low supply and cold is too sharp for a
    parabola. Only the time
    constant is seen, so R is referred to the nominal 1 pF. The ramps run on
    through the hold, as a sine does, so the input's feedthrough to the held
    value is counted in the lag too.
    """
    edges, level, output = held_samples(table, RAMP_SKIP, RAMP_SAMPLES)
    slope = (measure.sample(table["time"], table["in"], edges + 5e-9)
             - measure.sample(table["time"], table["in"], edges - 20e-9)) / 25e-9
    if np.sum(slope > 1e5) < 4 or np.sum(slope < -1e5) < 4:
        raise FitError("the ramp record lacks four samples of each slope")
    if np.any(np.abs(slope) < 1e5):
        raise FitError("a ramp sample has no slope")
    lag = (level - invert_held(transfer, output)) / slope + 1e-9 * aperture_delay_ns
    basis = np.column_stack([np.ones_like(level), level ** 2, level ** 4])
    (constant, curvature, quartic), *_ = np.linalg.lstsq(basis, lag, rcond=None)
    resistance = constant / SAMPLE_CAPACITANCE - SOURCE_RESISTANCE
    if not 0 < resistance < 1e5:
        raise FitError(f"the ramps give a switch resistance of {resistance:.4g} ohm")
    return {"source_resistance_ohm": SOURCE_RESISTANCE, "switch_resistance_ohm": float(resistance),
            "switch_centre_v": INPUT_COMMON_MODE,
            "switch_curvature_per_v2": float(4.0 * curvature / (resistance * SAMPLE_CAPACITANCE)),
            "switch_quartic_per_v4": float(16.0 * quartic / (resistance * SAMPLE_CAPACITANCE)),
            "sample_capacitance_f": SAMPLE_CAPACITANCE}


def mean_lag(table, gain):
    """Mean tracking lag over the ramp pairs, from the held difference of the two slopes at each level.

    Taking the difference removes the static transfer, so records at two supplies compare directly.
    """
    edges, level, output = held_samples(table, RAMP_SKIP, RAMP_SAMPLES)
    slope = (measure.sample(table["time"], table["in"], edges + 5e-9)
             - measure.sample(table["time"], table["in"], edges - 20e-9)) / 25e-9
    rising, falling = slope[0::2], slope[1::2]
    if not (np.all(rising > 1e5) and np.all(falling < -1e5)):
        raise FitError("the ramp record does not alternate rising and falling samples")
    if np.max(np.abs(level[0::2] - level[1::2])) > 2e-3:
        raise FitError("a ramp pair does not share its level")
    return float(np.mean((output[1::2] - output[0::2]) / (gain * (rising - falling))))


def supply_sensitivity(nominal, raised, gain, resistance, step=SUPPLY_STEP):
    """Relative change of the switch resistance per volt of supply, from ramp records at two supplies.

    The lag also holds the clock generator's delay to P1E, whose supply dependence is lumped in here.
    """
    change = mean_lag(raised, gain) - mean_lag(nominal, gain)
    return {"switch_supply_per_v": float(change / (step * resistance * SAMPLE_CAPACITANCE))}


def unsettled_time_constant(since, output, after):
    """Time constant of a hold that is still far from its final value at the read instant.

    The value at 90 ns is then no final value, so the final value is fitted
    with the time constant to the record after the step passes 60%.
    """
    tail = since > after
    if np.sum(tail) < 10:
        raise FitError("the hold step has too few points after it passes 60% of its value")
    time, level = since[tail], output[tail]

    def approach(moment, final, span, constant):
        return final - span * np.exp(-(moment - time[0]) / constant)

    start = (level[-1] + 0.1 * (level[-1] - level[0]), level[-1] - level[0], 0.5 * (time[-1] - time[0]))
    try:
        (final, span, constant), _ = optimize.curve_fit(approach, time, level, p0=start,
                                                         bounds=([-2.0, 0.0, 1e-10], [2.0, 2.0, 1e-6]))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the unsettled hold step cannot be fitted: {error}") from error
    if not np.max(np.abs(level - approach(time, final, span, constant))) < 0.05 * abs(level[-1] - level[0]) + 1e-3:
        raise FitError("the unsettled hold step does not follow one time constant")
    return float(constant)


def step_response(table, hold_delay_ns):
    """Slew rate and settling time constant of the hold step, and the output common mode.

    The slew rate is the mean slope from 20% to 60% of the step, since S3 kicks
    the outputs for about a nanosecond when it closes.
    """
    time = table["time"]
    edges = clock_falls(time, table["clk"])[STEP_SKIP:STEP_SKIP + STEP_HOLDS]
    if len(edges) < STEP_HOLDS:
        raise FitError(f"the step record holds {len(edges)} usable holds, not {STEP_HOLDS}")
    if time[-1] < edges[-1] + READ_DELAY:
        raise FitError("the step record ends inside its last hold")
    slews, constants, offsets, kicks, decays = [], [], [], [], []
    for edge in edges:
        inside = (time >= edge) & (time <= edge + READ_DELAY)
        if np.sum(inside) < 50:
            raise FitError("the step record is too coarse in the hold")
        since = time[inside] - edge
        final = measure.sample(time, table["out"], [edge + READ_DELAY])[0]
        if abs(final) < 0.3:
            raise FitError(f"a hold step ends at {final:.3g} V, not near full scale")
        output = np.sign(final) * table["out"][inside]

        # mean slope over the middle of the step
        low = measure.crossings(since, output, 0.2 * abs(final), "rise")
        high = measure.crossings(since, output, 0.6 * abs(final), "rise")
        if len(low) == 0 or len(high) == 0 or high[-1] <= low[-1]:
            raise FitError("the hold step does not pass 20% and 60% of its final value in order")
        slews.append(0.4 * abs(final) / (high[-1] - low[-1]))

        # linear settling where the error lies between 10 mV and 0.05 mV
        error = np.abs(output - abs(final))
        linear = (error < 10e-3) & (error > 0.05e-3) & (since > high[-1]) & (since < READ_DELAY - 5e-9)
        if np.sum(linear) >= 5:
            rate = np.polyfit(since[linear], np.log(error[linear]), 1)[0]
            if not rate < 0:
                raise FitError("the hold step does not settle")
            constants.append(-1.0 / rate)
        else:
            constants.append(unsettled_time_constant(since, output, high[-1]))

        common = table["common"][inside]
        offsets.append(measure.sample(time, table["common"], [edge + READ_DELAY])[0])
        start = since >= 1e-9 * hold_delay_ns
        deviation = common[start] - offsets[-1]
        peak = int(np.argmax(np.abs(deviation)))
        kicks.append(deviation[peak])
        fallen = np.nonzero(np.abs(deviation[peak:]) < abs(deviation[peak]) / np.e)[0]
        if len(fallen) == 0:
            raise FitError("the common-mode kick does not decay within the hold")
        decays.append(since[start][peak + fallen[0]] - since[start][peak])
    return {"slew_rate_v_per_ns": 1e-9 * float(np.median(slews)),
            "settling_time_constant_ns": 1e9 * float(np.median(constants)),
            "common_offset_v": float(np.mean(offsets)),
            "common_kick_ratio": float(np.mean(kicks)) / (INPUT_COMMON_MODE - OUTPUT_COMMON_MODE),
            "common_time_constant_ns": max(1e9 * float(np.mean(decays)), 0.1)}


def clock_edges(table):
    """Delays from CLK falling at the pin to P1E falling and to P2 rising."""
    time = table["time"]
    falls = clock_falls(time, table["clk"])
    if len(falls) < 2:
        raise FitError(f"the clock record holds {len(falls)} CLK falling edges, fewer than 2")
    early = measure.crossings(time, table["p1e"], 0.5 * (table["p1e"].max() + table["p1e"].min()), "fall")
    hold = measure.crossings(time, table["p2"], 0.5 * (table["p2"].max() + table["p2"].min()), "rise")
    apertures, holds = [], []
    for fall in falls:
        after_early = early[(early > fall) & (early < fall + 30e-9)]
        after_hold = hold[(hold > fall) & (hold < fall + 30e-9)]
        if len(after_early) != 1 or len(after_hold) != 1:
            raise FitError(f"no single P1E fall and P2 rise after the CLK edge at {1e9 * fall:.4g} ns")
        apertures.append(after_early[0] - fall)
        holds.append(after_hold[0] - fall)
    if np.ptp(apertures) > 0.1e-9 or np.ptp(holds) > 0.1e-9:
        raise FitError("the phase delays differ from edge to edge by more than 0.1 ns")
    aperture, hold_delay = float(np.mean(apertures)), float(np.mean(holds))
    if not hold_delay > aperture:
        raise FitError("P2 rises before P1E falls, so the hold would start on the old sample")
    return {"aperture_delay_ns": 1e9 * aperture, "hold_delay_ns": 1e9 * hold_delay}


def analyzer_trips(table):
    """Half-widths of the analyzer's windows and the stimulus levels, as ratios of VDD."""
    time, fail, supply = table["time"], table["fail"], table["supply"]
    half = 0.5 * float(np.median(supply))
    trips = measure.crossings(time, fail, half, "rise")
    trips = trips[measure.sample(time, table["clr"], trips) < half]
    if len(trips) != 4:
        raise FitError(f"the analyzer record holds {len(trips)} trips with CLR low, not 4")
    difference = measure.sample(time, table["difference"], trips)
    common = measure.sample(time, table["common"], trips)
    level = measure.sample(time, supply, trips)
    windows = {}
    for name, own, other in (("difference_window_ratio", difference, common),
                             ("common_window_ratio", common, difference)):
        # An analyzer that trips early, on one side only, still gives a window of its own trips.
        mine = np.abs(own) > np.abs(other)
        if not np.any(mine):
            raise FitError(f"the analyzer record holds no trip for {name}")
        windows[name] = float(np.mean(np.abs(own[mine]) / level[mine]))

    high = table["tmc"] > half
    if not (np.any(high) and np.any(~high)) or high[-1]:
        raise FitError("the analyzer record does not end with TMC low after a stretch with TMC high")
    last_high = np.nonzero(high)[0][-1]
    ratio = table["vtcm"] / supply
    windows["stimulus_low_ratio"] = float(ratio[last_high - 1])
    windows["stimulus_high_ratio"] = float(ratio[-1])
    for name in ("stimulus_low_ratio", "stimulus_high_ratio"):
        if not 0.1 < windows[name] < 0.9:
            raise FitError(f"{name} is {windows[name]:.4g}, outside any divider level")
    return windows


def read(folder, deck):
    try:
        return measure.read_table(folder / f"{deck}.txt", COLUMNS[deck])
    except measure.MeasurementError as error:
        raise FitError(str(error)) from error


def fit_all(folder, supply_v):
    """Every parameter of the model from the block records in folder, run at supply_v."""
    parameters = clock_edges(read(folder, "clock"))
    parameters.update(held_transfer(read(folder, "transfer")))
    parameters.update(tracking(read(folder, "ramp"), parameters, parameters["aperture_delay_ns"]))
    parameters.update(supply_sensitivity(read(folder, "ramp"), read(folder, "ramp_supply"), parameters["gain"],
                                         parameters["switch_resistance_ohm"]))
    parameters["switch_supply_v"] = supply_v
    parameters.update(step_response(read(folder, "step"), parameters["hold_delay_ns"]))
    parameters.update(analyzer_trips(read(folder, "analyzer")))
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise FitError(f"{name} is not finite")
    return parameters

"""Figures of held samples and supply waveforms, computed from ngspice data."""

import numpy as np
from scipy import optimize


class MeasurementError(ValueError):
    pass


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of the requested columns. The file must hold a header line of
    vector names and at least two rows of numbers, every row as wide as the
    header; anything else is refused.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasurementError(f"{path} has no header line")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has a row whose width differs from its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    names = [name.lower() for name in header]
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasurementError(f"{path} has no column {column} (it has {', '.join(header)})")
        table[column] = data[:, names.index(column.lower())]
    time = table.get(columns[0])
    if time is not None and np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: the first column {columns[0]} does not rise monotonically")
    return table


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, by linear interpolation.

    edge is "fall" or "rise".
    """
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, instants):
    """Values of signal at instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, signal)


def held_values(time, clock, output, delay, skip, count):
    """Output read delay seconds after each clock falling edge.

    The first skip edges are passed over and exactly count values are returned.
    """
    level = 0.5 * (clock.max() + clock.min())
    edges = crossings(time, clock, level, "fall")[skip:skip + count]
    if len(edges) < count:
        raise MeasurementError(f"found {len(edges)} usable clock falling edges, need {count}")
    return edges, sample(time, output, edges + delay)


def spectrum_amplitudes(samples):
    """Peak amplitude of each bin of a coherent record, DC excluded."""
    samples = np.asarray(samples, dtype=float)
    n = len(samples)
    if n < 8:
        raise MeasurementError("a spectrum needs at least 8 samples")
    spectrum = np.fft.rfft(samples - samples.mean())
    amplitude = 2.0 * np.abs(spectrum) / n
    if n % 2 == 0:
        amplitude[-1] /= 2.0
    return amplitude


def folded_bin(harmonic, cycles, n):
    """Bin in which harmonic of a tone at bin cycles lands after sampling."""
    position = (harmonic * cycles) % n
    return min(position, n - position)


def thd_dbc(samples, cycles, harmonics=9):
    """THD of a coherent record holding cycles periods, harmonics 2 to harmonics+1."""
    n = len(samples)
    if not 0 < cycles < n / 2:
        raise MeasurementError(f"{cycles} cycles cannot be resolved in {n} samples")
    amplitude = spectrum_amplitudes(samples)
    fundamental = amplitude[cycles]
    if fundamental <= 0:
        raise MeasurementError("the fundamental is absent")
    bins = {folded_bin(k, cycles, n) for k in range(2, harmonics + 2)}
    bins.discard(0)
    bins.discard(cycles)
    power = sum(amplitude[b] ** 2 for b in bins)
    if power <= 0:
        raise MeasurementError("the harmonics are exactly zero, which no simulation gives")
    return 10.0 * np.log10(power / fundamental ** 2)


def tone_amplitude(samples, tone_bin):
    """Peak amplitude of a coherent tone at tone_bin."""
    amplitude = spectrum_amplitudes(samples)
    if not 0 < tone_bin < len(amplitude):
        raise MeasurementError(f"bin {tone_bin} is outside the spectrum")
    return amplitude[tone_bin]


def rejection_db(supply_samples, output_samples, tone_bin):
    """Ratio of the supply tone to the output tone, in dB."""
    supply = tone_amplitude(supply_samples, tone_bin)
    output = tone_amplitude(output_samples, tone_bin)
    if supply <= 0:
        raise MeasurementError("the supply carries no tone at that bin")
    if output <= 0:
        raise MeasurementError("the output tone is exactly zero, which no simulation gives")
    return 20.0 * np.log10(supply / output)


def worst_error(measured, expected):
    """Largest magnitude of measured minus expected."""
    measured = np.asarray(measured, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if measured.shape != expected.shape or measured.size == 0:
        raise MeasurementError("measured and expected values do not pair up")
    return float(np.max(np.abs(measured - expected)))


def mean_over(time, signal, start, stop):
    """Time average of signal between start and stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the averaging window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([sample(time, signal, [start]), signal[inside], sample(time, signal, [stop])])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def phase_margin(frequency, loop):
    """Phase margin in degrees and crossover frequency of a return ratio.

    loop is the complex return ratio, positive and real at low frequency for
    negative feedback. The first fall of its magnitude through 1 is the
    crossover.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls below 1")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasurementError("the loop is not negative feedback at the lowest frequency")
    weight = (np.log(magnitude[k - 1])) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = np.exp(np.log(frequency[k - 1]) + weight * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    crossing_phase = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return 180.0 + crossing_phase, crossover


def aperture_fit(time, signal, strobes, held, window, points=201):
    """Aperture delay and worst error of held values against signal.

    The sampling switch opens a fixed time after its strobe edge crosses
    mid-supply, which depends on the switch's threshold and the edge rate. The
    delay is the one within plus or minus window at which the held values fit
    the signal best, with a gain and an offset as further unknowns, so that a
    gain error is not mistaken for a delay. It is found on a grid of points
    across the window and refined between the neighbours of the best point. The
    worst error at that delay, with no gain correction, is returned with it.
    """
    held = np.asarray(held, dtype=float)
    strobes = np.asarray(strobes, dtype=float)
    if held.shape != strobes.shape or held.size < 3:
        raise MeasurementError("the held values and strobe instants do not pair up, or are fewer than three")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(strobes))):
        raise MeasurementError("a held value or strobe instant is not finite")
    if not window > 0 or points < 3:
        raise MeasurementError("the delay window is empty")

    def fit(delay):
        value = sample(time, signal, strobes + delay)
        basis = np.column_stack([value, np.ones_like(value)])
        coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
        residual = held - basis @ coefficients
        return float(np.sum(residual ** 2)), coefficients[0]

    # coarse grid, then a bounded search beside the best point
    # The input node carries the switches' kicks near each strobe, so its local
    # slope says nothing of the delay, and a slope-based step can leave the window.
    grid = np.linspace(-window, window, points)
    costs = [fit(delay)[0] for delay in grid]
    best = int(np.argmin(costs))
    if best in (0, points - 1):
        raise MeasurementError("the aperture delay lies outside its window, so the sampling edge is wrong")
    result = optimize.minimize_scalar(lambda delay: fit(delay)[0], bounds=(grid[best - 1], grid[best + 1]),
                                      method="bounded", options={"xatol": 1e-3 * (grid[1] - grid[0])})
    delay = float(result.x) if result.fun <= costs[best] else float(grid[best])
    if fit(delay)[1] <= 0:
        raise MeasurementError("the held values do not follow the signal, so the sampling edge or sign is wrong")
    error = held - sample(time, signal, strobes + delay)
    return delay, float(np.max(np.abs(error)))

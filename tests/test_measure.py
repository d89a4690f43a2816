import numpy as np
import pytest

from hohold import measure, post

PERIOD = 200e-9
STEP = 0.5e-9


def clock_record(periods, vdd=1.8):
    """CLK high for the first half of each period, with 200 ps edges."""
    time = np.arange(0.0, periods * PERIOD + STEP / 2, STEP)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < 100e-9, vdd, 0.0)
    return time, clock


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")
    return path


def test_thd_known_harmonics():
    n, cycles = 128, 13
    k = np.arange(n)
    phase = 2 * np.pi * cycles * k / n
    samples = 0.7 * np.sin(phase) + 0.7e-3 * np.sin(2 * phase + 0.3) + 0.7 * 10 ** (-70 / 20) * np.sin(3 * phase)
    expected = 10 * np.log10(1e-6 + 1e-7)
    assert measure.thd_dbc(samples, cycles) == pytest.approx(expected, abs=0.01)


def test_thd_counts_aliased_harmonic():
    # the 5th harmonic of bin 13 lands at 65, which folds to bin 63
    n, cycles = 128, 13
    phase = 2 * np.pi * cycles * np.arange(n) / n
    samples = np.sin(phase) + 1e-3 * np.sin(5 * phase)
    assert measure.folded_bin(5, cycles, n) == 63
    assert measure.thd_dbc(samples, cycles) == pytest.approx(-60.0, abs=0.01)


def test_thd_refuses_bin_beyond_nyquist():
    phase = 2 * np.pi * 13 * np.arange(128) / 128
    with pytest.raises(measure.MeasurementError):
        measure.thd_dbc(np.sin(phase), 70)


def test_held_values_use_falling_edge_and_delay():
    time, clock = clock_record(6)
    ramp = time * 1e6
    edges, held = measure.held_values(time, clock, ramp, 90e-9, 1, 3)
    assert edges == pytest.approx([300e-9, 500e-9, 700e-9], abs=1e-9)
    assert held == pytest.approx([0.39, 0.59, 0.79], abs=1e-3)


def test_held_values_refuse_too_few_edges():
    time, clock = clock_record(3)
    with pytest.raises(measure.MeasurementError):
        measure.held_values(time, clock, time, 90e-9, 0, 5)


def test_rejection_sign_and_scale():
    n = 25
    phase = 2 * np.pi * 5 * np.arange(n) / n
    supply = 1.8 + 10e-3 * np.sin(phase)
    output = 2e-3 + 10e-6 * np.sin(phase + 1.0)
    assert measure.rejection_db(supply, output, 5) == pytest.approx(60.0, abs=0.01)
    assert measure.tone_amplitude(output, 5) == pytest.approx(10e-6, rel=1e-6)


def test_worst_error_in_both_orders():
    assert measure.worst_error([1.0, -3.0], [0.0, 0.0]) == 3.0
    assert measure.worst_error([-3.0, 1.0], [0.0, 0.0]) == 3.0
    assert measure.worst_error([0.2, 0.5], [0.1, 0.1]) == pytest.approx(0.4)
    assert measure.worst_error([0.5, 0.2], [0.1, 0.1]) == pytest.approx(0.4)


def test_mean_over_known_current():
    time = np.linspace(0, 4e-6, 401)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.mean_over(time, current, 1e-6, 3e-6) == pytest.approx(1e-3, rel=1e-3)
    assert measure.mean_over(time, time, 1e-6, 3e-6) == pytest.approx(2e-6, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.mean_over(time, current, 3e-6, 5e-6)


def test_read_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time clk out\n0 0 0\n1e-9 1.8 nan-ish\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(garbled, ["time", "clk", "out"])
    short = tmp_path / "short.txt"
    short.write_text("time clk out\n0 0 0\n1e-9 1.8\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(short, ["time", "clk", "out"])
    other = write_table(tmp_path / "other.txt", {"time": np.arange(3.0), "clk": np.zeros(3)})
    with pytest.raises(measure.MeasurementError):
        measure.read_table(other, ["time", "out"])


def test_settle_reads_the_stretched_hold(tmp_path):
    time = np.arange(0, 2e-6, STEP)
    clock = np.where(time < 900e-9, np.where(np.mod(time, PERIOD) < 100e-9, 1.8, 0.0), 0.0)
    clock[time < 800e-9] = np.where(np.mod(time[time < 800e-9], PERIOD) < 100e-9, 1.8, 0.0)
    edge = 900e-9
    output = np.where(time > edge, 0.7 - 0.7 * np.exp(-(time - edge) / 10e-9), 0.0)
    path = write_table(tmp_path / "settle.txt", {"time": time, "clk": clock, "out": output})
    figures = post.settle(measure.read_table(path, ["time", "clk", "out"]))
    expected = 0.7 * np.exp(-9.0) * 1e3
    assert figures["error_mv"] == pytest.approx(expected, rel=0.05)


def test_function_error_against_sampled_input(tmp_path):
    time, clock = clock_record(22)
    strobe = np.roll(clock, 2)
    signal = 0.7 * np.sin(2 * np.pi * 507.8125e3 * time)
    # the held output repeats the input at the strobe edge, 3 mV high
    falls = measure.crossings(time, strobe, 0.9, "fall")
    held = np.full_like(time, np.nan)
    for k, fall in enumerate(falls):
        until = falls[k + 1] if k + 1 < len(falls) else time[-1] + 1
        held[(time >= fall) & (time < until)] = np.interp(fall, time, signal) + 3e-3
    held = np.nan_to_num(held)
    common = np.full_like(time, 0.812)
    path = write_table(tmp_path / "function.txt",
                       {"time": time, "clk": clock, "out": held, "in": signal, "p1e": strobe, "cm": common})
    figures = post.function(measure.read_table(path, post.BENCHES["function"][1]))
    assert figures["error_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["cm_error_mv"] == pytest.approx(12.0)


def test_cli_fails_on_garbled_input(tmp_path, capsys):
    garbled = tmp_path / "thd.txt"
    garbled.write_text("time clk out\nfoo bar baz\nqux quux corge\n")
    assert post.main(["thd", "--file", str(garbled)]) == 1
    assert "error" in capsys.readouterr().err
    assert post.main(["thd", "--file", str(tmp_path / "absent.txt")]) == 1


def test_cli_prints_offset(tmp_path, capsys):
    time, clock = clock_record(14)
    output = np.full_like(time, -2.5e-3)
    path = write_table(tmp_path / "offset.txt", {"time": time, "clk": clock, "out": output})
    assert post.main(["offset", "--file", str(path)]) == 0
    assert "offset_mv = 2.5" in capsys.readouterr().out


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(3, 10, 2000)
    # gain 1000, poles at 10 kHz and at the crossover near 10 MHz: margin near 52 degrees
    loop = two_pole_loop(frequency, 1000.0, 1e4, 10e6)
    margin, crossover = measure.phase_margin(frequency, loop)
    expected_crossover = 7.86e6
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    expected = 180 - np.degrees(np.arctan(expected_crossover / 1e4) + np.arctan(expected_crossover / 10e6))
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_refuses_positive_feedback_and_no_crossover():
    frequency = np.logspace(3, 10, 500)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, -two_pole_loop(frequency, 1000.0, 1e4, 10e6))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e4, 10e6))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(frequency[:50], two_pole_loop(frequency[:50], 1000.0, 1e4, 10e6))


def test_stability_takes_the_worst_common_mode_margin(tmp_path):
    frequency = np.logspace(3, 10, 2000)
    weak = two_pole_loop(frequency, 1000.0, 1e4, 3e6)
    strong = two_pole_loop(frequency, 1000.0, 1e4, 30e6)
    cases = [(weak, strong, strong, strong), (strong, weak, strong, strong),
             (strong, strong, weak, strong), (strong, strong, strong, weak)]
    for hold, sample, hold_break, sample_break in cases:
        columns = {"frequency": frequency}
        loops = (("dm", strong), ("cmh", hold), ("cms", sample), ("cmhb", hold_break), ("cmsb", sample_break))
        for name, loop in loops:
            columns[f"{name}_re"] = loop.real
            columns[f"{name}_im"] = loop.imag
        path = write_table(tmp_path / "stability.txt", columns)
        figures = post.stability(measure.read_table(path, list(columns)))
        weak_margin, _ = measure.phase_margin(frequency, weak)
        assert figures["cm_pm_deg"] == pytest.approx(weak_margin)
        assert figures["dm_pm_deg"] > figures["cm_pm_deg"]


def sine_record(periods=22):
    time = np.arange(0.0, periods * PERIOD + STEP / 2, 0.1e-9)
    signal = 0.7 * np.sin(2 * np.pi * 507.8125e3 * time)
    strobes = np.arange(1, periods) * PERIOD - 100e-9
    return time, signal, strobes


def test_aperture_fit_finds_a_fixed_delay():
    time, signal, strobes = sine_record()
    held = np.interp(strobes - 2e-9, time, signal)
    delay, error = measure.aperture_fit(time, signal, strobes, held, 5e-9)
    assert delay == pytest.approx(-2e-9, abs=0.02e-9)
    assert error < 0.05e-3


def test_aperture_fit_keeps_gain_error_and_refuses_a_wrong_edge():
    time, signal, strobes = sine_record()
    halved = 0.5 * np.interp(strobes, time, signal)
    _, error = measure.aperture_fit(time, signal, strobes, halved, 5e-9)
    assert error == pytest.approx(0.35, rel=0.02)
    late = np.interp(strobes + 100e-9, time, signal)
    with pytest.raises(measure.MeasurementError):
        measure.aperture_fit(time, signal, strobes, late, 5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.aperture_fit(time, signal, strobes, -np.interp(strobes, time, signal), 5e-9)


def kicked_record(strobes, time, signal, flattening=0.6, half_width=0.2e-9):
    """The sine with a kick at each strobe that flattens its local slope, as switch charge does at the input."""
    slope = np.gradient(signal, time)
    kicked = signal.copy()
    for strobe in strobes:
        local = np.interp(strobe, time, slope)
        knots = strobe + np.array([-2, -1, 1, 2]) * half_width
        shape = np.interp(time, knots, [0.0, 1.0, -1.0, 0.0], left=0.0, right=0.0)
        kicked += flattening * local * half_width * shape
    return kicked


def slope_step(time, signal, strobes, held, step=1e-11):
    """First delay step of a fit on the record's local slope at the strobes."""
    value = np.interp(strobes, time, signal)
    slope = (np.interp(strobes + step, time, signal) - np.interp(strobes - step, time, signal)) / (2 * step)
    (gain, quadrature, _), *_ = np.linalg.lstsq(np.column_stack([value, slope, np.ones_like(value)]), held, rcond=None)
    return quadrature / gain


def test_aperture_fit_stays_in_its_window_where_the_slope_misleads():
    time, signal, strobes = sine_record()
    held = np.interp(strobes - 2.5e-9, time, signal)
    kicked = kicked_record(strobes, time, signal)
    assert slope_step(time, kicked, strobes, held) == pytest.approx(-6.25e-9, rel=0.02)
    delay, error = measure.aperture_fit(time, kicked, strobes, held, 5e-9)
    assert delay == pytest.approx(-2.5e-9, abs=0.02e-9)
    assert error < 0.05e-3
    delay, _ = measure.aperture_fit(time, kicked, strobes, np.interp(strobes + 1.5e-9, time, signal), 5e-9)
    assert delay == pytest.approx(1.5e-9, abs=0.02e-9)


def test_aperture_fit_refuses_unpaired_or_garbled_values():
    time, signal, strobes = sine_record()
    held = np.interp(strobes, time, signal)
    with pytest.raises(measure.MeasurementError):
        measure.aperture_fit(time, signal, strobes, held[:-1], 5e-9)
    held[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.aperture_fit(time, signal, strobes, held, 5e-9)


def bist_record(done_cycle=26, pass_level=1.8, margins=(0.02, 0.03, 0.1, 0.12), periods=36, vcm=0.8):
    time, clock = clock_record(periods)
    vdd = np.full_like(time, 1.8)
    start_time = 333e-9
    cycle = (time - start_time) / PERIOD
    running = (cycle > 2) & (cycle < 25)
    clr = np.where(running & (cycle > 6), 0.0, 1.8)
    tm = np.where(running, 1.8, 0.0)
    tmc = np.where(running & (np.floor(cycle) % 2 == 1) & (cycle > 6), 0.0, 1.8)
    vtcm = np.where(tm > 0.9, np.where(tmc > 0.9, 0.35, 0.55) * 1.8, 0.0)
    done = np.where(cycle > done_cycle, 1.8, 0.0)
    columns = {
        "time": time, "clk": clock, "outp": np.full_like(time, 0.801), "outn": np.full_like(time, 0.799),
        "vcm": np.full_like(time, vcm), "ivcm": np.where(tm > 0.9, 3e-6, 1e-6),
        "done": done, "pass": np.where(cycle > done_cycle, pass_level, 0.0), "fail": np.zeros_like(time),
        "tm": tm, "tmc": tmc, "clr": clr, "vtcm": vtcm, "vdd": vdd, "start": np.where(time > start_time, 1.8, 0.0),
    }
    for name, margin in zip(("difference_high", "difference_low", "common_high", "common_low"), margins):
        columns[name] = np.full_like(time, -margin)
    return columns


def test_bist_reports_pass_levels_and_margins(tmp_path):
    path = write_table(tmp_path / "bist.txt", bist_record())
    figures = post.bist(measure.read_table(path, post.BENCHES["bist"][1]))
    assert figures["pass"] == 1.0
    assert figures["cycles"] == pytest.approx(26.0, abs=0.05)
    assert figures["vtcm_low_ratio"] == pytest.approx(0.35)
    assert figures["vtcm_high_ratio"] == pytest.approx(0.55)
    assert figures["difference_peak_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["difference_margin_mv"] == pytest.approx(20.0)
    assert figures["common_margin_mv"] == pytest.approx(100.0)
    assert figures["common_peak_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ivcm_ua"] == pytest.approx(3.0)


def test_bist_common_peak_is_read_against_the_vcm_pin(tmp_path):
    # 4/9 of 1.8 V is 0.8 V too, so only a VCM away from 0.8 V tells the two apart
    for vcm, expected in ((0.78, 20.0), (0.83, 30.0)):
        path = write_table(tmp_path / "bist.txt", bist_record(vcm=vcm))
        figures = post.bist(measure.read_table(path, post.BENCHES["bist"][1]))
        assert figures["common_peak_mv"] == pytest.approx(expected)


def test_bist_refuses_a_record_without_vcm(tmp_path):
    record = bist_record()
    del record["vcm"]
    path = write_table(tmp_path / "bist.txt", record)
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, post.BENCHES["bist"][1])


def test_power_and_standby_print_the_vcm_pin_current(tmp_path):
    time = np.arange(0.0, 3.05e-6, STEP)
    supply = np.where(time > 1e-6, 0.5e-3, 2e-3)
    pin = np.where(time > 1e-6, 2.5e-6, -1e-6)
    path = write_table(tmp_path / "power.txt", {"time": time, "isupply": supply, "ivcm": pin})
    figures = post.power(measure.read_table(path, post.BENCHES["power"][1]))
    assert figures["iactive_ma"] == pytest.approx(0.5)
    assert figures["ivcm_ua"] == pytest.approx(2.5)
    standby = np.where(time > 0.5e-6, 0.2e-6, 1e-3)
    leak = np.where(time > 0.5e-6, -3e-9, 1e-6)
    path = write_table(tmp_path / "standby.txt", {"time": time, "isupply": standby, "ivcm": leak})
    figures = post.standby(measure.read_table(path, post.BENCHES["standby"][1]))
    assert figures["istandby_ua"] == pytest.approx(0.2)
    assert figures["ivcm_na"] == pytest.approx(-3.0)


def test_bist_margin_takes_the_smaller_side_in_both_orders(tmp_path):
    for margins in ((0.02, 0.03, 0.1, 0.12), (0.03, 0.02, 0.12, 0.1)):
        path = write_table(tmp_path / "bist.txt", bist_record(margins=margins))
        figures = post.bist(measure.read_table(path, post.BENCHES["bist"][1]))
        assert figures["difference_margin_mv"] == pytest.approx(20.0)
        assert figures["common_margin_mv"] == pytest.approx(100.0)


def test_bist_fails_on_late_done_or_low_pass(tmp_path):
    for record in (bist_record(done_cycle=33), bist_record(pass_level=0.0)):
        path = write_table(tmp_path / "bist.txt", record)
        assert post.bist(measure.read_table(path, post.BENCHES["bist"][1]))["pass"] == 0.0


def test_bist_refuses_a_record_without_start(tmp_path):
    record = bist_record()
    record["start"] = np.zeros_like(record["time"])
    path = write_table(tmp_path / "bist.txt", record)
    with pytest.raises(measure.MeasurementError):
        post.bist(measure.read_table(path, post.BENCHES["bist"][1]))


def test_function_reports_an_inverted_hold_as_a_large_error(tmp_path):
    time, clock = clock_record(22)
    strobe = np.roll(clock, 2)
    signal = 0.7 * np.sin(2 * np.pi * 507.8125e3 * time)
    falls = measure.crossings(time, strobe, 0.9, "fall")
    held = np.zeros_like(time)
    for k, fall in enumerate(falls):
        until = falls[k + 1] if k + 1 < len(falls) else time[-1] + 1
        held[(time >= fall) & (time < until)] = -np.interp(fall, time, signal)
    path = write_table(tmp_path / "function.txt", {"time": time, "clk": clock, "out": held, "in": signal,
                                                   "p1e": strobe, "cm": np.full_like(time, 0.8)})
    figures = post.function(measure.read_table(path, post.BENCHES["function"][1]))
    assert figures["error_mv"] > 1000
    assert "aperture_ns" not in figures


def cut_at(record, instant):
    keep = record["time"] <= instant
    return {name: values[keep] for name, values in record.items()}


def test_bist_record_stopped_once_done_is_high(tmp_path):
    record = cut_at(bist_record(), 333e-9 + 26.5 * PERIOD)
    path = write_table(tmp_path / "bist.txt", record)
    figures = post.bist(measure.read_table(path, post.BENCHES["bist"][1]))
    assert figures["pass"] == 1.0
    assert figures["cycles"] == pytest.approx(26.0, abs=0.05)
    path = write_table(tmp_path / "bist.txt", cut_at(bist_record(pass_level=0.0), 333e-9 + 26.5 * PERIOD))
    assert post.bist(measure.read_table(path, post.BENCHES["bist"][1]))["pass"] == 0.0


def test_bist_refuses_a_record_ended_before_any_result(tmp_path):
    path = write_table(tmp_path / "bist.txt", cut_at(bist_record(), 333e-9 + 20 * PERIOD))
    with pytest.raises(measure.MeasurementError):
        post.bist(measure.read_table(path, post.BENCHES["bist"][1]))

from pathlib import Path

import numpy as np
import pytest

from hohold import fit

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-9
STEP = 0.5e-9


def clock_record(periods, step=STEP, vdd=1.8):
    time = np.arange(0.0, periods * PERIOD + step / 2, step)
    clock = np.where(np.mod(time, PERIOD) < 100e-9, vdd, 0.0)
    return time, clock


def level_of_period(time, levels, change=7e-9):
    """Level k applies from 7 ns before the start of period k + 2, as in the decks."""
    period = np.floor((time + change) / PERIOD).astype(int) - 2
    return np.where(period >= 0, np.asarray(levels)[np.clip(period, 0, len(levels) - 1)], 0.0)


def held_record(time, level_at_fall, transfer):
    """The output holds the transfer of the level at the last CLK fall, zero before the first."""
    fall = np.floor((time - 100e-9) / PERIOD)
    instants = fall * PERIOD + 100e-9
    output = transfer(level_at_fall(instants))
    return np.where(fall >= 0, output, 0.0)


def staircase(gain, third, offset=0.0):
    levels = np.round(np.linspace(-0.7, 0.7, 15), 3)
    time, clock = clock_record(17)
    index = lambda t: level_of_period(t, levels)
    transfer = lambda x: gain * x * (1.0 + third * x * x) + offset
    return {"time": time, "clk": clock, "in": index(time), "out": held_record(time, index, transfer)}


def test_transfer_known_gain_and_third_order():
    result = fit.held_transfer(staircase(0.997, -2e-3, offset=40e-6))
    assert result["gain"] == pytest.approx(0.997, rel=1e-6)
    assert result["third_order_per_v2"] == pytest.approx(-2e-3, rel=1e-3)
    assert result["fifth_order_per_v4"] == pytest.approx(0.0, abs=1e-5)
    assert result["offset_v"] == pytest.approx(40e-6, abs=1e-8)


def test_transfer_sign_of_third_order():
    assert fit.held_transfer(staircase(1.0, 3e-3))["third_order_per_v2"] == pytest.approx(3e-3, rel=1e-3)


def test_transfer_inverted_output_fails():
    with pytest.raises(fit.FitError):
        fit.held_transfer(staircase(-1.0, 0.0))


def step_record(constant, slew, hold_delay=4e-9, final=0.7):
    """Holds of alternating sign: the difference slews from zero, then settles with one time constant."""
    time, clock = clock_record(6, step=0.05e-9)
    output = np.zeros_like(time)
    common = np.full_like(time, 1e-3)
    for edge in np.arange(5) * PERIOD + 100e-9:
        target = final if round((edge - 100e-9) / PERIOD) % 2 == 0 else -final
        inside = (time >= edge + hold_delay) & (time < edge + 100e-9)
        since = time[inside] - edge - hold_delay
        # slewing until the linear slope falls to the slew rate, then single-pole settling
        handover = constant * slew / abs(target)
        corner = abs(target) * (1 - handover) if handover < 1 else 0.0
        slewing = corner / slew
        magnitude = np.where(since < slewing, slew * since,
                             abs(target) - (abs(target) - corner) * np.exp(-(since - slewing) / constant))
        output[inside] = np.sign(target) * magnitude
        common[inside] += 20e-3 * np.exp(-since / 5e-9)
    return {"time": time, "clk": clock, "out": output, "common": common}


def test_step_known_time_constant_and_slew():
    result = fit.step_response(step_record(3e-9, 0.05e9), hold_delay_ns=4.0)
    assert result["settling_time_constant_ns"] == pytest.approx(3.0, rel=0.02)
    assert result["slew_rate_v_per_ns"] == pytest.approx(0.05, rel=0.02)
    assert result["common_offset_v"] == pytest.approx(1e-3, abs=1e-5)
    assert result["common_kick_ratio"] == pytest.approx(0.2, rel=0.05)
    assert result["common_time_constant_ns"] == pytest.approx(5.0, rel=0.05)


def test_step_doubled_time_constant_is_seen():
    result = fit.step_response(step_record(6e-9, 0.05e9), hold_delay_ns=4.0)
    assert result["settling_time_constant_ns"] == pytest.approx(6.0, rel=0.02)


def ramp_record(resistance, curvature, aperture, quartic=0.0):
    """Ramps of both slopes through eight levels, each held value lagging by the mean time constant of its sides."""
    order = [(level, sign) for level in (-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7) for sign in (1, -1)]
    slope = 2 * np.pi * 507.8125e3 * 0.7
    time, clock = clock_record(19, step=0.1e-9)
    falls = fit.clock_falls(time, clock)[2:18]
    signal = np.zeros_like(time)
    output = np.zeros_like(time)
    for fall, (level, sign) in zip(falls, order):
        inside = (time > fall - 100e-9) & (time <= fall + 93e-9)
        signal[inside] = level + sign * slope * (time[inside] - fall)
        plates = [0.9 + level / 2, 0.9 - level / 2]
        away = [plate - 0.9 for plate in plates]
        constants = [(fit.SOURCE_RESISTANCE + resistance * (1 + curvature * x ** 2 + quartic * x ** 4))
                     * fit.SAMPLE_CAPACITANCE for x in away]
        output[(time > fall) & (time <= fall + 100e-9)] = level + sign * slope * (aperture - 0.5 * sum(constants))
    return {"time": time, "clk": clock, "in": signal, "out": output}


UNITY = {"gain": 1.0, "offset_v": 0.0, "third_order_per_v2": 0.0, "fifth_order_per_v4": 0.0}


def test_tracking_known_resistance_and_curvature():
    result = fit.tracking(ramp_record(400.0, 0.5, 1e-9), UNITY, aperture_delay_ns=1.0)
    assert result["switch_resistance_ohm"] == pytest.approx(400.0, rel=0.01)
    assert result["switch_curvature_per_v2"] == pytest.approx(0.5, rel=0.02)


def test_tracking_negative_curvature():
    result = fit.tracking(ramp_record(400.0, -0.5, 1e-9), UNITY, aperture_delay_ns=1.0)
    assert result["switch_curvature_per_v2"] == pytest.approx(-0.5, rel=0.02)


def test_tracking_known_quartic():
    result = fit.tracking(ramp_record(400.0, -2.0, 1e-9, quartic=20.0), UNITY, aperture_delay_ns=1.0)
    assert result["switch_curvature_per_v2"] == pytest.approx(-2.0, rel=0.02)
    assert result["switch_quartic_per_v4"] == pytest.approx(20.0, rel=0.02)


def test_supply_sensitivity_known_answer():
    nominal = ramp_record(400.0, 0.0, 1e-9)
    raised = ramp_record(400.0 * (1 - 0.4 * fit.SUPPLY_STEP), 0.0, 1e-9)
    result = fit.supply_sensitivity(nominal, raised, gain=1.0, resistance=400.0)
    assert result["switch_supply_per_v"] == pytest.approx(-0.4, rel=0.01)


def test_ramp_pairs_out_of_order_fail():
    record = ramp_record(400.0, 0.0, 1e-9)
    record["in"] = 1.8 - record["in"]
    with pytest.raises(fit.FitError):
        fit.mean_lag(record, 1.0)


def test_clock_edges_known_delays():
    time, clock = clock_record(4, step=0.01e-9)
    falls = np.arange(4) * PERIOD + 100e-9
    early = np.ones_like(time) * 1.8
    hold = np.zeros_like(time)
    for fall in falls:
        early[(time >= fall + 1e-9) & (time < fall + 100e-9)] = 0.0
        hold[(time >= fall + 5e-9) & (time < fall + 98e-9)] = 1.8
    result = fit.clock_edges({"time": time, "clk": clock, "p1e": early, "p2": hold})
    assert result["aperture_delay_ns"] == pytest.approx(1.0, abs=0.02)
    assert result["hold_delay_ns"] == pytest.approx(5.0, abs=0.02)


def test_clock_edges_swapped_phases_fail():
    time, clock = clock_record(4, step=0.01e-9)
    early = np.ones_like(time) * 1.8
    hold = np.zeros_like(time)
    for fall in np.arange(4) * PERIOD + 100e-9:
        early[(time >= fall + 5e-9) & (time < fall + 100e-9)] = 0.0
        hold[(time >= fall + 1e-9) & (time < fall + 98e-9)] = 1.8
    with pytest.raises(fit.FitError):
        fit.clock_edges({"time": time, "clk": clock, "p1e": early, "p2": hold})


@pytest.mark.parametrize("case", ["model_transfer_garbled.txt", "model_transfer_short.txt", "absent.txt"])
def test_garbled_or_missing_record_fails(case, tmp_path):
    source = CASES / case
    if source.exists():
        (tmp_path / "transfer.txt").write_text(source.read_text())
    with pytest.raises(fit.FitError):
        fit.held_transfer(fit.read(tmp_path, "transfer"))


def test_short_staircase_fails():
    table = staircase(1.0, 0.0)
    keep = table["time"] < 1.5e-6
    with pytest.raises(fit.FitError):
        fit.held_transfer({name: column[keep] for name, column in table.items()})


def test_unsettled_hold_gives_its_own_time_constant():
    since = np.linspace(30e-9, 90e-9, 200)
    output = 0.7 - 0.4 * np.exp(-(since - 30e-9) / 40e-9)
    assert fit.unsettled_time_constant(since, output, 30e-9) == pytest.approx(40e-9, rel=1e-3)
    doubled = 0.7 - 0.4 * np.exp(-(since - 30e-9) / 80e-9)
    assert fit.unsettled_time_constant(since, doubled, 30e-9) == pytest.approx(80e-9, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.unsettled_time_constant(since, 0.7 + 0.05 * np.sign(np.sin(since / 3e-9)), 30e-9)

import json

import numpy as np
import pytest

from measure import blocks
from measure.table import MeasurementError
from model import pwm, records

VDD = 1.8


def sawtooth_case(slope=0.5e6, v0=0.25, window=0.5, ib3=2.5e-6, start=5e-9, trip=20e-9, reset=15e-9,
                  cycles=5):
    """A sawtooth sampled at 0.5 ns whose fixed times and slope are known."""
    ramp_time = window / slope
    period = start + ramp_time + trip + reset
    time = np.arange(0, blocks.BIAS_UP + cycles * period, 0.5e-9)
    phase = (time - blocks.BIAS_UP) % period
    rising = np.clip(phase - start, 0, ramp_time + trip)
    ramp = np.where(phase < start + ramp_time + trip, v0 + slope * rising, v0)
    clk = np.where((phase >= start + ramp_time + trip) | (time < blocks.BIAS_UP), VDD, 0.0)
    data = {"time": time, "v(ramp)": ramp, "v(v0)": np.full_like(time, v0),
            "v(threshold)": np.full_like(time, v0 + window), "v(clk)": clk,
            "i(vib2)": np.full_like(time, 50e-6), "i(vib3)": np.full_like(time, ib3),
            "v(ib2)": np.full_like(time, 0.9), "v(ib3)": np.full_like(time, 1.2)}
    return data, period


def test_sawtooth_gives_its_capacitance_window_and_fixed_times():
    data, period = sawtooth_case()
    saw = blocks.sawtooth(data, VDD)
    assert saw["c"] == pytest.approx(5e-12, rel=0.01)
    assert saw["window"] == pytest.approx(0.5, abs=1e-6)
    assert saw["r2"] == pytest.approx(10e3, rel=1e-4)
    # the ramp leaves v0 5 ns after the release, so its line starts 2.5 mV below v0
    assert saw["restart"] == pytest.approx(-2.5e-3, abs=0.25e-3)
    assert saw["trip"] == pytest.approx(20e-9, abs=0.5e-9)
    assert saw["reset"] == pytest.approx(15e-9, abs=0.5e-9)
    assert saw["period"] == pytest.approx(period, rel=1e-3)


def test_sawtooth_that_steps_up_at_the_release():
    saw = blocks.sawtooth(sawtooth_case(start=-4e-9, trip=24e-9)[0], VDD)
    assert saw["restart"] == pytest.approx(2e-3, abs=0.25e-3)


def test_sawtooth_with_too_few_cycles_fails():
    data, _ = sawtooth_case(cycles=2)
    with pytest.raises(MeasurementError, match="whole sawtooth cycles"):
        blocks.sawtooth(data, VDD)


def test_sawtooth_that_is_never_reset_fails():
    data, _ = sawtooth_case()
    data["v(clk)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        blocks.sawtooth(data, VDD)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_follower_gain_and_offset(offset):
    control = np.linspace(0.2, 0.8, 121)
    gain = 1000.0
    output = gain / (1 + gain) * (control + offset)
    ea = blocks.follower(control, output, (0.3, 0.4, 0.5, 0.6, 0.7))
    assert ea["gain"] == pytest.approx(gain, rel=0.01)
    assert ea["offset"] == pytest.approx(offset, abs=1e-6)


def test_follower_that_inverts_fails():
    control = np.linspace(0.2, 0.8, 121)
    with pytest.raises(MeasurementError, match="slope"):
        blocks.follower(control, 1.0 - control, (0.3, 0.5, 0.7))


def comparator_case(enable=1e-9, delay=20e-9, level=0.5, period=1e-6, reset=15e-9, slope=0.5e6, v0=0.25):
    time = np.arange(0, 0.5e-6 + 5 * period, 0.2e-9)
    phase = (time - 0.5e-6) % period
    clk = np.where((phase >= period - reset) | (time < 0.5e-6), VDD, 0.0)
    ramp = np.where(phase < period - reset, v0 + slope * phase, v0)
    cross = (level - v0) / slope
    pwm = np.where((phase > enable) & (phase < cross + delay) & (time >= 0.5e-6), VDD, 0.0)
    return {"time": time, "v(ramp)": ramp, "v(level)": np.full_like(time, level), "v(clk)": clk,
            "v(pwm)": pwm}


def test_comparator_timing_gives_both_delays():
    timing = blocks.comparator_timing(comparator_case(enable=1e-9, delay=20e-9), VDD, start=0.4e-6)
    assert timing["enable"] == pytest.approx(1e-9, abs=0.3e-9)
    assert timing["decision"] == pytest.approx(20e-9, abs=0.3e-9)


def test_comparator_with_no_falling_edge_fails():
    data = comparator_case()
    data["v(pwm)"] = np.where(data["v(clk)"] > 0.9, 0.0, VDD)
    with pytest.raises(MeasurementError, match="falling pwm edges"):
        blocks.comparator_timing(data, VDD, start=0.4e-6)


def test_crossing_needs_exactly_one():
    x = np.linspace(0, 1, 101)
    assert blocks.crossing(x, x, 0.25) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        blocks.crossing(x, np.sin(20 * x), 0.0)
    with pytest.raises(MeasurementError):
        blocks.crossing(x, x, 2.0)


def test_input_noise_of_a_single_pole():
    # white input noise e through a gain A with one pole fp gives e·sqrt(pi/2·fp) over the bandwidth
    frequency = np.logspace(3, 11, 2001)
    e, gain, pole = 10e-9, 1e4, 1e6
    response = gain / np.sqrt(1 + (frequency / pole) ** 2)
    rms, measured_gain = blocks.input_noise(frequency, e * response, np.full_like(frequency, e), 1e3)
    assert measured_gain == pytest.approx(gain, rel=1e-3)
    assert rms == pytest.approx(e * np.sqrt(np.pi / 2 * pole), rel=0.01)


def test_input_noise_with_a_zero_density_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError, match="not positive"):
        blocks.input_noise(frequency, np.zeros_like(frequency), np.ones_like(frequency), 1e3)


LOG = """
onoise_total_r.xschmitt.xr1.rbody_thermal = 3.0e-06
onoise_total_r.xschmitt.xr2.rbody_thermal = 4.0e-06
onoise_total_r.xr0.xpedestal.rbody_thermal = 0.000000e+00
onoise_total = 1.0e-04
"""


def test_printed_level_is_read_and_held_to_its_tolerance():
    log = "v(v0) = 2.587e-01\nv(threshold) = 1.594e+00\nv(x) = nan-ish\n"
    assert blocks.check_level(log, "v(v0)", 0.26, 10e-3) == pytest.approx(0.2587)
    with pytest.raises(MeasurementError, match="expected"):
        blocks.check_level(log, "v(threshold)", 0.748, 10e-3)
    with pytest.raises(MeasurementError, match="0 values"):
        blocks.printed(log, "v(ramp)")
    with pytest.raises(MeasurementError, match="unreadable"):
        blocks.printed(log, "v(x)")


def test_resistor_noise_adds_in_power():
    found = blocks.resistor_noise(LOG, {"r2": r"r\.xschmitt\.xr\d+\.\w+"})
    assert found["r2"] == pytest.approx(5e-6)


def test_silent_or_missing_resistor_fails():
    with pytest.raises(MeasurementError, match="makes no noise"):
        blocks.resistor_noise(LOG, {"r0": r"r\.xr0\.xpedestal\.\w+"})
    with pytest.raises(MeasurementError, match="no noise total"):
        blocks.resistor_noise(LOG, {"vtoi": r"r\.xreference\.xr\d+\.\w+"})


def parameters(**changes):
    values = dict(c=5e-12, r2=10e3, ib2=50e-6, ib3=2.5e-6, v0=0.25, restart=-2.5e-3, reset=20e-9, enable=1e-9,
                  ea_gain=1e4, ea_offset=0.0, trip_slopes=np.array([0.25e6, 1e6]),
                  trip_delays=np.array([30e-9, 15e-9]), comparator_levels=np.array([0.3, 0.7]),
                  comparator_offset=np.zeros(2), comparator_delay=np.full(2, 20e-9))
    values.update(changes)
    return pwm.Parameters(**values)


def test_period_and_duty_of_known_parameters():
    p = parameters()
    # the ramp climbs 502.5 mV at 0.5 V/us in 1005 ns, and the trip delay at that slope is 20 ns
    assert pwm.trip(p, 0.5e6) == pytest.approx(20e-9, rel=1e-9)
    assert pwm.period(p) == pytest.approx(1.045e-6, rel=1e-9)
    # at 0.5 V the ramp needs 505 ns from its restart, plus the delay and less the enable
    expected = 100 * (0.2525 / 0.5e6 + 20e-9 - 1e-9) / 1.045e-6
    assert pwm.duty(p, 0.5 * (1 + 1e-4)) == pytest.approx(expected, abs=1e-3)


def test_duty_rises_with_the_control_and_the_comparator_offset():
    p = parameters()
    low, high = pwm.duty(p, [0.3, 0.7])
    assert high - low == pytest.approx(100 * 0.4 / 0.5e6 / 1.045e-6, rel=1e-3)
    raised = pwm.duty(parameters(comparator_offset=np.full(2, 10e-3)), 0.5)
    assert raised - pwm.duty(p, 0.5) == pytest.approx(100 * 10e-3 / 0.5e6 / 1.045e-6, rel=1e-3)


def test_duty_is_capped_by_the_reset():
    p = parameters()
    assert pwm.duty(p, 0.2) == 0
    assert pwm.duty(p, 0.9) == pytest.approx(100 * (1 - 20e-9 / 1.045e-6))


def test_frequency_follows_ib3_and_ib2():
    p = parameters(restart=0.0, reset=0.0, trip_delays=np.zeros(2))
    assert pwm.frequency(p, ib2=50e-6, ib3=5e-6) == pytest.approx(2e6)
    assert pwm.frequency(p, ib2=100e-6, ib3=2.5e-6) == pytest.approx(0.5e6)


def test_trip_delay_is_held_beyond_the_measured_slopes():
    p = parameters()
    assert pwm.trip(p, 0.1e6) == pytest.approx(30e-9)
    assert pwm.trip(p, 2e6) == pytest.approx(15e-9)


def test_records_refuse_missing_and_garbled_parameters(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.load(tmp_path)
    (tmp_path / "parameters.json").write_text(json.dumps({"c": 5e-12}))
    with pytest.raises(ValueError, match="no r2"):
        records.load(tmp_path)
    (tmp_path / "parameters.json").write_text("{ c: 5e-12")
    with pytest.raises(ValueError):
        records.load(tmp_path)


def test_charge_noise_of_a_white_current():
    # white current noise s over a charging time T leaves a charge of s·sqrt(T/2)
    frequency = np.logspace(0, 10, 201)
    density = np.full_like(frequency, 1e-12)
    assert blocks.charge_noise(frequency, density, 1e-6, 1.0) == pytest.approx(1e-12 * np.sqrt(0.5e-6), rel=0.02)
    assert blocks.charge_noise(frequency, density, 4e-6, 1.0) == pytest.approx(1e-12 * np.sqrt(2e-6), rel=0.02)


def test_charge_noise_follows_the_lowest_frequency():
    # flicker noise s^2·f1/f integrated from f1 weighs more than the white floor it meets at f1
    frequency = np.logspace(3, 10, 141)
    white = np.full_like(frequency, 1e-12)
    flicker = 1e-12 * np.sqrt(np.maximum(1e6 / frequency, 1))
    assert blocks.charge_noise(frequency, flicker, 1e-6, 1e3) > 1.5 * blocks.charge_noise(frequency, white, 1e-6, 1e3)


def test_charge_noise_with_a_zero_density_or_no_time_fails():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(MeasurementError, match="not positive"):
        blocks.charge_noise(frequency, np.zeros_like(frequency), 1e-6, 1e3)
    with pytest.raises(MeasurementError, match="not positive"):
        blocks.charge_noise(frequency, np.ones_like(frequency), 0.0, 1e3)
    with pytest.raises(MeasurementError, match="fewer than ten"):
        blocks.charge_noise(frequency[:5], np.ones(5), 1e-6, 1e3)

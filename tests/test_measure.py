from pathlib import Path

import numpy as np
import pytest

from measure import benches, fit, loop, waveform
from measure.table import MeasurementError, read_complex, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def test_crossings_find_each_edge_where_it_is():
    time = np.linspace(0, 2e-6, 2001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e6 * (time - 0.125e-6))
    assert waveform.crossings(time, value, 0.9, "rise") == pytest.approx([0.125e-6, 1.125e-6], abs=1e-10)
    assert waveform.crossings(time, value, 0.9, "fall") == pytest.approx([0.625e-6, 1.625e-6], abs=1e-10)


def test_macro_reads_frequency_and_duty():
    figures = benches.macro(CASES / "macro_30pct", VDD)
    assert figures["freq_khz"] == pytest.approx(1000, rel=1e-3)
    assert figures["duty_mid_pct"] == pytest.approx(30, abs=0.1)


def test_frequency_drift_from_settled_cycles_only():
    figures = benches.fstab(CASES / "fstab_fast_start", VDD)
    assert figures["f_ref_khz"] == pytest.approx(1000, rel=1e-6)
    assert figures["dev_pct"] == pytest.approx(2.0, abs=1e-4)
    assert figures["temp_dev_pct"] == pytest.approx(1.5, abs=1e-4)


def test_steady_duty_of_a_waveform_with_no_edge():
    time = np.array([0, 1e-6, 10e-6])
    assert waveform.steady_duty(time, np.zeros(3), 0.9, 2e-6, 9e-6) == 0
    assert waveform.steady_duty(time, np.full(3, VDD), 0.9, 2e-6, 9e-6) == 100


def test_duty_transfer_of_a_straight_line():
    figures = benches.duty(CASES / "duty_linear", VDD)
    assert figures["lin_err_pct"] == pytest.approx(0, abs=0.05)
    assert figures["min_pct"] == pytest.approx(2, abs=0.01)
    assert figures["max_pct"] == pytest.approx(98, abs=0.01)
    assert figures["min_on_ns"] == pytest.approx(20, abs=0.1)
    assert figures["skipped_cycles"] == 0
    assert figures["cycles_min"] >= 4


def test_duty_transfer_with_one_bent_point():
    # one point of nine, in the middle, raised by 1.8%, lies 8/9 of that from the fitted line
    figures = benches.duty(CASES / "duty_bend", VDD)
    assert figures["lin_err_pct"] == pytest.approx(1.6, abs=0.05)


def test_duty_counts_skipped_cycles_only_where_the_line_predicts_a_pulse():
    # one pulse is missing at 0.255 V, where the line predicts 1%, and one at 0.285 V, where it predicts 7%
    figures = benches.duty(CASES / "duty_skip", VDD)
    assert figures["skipped_cycles"] == 1
    assert figures["min_on_ns"] == pytest.approx(20, abs=0.1)


def test_duty_counts_lost_pulses_and_leaves_out_the_minimum_on_time():
    # no pulse at all below 0.285 V; the line predicts more than 3% at 0.27, 0.275 and 0.28 V, four cycles each
    figures = benches.duty(CASES / "duty_lost_low", VDD)
    assert figures["skipped_cycles"] == 12
    assert figures["min_pct"] == 0
    assert "min_on_ns" not in figures
    assert figures["lin_err_pct"] == pytest.approx(0, abs=0.05)


def test_high_share_counts_a_period_without_a_pulse_as_zero():
    # clock rises every microsecond from 0.5 us; pulses of 300 ns in three periods of four
    time = np.linspace(0, 5e-6, 50001)
    clk = np.where(np.mod(time - 0.5e-6, 1e-6) > 0.98e-6, VDD, 0.0)
    pwm = np.where((np.mod(time - 0.5e-6, 1e-6) < 0.3e-6) & (time > 0.5e-6) & ((time < 2.5e-6) | (time > 3.5e-6)),
                   VDD, 0.0)
    assert waveform.high_share(time, pwm, clk, VDD / 2, 0, 5e-6) == pytest.approx(22.5, abs=0.1)
    assert waveform.high_share(time, VDD - pwm, clk, VDD / 2, 0, 5e-6) == pytest.approx(77.5, abs=0.1)


def test_duty_refuses_levels_of_fewer_than_four_cycles():
    with pytest.raises(MeasurementError):
        benches.duty(CASES / "duty_short_hold", VDD)


def test_duty_fails_without_the_ramp(tmp_path):
    lines = (CASES / "duty_linear" / "duty.txt").read_text().replace("v(xmacro.ramp)", "v(ramp)")
    (tmp_path / "duty.txt").write_text(lines)
    with pytest.raises(MeasurementError):
        benches.duty(tmp_path, VDD)


def test_shortest_pulse_needs_ea_out_below_the_ramp():
    # releases at 1 and 2 us, each followed by a pulse, of 40 ns and then 20 ns; ea_out is below the
    # ramp's start at the second release only, so the longer pulse is the one taken
    time = np.array([0, 0.99, 1.0, 1.001, 1.002, 1.041, 1.042, 1.98, 1.99, 2.0, 2.001, 2.002, 2.021, 2.022, 3]) * 1e-6
    clk = np.array([1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0]) * VDD
    pwm = np.array([0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]) * VDD
    ramp = np.full(len(time), 0.25)
    ea_out = np.where(time < 1.5e-6, 0.20, 0.30)
    span = [(0.5e-6, 3e-6, 0.0)]
    assert benches.shortest_pulse(time, pwm, clk, ea_out, ramp, VDD, span) == pytest.approx(40e-9, abs=0.5e-9)
    assert benches.shortest_pulse(time, pwm, clk, ea_out[::-1], ramp, VDD, span) == pytest.approx(20e-9, abs=0.5e-9)
    with pytest.raises(MeasurementError):
        benches.shortest_pulse(time, pwm, clk, np.full(len(time), 0.30), ramp, VDD, span)


def test_chatter_counts_one_edge_in_every_period():
    figures = benches.chatter(CASES / "chatter_clean", VDD)
    assert (figures["edges_max"], figures["edges_min"]) == (1, 1)
    assert min(figures[f"periods_{point}"] for point in (30, 50, 70)) >= 4


def test_chatter_keeps_the_extra_and_the_missing_pulse_at_their_levels():
    figures = benches.chatter(CASES / "chatter_mixed", VDD)
    assert (figures["edges_max"], figures["edges_min"]) == (2, 0)
    assert (figures["edges_max_30"], figures["edges_min_30"]) == (2, 1)
    assert (figures["edges_max_70"], figures["edges_min_70"]) == (1, 0)
    assert (figures["edges_max_50"], figures["edges_min_50"]) == (1, 1)


def test_chatter_fails_without_its_clock(tmp_path):
    lines = (CASES / "chatter_clean" / "chatter.txt").read_text().replace("v(clk)", "v(other)")
    (tmp_path / "chatter.txt").write_text(lines)
    with pytest.raises(MeasurementError):
        benches.chatter(tmp_path, VDD)


def test_edges_per_period():
    # clock rises at 0.98, 1.98, 2.98 and 3.98 us; two pulses in the first period, none in the second, one in the third
    time = np.linspace(0, 4.5e-6, 4501)
    clk = np.where(np.mod(time, 1e-6) > 0.98e-6, VDD, 0.0)
    pwm = np.zeros(len(time))
    for begin, end in ((1.1e-6, 1.2e-6), (1.5e-6, 1.6e-6), (3.3e-6, 3.5e-6)):
        pwm[(time > begin) & (time < end)] = VDD
    counts = waveform.edges_per_period(time, pwm, clk, VDD / 2, 0, 4.5e-6)
    assert list(counts) == [2, 0, 1]


def test_worst_deviation_absolute_and_relative():
    x = [1, 2, 3, 4, 5]
    y = [10, 20, 30 + 0.9, 40, 50]
    assert fit.worst_deviation(x, y) == pytest.approx(0.72)
    assert fit.worst_deviation(x, y, relative=True) == pytest.approx(100 * 0.72 / 30.9)
    assert fit.worst_deviation(x, [-v for v in y]) == pytest.approx(0.72)


@pytest.mark.parametrize("values, expected", [([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0),
                                              ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)])
def test_worst_keeps_the_largest_in_either_order(values, expected):
    assert fit.worst(values) == expected


def test_ripple_reads_each_shift_against_the_clean_cycles():
    figures = benches.ripple(CASES / "ripple_shifted", VDD)
    assert figures["duty_shift_pct"] == pytest.approx(0.2, abs=0.002)
    assert figures["duty_shift_pct_middle"] == pytest.approx(0.2, abs=0.002)
    assert figures["duty_shift_pct_low"] == pytest.approx(0, abs=0.002)
    assert figures["period_shift_pct"] == pytest.approx(0.3, abs=0.002)
    assert figures["clean_spread_pct"] == pytest.approx(0, abs=0.002)
    assert figures["cycles_low"] == figures["cycles_middle"] == figures["cycles_high"] == 5
    assert figures["phase_gap_deg"] == pytest.approx(90, abs=1)
    assert figures["vh_ripple_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["v0_ripple_mv"] == pytest.approx(0.3, rel=0.01)
    assert figures["ea_out_ripple_mv"] == pytest.approx(0.5, rel=0.01)


def test_ripple_refuses_a_level_with_a_phase_missing():
    with pytest.raises(MeasurementError, match="3 rippled spans"):
        benches.ripple(CASES / "ripple_three_phases", VDD)


def test_phase_gap_wraps_around_the_circle():
    assert benches.phase_gap(np.array([10.0, 100.0, 190.0, 280.0])) == pytest.approx(90)
    assert benches.phase_gap(np.array([350.0, 370.0, 20.0])) == pytest.approx(330)


def test_amplitude_at_20_mhz():
    time = np.linspace(0, 1e-6, 20001)
    value = 0.25 + 0.012 * np.sin(2 * np.pi * 20e6 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 60e6 * time)
    assert waveform.amplitude_at(time, value, 20e6, 0.1e-6, 10) == pytest.approx(0.012, rel=1e-3)


def test_mean_over_cycles():
    time = np.linspace(0, 10e-6, 100001)
    marker = np.where(np.mod(time, 1e-6) < 0.1e-6, VDD, 0.0)
    current = 200e-6 + 50e-6 * np.sign(np.sin(2 * np.pi * 1e6 * time))
    assert waveform.mean_over_cycles(time, current, marker, 0.9, 2e-6, 5) == pytest.approx(200e-6, rel=1e-3)


def test_margins_of_a_two_pole_loop():
    frequency, gain = read_complex(CASES / "loop_two_pole.txt", "loop")
    dc_db, unity, margin = loop.margins(frequency, gain)
    assert dc_db == pytest.approx(60, abs=0.01)
    assert unity == pytest.approx(995e3, rel=0.01)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(995) + np.arctan(0.0995)), abs=0.2)


def test_margins_refuse_a_loop_that_never_reaches_unity():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasurementError):
        loop.margins(frequency, np.full(61, 10.0 + 0j))


@pytest.mark.parametrize("case", ["ea_loop_first", "ea_loop_last"])
def test_ea_loop_keeps_the_weakest_point(case):
    figures = benches.ea_loop(CASES / case, VDD)
    weakest_margin = 180 - np.degrees(np.arctan(300e3 / 1e3) + np.arctan(300e3 / 2e6))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(300), abs=0.01)
    assert figures["pm_deg"] == pytest.approx(weakest_margin, abs=0.5)
    assert figures["pm_deg_50"] == pytest.approx(180 - np.degrees(np.arctan(995) + np.arctan(0.0995)), abs=0.2)


def test_ea_loop_fails_without_a_point(tmp_path):
    for level in ("0.30", "0.50"):
        (tmp_path / f"ea_loop_{level}.txt").write_text((CASES / "ea_loop_first" / f"ea_loop_{level}.txt").read_text())
    with pytest.raises(MeasurementError):
        benches.ea_loop(tmp_path, VDD)


def test_startup_counts_cycles_in_the_window():
    names = ["v(clk)", "v(pwm)", "v(vdd)", "v(vref)", "v(vfs)", "v(xmacro.bias_ok)"]
    data = read_table(CASES / "startup_clean" / "startup_reference_late.txt", names)
    assert benches.startup_order(data, VDD) == (9, False)


def test_startup_fails_a_pulse_before_bias_ok():
    names = ["v(clk)", "v(pwm)", "v(vdd)", "v(vref)", "v(vfs)", "v(xmacro.bias_ok)"]
    data = read_table(CASES / "startup_early" / "startup_reference_late.txt", names)
    assert benches.startup_order(data, VDD) == (0, True)


def test_startup_fails_a_pulse_before_vfs():
    names = ["v(clk)", "v(pwm)", "v(vdd)", "v(vref)", "v(vfs)", "v(xmacro.bias_ok)"]
    data = read_table(CASES / "startup_setting_late" / "startup_setting_late.txt", names)
    assert benches.startup_order(data, VDD) == (0, True)


@pytest.mark.parametrize("case", ["garbled", "short_row", "missing"])
def test_bad_input_fails(case):
    with pytest.raises(MeasurementError):
        benches.macro(CASES / case, VDD)


def test_missing_column_fails():
    with pytest.raises(MeasurementError):
        read_table(CASES / "macro_30pct" / "macro.txt", ["v(ramp)"])


def test_command_line_fails_without_its_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert benches.main(["macro", str(tmp_path)]) == 1
    assert benches.main(["macro", str(CASES / "macro_30pct")]) == 0
    assert "freq_khz = " in capsys.readouterr().out


def test_uvlo_thresholds_and_hysteresis():
    figures = benches.uvlo(CASES / "uvlo_hysteresis", VDD)
    assert figures["rise_v"] == pytest.approx(1.35, abs=1e-3)
    assert figures["fall_v"] == pytest.approx(1.20, abs=1e-3)
    assert figures["hysteresis_mv"] == pytest.approx(150, abs=1)
    assert figures["toggles"] == 0


def test_uvlo_counts_each_extra_edge():
    # three extra pulses on each side of the ramp give six extra edges each way
    figures = benches.uvlo(CASES / "uvlo_chatter", VDD)
    assert figures["toggles"] == 12
    assert figures["hysteresis_mv"] == pytest.approx(1, abs=0.1)


def test_uvlo_fails_without_a_fall(tmp_path):
    clean = read_table(CASES / "uvlo_hysteresis" / "uvlo_clean.txt", ["v(vdd)", "v(bias_ok)"])
    held = np.where(clean["time"] > 100e-6, clean["v(vdd)"], clean["v(bias_ok)"])
    rows = np.column_stack([clean["time"], clean["v(vdd)"], held])
    (tmp_path / "uvlo_clean.txt").write_text(
        "time v(vdd) v(bias_ok)\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    (tmp_path / "uvlo_ripple.txt").write_text((CASES / "uvlo_hysteresis" / "uvlo_ripple.txt").read_text())
    with pytest.raises(MeasurementError, match="did not fall"):
        benches.uvlo(tmp_path, VDD)


@pytest.mark.parametrize("missing", ["uvlo_clean.txt", "uvlo_ripple.txt"])
def test_uvlo_fails_without_a_run(tmp_path, missing):
    for name in ("uvlo_clean.txt", "uvlo_ripple.txt"):
        if name != missing:
            (tmp_path / name).write_text((CASES / "uvlo_hysteresis" / name).read_text())
    with pytest.raises(MeasurementError, match="no such file"):
        benches.uvlo(tmp_path, VDD)


def test_uvlo_fails_on_a_garbled_run(tmp_path):
    (tmp_path / "uvlo_clean.txt").write_text((CASES / "uvlo_hysteresis" / "uvlo_clean.txt").read_text())
    (tmp_path / "uvlo_ripple.txt").write_text("time v(vdd) v(bias_ok)\n0 1.1 0\n1e-9 1.1 nan\n2e-9 1.1 0\n")
    with pytest.raises(MeasurementError):
        benches.uvlo(tmp_path, VDD)

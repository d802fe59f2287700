"""Writes the waveform cases of the measurement tests; run from the project's root."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
EDGE = 2e-9
VDD = 1.8


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [f"# written by tests/cases/make_cases.py", "  ".join(names)]
    lines += ["  ".join(f"{value:.12e}" for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def pulses(starts, widths, stop, high=VDD):
    """Corner points of a pulse train with linear edges."""
    time, value = [0.0], [0.0]
    for begin, width in zip(starts, widths):
        if width <= 0:
            continue
        time += [begin, begin + EDGE, begin + EDGE + width, begin + 2 * EDGE + width]
        value += [0.0, high, high, 0.0]
    time.append(stop)
    value.append(0.0)
    return np.array(time), np.array(value)


def on_grid(grid, time, value):
    return np.interp(grid, time, value)


def macro_case():
    period, stop = 1e-6, 14e-6
    starts = np.arange(0.5e-6, stop - period, period)
    pwm_time, pwm = pulses(starts, [0.3 * period - EDGE] * len(starts), stop)
    clk_time, clk = pulses(starts, [10e-9] * len(starts), stop)
    grid = np.unique(np.concatenate([pwm_time, clk_time]))
    write(HERE / "macro_30pct" / "macro.txt",
          {"time": grid, "v(pwm)": on_grid(grid, pwm_time, pwm), "v(clk)": on_grid(grid, clk_time, clk)})


def duty_case(name, bend):
    period = 1e-6
    levels = [0.20 + 0.05 * k for k in range(14)]
    changes = [10e-6 + 6e-6 * k for k in range(13)]
    stop = changes[-1] + 6e-6

    control_time, control = [0.0, 1e-6], [0.0, levels[0]]
    for change, level in zip(changes, levels[1:]):
        control_time += [change, change + 50e-9]
        control += [control[-1], level]
    control_time.append(stop)
    control.append(levels[-1])

    grid = np.arange(0, stop, 1e-9)
    level = np.interp(grid, control_time, control)
    duty = np.clip((level - 0.25) / 0.5 * 100, 0, 100) + np.where(np.abs(level - 0.50) < 1e-9, bend, 0.0)
    phase = 100 * np.mod(grid - 0.5e-6, period) / period
    pwm = np.where((grid >= 0.5e-6) & (phase < duty), VDD, 0.0)

    corners = np.concatenate([[0], np.nonzero(np.diff(pwm, 2) != 0)[0] + 1, [len(grid) - 1]])
    corners = np.union1d(corners, np.searchsorted(grid, control_time[:-1]))
    time = np.append(grid[corners], stop)
    write(HERE / name / "duty.txt", {"time": time, "v(pwm)": np.append(pwm[corners], pwm[-1]),
                                     "v(ea_inp)": np.interp(time, control_time, control)})


def write_startup(path, stop, clk, pwm, breaks, vref, vfs, ready):
    """A start-up record with a rail ramp over 10 us; vref and vfs are (times, values), bias_ok rises at ready."""
    clk_time, clk = clk
    pwm_time, pwm = pwm
    grid = np.unique(np.concatenate([clk_time, pwm_time, breaks, [stop]]))
    write(path, {
        "time": grid,
        "v(clk)": on_grid(grid, clk_time, clk),
        "v(pwm)": on_grid(grid, pwm_time, pwm),
        "v(vdd)": np.interp(grid, [0, 10e-6], [0, VDD]),
        "v(vref)": np.interp(grid, *vref),
        "v(vfs)": np.interp(grid, *vfs),
        "v(xmacro.bias_ok)": np.interp(grid, [0, ready - EDGE, ready], [0, 0, VDD]),
    })


def startup_case(name, pwm_early):
    """vdd at 0, vref 20 us late, vfs with vdd; a 1 MHz clock from bias_ok at 32 us."""
    stop, release, period = 50e-6, 32e-6, 1e-6
    starts = np.arange(release, stop - period, period)
    pwm_starts, pwm_widths = list(starts), [0.5 * period] * len(starts)
    if pwm_early:
        pwm_starts.insert(0, 25e-6)
        pwm_widths.insert(0, 1e-6)
    write_startup(HERE / name / "startup_reference_late.txt", stop,
                  pulses(starts, [20e-9] * len(starts), stop), pulses(pwm_starts, pwm_widths, stop),
                  [0.0, 10e-6, 20e-6, 30e-6, release - EDGE, release],
                  ([0, 20e-6, 30e-6], [0, 0, 0.6]), ([0, 10e-6], [0, 0.4]), release)


def setting_late_case(name):
    """vfs 20 us late; bias_ok rises with IREF alone at 12 us, so pwm sits high until vfs starts."""
    stop, release, period = 50e-6, 22e-6, 1e-6
    starts = np.arange(release, stop - period, period)
    write_startup(HERE / name / "startup_setting_late.txt", stop,
                  pulses(starts, [20e-9] * len(starts), stop),
                  pulses([12e-6] + list(starts[1:]), [release - 12e-6] + [0.5 * period] * (len(starts) - 1), stop),
                  [0.0, 10e-6, 12e-6 - EDGE, 12e-6, 20e-6, 30e-6],
                  ([0, 10e-6], [0, 0.6]), ([0, 20e-6, 30e-6], [0, 0, 0.4]), 12e-6)


def garbled_cases():
    (HERE / "garbled").mkdir(exist_ok=True)
    (HERE / "garbled" / "macro.txt").write_text(
        "# written by tests/cases/make_cases.py\n time v(pwm) v(clk)\n 0 0 0\n 1e-9 1.8 x\n 2e-9 0 0\n")
    (HERE / "short_row").mkdir(exist_ok=True)
    (HERE / "short_row" / "macro.txt").write_text(
        "# written by tests/cases/make_cases.py\n time v(pwm) v(clk)\n 0 0 0\n 1e-9 1.8\n 2e-9 0 0\n")


def two_pole(path, dc_gain, second_pole):
    """A two-pole loop gain with its first pole at 1 kHz, as wrdata writes an AC vector."""
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    gain = dc_gain / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second_pole)))
    names = ["frequency", "loop", "loop"]
    rows = np.column_stack([frequency, gain.real, gain.imag])
    lines = ["# written by tests/cases/make_cases.py", "  ".join(names)]
    lines += ["  ".join(f"{value:.12e}" for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def loop_case():
    two_pole(HERE / "loop_two_pole.txt", 1000, 10e6)


def ea_loop_cases():
    """Three duty points, the weakest gain and margin at the first point, then at the last."""
    points = [(300, 2e6), (1000, 10e6), (3000, 30e6)]
    for name, order in (("ea_loop_first", points), ("ea_loop_last", points[::-1])):
        for level, (dc_gain, second_pole) in zip(("0.30", "0.50", "0.70"), order):
            two_pole(HERE / name / f"ea_loop_{level}.txt", dc_gain, second_pole)


def supply_ramp(time):
    """The uvlo bench's supply: 1.10 V until 10 us, up at 5 mV/us to 1.62 V, held 4 us, and down again."""
    return np.interp(time, [0, 10e-6, 114e-6, 118e-6, 222e-6], [1.10, 1.10, 1.62, 1.62, 1.10])


def ready(time, edges):
    """bias_ok at the supply from each rising edge to the next falling one, with linear edges."""
    level = np.zeros_like(time)
    for begin, end in zip(edges[0::2], edges[1::2]):
        level += np.interp(time, [begin, begin + EDGE, end, end + EDGE], [0, 1, 1, 0])
    return level


def uvlo_case(name, rise, fall, chatter):
    """A clean run with bias_ok rising at vdd = rise and falling at vdd = fall, and a run with
    20 mVpp of 1 MHz ripple in which bias_ok toggles chatter more times on each side."""
    up = 10e-6 + (rise - 1.10) / 5e3
    down = 118e-6 + (1.62 - fall) / 5e3
    grid = np.union1d(np.arange(0, 222.5e-6, 0.5e-6), [up, up + EDGE, down, down + EDGE])
    supply = supply_ramp(grid)
    write(HERE / name / "uvlo_clean.txt",
          {"time": grid, "v(vdd)": supply, "v(bias_ok)": supply * ready(grid, [up, down])})

    extra = []
    for k in range(chatter):
        extra += [up + (2 * k + 1) * 0.2e-6, up + (2 * k + 2) * 0.2e-6]
        extra += [down - (2 * k + 2) * 0.2e-6, down - (2 * k + 1) * 0.2e-6]
    edges = sorted([up, down] + extra)
    corners = np.concatenate([[t, t + EDGE] for t in edges])
    grid = np.union1d(np.arange(0, 222.5e-6, 0.5e-6), corners)
    supply = supply_ramp(grid) + np.interp(grid, np.arange(0, 223e-6, 0.5e-6),
                                           0.01 * (-1.0) ** np.arange(len(np.arange(0, 223e-6, 0.5e-6))))
    write(HERE / name / "uvlo_ripple.txt",
          {"time": grid, "v(vdd)": supply, "v(bias_ok)": supply * ready(grid, edges)})


if __name__ == "__main__":
    macro_case()
    duty_case("duty_linear", 0.0)
    duty_case("duty_bend", 1.8)
    startup_case("startup_clean", False)
    startup_case("startup_early", True)
    setting_late_case("startup_setting_late")
    garbled_cases()
    loop_case()
    ea_loop_cases()
    uvlo_case("uvlo_hysteresis", 1.35, 1.20, 0)
    uvlo_case("uvlo_chatter", 1.351, 1.350, 3)

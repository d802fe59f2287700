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


def fstab_case(name, settled, early, stop=16e-6):
    """The fstab bench's nine runs, each clocking at its settled frequency from 10 us on; the runs
    named in early clock faster before 10 us by the factor given."""
    for (level, temperature), frequency in settled.items():
        rises, rise = [], 0.5e-6
        while rise < stop - 20e-9:
            rises.append(rise)
            rise += 1 / (frequency * (early.get((level, temperature), 1.0) if rise < 10e-6 else 1.0))
        clk_time, clk = pulses(rises, [10e-9] * len(rises), stop, high=float(level))
        write(HERE / name / f"fstab_{level}_{temperature}.txt", {"time": clk_time, "v(clk)": clk})


def sawtooth_record(releases, widths, stop, control, reset=15e-9, v0=0.25, window=0.5, delay=1e-9):
    """clk, pwm, ramp and a stepped control on one grid; control is (times, values), and ea_out follows it.

    Each period starts at a release (clk falls), the ramp rises from v0 across the window until the
    next trip, when clk is high for the reset, and a pwm pulse of the given width starts after delay.
    """
    clk_time, clk = [0.0], [VDD]
    ramp_time, ramp = [0.0], [v0]
    for release, following in zip(releases[:-1], releases[1:]):
        trip = following - reset
        clk_time += [release - EDGE, release, trip, trip + EDGE]
        clk += [VDD, 0.0, 0.0, VDD]
        ramp_time += [release, trip, trip + reset / 2]
        ramp += [v0, v0 + window * (trip - release) / (following - release), v0]
    clk_time.append(stop)
    clk.append(VDD)
    ramp_time.append(stop)
    ramp.append(v0)

    starts = [release + delay for release, width in zip(releases[:-1], widths) if width > 0]
    pwm_time, pwm = pulses(starts, [width - EDGE for width in widths if width > 0], stop)
    control_time, control = control
    grid = np.unique(np.concatenate([clk_time, pwm_time, ramp_time, control_time, [stop]]))
    level = np.interp(grid, control_time, control)
    return {"time": grid, "v(pwm)": on_grid(grid, pwm_time, pwm), "v(clk)": on_grid(grid, clk_time, clk),
            "v(ea_inp)": level, "v(ea_out)": level, "v(xmacro.ramp)": on_grid(grid, ramp_time, ramp)}


def stepped(levels, changes, stop):
    """A control that starts at the first level and steps to each next one at its change, in 50 ns."""
    time, value = [0.0], [levels[0]]
    for change, level in zip(changes, levels[1:]):
        time += [change, change + 50e-9]
        value += [value[-1], level]
    time.append(stop)
    value.append(levels[-1])
    return time, value


def duty_case(name, bend=0.0, hold=7e-6, skips=(), lost_below=0.0):
    """The duty bench's levels on an ideal modulator with a window of 0.25 to 0.75 V at 1 MHz, a reset
    of 15 ns and a minimum on-time of 20 ns; bend raises the duty at 0.50 V, skips drops the
    pulse of the third period at each level listed, and every pulse is lost at levels below lost_below."""
    period, reset, minimum = 1e-6, 15e-9, 20e-9
    levels = [0.20] + [0.25 + 0.005 * k for k in range(10)] + [0.30 + 0.05 * k for k in range(12)]
    changes = [12e-6 + hold * k for k in range(1, len(levels))]
    stop = changes[-1] + hold
    control_time, control = stepped(levels, changes, stop)

    releases = np.arange(0.5e-6, stop + period, period)
    widths = []
    for index, release in enumerate(releases[:-1]):
        level = float(np.interp(release, control_time, control))
        duty = (level - 0.25) / 0.5 + (bend / 100 if abs(level - 0.50) < 1e-9 else 0.0)
        width = min(max(duty * period, minimum), period - reset - 5e-9)
        changed = [change for change in changes if change < release]
        skipped = any(abs(level - skip) < 1e-9 for skip in skips) and changed and \
            round((release - changed[-1]) / period) == 3
        widths.append(0.0 if skipped or level < lost_below - 1e-9 else width)
    record = sawtooth_record(releases, widths, stop, (control_time, control), reset)
    record["v(control_source)"] = record.pop("v(ea_inp)")
    write(HERE / name / "duty.txt", record)


def chatter_case(name, extra_at=(), missing_at=()):
    """30, 50 and 70% duty at 1 MHz; extra_at adds a second pulse to the middle period of each listed
    level, and missing_at drops the middle period's pulse."""
    period, levels, changes, stop = 1e-6, [0.40, 0.50, 0.60], [16e-6, 26e-6], 36e-6
    control_time, control = stepped(levels, changes, stop)
    releases = np.arange(0.5e-6, stop + period, period)
    record = sawtooth_record(releases, [(float(np.interp(release, control_time, control)) - 0.25) / 0.5 * period
                                        for release in releases[:-1]], stop, (control_time, control))

    bounds = [0.0, *changes, stop]
    middle = [releases[np.argmin(np.abs(releases - (begin + end) / 2))] for begin, end in zip(bounds[:-1], bounds[1:])]
    extra = [middle[index] + 0.8 * period for index, level in enumerate(levels) if level in extra_at]
    extra_time, extra_pwm = pulses(extra, [30e-9] * len(extra), stop)
    grid = np.union1d(record["time"], extra_time)
    columns = {key: np.interp(grid, record["time"], value) for key, value in record.items() if key != "time"}
    pwm = np.maximum(columns["v(pwm)"], on_grid(grid, extra_time, extra_pwm))
    for index, level in enumerate(levels):
        if level in missing_at:
            pwm = np.where((grid > middle[index]) & (grid < middle[index] + 0.9 * period), 0.0, pwm)
    write(HERE / name / "chatter.txt", {"time": grid, "v(pwm)": pwm, "v(clk)": columns["v(clk)"],
                                        "v(control_source)": columns["v(ea_inp)"]})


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


def ripple_case(name, phases=4):
    """The ripple bench's run on an ideal modulator at 1 MHz: each of three levels at 10, 50 and 90%
    holds 4 us clean and then ripple at four phases of 5.5 us each. The second judged cycle at phase 90
    of the middle level is 0.2% longer in duty, and at phase 0 of the high level one period is 3 ns
    longer and the next 3 ns shorter. With fewer phases the high level's last ones are left out."""
    period, delay, reset, stop = 1e-6, 10e-9, 15e-9, 99e-6
    levels = ((0.0, 0.30, 10.0), (36e-6, 0.50, 50.0), (67e-6, 0.70, 90.0))
    spans = []
    for index, (begin, _, _) in enumerate(levels):
        clean_end = (10e-6 if index == 0 else begin + 7e-6) + 0.25e-6
        count = phases if index == 2 else 4
        spans += [(index, k, clean_end + 6e-6 * k, clean_end + 6e-6 * k + 5.5e-6) for k in range(count)]

    rises, widths = [], []
    release = 0.5e-6
    while release + period < stop:
        rise = release + delay
        index = max(i for i, (begin, _, _) in enumerate(levels) if rise >= begin)
        length = period
        duty = levels[index][2]
        inside = [(level, k, on) for level, k, on, off in spans if on <= rise <= off]
        if inside:
            level, k, on = inside[0]
            count = int(round((rise - on - 0.26e-6) / period))
            if (level, k, count) == (1, 1, 1):
                duty += 0.2
            if (level, k, count) == (2, 0, 2):
                length += 3e-9
            if (level, k, count) == (2, 0, 3):
                length -= 3e-9
        rises.append(rise)
        widths.append(duty / 100 * length - EDGE)
        release += length
    pwm_time, pwm = pulses(rises, widths, stop)
    clk_time, clk = pulses([rise - delay - reset for rise in rises], [reset - EDGE] * len(rises), stop)

    control_time, control = stepped([level for _, level, _ in levels], [begin for begin, _, _ in levels[1:]], stop)
    envelope_time, envelope, phase_time, phase = [0.0], [0.0], [0.0], [0.0]
    for _, k, on, off in spans:
        envelope_time += [on, on + 1e-12, off, off + 1e-12]
        envelope += [0.0, 1.0, 1.0, 0.0]
        phase_time += [on - 2e-9, on - 1e-9]
        phase += [phase[-1], k * np.pi / 2]
    envelope_time.append(stop)
    envelope.append(0.0)
    phase_time.append(stop)
    phase.append(phase[-1])

    dense = np.concatenate([np.arange(44.55e-6, 45.15e-6, 0.5e-9)]
                           + [np.arange(on, on + 0.7e-6, 6.25e-9) for _, _, on, _ in spans])
    grid = np.unique(np.concatenate([pwm_time, clk_time, control_time, envelope_time, phase_time, dense, [stop]]))
    on = np.interp(grid, envelope_time, envelope)
    wave = on * np.sin(2 * np.pi * 20e6 * grid + np.interp(grid, phase_time, phase))
    level = np.interp(grid, control_time, control)
    write(HERE / name / "ripple.txt", {
        "time": grid, "v(pwm)": on_grid(grid, pwm_time, pwm), "v(clk)": on_grid(grid, clk_time, clk),
        "v(control_source)": level, "v(envelope)": on, "v(vdd)": VDD + 0.025 * wave, "v(vdd_clean)": np.full(len(grid), VDD),
        "v(xmacro.threshold)": 0.75 + 1.0e-3 * wave, "v(xmacro.v0)": 0.25 + 0.3e-3 * wave,
        "v(ea_out)": level + 0.5e-3 * wave})


if __name__ == "__main__":
    macro_case()
    fstab_case("fstab_fast_start", {(level, temperature): 1e6 for level in ("1.8", "1.62", "1.98")
                                    for temperature in ("27", "-40", "125")}
               | {("1.62", "-40"): 0.98e6, ("1.8", "-40"): 0.985e6},
               {("1.62", "-40"): 1.02, ("1.8", "-40"): 1.02})
    duty_case("duty_linear")
    duty_case("duty_bend", bend=1.8)
    duty_case("duty_skip", skips=(0.255, 0.285))
    duty_case("duty_short_hold", hold=5e-6)
    duty_case("duty_lost_low", lost_below=0.285)
    chatter_case("chatter_clean")
    chatter_case("chatter_mixed", extra_at=(0.40,), missing_at=(0.60,))
    startup_case("startup_clean", False)
    startup_case("startup_early", True)
    setting_late_case("startup_setting_late")
    garbled_cases()
    loop_case()
    ea_loop_cases()
    uvlo_case("uvlo_hysteresis", 1.35, 1.20, 0)
    uvlo_case("uvlo_chatter", 1.351, 1.350, 3)
    ripple_case("ripple_shifted")
    ripple_case("ripple_three_phases", phases=3)

import os
import sys
from pathlib import Path

import numpy as np

from measure import fit, loop, waveform
from measure.table import MeasurementError, read_complex, read_table, report

SETTLE = 3e-6

# the bias is up by 5 us after the supply at ss_cold, so steady cycles are taken from here on
BIAS_UP = 6e-6

# The fstab bench takes its cycles from 10 us on, because the first cycles after bias_ok rises
# at ss, -40 C run fast and would understate the frequency's drift there.
FSTAB_SETTLED = 10e-6

# the follower, with unity gain above 20 MHz, settles a 50 mV control step well within a microsecond
DUTY_SETTLE = 1.5e-6
DUTY_TAIL = 4e-6

# the duty bench's own levels: the first is judged from 12 us, once the window has settled at ss_cold,
# the fine steps near v0 are 5 mV, and each level holds four whole cycles or more
DUTY_FIRST = 12e-6
DUTY_STEP = 0.005
DUTY_CYCLES = 4

RIPPLE_FREQUENCY = 20e6
RIPPLE_PHASES = ("0", "90", "180", "270")
RIPPLE_NODES = {"vh_ripple_mv": "v(xmacro.threshold)", "v0_ripple_mv": "v(xmacro.v0)",
                "ea_out_ripple_mv": "v(ea_out)"}

# the ripple bench's clean cycles at each level, and the time after the ripple starts at a new
# phase before its cycles are judged, which is several time constants of the supply filters
RIPPLE_CLEAN_CYCLES = 3
RIPPLE_GUARD = 0.25e-6
POWER_UP_ORDERS = ("together", "reference_late", "reference_first", "setting_late")

# duty point and the control level that gives it
EA_POINTS = ((10, "0.30"), (50, "0.50"), (90, "0.70"))
CHATTER_POINTS = (30, 50, 70)

# vfs below this holds IB3 under a quarter of its lowest setting, so the ramp cannot run yet
SETTING_UP = 0.02


def level_windows(time, control, start, step=0.02):
    """Intervals after start over which a stepped control voltage holds, with the level of each."""
    grid = np.arange(start, time[-1], 10e-9)
    sample = np.interp(grid, time, control)
    jumps = np.nonzero(np.abs(np.diff(sample)) > step / 10)[0]

    edges = [start]
    for index in jumps:
        if grid[index] - edges[-1] > 100e-9:
            edges.append(grid[index])
    edges.append(time[-1])

    windows = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (grid > begin + 100e-9) & (grid < end)
        if np.any(inside):
            windows.append((begin, end, float(np.median(sample[inside]))))
    return windows


def settled(time, pwm, vdd):
    """Start of steady operation: pwm is held low until the bias is up, which takes longest at
    the slow corners, and the pedestal and the follower then need a few cycles to settle."""
    rises = waveform.crossings(time, pwm, vdd / 2, "rise")
    return max(BIAS_UP, rises[0] + SETTLE) if len(rises) else BIAS_UP


def macro(folder, vdd):
    data = read_table(folder / "macro.txt", ["v(pwm)", "v(clk)"])
    time = data["time"]

    start = settled(time, data["v(pwm)"], vdd)
    _, duties = waveform.duty_cycles(time, data["v(pwm)"], vdd / 2, start)
    if len(duties) < 4:
        raise MeasurementError(f"{len(duties)} whole pwm cycles after {start:.3g} s, 4 needed")
    return {
        "freq_khz": waveform.frequency(time, data["v(clk)"], vdd / 2, start, cycles=4) / 1e3,
        "duty_mid_pct": float(np.mean(duties)),
    }


def fstab_frequencies(folder):
    """Frequency of each supply and temperature run, keyed by the supply and temperature as written."""
    frequencies = {}
    for level in ("1.8", "1.62", "1.98"):
        for temperature in ("27", "-40", "125"):
            data = read_table(folder / f"fstab_{level}_{temperature}.txt", ["v(clk)"])
            frequencies[level, temperature] = waveform.frequency(
                data["time"], data["v(clk)"], float(level) / 2, FSTAB_SETTLED, cycles=3)
    return frequencies


def fstab(folder, vdd):
    frequencies = fstab_frequencies(folder)
    reference = frequencies["1.8", "27"]
    deviation = {key: 100 * abs(value / reference - 1) for key, value in frequencies.items()}
    return {
        "f_ref_khz": reference / 1e3,
        "dev_pct": max(deviation.values()),
        "temp_dev_pct": max(value for (level, _), value in deviation.items() if level == "1.8"),
    }


def ftrack_points(folder, vdd):
    """Mean IB3 and frequency of each frequency-setting run, over its whole cycles after the bias is up."""
    files = sorted(folder.glob("ftrack_*.txt"))
    if len(files) < 5:
        raise MeasurementError(f"{len(files)} frequency-setting runs found, 5 needed")

    currents, frequencies = [], []
    for path in files:
        data = read_table(path, ["v(clk)", "i(vib3)"])
        time, clk = data["time"], data["v(clk)"]
        rises = waveform.crossings(time, clk, vdd / 2, "rise")
        rises = rises[rises >= BIAS_UP]
        if len(rises) < 4:
            raise MeasurementError(f"{path.name}: {len(rises)} clock edges after {BIAS_UP:.3g} s, 4 needed")
        cycles = len(rises) - 1
        frequencies.append(waveform.frequency(time, clk, vdd / 2, BIAS_UP, cycles=cycles))
        currents.append(waveform.mean_over_cycles(time, data["i(vib3)"], clk, vdd / 2, BIAS_UP, cycles))
    return np.array(currents), np.array(frequencies)


def ftrack(folder, vdd):
    currents, frequencies = ftrack_points(folder, vdd)
    return {
        "lin_err_pct": fit.worst_deviation(currents, frequencies, relative=True),
        "f_low_khz": min(frequencies) / 1e3,
        "f_high_khz": max(frequencies) / 1e3,
        "ib3_low_ua": min(currents) * 1e6,
        "ib3_high_ua": max(currents) * 1e6,
    }


def duty_spans(time, control, first=BIAS_UP, tail=DUTY_TAIL, step=0.02):
    """Judged span and level of each held control level; with a tail, only the last tail of each."""
    spans = []
    for begin, end, level in level_windows(time, control, 1e-6, step):
        if end - begin < DUTY_SETTLE + 3e-6:
            raise MeasurementError(f"control level {level:.3f} V is held for {end - begin:.3g} s only")
        start = max(begin + DUTY_SETTLE, first)
        if tail is not None:
            start = max(start, end - tail)
        spans.append((start, end, level))
    return spans


def duty_transfer(time, pwm, control, vdd):
    """Steady duty at each held control level, after a settling time.

    Only the last part of a level is taken, so that the first level, held until the bias is up at
    the slow corners, leaves out the pulses of the start-up.
    """
    levels, duties = [], []
    for start, end, level in duty_spans(time, control):
        levels.append(level)
        duties.append(waveform.steady_duty(time, pwm, vdd / 2, start, end))
    return np.array(levels), np.array(duties)


def shortest_pulse(time, pwm, clk, ea_out, ramp, vdd, spans):
    """Shortest pwm pulse that follows a release at which ea_out lies below the ramp's start."""
    releases = waveform.crossings(time, clk, vdd / 2, "fall")
    rises = waveform.crossings(time, pwm, vdd / 2, "rise")
    falls = waveform.crossings(time, pwm, vdd / 2, "fall")

    widths = []
    for start, end, _ in spans:
        for rise in rises[(rises >= start) & (rises < end)]:
            before = releases[releases <= rise]
            after = falls[falls > rise]
            if len(before) == 0 or len(after) == 0:
                continue
            release = before[-1]
            if np.interp(release, time, ea_out) < np.interp(release, time, ramp):
                widths.append(after[0] - rise)
    if not widths:
        raise MeasurementError("no pwm pulse with ea_out below the ramp's start")
    return min(widths)


def duty_points(time, pwm, clk, control, vdd):
    """Judged spans of the duty bench's control levels, with the level, duty and whole clock cycles
    of each."""
    spans = duty_spans(time, control, DUTY_FIRST, None, DUTY_STEP)
    levels, duties, cycles = [], [], []
    for start, end, level in spans:
        levels.append(level)
        cycles.append(len(waveform.periods(time, clk, vdd / 2, start, end)))
        try:
            duties.append(waveform.steady_duty(time, pwm, vdd / 2, start, end, DUTY_CYCLES))
        except MeasurementError:
            # a level that skips pulses has too few pwm cycles, so its duty is taken over clk's periods
            if cycles[-1] < DUTY_CYCLES:
                raise
            duties.append(waveform.high_share(time, pwm, clk, vdd / 2, start, end))
    return spans, np.array(levels), np.array(duties), cycles


def duty(folder, vdd):
    data = read_table(folder / "duty.txt", ["v(pwm)", "v(clk)", "v(control_source)", "v(ea_out)", "v(xmacro.ramp)"])
    time, pwm, clk = data["time"], data["v(pwm)"], data["v(clk)"]
    spans, levels, duties, cycles = duty_points(time, pwm, clk, data["v(control_source)"], vdd)
    if min(cycles) < DUTY_CYCLES:
        raise MeasurementError(f"{min(cycles)} whole clock cycles at one control level, {DUTY_CYCLES} needed")

    inside = (duties >= 10) & (duties <= 90)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"{np.count_nonzero(inside)} control levels give 10 to 90% duty, 3 needed")
    slope, intercept = fit.line(levels[inside], duties[inside])

    # cycles with no pulse where the line predicts more than 3%
    skipped = 0
    for start, end, level in spans:
        if slope * level + intercept > 3:
            counts = waveform.edges_per_period(time, pwm, clk, vdd / 2, start, end)
            skipped += int(np.count_nonzero(counts == 0))

    figures = {
        "lin_err_pct": fit.worst_deviation(levels[inside], duties[inside]),
        "min_pct": float(duties.min()),
        "max_pct": float(duties.max()),
        "skipped_cycles": skipped,
        "cycles_min": min(cycles),
    }

    # with no pulse below the ramp's start the minimum on-time is left unprinted, so that its row
    # fails as not measured while the other figures still reach theirs
    try:
        figures["min_on_ns"] = shortest_pulse(time, pwm, clk, data["v(ea_out)"], data["v(xmacro.ramp)"],
                                              vdd, spans) * 1e9
    except MeasurementError as error:
        print(f"duty: {error}", file=sys.stderr)
    return figures


def on_spans(time, envelope, begin, end):
    """Intervals between begin and end over which the ripple's envelope is on."""
    inside = (time >= begin) & (time <= end)
    on = envelope[inside] > 0.5
    times = time[inside]
    edges = np.nonzero(np.diff(on.astype(int)))[0]
    rises = [times[index + 1] for index in edges if not on[index]]
    falls = [times[index] for index in edges if on[index]]
    if on[0] or on[-1] or len(rises) != len(falls):
        raise MeasurementError(f"the ripple is on at a level's edge between {begin:.4g} and {end:.4g} s")
    return list(zip(rises, falls))


def whole_cycles(time, pwm, vdd, start, stop):
    """Start, duty, period and falling edge of each whole pwm cycle between start and stop."""
    starts, duties = waveform.duty_cycles(time, pwm, vdd / 2, start, stop)
    rises = waveform.crossings(time, pwm, vdd / 2, "rise")
    ends = np.array([rises[rises > begin][0] for begin in starts])
    periods = ends - starts
    return starts, duties, periods, starts + duties / 100 * periods


def phase_gap(phases):
    """Largest gap in degrees between the ripple's phases at the judged edges, around the circle."""
    ordered = np.sort(np.mod(phases, 360.0))
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 360.0]]))))


def read_ripple(folder):
    return read_table(folder / "ripple.txt",
                      ["v(pwm)", "v(clk)", "v(control_source)", "v(envelope)", "v(vdd)", "v(vdd_clean)",
                       *RIPPLE_NODES.values()])


def ripple_cycles(data, vdd):
    """Each level of the ripple run, with its clean cycles and the judged rippled cycles of each phase."""
    time, pwm = data["time"], data["v(pwm)"]
    windows = level_windows(time, data["v(control_source)"], 1e-6)
    if len(windows) != 3:
        raise MeasurementError(f"{len(windows)} control levels found, 3 expected")

    levels = []
    for index, (begin, end, level) in enumerate(windows):
        spans = on_spans(time, data["v(envelope)"], begin, end)
        if len(spans) != len(RIPPLE_PHASES):
            raise MeasurementError(f"{len(spans)} rippled spans at the {level:.3f} V level, "
                                   f"{len(RIPPLE_PHASES)} expected")

        # the lowest level starts with the power-up, the others with a control step
        first = settled(time, pwm, vdd) if index == 0 else begin + SETTLE
        clean = whole_cycles(time, pwm, vdd, first, spans[0][0])
        if len(clean[0]) < RIPPLE_CLEAN_CYCLES:
            raise MeasurementError(f"{len(clean[0])} clean cycles at the {level:.3f} V level, "
                                   f"{RIPPLE_CLEAN_CYCLES} needed")

        # the ripple's phase at each judged pwm fall, from ten periods of the ripple itself
        phases = {}
        for name, (on, off) in zip(RIPPLE_PHASES, spans):
            starts, duties, periods, falls = whole_cycles(time, pwm, vdd, on + RIPPLE_GUARD, off)
            if len(starts) == 0:
                raise MeasurementError(f"no whole cycle with ripple at phase {name} of the {level:.3f} V level")
            offset = waveform.sine_phase(time, data["v(vdd)"] - data["v(vdd_clean)"], RIPPLE_FREQUENCY,
                                         on + 0.1e-6, 10)
            angle = np.degrees(2 * np.pi * RIPPLE_FREQUENCY * falls + offset)
            phases[name] = (starts, duties, periods, angle)
        levels.append((level, clean, phases))
    return levels


def ripple(folder, vdd):
    data = read_ripple(folder)
    levels = ripple_cycles(data, vdd)
    figures = {"duty_shift_pct": 0.0, "period_shift_pct": 0.0, "clean_spread_pct": 0.0, "phase_gap_deg": 0.0}
    for name, (_, clean, phases) in zip(("low", "middle", "high"), levels):
        _, clean_duties, clean_periods, _ = clean
        duty, period = np.mean(clean_duties), np.mean(clean_periods)
        shifts = np.concatenate([duties - duty for _, duties, _, _ in phases.values()])
        moves = np.concatenate([100 * (periods / period - 1) for _, _, periods, _ in phases.values()])
        angles = np.concatenate([angle for _, _, _, angle in phases.values()])
        figures[f"duty_shift_pct_{name}"] = float(np.max(np.abs(shifts)))
        figures[f"cycles_{name}"] = min(len(starts) for starts, _, _, _ in phases.values())
        figures["duty_shift_pct"] = max(figures["duty_shift_pct"], figures[f"duty_shift_pct_{name}"])
        figures["period_shift_pct"] = max(figures["period_shift_pct"], float(np.max(np.abs(moves))))
        figures["clean_spread_pct"] = max(figures["clean_spread_pct"], float(np.ptp(clean_duties)))
        figures["phase_gap_deg"] = max(figures["phase_gap_deg"], phase_gap(angles))

    # 20 MHz amplitudes over ten ripple periods, from the first judged cycle of the middle level
    _, _, phases = levels[1]
    first = phases[RIPPLE_PHASES[0]][0][0]
    falls = waveform.crossings(data["time"], data["v(clk)"], vdd / 2, "fall")
    start = falls[falls > first][0] + 100e-9
    for name, node in RIPPLE_NODES.items():
        amplitude = waveform.amplitude_at(data["time"], data[node], RIPPLE_FREQUENCY, start, 10)
        figures[name] = amplitude * 1e3
    return figures


def startup_order(data, vdd):
    """Whole clock cycles in the window, and whether pwm was high before bias_ok or before vfs was up."""
    time = data["time"]
    starts = []
    for node in ("v(vdd)", "v(vref)", "v(vfs)"):
        rising = np.nonzero(data[node] > 0.01 * data[node][-1])[0][0]
        resting = np.nonzero(data[node][:rising] <= 0.001 * data[node][-1])[0]
        starts.append(time[resting[-1]] if len(resting) else time[0])
    last = max(starts)

    high = data["v(pwm)"] > np.maximum(0.3, data["v(vdd)"] / 2)
    ready = (data["v(xmacro.bias_ok)"] > vdd / 2) & (data["v(vfs)"] >= SETTING_UP)
    released = time[np.nonzero(ready)[0][0]] if np.any(ready) else np.inf
    early = bool(np.any(high & (time < released)))

    rises = waveform.crossings(time, data["v(clk)"], vdd / 2, "rise")
    inside = rises[(rises >= last + 20e-6) & (rises <= last + 30e-6)]
    if time[-1] < last + 30e-6 - 1e-9:
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, before its counting window closes")
    return (0 if early else max(len(inside) - 1, 0)), early


def startup(folder, vdd):
    names = ["v(clk)", "v(pwm)", "v(vdd)", "v(vref)", "v(vfs)", "v(xmacro.bias_ok)"]
    figures = {}
    for order in POWER_UP_ORDERS:
        cycles, early = startup_order(read_table(folder / f"startup_{order}.txt", names), vdd)
        figures[f"cycles_{order}"] = cycles
        figures[f"early_pwm_{order}"] = int(early)
    figures["cycles"] = min(figures[f"cycles_{order}"] for order in POWER_UP_ORDERS)
    figures["early_pwm"] = max(figures[f"early_pwm_{order}"] for order in POWER_UP_ORDERS)
    return figures


def ea_loop(folder, vdd):
    figures = {}
    for duty, level in EA_POINTS:
        frequency, gain = read_complex(folder / f"ea_loop_{level}.txt", "loop")
        figures[f"gain_db_{duty}"], unity, figures[f"pm_deg_{duty}"] = loop.margins(frequency, gain)
        figures[f"ugf_mhz_{duty}"] = unity / 1e6
    figures["gain_db"] = min(figures[f"gain_db_{duty}"] for duty, _ in EA_POINTS)
    figures["pm_deg"] = min(figures[f"pm_deg_{duty}"] for duty, _ in EA_POINTS)
    return figures


def idd(folder, vdd):
    data = read_table(folder / "idd.txt", ["v(clk)", "i(vsupply)"])
    current = waveform.mean_over_cycles(data["time"], -data["i(vsupply)"], data["v(clk)"], vdd / 2, BIAS_UP, 5)
    return {"total_ua": current * 1e6}


def supply_edges(data):
    """Times of bias_ok's rising and falling edges, where it crosses half the supply, with the supply there."""
    time, supply = data["time"], data["v(vdd)"]
    margin = data["v(bias_ok)"] - supply / 2
    edges = {}
    for edge in ("rise", "fall"):
        times = waveform.crossings(time, margin, 0.0, edge)
        edges[edge] = (times, np.interp(times, time, supply))
    return edges


def uvlo(folder, vdd):
    names = ["v(vdd)", "v(bias_ok)"]
    clean = read_table(folder / "uvlo_clean.txt", names)
    turn = clean["time"][np.argmax(clean["v(vdd)"])]

    # thresholds from the clean run
    edges = supply_edges(clean)
    (rises, rise_levels), (falls, fall_levels) = edges["rise"], edges["fall"]
    if not np.any(rises < turn):
        raise MeasurementError("bias_ok did not rise while the supply ramped up")
    if not np.any(falls > turn):
        raise MeasurementError("bias_ok did not fall while the supply ramped down")
    rise = rise_levels[rises < turn][0]
    fall = fall_levels[falls > turn][-1]

    # edges beyond one each way in the rippled run
    edges = supply_edges(read_table(folder / "uvlo_ripple.txt", names))
    rippled_rises, rippled_falls = len(edges["rise"][0]), len(edges["fall"][0])
    if rippled_rises == 0 or rippled_falls == 0:
        raise MeasurementError(f"{rippled_rises} rising and {rippled_falls} falling edges of bias_ok with ripple")
    return {
        "rise_v": float(rise),
        "fall_v": float(fall),
        "hysteresis_mv": float(1e3 * (rise - fall)),
        "toggles": rippled_rises + rippled_falls - 2,
    }


def chatter(folder, vdd):
    data = read_table(folder / "chatter.txt", ["v(pwm)", "v(clk)", "v(control_source)"])
    time, pwm = data["time"], data["v(pwm)"]
    windows = level_windows(time, data["v(control_source)"], 1e-6)
    if len(windows) != len(CHATTER_POINTS):
        raise MeasurementError(f"{len(windows)} control levels found, {len(CHATTER_POINTS)} expected")

    figures = {}
    first = settled(time, pwm, vdd)
    for duty_point, (begin, end, _) in zip(CHATTER_POINTS, windows):
        counts = waveform.edges_per_period(time, pwm, data["v(clk)"], vdd / 2, max(begin + DUTY_SETTLE, first), end)
        if len(counts) < 4:
            raise MeasurementError(f"{len(counts)} whole periods at the {duty_point}% level, 4 needed")
        figures[f"edges_max_{duty_point}"] = int(counts.max())
        figures[f"edges_min_{duty_point}"] = int(counts.min())
        figures[f"periods_{duty_point}"] = len(counts)
    figures["edges_max"] = max(figures[f"edges_max_{point}"] for point in CHATTER_POINTS)
    figures["edges_min"] = min(figures[f"edges_min_{point}"] for point in CHATTER_POINTS)
    return figures


BENCHES = {"macro": macro, "fstab": fstab, "ftrack": ftrack, "duty": duty, "ripple": ripple,
           "startup": startup, "idd": idd, "ea_loop": ea_loop, "uvlo": uvlo, "chatter": chatter}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.benches {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    if "SIGNOFF_VDD" not in os.environ:
        print("SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        report(BENCHES[arguments[0]](folder, float(os.environ["SIGNOFF_VDD"])))
    except MeasurementError as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

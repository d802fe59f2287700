import json
import os
import re
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import benches, blocks, spice, waveform
from measure.table import MeasurementError, read_table, report
from model import pwm

BODIES = ROOT / "benches" / "model"

# control points on the follower's input, about 10, 30, 50, 70 and 90% duty at the nominal setting
CONTROL_POINTS = (0.30, 0.40, 0.50, 0.60, 0.70)

# frequency settings of the sawtooth runs, the nominal first, whose trip delays give the model's
# trip delay against the ramp's slope
SETTINGS = (0.40, 0.07, 0.60)

# v0 and the window settle about 9 us after the supply at ss_cold, so the sawtooth is measured from 12 us
# over four periods of the slowest corner, which runs near 0.77 MHz at vfs = 0.40 V
SAWTOOTH_SETTLED = 12e-6
SLOWEST_HZ_PER_VOLT = 0.77e6 / 0.40

# noise is integrated from 1 kHz, where the noise decks' sweeps begin, because the converter's loop
# follows slower noise
NOISE_FROM = 1e3

# the resistor in benches/model/ib3_noise.spice that turns IB3's noise into a voltage
SENSE_OHMS = 1e3


def simulate(folder, name, title, parts, params=None, fields=None, extra=""):
    """Write a deck from its bodies in benches/model and run it in the run folder; return its log."""
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "benches" / "loads.spice"}"']
    lines += [f".param {key}={value:.9g}" for key, value in {"settled": 1, "setting": SETTINGS[0], **(params or {})}.items()]
    lines.append(extra)
    for part in parts:
        text = (BODIES / part).read_text().replace("$ROOT", str(ROOT))
        for key, value in (fields or {}).items():
            text = text.replace(f"@{key}@", value)
        lines.append(text)
    lines.append(".end")
    deck = "\n".join(lines) + "\n"
    if "@" in re.sub(r"(?m)^\*.*$", "", deck):
        raise MeasurementError(f"{name}: a field of the deck was not filled in")

    path = folder / f"{name}.sp"
    path.write_text(deck)
    return spice.run(path, folder / f"{name}.log")


def points(pairs):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in pairs)


def comparator_waveforms(saw, vdd, first=1e-6, cycles=4, edge=0.5e-9):
    """Ramp and clk points for the comparator alone: held in reset until first, then cycles of the
    sawtooth's measured period, slope, restart step, trip, reset and discharge."""
    ramp = [(0.0, saw["v0"])]
    clk = [(0.0, vdd)]
    for k in range(cycles + 1):
        release = first + k * saw["period"]
        trip = release + saw["period"] - saw["reset"]
        clk += [(release - edge / 2, vdd), (release + edge / 2, 0.0)]
        if k < cycles:
            clk += [(trip - edge / 2, 0.0), (trip + edge / 2, vdd)]
            ramp += [(release, saw["v0"]), (release + edge, saw["v0"] + saw["restart"] + saw["slope"] * edge),
                     (trip, saw["v0"] + saw["restart"] + saw["slope"] * (trip - release)),
                     (trip + saw["discharge"], saw["v0"])]
    stop = first + cycles * saw["period"] + 50e-9
    return points(ramp), points(clk), stop


def schmitt_held(netlist):
    """The Schmitt trigger with the gates of its IB2 steering pair brought out as ports, so that IB2
    can be held in R2 as during the ramp while OTA1 is biased at its trip point."""
    held = {"clk": "ramp_state", "clkb": "reset_state"}
    return spice.regated(netlist, "schmitt", "schmitt_held", list(held.values()),
                                lambda words: held.get(words[2]) if words[3] == "ib2" else None, 2)


def pedestal():
    """R0 and the v0 decoupling as the sawtooth level places them, in a subcircuit of their own."""
    lines = [line for line in (ROOT / "spice" / "sawtooth.spice").read_text().splitlines()
             if re.match(r"x(pedestal|decouple_\d+)\s", line)]
    if not any(line.startswith("xpedestal") for line in lines):
        raise MeasurementError("spice/sawtooth.spice: no pedestal resistor")
    return "\n".join([".subckt pedestal v0 vss", *lines, ".ends", "xr0 v0 0 pedestal"])


def integrator_alone():
    """The integrator's schematic under a name of its own, since the extracted core holds it flat."""
    netlist = ROOT / "build" / "netlist" / "integrator.spice"
    if not netlist.exists():
        raise MeasurementError(f"{netlist} is missing")
    text, count = re.subn(r"(?im)^\.subckt\s+integrator\b", ".subckt integrator_alone", netlist.read_text())
    if count != 1:
        raise MeasurementError(f"{netlist}: {count} integrator subcircuits, 1 expected")
    return text


def noise_table(folder, name):
    data = read_table(folder / f"{name}.txt", ["onoise_spectrum", "inoise_spectrum"])
    return blocks.input_noise(data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"], NOISE_FROM)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    for stale in folder.glob("*.txt"):
        stale.unlink()

    # sawtooth with its bias, loaded by the comparator, at three settings
    names = ["v(ramp)", "v(v0)", "v(threshold)", "v(clk)", "i(vib2)", "i(vib3)", "v(ib2)", "v(ib3)"]
    sawtooths = {}
    for setting in SETTINGS:
        name = f"sawtooth_{setting:.2f}"
        stop = SAWTOOTH_SETTLED + 4.5 / (SLOWEST_HZ_PER_VOLT * setting)
        simulate(folder, name, f"sawtooth with its bias and the comparator as the ramp's load, vfs = {setting} V",
                 ["bias.spice", "sawtooth.spice"], {"settled": 0, "setting": setting},
                 {"stop": f"{stop:.4e}", "table": f"{name}.txt"})
        sawtooths[setting] = blocks.sawtooth(read_table(folder / f"{name}.txt", names), vdd, start=SAWTOOTH_SETTLED)
    saw = sawtooths[SETTINGS[0]]
    held = {"ib2_level": saw["ib2_level"], "ib3_level": saw["ib3_level"], "v0_level": saw["v0"]}

    # bias currents over the frequency setting
    simulate(folder, "bias_sweep", "bias currents over the frequency setting", ["bias.spice", "held.spice",
             "bias_sweep.spice"], held)
    sweep = read_table(folder / "bias_sweep.txt", ["i(vib2)", "i(vib3)"])
    setting = sweep[next(iter(sweep))]
    ib2 = np.interp(SETTINGS[0], setting, sweep["i(vib2)"])
    ib3 = np.interp(SETTINGS[0], setting, sweep["i(vib3)"])

    # error amplifier as a follower
    simulate(folder, "follower", "error amplifier as a follower loaded by the comparator",
             ["bias.spice", "held.spice", "follower.spice"], held)
    data = read_table(folder / "follower.txt", ["v(ea_out)"])
    ea = blocks.follower(data[next(iter(data))], data["v(ea_out)"], CONTROL_POINTS)

    # comparator offset and delays at each control point's level of ea_out
    ramp_points, clk_points, stop = comparator_waveforms(saw, vdd)
    offsets, delays, enables = [], [], []
    for index, level in enumerate(ea["levels"]):
        name = f"comparator_{index + 1}"
        fields = {"level": f"{level:.9g}", "v0": f"{saw['v0']:.9g}", "ramp_points": ramp_points,
                  "clk_points": clk_points, "stop": f"{stop:.6e}",
                  "sweep_low": f"{level - 0.02:.6f}", "sweep_high": f"{level + 0.02:.6f}"}
        simulate(folder, name, f"comparator alone at ea_out = {level:.4f} V", ["bias.spice", "held.spice",
                 "comparator.spice"], held, fields)
        (folder / "comparator_dc.txt").rename(folder / f"{name}_dc.txt")
        (folder / "comparator_tran.txt").rename(folder / f"{name}_tran.txt")
        static = read_table(folder / f"{name}_dc.txt", ["v(xcomparator.decision)"])
        offset = blocks.crossing(static[next(iter(static))], static["v(xcomparator.decision)"], vdd / 2) - level
        timing = blocks.comparator_timing(read_table(folder / f"{name}_tran.txt",
                                                     ["v(ramp)", "v(level)", "v(clk)", "v(pwm)"]), vdd, start=0.5e-6)
        offsets.append(offset)
        delays.append(timing["decision"] - offset / saw["slope"])
        enables.append(timing["enable"])

    parameters = pwm.Parameters(
        c=saw["c"], r2=saw["window"] / ib2, ib2=ib2, ib3=ib3, v0=saw["v0"], restart=saw["restart"],
        reset=saw["reset"], enable=float(np.mean(enables)), ea_gain=ea["gain"], ea_offset=ea["offset"],
        trip_slopes=np.array([value["slope"] for value in sawtooths.values()]),
        trip_delays=np.array([value["trip"] for value in sawtooths.values()]),
        comparator_levels=np.array(ea["levels"]), comparator_offset=np.array(offsets),
        comparator_delay=np.array(delays))

    # the whole macro on transistors at the same control points
    levels = {f"level_{i + 1}": value for i, value in enumerate(CONTROL_POINTS)}
    simulate(folder, "macro", "pwm_mod at the nominal setting over five control points", ["macro.spice"], levels)
    data = read_table(folder / "macro.txt", ["v(pwm)", "v(clk)", "v(ea_inp)"])
    controls, measured = benches.duty_transfer(data["time"], data["v(pwm)"], data["v(ea_inp)"], vdd)
    if len(controls) != len(CONTROL_POINTS):
        raise MeasurementError(f"{len(controls)} control levels found in the macro run, "
                               f"{len(CONTROL_POINTS)} expected")
    macro_frequency = waveform.frequency(data["time"], data["v(clk)"], vdd / 2, blocks.BIAS_UP, cycles=10)
    predicted = pwm.duty(parameters, controls)

    # jitter estimate from the input-referred noise of the comparator and of OTA1, over the ramp's slope,
    # and from IB3's noise integrated on C
    log = simulate(folder, "comparator_noise", "error amplifier and comparator noise at the decision",
                   ["bias.spice", "held.spice", "comparator_noise.spice"], held)
    blocks.check_level(log, "v(ea_out)", float(np.interp(0.50, CONTROL_POINTS, ea["levels"])), 1e-3)
    comparator_noise, _ = noise_table(folder, "comparator_noise")
    netlist = ROOT / "build" / "netlist" / "schmitt.spice"
    log = simulate(folder, "schmitt_noise", "OTA1 noise at the ramp's top", ["bias.spice", "schmitt_noise.spice"],
                   {**held, "window": saw["window"]}, extra=schmitt_held(netlist) + "\n" + pedestal())
    blocks.check_level(log, "v(v0)", saw["v0"], 10e-3)
    blocks.check_level(log, "v(threshold)", saw["vh"], 10e-3)
    schmitt_noise, gain = noise_table(folder, "schmitt_noise")
    resistors = blocks.resistor_noise(log, {
        "r2": r"r\.xschmitt\.xr\d+\.\w+",
        "r0": r"r\.xr0\.xpedestal\.\w+",
        "vtoi": r"r\.x(reference|frequency)\.xr\d+\.\w+"})

    # IB3's noise as the integrator delivers it, integrated on C over the ramp's rise
    log = simulate(folder, "ib3_noise", "IB3 noise delivered into the ramp", ["bias.spice", "ib3_noise.spice"],
                   {**held, "window": saw["window"]}, extra=integrator_alone())
    delivered = blocks.printed(log, "sense_current")
    if abs(delivered / ib3 - 1) > 0.05:
        raise MeasurementError(f"the integrator delivers {delivered:.4g} A at the noise operating point, "
                               f"IB3 is {ib3:.4g} A")
    data = read_table(folder / "ib3_noise.txt", ["onoise_spectrum"])
    charge = blocks.charge_noise(data["frequency"], data["onoise_spectrum"] / SENSE_OHMS,
                                 saw["period"] - saw["reset"], NOISE_FROM)

    contributions = {"comparator": comparator_noise / parameters.slope, "ota1": schmitt_noise / parameters.slope,
                     "ib3": charge / ib3}
    jitter = float(np.sqrt(np.sum(np.square(list(contributions.values())))))

    figures = {
        "duty_err_pct": float(np.max(np.abs(predicted - measured))),
        "jitter_ps": jitter * 1e12,
        "freq_model_khz": pwm.frequency(parameters) / 1e3,
        "freq_macro_khz": macro_frequency / 1e3,
    }
    for control, model_duty, macro_duty in zip(CONTROL_POINTS, predicted, measured):
        tag = f"{round(control * 100):03d}"
        figures[f"duty_model_{tag}_pct"] = float(model_duty)
        figures[f"duty_macro_{tag}_pct"] = float(macro_duty)
    figures.update({
        "c_pf": parameters.c * 1e12, "r2_kohm": parameters.r2 / 1e3, "ib2_ua": ib2 * 1e6, "ib3_ua": ib3 * 1e6,
        "v0_mv": parameters.v0 * 1e3, "window_mv": parameters.window * 1e3,
        "slope_v_per_us": parameters.slope * 1e-6, "restart_mv": parameters.restart * 1e3,
        "trip_ns": saw["trip"] * 1e9, "reset_ns": parameters.reset * 1e9, "enable_ns": parameters.enable * 1e9,
        "ea_gain_db": 20 * np.log10(parameters.ea_gain), "ea_offset_mv": parameters.ea_offset * 1e3,
        "comparator_offset_mv": float(np.interp(0.5, ea["levels"], offsets)) * 1e3,
        "comparator_delay_ns": float(np.interp(0.5, ea["levels"], delays)) * 1e9,
        "comparator_noise_uv": comparator_noise * 1e6, "ota1_noise_uv": schmitt_noise * 1e6,
        "ib3_noise_charge_fc": charge * 1e15,
        **{f"jitter_{name}_ps": value * 1e12 for name, value in contributions.items()},
        **{f"noise_{group}_uv": value / gain * 1e6 for group, value in resistors.items()},
    })

    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
              for key, value in asdict(parameters).items()}
    record["setting"] = setting.tolist()
    record["ib2_sweep"] = sweep["i(vib2)"].tolist()
    record["ib3_sweep"] = sweep["i(vib3)"].tolist()
    (folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")

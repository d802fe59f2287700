import json
import sys
from dataclasses import fields
from pathlib import Path

import numpy as np

from measure import fit
from measure.records import printed_figures, table
from model import pwm

CORNERS = ("tt", "ss_cold", "ff_hot")

# 101 control points over the duty bench's range, from below v0 to above VH
CONTROL = np.linspace(0.20, 0.80, 101)
NOMINAL_SETTING = 0.40

# the settings of benches/ftrack.sp, so that the model's linearity is fitted as the transistors' is
TRACKING_SETTINGS = np.array([0.06, 0.07, 0.10, 0.15, 0.25, 0.35, 0.45, 0.55, 0.60])


def load(run):
    """Model parameters and the bias sweep that the model bench wrote into its run folder."""
    path = Path(run) / "parameters.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no parameters; run `make model` first")
    record = json.loads(path.read_text())
    names = [field.name for field in fields(pwm.Parameters)]
    missing = [name for name in names + ["setting", "ib2_sweep", "ib3_sweep"] if name not in record]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    parameters = pwm.Parameters(**{name: np.asarray(record[name], float) if isinstance(record[name], list)
                                   else float(record[name]) for name in names})
    sweep = {name: np.asarray(record[name], float) for name in ("setting", "ib2_sweep", "ib3_sweep")}
    return parameters, sweep


def duty_record(parameters):
    """Duty over 101 control points, and its linearity, span and slope."""
    duty = pwm.duty(parameters, CONTROL)
    inside = (duty >= 10) & (duty <= 90)
    slope, _ = fit.line(CONTROL[inside], duty[inside])
    return duty, {"lin_err_pct": fit.worst_deviation(CONTROL[inside], duty[inside]),
                  "min_pct": float(duty.min()), "max_pct": float(duty.max()), "gain_pct_per_v": slope}


def frequency_record(parameters, sweep):
    """Frequency against IB3 over the whole setting range, each IB3 with its own IB2, and its
    linearity over the sweep, over 250 kHz to 1 MHz, and at the frequency bench's settings."""
    frequency = pwm.frequency(parameters, sweep["ib2_sweep"], sweep["ib3_sweep"])
    span = (frequency >= 250e3) & (frequency <= 1e6)
    ib2, ib3 = (np.interp(TRACKING_SETTINGS, sweep["setting"], sweep[name]) for name in ("ib2_sweep", "ib3_sweep"))
    return frequency, {
        "lin_err_pct": fit.worst_deviation(ib3, pwm.frequency(parameters, ib2, ib3), relative=True),
        "sweep_lin_err_pct": fit.worst_deviation(sweep["ib3_sweep"], frequency, relative=True),
        "span_lin_err_pct": fit.worst_deviation(sweep["ib3_sweep"][span], frequency[span], relative=True),
        "f_low_khz": float(frequency.min() / 1e3), "f_high_khz": float(frequency.max() / 1e3)}


def report(run_line, folder):
    runs = {corner: Path(folder) / "spec" / "model" / corner for corner in CORNERS}
    models = {corner: load(run) for corner, run in runs.items()}
    printed = {corner: printed_figures(run) for corner, run in runs.items()}

    def row(label, values, digits=4):
        return [label, *(f"{value:.{digits}g}" for value in values)]

    parameters = [
        row("C (pF)", [p.c * 1e12 for p, _ in models.values()]),
        row("R2 (kohm)", [p.r2 / 1e3 for p, _ in models.values()]),
        row("IB2 (uA)", [p.ib2 * 1e6 for p, _ in models.values()]),
        row("IB3 (uA)", [p.ib3 * 1e6 for p, _ in models.values()]),
        row("v0 (mV)", [p.v0 * 1e3 for p, _ in models.values()]),
        row("window IB2·R2 (mV)", [p.window * 1e3 for p, _ in models.values()]),
        row("ramp restart above v0 (mV)", [p.restart * 1e3 for p, _ in models.values()]),
        row("trip delay at the nominal setting (ns)", [float(pwm.trip(p, p.slope)) * 1e9 for p, _ in models.values()]),
        row("switch closed (ns)", [p.reset * 1e9 for p, _ in models.values()]),
        row("pwm enable after release (ns)", [p.enable * 1e9 for p, _ in models.values()]),
        row("comparator offset at mid-window (mV)",
            [float(np.interp(0.5, p.comparator_levels, p.comparator_offset)) * 1e3 for p, _ in models.values()]),
        row("comparator delay at mid-window (ns)",
            [float(np.interp(0.5, p.comparator_levels, p.comparator_delay)) * 1e9 for p, _ in models.values()]),
        row("error amplifier gain (dB)", [20 * np.log10(p.ea_gain) for p, _ in models.values()]),
        row("error amplifier offset (mV)", [p.ea_offset * 1e3 for p, _ in models.values()]),
    ]

    duty = {corner: duty_record(p)[1] for corner, (p, _) in models.items()}
    frequency = {corner: frequency_record(p, sweep)[1] for corner, (p, sweep) in models.items()}
    records = [
        row("duty linearity, 10 to 90% (% abs)", [duty[c]["lin_err_pct"] for c in CORNERS]),
        row("duty at 0.20 V (%)", [duty[c]["min_pct"] for c in CORNERS]),
        row("duty at 0.80 V (%)", [duty[c]["max_pct"] for c in CORNERS]),
        row("duty gain (%/V)", [duty[c]["gain_pct_per_v"] for c in CORNERS]),
        row("f against IB3, worst from the line, at the nine settings of ftrack (%)",
            [frequency[c]["lin_err_pct"] for c in CORNERS]),
        row("f against IB3, worst from the line, every 5 mV of vfs (%)",
            [frequency[c]["sweep_lin_err_pct"] for c in CORNERS]),
        row("f against IB3, worst from the line, 250 kHz to 1 MHz (%)",
            [frequency[c]["span_lin_err_pct"] for c in CORNERS]),
        row("f at vfs 0.06 V (kHz)", [frequency[c]["f_low_khz"] for c in CORNERS]),
        row("f at vfs 0.60 V (kHz)", [frequency[c]["f_high_khz"] for c in CORNERS]),
    ]
    agreement = [
        row(label, [printed[c][name] for c in CORNERS])
        for label, name in (("worst duty difference at five points (% abs)", "duty_err_pct"),
                            ("model frequency (kHz)", "freq_model_khz"),
                            ("transistor frequency (kHz)", "freq_macro_khz"),
                            ("pwm falling-edge jitter, estimate (ps rms)", "jitter_ps"),
                            ("of which the comparator and error amplifier (ps rms)", "jitter_comparator_ps"),
                            ("of which OTA1 at the ramp's top (ps rms)", "jitter_ota1_ps"),
                            ("of which IB3 integrated on C (ps rms)", "jitter_ib3_ps"))]

    header = ["", *CORNERS]
    text = ["Model records", "=============", "",
            f"Written by model/records.py from {run_line}. The model bench measured every parameter from "
            "block simulations at each corner, with the sawtooth core taken from its extraction, and "
            "wrote them into its run folders. The records below are the model's, evaluated at 101 control "
            f"points from {CONTROL[0]:.2f} to {CONTROL[-1]:.2f} V on the follower's input at the nominal "
            f"setting (vfs = {NOMINAL_SETTING:.2f} V), and at every point of the bias sweep of vfs from "
            "0.06 to 0.60 V.", "",
            "Parameters", "----------", "", table(header, parameters), "",
            "Records", "-------", "", table(header, records), "",
            "Agreement with the transistors", "------------------------------", "",
            "The transistors' figures come from the whole macro in the same run folder, at the five control "
            "points 0.30 to 0.70 V. The jitter is an estimate from .noise, because ngspice has no periodic "
            "noise analysis.", "", table(header, agreement), ""]
    return "\n".join(text) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m model.records RUN FOLDER", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(report(arguments[0], arguments[1]))
    except (FileNotFoundError, ValueError, KeyError) as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

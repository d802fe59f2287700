import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import benches, waveform
from measure.table import read_table
from model import records

CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((ROOT / "signoff" / "pwm_mod.limits.toml").read_text())["corner"]}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.8)


def run(folder, bench, corner):
    path = Path(folder) / "spec" / bench / corner
    if not path.is_dir():
        raise FileNotFoundError(f"{path}: no run folder")
    return path


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def duty_transfer(signoff, model, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in records.CORNERS:
        vdd = CORNERS[corner]["vdd"]
        data = read_table(run(signoff, "duty", corner) / "duty.txt", ["v(pwm)", "v(clk)", "v(control_source)"])
        _, levels, duties, _ = benches.duty_points(data["time"], data["v(pwm)"], data["v(clk)"],
                                                   data["v(control_source)"], vdd)
        parameters, _ = records.load(run(model, "model", corner))
        predicted, _ = records.duty_record(parameters)
        axes.plot(records.CONTROL, predicted, color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(levels, duties, "o", color=COLOURS[corner], fillstyle="none", label=f"{corner}, transistors")
    axes.set_xlabel("follower input ea_inp (V)")
    axes.set_ylabel("duty (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "duty_transfer.png")


def frequency_setting(signoff, model, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in records.CORNERS:
        currents, frequencies = benches.ftrack_points(run(signoff, "ftrack", corner), CORNERS[corner]["vdd"])
        parameters, sweep = records.load(run(model, "model", corner))
        predicted, _ = records.frequency_record(parameters, sweep)
        axes.plot(sweep["ib3_sweep"] * 1e6, predicted / 1e3, color=COLOURS[corner], label=f"{corner}, model")
        axes.plot(currents * 1e6, frequencies / 1e3, "o", color=COLOURS[corner], fillstyle="none",
                  label=f"{corner}, transistors")
    axes.set_xlabel("IB3 (uA)")
    axes.set_ylabel("f (kHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "frequency_setting.png")


def frequency_temperature(signoff, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in records.CORNERS:
        frequencies = benches.fstab_frequencies(run(signoff, "fstab", corner))
        reference = frequencies["1.8", "27"]
        for level, style in (("1.62", ":"), ("1.8", "-"), ("1.98", "--")):
            temperatures = ("-40", "27", "125")
            deviation = [100 * (frequencies[level, t] / reference - 1) for t in temperatures]
            axes.plot([float(t) for t in temperatures], deviation, style, marker="o", color=COLOURS[corner],
                      label=f"{corner}, {level} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f against 1.8 V, 27 C (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    save(figure, out / "frequency_temperature.png")


def ripple(signoff, out, corner="tt"):
    data = benches.read_ripple(run(signoff, "ripple", corner))
    levels = benches.ripple_cycles(data, CORNERS[corner]["vdd"])
    figure, axes = plt.subplots(figsize=SIZE)
    for phase, marker in zip(benches.RIPPLE_PHASES, "osv^"):
        starts = np.concatenate([phases[phase][0] for _, _, phases in levels])
        shifts = np.concatenate([phases[phase][1] - np.mean(clean[1]) for _, clean, phases in levels])
        axes.plot(starts * 1e6, shifts, marker, fillstyle="none", markersize=4, label=f"phase {phase}")
    for limit in (-0.5, 0.5):
        axes.axhline(limit, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("cycle start (us)")
    axes.set_ylabel("duty change from 50 mVpp at 20 MHz (% abs)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "ripple_cycles.png")


def startup(signoff, out, corner="tt"):
    names = ["v(vdd)", "v(vref)", "v(vfs)", "v(xmacro.bias_ok)", "v(clk)", "v(pwm)"]
    data = read_table(run(signoff, "startup", corner) / "startup_together.txt", names)
    figure, rows = plt.subplots(4, 1, figsize=(6.4, 4.8), sharex=True)
    time = data["time"] * 1e6
    rows[0].plot(time, data["v(vdd)"], label="vdd")
    rows[0].plot(time, data["v(vref)"], label="vref")
    rows[0].plot(time, data["v(vfs)"], label="vfs")
    for axes, name, label in ((rows[1], "v(xmacro.bias_ok)", "bias_ok"), (rows[2], "v(clk)", "clk"),
                              (rows[3], "v(pwm)", "pwm")):
        axes.plot(time, data[name], label=label)
    for axes in rows:
        axes.set_ylabel("V")
        axes.legend(fontsize=7, loc="upper left")
        axes.grid(alpha=0.3)
    rows[-1].set_xlabel("time (us)")
    save(figure, out / "startup.png")


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 doc/plots.py SIGNOFF_FOLDER MODEL_FOLDER OUT", file=sys.stderr)
        return 2
    signoff, model, out = (Path(argument) for argument in arguments)
    duty_transfer(signoff, model, out)
    frequency_setting(signoff, model, out)
    frequency_temperature(signoff, out)
    ripple(signoff, out)
    startup(signoff, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

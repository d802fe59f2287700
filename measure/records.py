import re
import statistics
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "pwm_mod.limits.toml"
OWN = LIMITS.with_name("pwm_mod.toml")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
STALLED_KHZ = 500


def printed_figures(run):
    """The 'name = number' lines that a run's deck, post step or command bench printed."""
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        path = run / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                found = FIGURE.match(line)
                if found:
                    figures[found[1]] = float(found[2])
    return figures


def runs_by_corner(folder, bench):
    """Run folders of one bench, grouped by corner, nominal run first."""
    corners = {}
    for run in sorted((folder / "spec" / bench).iterdir()):
        corner, _, sample = run.name.partition("_sample_")
        corners.setdefault(corner, []).append((int(sample) if sample else None, run))
    return {corner: sorted(runs, key=lambda item: -1 if item[0] is None else item[0])
            for corner, runs in corners.items()}


def spread(values):
    if not values:
        return "no value", "", "", ""
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return f"{statistics.mean(values):.2f}", f"{sigma:.2f}", f"{min(values):.2f}", f"{max(values):.2f}"


def table(header, rows):
    lines = [header, *rows]
    widths = [max(len(line[k]) for line in lines) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join([rule, body[0], rule, *body[1:], rule])


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    else:
        text = f"at most {spec['max']:g}"
    return f"{text} {spec.get('unit', '')}".strip()


def macro_spread(folders, low, high):
    """One row a corner of the mid-window run over its samples, and a note for each stalled or missed seed."""
    rows, notes = [], []
    for folder in folders:
        for corner, runs in runs_by_corner(folder, "macro").items():
            samples = [(seed, printed_figures(run)) for seed, run in runs if seed is not None]
            frequencies = [figures["freq_khz"] for _, figures in samples if "freq_khz" in figures]
            duties = [figures["duty_mid_pct"] for _, figures in samples if "duty_mid_pct" in figures]
            stalled = [seed for seed, figures in samples
                       if figures.get("freq_khz", 0) < STALLED_KHZ]
            missed = [(seed, figures["duty_mid_pct"]) for seed, figures in samples
                      if "duty_mid_pct" in figures and not low <= figures["duty_mid_pct"] <= high]
            rows.append([corner, str(len(samples)), *spread(frequencies), *spread(duties),
                         str(len(stalled)), str(len(missed))])
            if stalled:
                notes.append(f"At {corner}, seeds {', '.join(map(str, stalled))} gave no oscillation "
                             f"above {STALLED_KHZ} kHz.")
            if missed:
                listed = ", ".join(f"{seed} ({value:.2f}%)" for seed, value in missed)
                notes.append(f"At {corner}, the duty at mid-window of seeds {listed} lies outside "
                             f"{low:g} to {high:g}%.")
    return rows, notes


def ripple_spread(folders, limit):
    """One row a corner of the ripple run over its samples, and a note for each seed over the limit
    or without a value."""
    rows, notes = [], []
    for folder in folders:
        for corner, runs in runs_by_corner(folder, "ripple").items():
            samples = [(seed, printed_figures(run)) for seed, run in runs if seed is not None]
            shifts = [figures["duty_shift_pct"] for _, figures in samples if "duty_shift_pct" in figures]
            thresholds = [figures["vh_ripple_mv"] for _, figures in samples if "vh_ripple_mv" in figures]
            pedestals = [figures["v0_ripple_mv"] for _, figures in samples if "v0_ripple_mv" in figures]
            missing = [seed for seed, figures in samples if "duty_shift_pct" not in figures]
            over = [(seed, figures["duty_shift_pct"]) for seed, figures in samples
                    if figures.get("duty_shift_pct", 0) > limit]
            rows.append([corner, str(len(samples)), *spread(shifts),
                         f"{max(thresholds):.2f}" if thresholds else "no value",
                         f"{max(pedestals):.2f}" if pedestals else "no value", str(len(over))])
            if missing:
                notes.append(f"At {corner}, seeds {', '.join(map(str, missing))} gave no duty shift.")
            if over:
                listed = ", ".join(f"{seed} ({value:.3f}%)" for seed, value in over)
                notes.append(f"At {corner}, the duty shift of seeds {listed} exceeds {limit:g}%.")
    return rows, notes


def mismatch(run_line, folders):
    limits = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    low, high = limits["function_mismatch"]["min"], limits["function_mismatch"]["max"]
    limit = limits["ripple_duty"]["max"]
    folders = [Path(folder) for folder in folders]

    rows, notes = macro_spread([f for f in folders if (f / "spec" / "macro").is_dir()], low, high)
    header = ["corner", "samples", "f mean", "f sigma", "f min", "f max",
              "D mean", "D sigma", "D min", "D max", "stalled", "D outside"]
    text = ["Mismatch of the whole macro", "===========================", "",
            f"Written by measure/records.py from {run_line}. Seeds 1 upwards are drawn by signoff's "
            "fixed-seed mismatch on every device, with the sawtooth core taken from its extraction. "
            "Frequency f is in kHz and "
            f"duty D at mid-window in %. A run is counted as stalled when clk gave no frequency above "
            f"{STALLED_KHZ} kHz.", "", table(header, rows), ""]
    text += notes or ["Every seed oscillated, and every duty lies within the row's limits."]

    rows, notes = ripple_spread([f for f in folders if (f / "spec" / "ripple").is_dir()], limit)
    if rows:
        header = ["corner", "samples", "shift mean", "shift sigma", "shift min", "shift max",
                  "VH max", "v0 max", "over limit"]
        text += ["", "Supply ripple", "-------------", "",
                 "The ripple bench is run on the same seeds with 50 mVpp at 20 MHz on vdd. The duty shift "
                 "is the worst cycle's change against the clean cycles at its level, in % abs, over three "
                 "control levels and four ripple phases. VH max and v0 max are the largest 20 MHz amplitudes at the "
                 "threshold and the pedestal over the seeds, in mV.", "", table(header, rows), ""]
        text += notes or [f"Every seed's duty shift lies within {limit:g}%."]
    return "\n".join(text) + "\n"


def crossings(run_line, folder, benches):
    own = [{**spec, "name": f"{spec['name']} (own)"} for spec in tomllib.loads(OWN.read_text())["spec"]
           if "samples" not in spec]
    specs = tomllib.loads(LIMITS.read_text())["spec"] + own
    figures = {}
    corners = []
    for bench in benches:
        for corner, runs in runs_by_corner(Path(folder), bench).items():
            if corner not in corners:
                corners.append(corner)
            for seed, run in runs:
                if seed is None:
                    for name, value in printed_figures(run).items():
                        figures[f"{bench}.{name}", corner] = value

    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if bench not in benches or spec.get("corners") == ["tt"]:
            continue
        cells = []
        for corner in corners:
            value = figures.get((spec["figure"], corner))
            if value is None:
                cells.append("no value")
                continue
            met = spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))
            cells.append(f"{value:.4g}" + ("" if met else " (missed)"))
        rows.append([spec["name"], spec["figure"], limit_text(spec), *cells])

    text = ["Crossings of the corners", "========================", "",
            f"Written by measure/records.py from {run_line}. Each crossing takes the slow or fast "
            "process, or a skewed one, at one end of the temperature range with the low supply and the "
            "passives at one end of their spread. One nominal run of each bench is made, with no "
            "mismatch. Rows marked as own are the project's, beside the specification's.", "",
            table(["row", "figure", "limit", *corners], rows), ""]
    return "\n".join(text) + "\n"


def main(arguments):
    if len(arguments) >= 3 and arguments[0] == "mismatch":
        sys.stdout.write(mismatch(arguments[1], arguments[2:]))
        return 0
    if len(arguments) >= 4 and arguments[0] == "crossings":
        sys.stdout.write(crossings(arguments[1], arguments[2], arguments[3:]))
        return 0
    print("usage: python3 -m measure.records mismatch RUN FOLDER... | crossings RUN FOLDER BENCH...",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

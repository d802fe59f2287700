import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import loop, spice
from measure.table import MeasurementError, read_complex, report

# name, vin (None for the reference instance, whose vin is vref)
CASES = [("reference", None), ("vfs_007", 0.07), ("vfs_040", 0.40), ("vfs_060", 0.60)]
VREF = 0.60

DIODE = ("sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 "
         "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0")


def open_loop_copy(netlist):
    """The vtoi subcircuit with the gate of its amplifier's sense input brought out as a port of its own."""
    return spice.regated(netlist, "vtoi", "vtoi_open", ["sense", "sense_loop"],
                                lambda words: "sense_loop" if words[2].lower() == "sense" else None, 1)


def deck(folder, header, netlist):
    lines = ["vtoi loop gain, broken at the amplifier's sense input",
             f'.include "{header}"',
             f'.include "{netlist}"',
             open_loop_copy(netlist),
             "vsupply vdd 0 {vdd}"]

    for name, vin in CASES:
        lines += [f"vreference_{name} reference_source_{name} 0 {VREF}",
                  f"rreference_{name} reference_source_{name} vref_{name} 1k"]
        if vin is None:
            input_node = f"vref_{name}"
        else:
            input_node = f"vin_{name}"
            lines += [f"vsetting_{name} setting_source_{name} 0 {vin}",
                      f"rsetting_{name} setting_source_{name} vin_{name} 1k"]
        lines += [f"x{name} vdd 0 {input_node} vref_{name} iout_{name} sense_{name} loop_{name} vtoi_open",
                  f"xload_{name} iout_{name} iout_{name} 0 0 {DIODE}",
                  f"lbreak_{name} sense_{name} loop_{name} 1T",
                  f"cbreak_{name} loop_{name} source_{name} 1T",
                  f"vloop_{name} source_{name} 0 dc 0 ac 1"]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "ac dec 40 1 1g"]
    lines += [f"let {name} = -v(sense_{name})/v(loop_{name})" for name, _ in CASES]
    lines += [f"wrdata {folder / 'bias_loop.txt'} {' '.join(name for name, _ in CASES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # ngspice can only cut a node at the top level, so a copy of vtoi is written whose amplifier
    # input on sense is a port, closed for DC by an inductor and driven for AC through a capacitor
    path = folder / "bias_loop.sp"
    path.write_text(deck(folder, header, netlist))
    table = folder / "bias_loop.txt"
    table.unlink(missing_ok=True)

    spice.run(path, folder / "bias_loop.log")

    figures = {}
    for name, _ in CASES:
        frequency, gain = read_complex(table, name)
        _, unity, margin = loop.margins(frequency, gain)
        figures[f"pm_deg_{name}"] = margin
        figures[f"unity_mhz_{name}"] = unity / 1e6
    figures["pm_deg"] = min(figures[f"pm_deg_{name}"] for name, _ in CASES)
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"bias_loop: {error}")

"""Type out an xschem schematic and symbol from a cell's device list.

    python3 xschem/draw.py xschem/error_amp.devices

writes xschem/error_amp.sch and xschem/error_amp.sym. A device list holds
one line a port or device, in SPICE order, with the reason for its size
after '#':

    pin vdd inout
    M1 drain gate source body pfet_01v8_lvt W=20 L=2 nf=2  # reason
    R1 minus plus body res_high_po W=1 L=20                # reason
    C1 top bottom cap_mim_m3_1 W=16 L=16 MF=1               # reason
    C2 node vss wire 5f                                    # wire load
"""

import pathlib
import sys

MOS_PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
RESISTOR_PINS = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
CAPACITOR_PINS = {"c0": (0, -30), "c1": (0, 30)}
WIRE_PINS = {"p": (0, -30), "m": (0, 30)}

# the kit symbol's own junction estimate, from W and nf
JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)
PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}
COLUMNS = 6
PITCH_X = 600
PITCH_Y = 260


def parse(path):
    pins, devices = [], []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text, _, note = raw.partition("#")
        fields = text.split()
        if not fields:
            continue
        if fields[0] == "pin":
            if len(fields) != 3 or fields[2] not in PIN_SYMBOLS:
                sys.exit(f"{path}:{number}: a pin needs a name and in, out or inout")
            pins.append((fields[1], fields[2]))
            continue
        devices.append((number, fields, note.strip()))
    if not pins:
        sys.exit(f"{path}: no pins")
    return pins, devices


def parameters(fields, allowed, path, number):
    values = {}
    for field in fields:
        key, equals, value = field.partition("=")
        if not equals or key not in allowed:
            sys.exit(f"{path}:{number}: unexpected parameter {field}")
        values[key] = value
    missing = [key for key in allowed if key not in values]
    if missing:
        sys.exit(f"{path}:{number}: missing {' '.join(missing)}")
    return values


def place(name, fields, number, path):
    if name[0] == "M":
        if len(fields) != 9:
            sys.exit(f"{path}:{number}: a transistor needs four nodes, a model, W, L and nf")
        nodes, model = fields[1:5], fields[5]
        values = parameters(fields[6:], ["W", "L", "nf"], path, number)
        pins = MOS_PINS[model[:4]]
        symbol = f"sky130_fd_pr/{model}.sym"
        attributes = (f"name={name} W={values['W']} L={values['L']} nf={values['nf']} mult=1 "
                      f"{JUNCTIONS} model={model} spiceprefix=X")
        return symbol, dict(zip("DGSB", nodes)), pins, attributes
    if name[0] == "R":
        if len(fields) != 7:
            sys.exit(f"{path}:{number}: a resistor needs three nodes, a model, W and L")
        nodes, model = fields[1:4], fields[4]
        values = parameters(fields[5:], ["W", "L"], path, number)
        attributes = f"name={name} W={values['W']} L={values['L']} model={model} spiceprefix=X mult=1"
        return f"sky130_fd_pr/{model}.sym", dict(zip("MPB", nodes)), RESISTOR_PINS, attributes
    if name[0] == "C" and len(fields) == 5 and fields[3] == "wire":
        attributes = f"name={name} m=1 value={fields[4]}"
        return "devices/capa.sym", dict(zip("pm", fields[1:3])), WIRE_PINS, attributes
    if name[0] == "C":
        if len(fields) != 7:
            sys.exit(f"{path}:{number}: a capacitor needs two nodes, a model, W, L and MF")
        nodes, model = fields[1:3], fields[3]
        values = parameters(fields[4:], ["W", "L", "MF"], path, number)
        attributes = (f"name={name} model={model} W={values['W']} L={values['L']} "
                      f"MF={values['MF']} spiceprefix=X")
        return f"sky130_fd_pr/{model}.sym", dict(zip(["c0", "c1"], nodes)), CAPACITOR_PINS, attributes
    sys.exit(f"{path}:{number}: unknown device {name}")


def schematic(pins, devices, path):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{typed out by xschem/draw.py from {path.name}}} -400 -520 0 0 0.3 0.3 {{}}"]
    for index, (pin, direction) in enumerate(pins):
        lines.append(f"C {{devices/{PIN_SYMBOLS[direction]}.sym}} -400 {-420 + 30 * index} 0 0 "
                     f"{{name=p{index + 1} lab={pin}}}")

    label = 0
    for index, (number, fields, note) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        symbol, nodes, offsets, attributes = place(fields[0], fields, number, path)
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, node in nodes.items():
            dx, dy = offsets[pin]
            label += 1
            flip = 0 if dx < 0 else 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={node}}}")
        if note:
            lines.append(f"T {{{note}}} {x + 70} {y - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol(pins):
    left = [pin for pin in pins if pin[1] == "in"]
    right = [pin for pin in pins if pin[1] != "in"]
    rows = max(len(left), len(right))
    half = 10 * rows + 10
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -80 {-half} 80 {-half} {{}}", f"L 4 -80 {half} 80 {half} {{}}",
             f"L 4 -80 {-half} -80 {half} {{}}", f"L 4 80 {-half} 80 {half} {{}}"]
    # pins keep their listed order, which is the subcircuit's port order
    counts = {-1: 0, 1: 0}
    for pin, direction in pins:
        side = -1 if direction == "in" else 1
        y = -half + 20 + 20 * counts[side]
        counts[side] += 1
        end = 100 * side
        lines.append(f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
        lines.append(f"L 4 {80 * side} {y} {end} {y} {{}}")
        justify = 1 if side > 0 else 0
        lines.append(f"T {{{pin}}} {75 * side} {y - 6} 0 {justify} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -40 {-half - 20} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} -40 {half + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main():
    for argument in sys.argv[1:]:
        path = pathlib.Path(argument)
        pins, devices = parse(path)
        path.with_suffix(".sch").write_text(schematic(pins, devices, path))
        path.with_suffix(".sym").write_text(symbol(pins))


if __name__ == "__main__":
    main()

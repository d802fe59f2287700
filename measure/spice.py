import re
import subprocess

from measure.table import MeasurementError


def regated(netlist, cell, copy, ports, gates, count):
    """A copy of one subcircuit in which the transistors that gates(words) names a new gate for
    get that gate, and the new gate nets become ports; exactly count transistors must be changed."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise MeasurementError(f"{netlist}: no subcircuit {cell}")
    body = found[2].splitlines()

    changed = 0
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0][0] in "xXmM" and "fet" in line:
            gate = gates(words)
            if gate:
                words[2] = gate
                body[index] = " ".join(words)
                changed += 1
    if changed != count:
        raise MeasurementError(f"{netlist}: {changed} transistor gates moved in {cell}, {count} expected")
    return "\n".join([f".subckt {copy} {found[1].strip()} {' '.join(ports)}", *body, ".ends"])


def run(deck, log):
    """Run ngspice in batch on a deck in its own folder; a non-zero exit, an error line or a failed
    measurement is an error."""
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    failed = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "failed" in line.lower()]
    if done.returncode or failed:
        raise MeasurementError(f"ngspice failed, see {log}: {failed[:1]}")
    return text

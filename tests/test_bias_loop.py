import importlib.util
from pathlib import Path

import pytest

from measure.table import MeasurementError

CASES = Path(__file__).parent / "cases" / "vtoi_open"

spec = importlib.util.spec_from_file_location("bias_loop", Path(__file__).parents[1] / "benches" / "bias_loop.py")
bias_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_loop)


def test_open_loop_copy_moves_only_the_amplifier_gate():
    copy = bias_loop.open_loop_copy(CASES / "vtoi.spice").splitlines()
    assert copy[0] == ".subckt vtoi_open vdd vss vin vref iout sense sense_loop"
    assert copy[-1] == ".ends"
    gates = {line.split()[0]: line.split()[2] for line in copy if line.startswith("XM")}
    assert gates == {"XM1": "vin", "XM2": "sense_loop", "XM3": "gate"}
    assert any(line.startswith("R1 sense vss") for line in copy)


def test_open_loop_copy_refuses_two_gates_on_sense():
    with pytest.raises(MeasurementError):
        bias_loop.open_loop_copy(CASES / "vtoi_two_gates.spice")


def test_open_loop_copy_refuses_a_netlist_without_vtoi(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt bias_bank vdd vss\n.ends\n")
    with pytest.raises(MeasurementError):
        bias_loop.open_loop_copy(other)

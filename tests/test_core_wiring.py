import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import core_wiring  # noqa: E402

NETLIST = """* two subcircuits, extracted by Magic
.subckt other A B
C0 A B 1p
.ends
.subckt ldo_core VIN OUT1 GND
X0 OUT1 VIN GND GND sg13_hv_nmos w=1u l=1u
C0 OUT1 GND 10f
Cw1 OUT1 VIN 2.5e-15
c2 VIN GND 1e-12
C3 OUT1 OUT1 4f
.ends
"""


def test_subcircuit_reads_its_own_ports_and_capacitors(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    ports, capacitors = core_wiring.subcircuit(path, "ldo_core")
    assert ports == ["VIN", "OUT1", "GND"]
    assert len(capacitors) == 4
    assert capacitors[1] == ("OUT1", "VIN", pytest.approx(2.5e-15))


def test_total_counts_coupling_once_and_skips_a_net_to_itself(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    _, capacitors = core_wiring.subcircuit(path, "ldo_core")
    assert core_wiring.total(capacitors, "OUT1") == pytest.approx(12.5e-15)
    assert core_wiring.total(capacitors, "VIN") == pytest.approx(1.0025e-12)


def test_value_reads_magic_and_spice_units():
    assert core_wiring.value("3.3e-16") == pytest.approx(3.3e-16)
    assert core_wiring.value("20f") == pytest.approx(20e-15)
    assert core_wiring.value("1.5p") == pytest.approx(1.5e-12)


def test_instances_map_every_leaf_port_to_a_core_net():
    found = core_wiring.instances()
    assert set(found) == {"ota", "stage2", "pass", "comparator", "calsw"}
    assert found["comparator"]["OUT1"] == "OUT1"
    assert found["calsw"]["FBD"] == "FBD"

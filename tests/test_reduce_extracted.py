# Extracted netlist reduction tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "reduce_extracted.py"

NETLIST = """* cell, extracted by Magic
.subckt cell VDD VSS a b
X0 a b VSS rsil l=10u w=0.5u
C0 a VSS 2e-15
C1 a b 4e-16
C2 b VDD 3e-16
C3 a b 1.5e-15
.ends cell
"""


SCHEMATIC = """* cell
.subckt cell VDD VSS a b
XR1 a b VSS rsil w=0.5u l=10u
.ends cell
"""


def run(tmp_path, text, *options, schematic=SCHEMATIC):
    source = tmp_path / "cell.spice"
    target = tmp_path / "cell_reduced.spice"
    drawn = tmp_path / "cell_schematic.spice"
    source.write_text(text)
    drawn.write_text(schematic)
    print(f"reducing {source}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target), "--schematic", str(drawn),
                             *options], capture_output=True, text=True)
    return result, target


def capacitors(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith("C"):
            found[(fields[1], fields[2])] = found.get((fields[1], fields[2]), 0.0) + float(fields[3])
    return found


def test_small_couplings_go_to_ground_at_both_nets(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    found = capacitors(target)
    assert found[("a", "VSS")] == pytest.approx(2e-15 + 4e-16)
    assert found[("b", "VSS")] == pytest.approx(4e-16 + 3e-16)
    assert found[("VDD", "VSS")] == pytest.approx(3e-16)
    assert found[("a", "b")] == pytest.approx(1.5e-15)
    assert "2 couplings lumped" in result.stdout


def test_devices_and_ports_are_kept(tmp_path):
    result, target = run(tmp_path, NETLIST)
    text = target.read_text()
    assert text.splitlines()[0] == "* cell, extracted by Magic"
    assert ".subckt cell VDD VSS a b" in text
    assert "X0 a b VSS rsil l=10u w=0.5u" in text
    assert text.rstrip().endswith(".ends cell")


def test_threshold_option(tmp_path):
    result, target = run(tmp_path, NETLIST, "--threshold", "1e-16")
    assert result.returncode == 0, result.stderr
    assert capacitors(target)[("a", "b")] == pytest.approx(4e-16 + 1.5e-15)


def test_netlist_without_end_fails(tmp_path):
    result, _ = run(tmp_path, NETLIST.replace(".ends cell\n", ""))
    assert result.returncode != 0
    assert "no .ends" in result.stderr


SERPENTINE = """* cell, extracted by Magic
.subckt cell VDD VSS a b
X1 a n1 VSS rsil l=4u w=0.5u
X2 n1 n2 VSS rsil l=4u w=0.5u
X3 n2 b VSS rsil l=2u w=0.5u
C0 n1 VSS 2e-16
C1 n2 VSS 2e-16
C2 n1 a 4e-16
.ends cell
"""


def resistors(path):
    return [line.split() for line in path.read_text().splitlines() if "rsil" in line]


def test_series_legs_merge_into_one_resistor(tmp_path):
    result, target = run(tmp_path, SERPENTINE)
    assert result.returncode == 0, result.stderr
    found = resistors(target)
    assert len(found) == 1
    assert {found[0][1], found[0][2]} == {"a", "b"}
    assert found[0][5] == "l=10u"
    assert "2 inner resistor nets merged" in result.stdout


def test_merged_nets_keep_their_capacitance(tmp_path):
    result, target = run(tmp_path, SERPENTINE)
    found = capacitors(target)
    total = sum(value for (net_a, net_b), value in found.items() if "VSS" in (net_a, net_b))
    assert total == pytest.approx(2e-16 + 2e-16 + 2 * 4e-16)
    assert not any("n1" in nets or "n2" in nets for nets in found)


def test_named_nets_and_couplings_stop_a_merge(tmp_path):
    named = SCHEMATIC.replace("XR1 a b VSS rsil w=0.5u l=10u", "XR1 a n2 VSS rsil w=0.5u l=8u\nXR2 n2 b VSS rsil w=0.5u l=2u")
    result, target = run(tmp_path, SERPENTINE.replace("C2 n1 a 4e-16", "C2 n1 a 2e-15"), schematic=named)
    assert result.returncode == 0, result.stderr
    assert len(resistors(target)) == 3


def test_different_widths_do_not_merge(tmp_path):
    result, target = run(tmp_path, SERPENTINE.replace("X3 n2 b VSS rsil l=2u w=0.5u", "X3 n2 b VSS rsil l=2u w=1u"))
    assert len(resistors(target)) == 2

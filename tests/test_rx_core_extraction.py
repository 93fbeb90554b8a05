import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "rx_core_extraction.py"
WELLS = [("tub1", "body1"), ("tub2", "body2"), ("tub_shunt", "body_shunt")]


def netlist(plate_cap):
    lines = [".subckt rx_core a b rx vss tub1 tub2 tub_shunt body1 body2 body_shunt"]
    for k, (tub, body) in enumerate(WELLS):
        lines += [f"Cw{2 * k} {tub} vss 3e-13", f"Cw{2 * k + 1} {body} {tub} 3e-13",
                  f"X{k} a g{k} b {body} sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=8 l=0.5",
                  f"XR{k} g{k} {tub} vss sky130_fd_pr__res_high_po w=0.35 l=33"]
    lines += ["XC1 b rx sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
              "XC2 b rx sky130_fd_pr__cap_mim_m3_1 l=30 w=30"]
    if plate_cap is not None:
        lines.append(f"Cw20 rx b {plate_cap}")
    return "\n".join(lines + [".ends"]) + "\n"


def run(tmp_path, plate_cap):
    source = tmp_path / "magic.spice"
    source.write_text(netlist(plate_cap))
    out = tmp_path / "own.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(out)],
                            capture_output=True, text=True)
    return result, out


def test_mim_overlap_found_and_kept(tmp_path):
    # two 30 um units: 2 x 79.0 fF of overlap, inside the 200 fF between the plates
    result, out = run(tmp_path, 200e-15)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "* MIM overlap kept, b to rx: 158.0 fF" in text
    assert "Cw20 rx b 2e-13" in text
    assert "\nCw0 tub1 vss" not in text


@pytest.mark.parametrize("plate_cap", [None, 150e-15])
def test_missing_overlap_fails(tmp_path, plate_cap):
    result, _ = run(tmp_path, plate_cap)
    assert result.returncode != 0
    assert "MIM overlap not found" in result.stderr


def test_well_capacitor_is_the_largest(tmp_path):
    source = tmp_path / "magic.spice"
    text = netlist(200e-15).replace(".ends", "Cw30 tub1 vss 1e-16\n.ends")
    source.write_text(text)
    out = tmp_path / "own.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert "* removed: Cw0 tub1 vss 3e-13" in lines
    assert "Cw30 tub1 vss 1e-16" in lines and "Cw0 tub1 vss 3e-13" not in lines
    # a second capacitor as large as the well's is not a coupling: the script stops
    source.write_text(netlist(200e-15).replace(".ends", "Cw30 tub1 vss 2e-13\n.ends"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def split(text):
    """the netlist as a resistance extraction gives it: tub1's and b's nets in two pieces each"""
    text = text.replace("Cw0 tub1 vss 3e-13", "Cw0 tub1__p1 vss 1.5e-13\nCw40 tub1__p2 vss 1.5e-13\n"
                        "Rw0 tub1__p1 tub1 0.1\nRw1 tub1__p2 tub1 0.1")
    text = text.replace("XC2 b rx", "XC2 b__p1 rx")
    return text.replace(".ends", "Rw2 b__p1 b 0.05\n.ends")


def test_resistance_extraction_pieces(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text(split(netlist(200e-15)).replace("Cw20 rx b 2e-13", "Cw20 rx b 1e-13\nCw21 rx b__p1 1e-13"))
    out = tmp_path / "own.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "* removed: Cw0 tub1__p1 vss 1.5e-13" in text and "* removed: Cw40 tub1__p2 vss 1.5e-13" in text
    assert "* MIM overlap kept, b to rx: 158.0 fF" in text
    assert "Rw2 b__p1 b 0.05" in text


def test_piece_without_wire_to_a_device_fails(tmp_path):
    source = tmp_path / "magic.spice"
    text = split(netlist(200e-15)).replace("Rw1 tub1__p2 tub1 0.1", "")
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(tmp_path / "own.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "only capacitors: tub1" in result.stderr

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
from merge_fingers import NetlistError, main, merge, spice_number  # noqa: E402


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_of_one_device_merge(cases):
    with open(os.path.join(cases, "extracted_fingers.spice")) as handle:
        merged, fingers, count = merge(handle.read().splitlines())
    assert (fingers, count) == (5, 3)
    first, second, varactor = [line for line in devices(merged) if "nfet" in line[5]]
    assert first[:5] == ["X0", "TANKP", "TANKN", "TAIL", "VSS"]
    assert "w=10" in first and "nf=2" in first
    # X1 runs the other way, so its source area counts as drain area
    assert "ad=3.6" in first and "as=1.8" in first
    assert "w=5" in second and "nf=1" in second and second[1] == "TANKN"
    assert "w=8" in varactor and "l=0.35" in varactor and "nf=2" in varactor


def test_other_lines_stay(cases):
    with open(os.path.join(cases, "extracted_fingers.spice")) as handle:
        merged, _, _ = merge(handle.read().splitlines())
    assert "Cw0 TANKP VSS 1.5e-15" in merged
    assert any(line.startswith("X5 TANKP GP sky130_fd_pr__cap_mim_m3_1") for line in merged)


def test_garbled_line_fails(cases):
    with open(os.path.join(cases, "extracted_garbled.spice")) as handle:
        with pytest.raises(NetlistError):
            merge(handle.read().splitlines())


def test_missing_or_empty_input_fails(cases, tmp_path):
    assert main([os.path.join(cases, "no_such_netlist.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert main([str(empty), str(tmp_path / "out.spice")]) == 1


def test_spice_suffixes():
    assert spice_number("1.6731k") == pytest.approx(1673.1)
    assert spice_number("2MEG") == pytest.approx(2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("-4.5e-1") == pytest.approx(-0.45)
    with pytest.raises(ValueError):
        spice_number("1.2x")

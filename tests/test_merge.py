import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
from merge_fingers import NetlistError, join_strings, main, merge, spice_number  # noqa: E402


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


def joined(cases):
    with open(os.path.join(cases, "extracted_string.spice")) as handle:
        return join_strings(handle.read().splitlines())


def resistors(lines):
    return {tuple(sorted(line.split()[1:3])): line.split()[-1] for line in lines
            if line.startswith("X") and "res_high_po" in line}


def capacitors(lines):
    return {tuple(sorted(line.split()[1:3])): spice_number(line.split()[3]) for line in lines
            if line.startswith("C")}


def test_string_units_join_between_taps(cases):
    lines, units, count = joined(cases)
    assert (units, count) == (5, 2)
    found = resistors(lines)
    assert found[("VDD", "tap")] == "l=30"
    assert found[("VSS", "tap")] == "l=20"


def test_inner_capacitance_goes_to_the_ends_by_place(cases):
    found = capacitors(joined(cases)[0])
    assert found[("VDD", "VSS")] == pytest.approx(4e-15 * 2 / 3)
    assert found[("VSS", "tap")] == pytest.approx(1e-15 + 4e-15 / 3 + 2e-15 / 2)
    assert found[("VDD", "tap")] == pytest.approx(3e-15 * 2 / 3)
    assert not any("a" in pair or "b" in pair or "c" in pair for pair in found)


def test_units_near_the_tank_or_unlike_stay(cases):
    found = resistors(joined(cases)[0])
    # d couples to TANKP, and e joins units of two lengths
    assert found[("OUT", "d")] == "l=18" and found[("TANKP", "d")] == "l=18"
    assert found[("OUT", "e")] == "l=18" and found[("VSS", "e")] == "l=20"


def test_resistor_line_without_its_nets_fails():
    with pytest.raises(NetlistError):
        join_strings([".subckt s A B", "X0 A sky130_fd_pr__res_high_po_0p35 l=10", ".ends s"])


def test_radio_nets_are_the_callers(cases):
    # with INDP as the only net at the carrier, d no longer couples to one and its run joins
    with open(os.path.join(cases, "extracted_string.spice")) as handle:
        lines, _, _ = join_strings(handle.read().splitlines(), ("INDP",))
    assert resistors(lines)[("OUT", "TANKP")] == "l=36"

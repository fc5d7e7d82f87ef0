import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sdadc.netlist import (  # noqa: E402
    NetlistError,
    cmim_capacitance,
    integ1_capacitors,
    integ2_capacitors,
    spice_number,
)

CASES = Path(__file__).resolve().parent / "cases" / "model"
UNIT = 151.6e-15  # 10 um x 10 um: 150 fF of area and 1.6 fF of perimeter
FF = 1e-15


def case(name):
    return (CASES / name).read_text()


def test_unit_capacitance():
    assert cmim_capacitance(10, 10) == pytest.approx(UNIT, rel=1e-12)
    assert cmim_capacitance(8, 8) == pytest.approx(96e-15 + 1.28e-15, rel=1e-12)


def test_spice_numbers():
    assert spice_number("0.03735f") == pytest.approx(3.735e-17)
    assert spice_number("10u") == pytest.approx(1e-5)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("2.5e-15") == pytest.approx(2.5e-15)
    with pytest.raises(NetlistError):
        spice_number("f10")


# integ1, schematic form

def test_schematic_integ1():
    found = integ1_capacitors(case("integ1_schematic.spice"))
    for side in "pn":
        assert found.cs1[side] == pytest.approx(4 * UNIT, rel=1e-9)
        assert found.ci1[side] == pytest.approx(16 * UNIT, rel=1e-9)
    # wire loads on the summing node and on the Cs1 summing plate, not on the input plate
    assert found.cp1["p"] == pytest.approx(25 * FF, rel=1e-9)
    assert found.cp1["n"] == pytest.approx(30 * FF, rel=1e-9)
    assert found.dummies == 0
    # the CMFB sense capacitors sit one level down, in the cmfb instance
    assert found.sense == "cmc"


def test_schematic_integ1_needs_its_cmfb():
    text = case("integ1_schematic.spice").replace("XC3 outn cmc", "XC3 outn cmd")
    with pytest.raises(NetlistError, match="2 summing nodes on outp"):
        integ1_capacitors(text)


# integ1, extracted form

def test_extracted_integ1():
    found = integ1_capacitors(case("integ1_extracted.spice"))
    # own input plate adds to Cs1, the other side's counts against it
    assert found.cs1["p"] == pytest.approx(4 * UNIT + 6 * FF - 2 * FF, rel=1e-9)
    assert found.cs1["n"] == pytest.approx(4 * UNIT, rel=1e-9)
    # own output adds to Ci1, the other output counts against it
    assert found.ci1["p"] == pytest.approx(16 * UNIT + 18 * FF - 4 * FF, rel=1e-9)
    assert found.ci1["n"] == pytest.approx(16 * UNIT, rel=1e-9)
    # ground 40f, the other summing node 10f twice, VCMI 3f; the p2-joined pair is left out
    assert found.cp1["p"] == pytest.approx(63 * FF, rel=1e-9)
    assert found.cp1["n"] == pytest.approx(50.5 * FF, rel=1e-9)
    assert found.dummies == 6
    assert found.summing == {"p": "a_2162_417906#", "n": "a_1362_417906#"}
    assert found.sense == "a_6258_415256#"


@pytest.mark.parametrize("name, message", [
    ("integ1_cs1_short.spice", "3 units on side p, 4 units on side n"),
    ("integ1_stray_unit.spice", "no loop capacitor"),
    ("integ1_no_value.spice", "cannot read"),
    ("integ1_no_switch.spice", "p2 switches"),
    ("integ1_odd_ci1.spice", "not a unit"),
])
def test_integ1_faults(name, message):
    with pytest.raises(NetlistError, match=message):
        integ1_capacitors(case(name))


def test_missing_subcircuit():
    with pytest.raises(NetlistError, match="no subcircuit integ1"):
        integ1_capacitors(case("integ2_schematic.spice"))


def test_unterminated_subcircuit():
    text = case("integ1_schematic.spice").replace(".ends integ1", "")
    with pytest.raises(NetlistError, match="no .ends"):
        integ1_capacitors(text)


# integ2

def test_schematic_integ2():
    found = integ2_capacitors(case("integ2_schematic.spice"))
    for side in "pn":
        assert found.cs2[side] == pytest.approx(2 * UNIT, rel=1e-9)
        assert found.ca2[side] == pytest.approx(UNIT, rel=1e-9)
        assert found.ci2[side] == pytest.approx(4 * UNIT, rel=1e-9)
    assert found.cp2["p"] == pytest.approx(10 * FF, rel=1e-9)
    assert found.cp2["n"] == pytest.approx(15 * FF, rel=1e-9)
    assert found.summing == {"p": "sump", "n": "sumn"}
    assert found.sense == "cmc"
    assert found.units == {"cs2": 2, "ca2": 1, "ci2": 4}


def test_integ2_unit_counts_follow_the_netlist():
    """A symmetric change of a capacitor's units is read as drawn and reaches the model."""
    text = case("integ2_schematic.spice")
    anchor = "xcs2n0 sn in cap_cmim w=10u l=10u\n"
    assert anchor in text
    extra = "xcs2p9 sp ip cap_cmim w=10u l=10u\nxcs2n9 sn in cap_cmim w=10u l=10u\n"
    found = integ2_capacitors(text.replace(anchor, anchor + extra))
    assert found.units["cs2"] == 3
    for side in "pn":
        assert found.cs2[side] == pytest.approx(3 * UNIT, rel=1e-9)


def test_integ2_roles_need_their_switches():
    text = case("integ2_schematic.spice").replace("xsdpp ap  vref", "xsdpp ap  vcmo")
    text = text.replace("xsdnp ap  vss  dn", "xsdnp ap  vcmo dn")
    with pytest.raises(NetlistError, match="not one switched"):
        integ2_capacitors(text)

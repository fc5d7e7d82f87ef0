import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sdadc.netlist import NetlistError, analyse, find_subcircuit, wiring_capacitance  # noqa: E402

EXTRACTED = ROOT / "build" / "layout" / "integ1.pex.spice"
CASES = Path(__file__).resolve().parent / "cases" / "balance"
TOLERANCE = 1e-15
FF = 1e-15

# The DAC switches are crosswise in the schematic: inp takes vref through dp and
# vss through dn, and inn the reverse. Side n's mirror image of a dp line is
# therefore a dn line.
MIRROR = {
    "sp": "sn", "sump": "sumn", "inp": "inn", "outp": "outn",
    "dp": "dn", "dpb": "dnb",
}
MIRROR.update({n: p for p, n in list(MIRROR.items())})
CONTROLS = ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db",
            "dp", "dpb", "dn", "dnb", "rst", "rstb")
OTHER_SIDE = {"sp": ("sn", "sumn", "inn", "outn"), "sump": ("sumn", "sn", "inn", "outn")}


def mirror(net):
    return MIRROR.get(net, net)


def comparisons():
    """(name, net of side p, its far nets or None for all, whether a capacitor must be there)."""
    found = []
    for net in ("sp", "sump"):
        found.append((f"{net} total", net, None, True))
        found.append((f"{net} to side n", net, OTHER_SIDE[net], True))
        found.append((f"{net} to vbn", net, ("vbn",), True))
        found.append((f"{net} to outp", net, ("outp",), True))
        found.append((f"{net} to outn", net, ("outn",), True))
        for line in CONTROLS:
            found.append((f"{net} to {line}", net, (line,), False))
    return found


NAMES = [name for name, *_ in comparisons()]


def wiring(text):
    """Wiring capacitance between pairs of nets, with the loop nets named by their role."""
    subckt, library = find_subcircuit(text, "integ1")
    found = analyse(subckt, library)
    roles = {}
    for side, parts in found.sides.items():
        if len(parts.groups) != 1:
            raise NetlistError(f"side {side}: Cs1 has {len(parts.groups)} input plates")
        (plate,) = parts.groups
        roles[parts.summing] = f"sum{side}"
        roles[parts.plate] = f"s{side}"
        roles[plate] = f"in{side}"
    between = defaultdict(float)
    for element in subckt.elements:
        value = wiring_capacitance(element)
        if value is None or element.nets[0] == element.nets[1]:
            continue
        first, second = (roles.get(net, net) for net in element.nets)
        between[first, second] += value
        between[second, first] += value
    missing = [line for line in CONTROLS if line not in subckt.ports]
    if missing:
        raise NetlistError(f"integ1 has no port {', '.join(missing)}")
    return between


def side_by_side(between):
    """Each comparison's name with its figure on side p and on side n."""
    found = {}
    for name, net, far, required in comparisons():
        if far is None:
            values = [sum(value for (near, _), value in between.items() if near == side)
                      for side in (net, mirror(net))]
        else:
            values = [sum(between.get((net, other), 0.0) for other in far),
                      sum(between.get((mirror(net), mirror(other)), 0.0) for other in far)]
        if required and min(values) <= 0.0:
            raise NetlistError(f"{name}: no wiring capacitor on side "
                               f"{'p' if values[0] <= 0.0 else 'n'}")
        found[name] = values
    return found


def unbalanced(text):
    found = side_by_side(wiring(text))
    return {name: values for name, values in found.items()
            if abs(values[0] - values[1]) > TOLERANCE}


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing; run make layout")
    return side_by_side(wiring(EXTRACTED.read_text()))


@pytest.mark.parametrize("name", NAMES)
def test_drawn_sides_match(extracted, name):
    p_side, n_side = extracted[name]
    assert abs(p_side - n_side) <= TOLERANCE, \
        f"{name}: {p_side / FF:.2f} fF on side p, {n_side / FF:.2f} fF on side n"


# the comparison itself

def case(name):
    return (CASES / name).read_text()


def test_balanced_case_passes():
    assert unbalanced(case("integ1_balanced.spice")) == {}


def test_imbalance_of_two_femtofarads_fails():
    found = unbalanced(case("integ1_p1b_imbalance.spice"))
    assert set(found) == {"sp total", "sp to p1b"}
    assert found["sp to p1b"] == pytest.approx([1.2 * FF, 3.2 * FF])


def test_dp_of_side_p_is_compared_with_dn_of_side_n():
    text = case("integ1_balanced.spice").replace("C16 a_60_40# dp", "C16 a_60_40# dn")
    assert set(unbalanced(text)) == {"sp to dp", "sp to dn"}


def test_missing_capacitor_fails():
    text = case("integ1_balanced.spice").replace("C12 a_60_40# vbn 0.1f\n", "")
    with pytest.raises(NetlistError, match="sp to vbn: no wiring capacitor on side n"):
        unbalanced(text)


def test_missing_control_port_fails():
    text = case("integ1_balanced.spice").replace(" rst rstb", "")
    with pytest.raises(NetlistError, match="no port rst, rstb"):
        unbalanced(text)

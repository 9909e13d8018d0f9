import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import int1  # noqa: E402

db = int1.db
TECH = (ROOT / "tests" / "cases" / "wirecap.tech").read_text()


def region(*boxes):
    return db.Region([db.Box(*(int1.um(v) for v in b)) for b in boxes])


@pytest.fixture
def coefficient():
    return int1.coefficients(TECH)


def test_straight_wire_is_area_and_perimeter(coefficient):
    # 10 um x 0.4 um of m3: 4 um^2 and 20.8 um
    wire = {int1.L_M3: region((0, 0, 10, 0.4))}
    expected = (4 * 12.37 + 20.8 * 40.99) * 1e-3
    assert int1.capacitance(wire, {}, coefficient) == pytest.approx(expected, rel=1e-6)


def test_crossing_adds_its_overlap(coefficient):
    wire = {int1.L_M3: region((0, 0, 10, 0.4))}
    alone = int1.capacitance(wire, {}, coefficient)
    crossed = int1.capacitance(wire, {int1.L_M2: region((5, -2, 5.3, 2))}, coefficient)
    assert crossed - alone == pytest.approx(0.12 * (86.19 - 12.37) * 1e-3, rel=1e-6)

    # m4 over an m3 column counts both ways, once for each net
    upper = int1.capacitance({int1.L_M4: region((0, 0, 10, 0.4))}, {int1.L_M3: region((5, -2, 5.4, 2))}, coefficient)
    lower = int1.capacitance({int1.L_M3: region((5, -2, 5.4, 2))}, {int1.L_M4: region((0, 0, 10, 0.4))}, coefficient)
    upper_alone = int1.capacitance({int1.L_M4: region((0, 0, 10, 0.4))}, {}, coefficient)
    lower_alone = int1.capacitance({int1.L_M3: region((5, -2, 5.4, 2))}, {}, coefficient)
    assert upper - upper_alone == pytest.approx(0.16 * (84.03 - 8.42) * 1e-3, rel=1e-6)
    assert lower - lower_alone == pytest.approx(0.16 * 84.03 * 1e-3, rel=1e-6)


def test_parallel_neighbour_couples(coefficient):
    # 0.4 um gap over 10 um: 74 aF um / (0.4 + 0.4) um a micron, and half the facing fringe shielded
    wire = {int1.L_M3: region((0, 0, 10, 0.4))}
    alone = int1.capacitance(wire, {}, coefficient)
    near = int1.capacitance(wire, {int1.L_M3: region((0, 0.8, 10, 1.2))}, coefficient)
    assert near - alone == pytest.approx((74 * 10 / 0.8 - 5 * 40.99) * 1e-3, rel=1e-6)
    far = int1.capacitance(wire, {int1.L_M3: region((0, 3, 10, 3.4))}, coefficient)
    assert far == pytest.approx(alone, rel=1e-9)


def test_missing_coefficient_fails():
    text = "\n".join(line for line in TECH.splitlines() if "allm4 metal4 allm3 metal3" not in line)
    with pytest.raises(ValueError, match="defaultoverlap of allm4 metal4 allm3 metal3"):
        int1.coefficients(text)


def test_sidewall_and_overlap_are_read():
    values = int1.coefficients(TECH)
    assert values[int1.L_M3]["sidewall"] == (74.0, 0.40)
    assert values[int1.L_M4]["overlap"][int1.L_M3] == 84.03

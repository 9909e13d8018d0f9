import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import draw  # noqa: E402

db = draw.db
TECH = (ROOT / "tests" / "cases" / "wirecap.tech").read_text()


def region(*boxes):
    return db.Region([db.Box(*(draw.um(v) for v in b)) for b in boxes])


@pytest.fixture
def coefficient():
    return draw.coefficients(TECH)


def test_straight_wire_is_area_and_perimeter(coefficient):
    # 10 um x 0.4 um of m3: 4 um^2 and 20.8 um
    wire = {draw.L_M3: region((0, 0, 10, 0.4))}
    expected = (4 * 12.37 + 20.8 * 40.99) * 1e-3
    assert draw.capacitance(wire, {}, coefficient) == pytest.approx(expected, rel=1e-6)


def test_crossing_adds_its_overlap(coefficient):
    wire = {draw.L_M3: region((0, 0, 10, 0.4))}
    alone = draw.capacitance(wire, {}, coefficient)
    crossed = draw.capacitance(wire, {draw.L_M2: region((5, -2, 5.3, 2))}, coefficient)
    assert crossed - alone == pytest.approx(0.12 * (86.19 - 12.37) * 1e-3, rel=1e-6)

    # m4 over an m3 column counts both ways, once for each net
    upper = draw.capacitance({draw.L_M4: region((0, 0, 10, 0.4))}, {draw.L_M3: region((5, -2, 5.4, 2))}, coefficient)
    lower = draw.capacitance({draw.L_M3: region((5, -2, 5.4, 2))}, {draw.L_M4: region((0, 0, 10, 0.4))}, coefficient)
    upper_alone = draw.capacitance({draw.L_M4: region((0, 0, 10, 0.4))}, {}, coefficient)
    lower_alone = draw.capacitance({draw.L_M3: region((5, -2, 5.4, 2))}, {}, coefficient)
    assert upper - upper_alone == pytest.approx(0.16 * (84.03 - 8.42) * 1e-3, rel=1e-6)
    assert lower - lower_alone == pytest.approx(0.16 * 84.03 * 1e-3, rel=1e-6)


def test_parallel_neighbour_couples(coefficient):
    # 0.4 um gap over 10 um: 74 aF um / (0.4 + 0.4) um a micron, and half the facing fringe shielded
    wire = {draw.L_M3: region((0, 0, 10, 0.4))}
    alone = draw.capacitance(wire, {}, coefficient)
    near = draw.capacitance(wire, {draw.L_M3: region((0, 0.8, 10, 1.2))}, coefficient)
    assert near - alone == pytest.approx((74 * 10 / 0.8 - 5 * 40.99) * 1e-3, rel=1e-6)
    far = draw.capacitance(wire, {draw.L_M3: region((0, 3, 10, 3.4))}, coefficient)
    assert far == pytest.approx(alone, rel=1e-9)


def test_missing_coefficient_fails():
    text = "\n".join(line for line in TECH.splitlines() if "allm4 metal4 allm3 metal3" not in line)
    with pytest.raises(ValueError, match="defaultoverlap of allm4 metal4 allm3 metal3"):
        draw.coefficients(text)


def test_sidewall_and_overlap_are_read():
    values = draw.coefficients(TECH)
    assert values[draw.L_M3]["sidewall"] == (74.0, 0.40)
    assert values[draw.L_M4]["overlap"][draw.L_M3] == 84.03

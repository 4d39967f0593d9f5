import random
import subprocess
import sys

import klayout.db as db
import pytest

from tuttle.layout import ACTIV, CONT, METAL1, PSD, ROLE_PROPERTY
from tuttle.layout.checks import LayoutCheckError, main, run_checks

ROLES = {"A": "quad_a", "B": "quad_b", "P": "pair", "D": "dummy", "T": "tail"}
PREFIXES = {"A": "XQ", "B": "XQ", "P": "XP", "D": "XD", "T": "XT"}
UNIT_UM = 0.2
PITCH_UM = 0.4


def quad(rows=("DABBAD", "DBAABD"), pitch_y=PITCH_UM, shift_a=(0.0, 0.0)):
    placements = []
    for row_number, row in enumerate(rows):
        for column, code in enumerate(row):
            if code == ".":
                continue
            x = column * PITCH_UM
            y = row_number * pitch_y
            if code == "A":
                x += shift_a[0]
                y += shift_a[1]
            placements.append((code, x, y))
    return placements


def pair(y=1.2):
    return [("P", 0.8, y), ("P", 1.2, y)]


def build(path, placements, ring="full", outside=(), untagged=(), unit_cells=None, cell_name="doubler_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    activ = layout.layer(*ACTIV)
    psd = layout.layer(*PSD)

    # device stand-ins centred on their placement point
    unit = layout.create_cell("unit")
    unit.shapes(activ).insert(db.DBox(-UNIT_UM / 2, -UNIT_UM / 2, UNIT_UM / 2, UNIT_UM / 2))
    cells = {code: unit for code in ROLES}
    for code, size in (unit_cells or {}).items():
        cells[code] = layout.create_cell(f"unit_{code}")
        cells[code].shapes(activ).insert(db.DBox(-size / 2, -size / 2, size / 2, size / 2))

    counts = {}
    for code, x, y in list(placements) + list(outside):
        prefix = PREFIXES[code]
        counts[prefix] = counts.get(prefix, 0) + 1
        properties = layout.properties_id({ROLE_PROPERTY: ROLES[code], 2: f"{prefix}{counts[prefix]}"})
        array = db.DCellInstArray(cells[code].cell_index(), db.DTrans(db.DVector(x, y)))
        top.insert(array, properties)
    for x, y in untagged:
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))

    # ptap ring 0.5 um clear of the placements, leaving out those in outside
    if ring:
        inner = db.DBox()
        for _, x, y in placements:
            inner += db.DPoint(x, y)
        inner = inner.enlarged(UNIT_UM / 2 + 0.5, UNIT_UM / 2 + 0.5)
        shape = db.Region(inner.enlarged(0.3, 0.3).to_itype(layout.dbu))
        shape -= db.Region(inner.to_itype(layout.dbu))
        if ring == "gap":
            slot = db.DBox(inner.right - 0.1, inner.center().y - 0.2, inner.right + 0.4, inner.center().y + 0.2)
            shape -= db.Region(slot.to_itype(layout.dbu))
        top.shapes(activ).insert(shape)
        if ring != "activ":
            top.shapes(psd).insert(shape)
        if ring in ("full", "gap"):
            top.shapes(layout.layer(*METAL1)).insert(shape)
            middle = inner.enlarged(0.15, 0.15)
            centre = inner.center()
            for x, y in ((middle.left, centre.y + 0.4), (middle.right, centre.y + 0.4),
                         (centre.x, middle.bottom), (centre.x, middle.top)):
                top.shapes(layout.layer(*CONT)).insert(db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))

    layout.write(str(path))
    return path


def results(path, **options):
    return {result.name: result for result in run_checks(path, **options)}


def base():
    return quad() + pair()


# guard ring

def test_complete_ring_passes(tmp_path):
    checks = results(build(tmp_path / "core.gds", base()))
    assert checks["guard_ring"].passed, checks["guard_ring"].reason
    assert checks["centroid"].passed, checks["centroid"].reason


@pytest.mark.parametrize("ring", [None, "activ"])
def test_missing_ring_fails(tmp_path, ring):
    check = results(build(tmp_path / "core.gds", base(), ring=ring))["guard_ring"]
    assert not check.passed
    assert "no ptap" in check.reason


def test_ring_with_gap_fails(tmp_path):
    check = results(build(tmp_path / "core.gds", base(), ring="gap"))["guard_ring"]
    assert not check.passed
    assert "no closed ptap ring" in check.reason


def test_pair_outside_ring_fails(tmp_path):
    check = results(build(tmp_path / "core.gds", base(), outside=[("P", 5.0, 1.2)]))["guard_ring"]
    assert not check.passed
    assert "XP3 (pair)" in check.reason
    assert "XP1" not in check.reason


def test_device_touching_ring_fails(tmp_path):
    # the ring inner edge sits 0.5 um from the outer units, so this pair box ends on it
    check = results(build(tmp_path / "core.gds", base(), outside=[("P", 2.5, 1.2)]))["guard_ring"]
    assert not check.passed
    assert "XP3" in check.reason


# centroid

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("offset, passes", [(0.09, True), (0.1, True), (0.11, False)])
def test_centroid_offset(tmp_path, axis, sign, offset, passes):
    if axis == "x":
        placements = quad(shift_a=(sign * offset, 0.0))
    else:
        # rows DAABD and DBBAD put the quad_a centroid one third of the row pitch below quad_b
        rows = ("DAABD", "DBBAD") if sign < 0 else ("DBBAD", "DAABD")
        placements = quad(rows=rows, pitch_y=3 * offset)
    check = results(build(tmp_path / "core.gds", placements + pair()))["centroid"]
    assert check.passed == passes, check.reason
    if not passes:
        assert "offset" in check.reason


def test_unequal_quad_counts_fail(tmp_path):
    check = results(build(tmp_path / "core.gds", quad(rows=("DABAD", "DBAD")) + pair()))["centroid"]
    assert not check.passed
    assert "3 quad_a against 2 quad_b" in check.reason


@pytest.mark.parametrize("rows", [(".ABBAD", "DBAABD"), ("DABBAD", "DBAAB.")])
def test_missing_dummy_at_row_end_fails(tmp_path, rows):
    check = results(build(tmp_path / "core.gds", quad(rows=rows) + pair()))["centroid"]
    assert not check.passed
    assert "has no dummy next to" in check.reason


def test_no_dummies_fail(tmp_path):
    check = results(build(tmp_path / "core.gds", quad(rows=("ABBA", "BAAB")) + pair()))["centroid"]
    assert not check.passed
    assert "no dummy" in check.reason


def test_arrayed_dummies_count_per_member(tmp_path):
    path = build(tmp_path / "core.gds", quad(rows=("ABBA", "BAAB")) + pair())
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("doubler_core")
    unit = layout.cell("unit")
    properties = layout.properties_id({ROLE_PROPERTY: "dummy", 2: "XD1"})
    array = db.DCellInstArray(
        unit.cell_index(), db.DTrans(db.DVector(-PITCH_UM, 0)),
        db.DVector(5 * PITCH_UM, 0), db.DVector(0, PITCH_UM), 2, 2,
    )
    top.insert(array, properties)
    layout.write(str(path))
    check = results(path)["centroid"]
    assert check.passed, check.reason


# errors

def test_missing_gds_is_error(tmp_path):
    with pytest.raises(LayoutCheckError, match="no GDS file"):
        run_checks(tmp_path / "absent.gds")


def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def test_garbled_gds_is_error(tmp_path):
    with pytest.raises(LayoutCheckError, match="not a GDS stream"):
        run_checks(garbled(tmp_path / "garbled.gds"))


def test_truncated_gds_is_error(tmp_path):
    path = build(tmp_path / "core.gds", base())
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(LayoutCheckError, match="cannot read"):
        run_checks(path)


def test_missing_top_cell_is_error(tmp_path):
    path = build(tmp_path / "core.gds", base(), cell_name="other")
    with pytest.raises(LayoutCheckError, match="no cell doubler_core"):
        run_checks(path)


@pytest.mark.parametrize(
    "placements, message",
    [(pair(), "no quad_a or quad_b"), (quad(), "no pair"), ([("D", 0.0, 0.0), ("T", 1.0, 0.0)], "no quad")],
)
def test_missing_devices_are_error(tmp_path, placements, message):
    with pytest.raises(LayoutCheckError, match=message):
        run_checks(build(tmp_path / "core.gds", placements))


def test_unknown_role_is_error(tmp_path):
    path = build(tmp_path / "core.gds", base())
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("doubler_core")
    properties = layout.properties_id({ROLE_PROPERTY: "Quad_A", 2: "XQ9"})
    top.insert(db.DCellInstArray(layout.cell("unit").cell_index(), db.DTrans()), properties)
    layout.write(str(path))
    with pytest.raises(LayoutCheckError, match="unknown role"):
        run_checks(path)


# command line

def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "tuttle.layout.checks", *map(str, arguments)],
        capture_output=True, text=True, timeout=30,
    )


@pytest.mark.parametrize("name", ["absent.gds", "garbled.gds"])
def test_cli_error_exits_2(tmp_path, name):
    path = tmp_path / name
    if name == "garbled.gds":
        garbled(path)
    completed = run_cli(path)
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert "error:" in completed.stderr


def test_cli_pass_and_fail(tmp_path, capsys):
    good = build(tmp_path / "good.gds", base())
    assert main([str(good), "--cell", "doubler_core", "--grid", "0.1"]) == 0
    assert capsys.readouterr().out.splitlines() == ["guard_ring: pass", "centroid: pass"]

    bad = build(tmp_path / "bad.gds", base(), ring="gap")
    assert main([str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("guard_ring: FAIL ")
    assert lines[1] == "centroid: pass"


def test_grid_option_sets_centroid_limit(tmp_path, capsys):
    path = build(tmp_path / "core.gds", quad(shift_a=(0.11, 0.0)) + pair())
    assert not results(path)["centroid"].passed
    assert results(path, grid_um=0.12)["centroid"].passed
    assert main([str(path), "--grid", "0.12"]) == 0
    capsys.readouterr()


def test_cli_missing_cell_exits_2(tmp_path, capsys):
    path = build(tmp_path / "core.gds", base())
    assert main([str(path), "--cell", "doubler"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no cell doubler" in captured.err


# known weaknesses

def test_untagged_device_outside_ring(tmp_path):
    path = build(tmp_path / "core.gds", base(), untagged=[(5.0, 1.2)])
    assert not results(path)["guard_ring"].passed


def test_distant_dummy_closes_row(tmp_path):
    # the lower quad row has no right dummy, and the dummy that ends the pair row at the same y stands in
    placements = quad(rows=("DABBA", "DBAABD")) + [("P", 2.4, 0.0), ("P", 2.8, 0.0), ("D", 3.2, 0.0)]
    check = results(build(tmp_path / "core.gds", placements))["centroid"]
    assert not check.passed


def test_quad_units_of_different_size(tmp_path):
    path = build(tmp_path / "core.gds", base(), unit_cells={"B": 0.3})
    assert not results(path)["centroid"].passed


def test_ring_without_contacts(tmp_path):
    check = results(build(tmp_path / "core.gds", base(), ring="bare"))["guard_ring"]
    assert not check.passed
    assert "without contacts" in check.reason

import random
import subprocess
import sys
from dataclasses import dataclass, replace

import klayout.db as db
import pytest

from tuttle.layout import ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NAME_PROPERTY, PSD, ROLE_PROPERTY
from tuttle.layout.checks import (
    LayoutCheckError,
    check_centroid,
    check_matched_groups,
    check_wide_space,
    collect_devices,
    load_top,
    main,
    run_checks,
)

ROLES = {
    "3": "quad_a", "5": "quad_a", "4": "quad_b", "6": "quad_b", "1": "pair", "2": "pair", "D": "dummy", "T": "tail",
}
EMITTER_WINDOW = (33, 0)
UNIT_UM = 0.8
PITCH_UM = 1.0
ROW_UM = 1.0
RING_UM = 0.7
CLEARANCE_UM = 0.5
CONTACT_UM = 0.16
CONTACT_PITCH_UM = 0.36

# stand-in cells by name: outline and emitter edge in um
CELLS = {
    "npn_quad": (UNIT_UM, 0.4),
    "npn_pair": (UNIT_UM, 0.4),
    "npn_tail": (UNIT_UM, 0.4),
    "npn_quad_small_emitter": (UNIT_UM, 0.3),
    "npn_quad_small": (0.6, 0.3),
    "npn_quad_large": (0.9, 0.4),
}


@dataclass
class Place:
    code: str
    x: float
    y: float
    orientation: str = "r0"
    name: str = ""
    cell: str = ""


def row(pattern, y, orientation="r0", dummies="XQD", first=1):
    cell = "npn_pair" if set(pattern) & {"1", "2"} else "npn_quad"
    places = []
    for column, code in enumerate(pattern):
        if code == ".":
            continue
        if code == "D":
            name = f"{dummies}{first}"
            first += 1
        else:
            name = f"XQ{code}"
        places.append(Place(code, column * PITCH_UM, y, orientation, name, cell))
    return places


def core(upper="D3465D", lower="D4356D", pair="D1221D"):
    # quad rows ABBA over BAAB with the upper row mirrored, pair row below
    places = []
    if upper:
        places += row(upper, 2 * ROW_UM, "m0")
    if lower:
        places += row(lower, ROW_UM, "r0", first=upper.count("D") + 1 if upper else 1)
    if pair:
        places += row(pair, 0.0, "r0", dummies="XPD")
    return places


def pick(places, device, index=0):
    return [place for place in places if place.name == device][index]


def changed(places, device, index=0, **fields):
    target = pick(places, device, index)
    return [replace(place, **fields) if place is target else place for place in places]


def moved(places, device, index=0, dx=0.0, dy=0.0):
    target = pick(places, device, index)
    return changed(places, device, index, x=target.x + dx, y=target.y + dy)


def shifted(places, names, dx=0.0, dy=0.0):
    return [replace(place, x=place.x + dx, y=place.y + dy) if place.name in names else place for place in places]


def make_cell(layout, name):
    outline, emitter = CELLS[name]
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(-outline / 2, -outline / 2, outline / 2, outline / 2))
    cell.shapes(layout.layer(*EMITTER_WINDOW)).insert(db.DBox(-emitter / 2, -emitter / 2, emitter / 2, emitter / 2))
    return cell


def contact_row(start, end, pitch):
    """Centres in dbu of a contact row centred in a span, every gap at most one pitch."""
    length = end - start
    count = max(length // pitch, 1)
    first = start + (length - (count - 1) * pitch) // 2
    return [first + i * pitch for i in range(count)]


def draw_ring(layout, top, inner, ring, contact_pitch):
    activ, psd, cont, metal1 = (layout.layer(*layer) for layer in (ACTIV, PSD, CONT, METAL1))
    um = round(1 / layout.dbu)
    inner = inner.to_itype(layout.dbu)
    width = round(RING_UM * um)
    outer = inner.enlarged(width, width)
    shape = db.Region(outer) - db.Region(inner)
    if ring == "gap":
        slot = db.Box(inner.right - width, inner.center().y - 200, outer.right + width, inner.center().y + 200)
        shape -= db.Region(slot)
    top.shapes(activ).insert(shape)
    if ring == "activ":
        return
    top.shapes(psd).insert(shape)
    if ring == "bare":
        return

    # side strips between the inner corners and the four corner squares
    sides = {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    corners = {
        "bottom_left": db.Box(outer.left, outer.bottom, inner.left, inner.bottom),
        "bottom_right": db.Box(inner.right, outer.bottom, outer.right, inner.bottom),
        "top_left": db.Box(outer.left, inner.top, inner.left, outer.top),
        "top_right": db.Box(inner.right, inner.top, outer.right, outer.top),
    }

    metal = shape.dup()
    if ring == "corner_metal":
        metal = db.Region()
        for box in corners.values():
            metal.insert(box)
    for side in ("left", "right"):
        if ring == f"metal_cut_{side}":
            metal -= db.Region(sides[side])
    pitch = round(contact_pitch * um)
    middle = width // 2
    centres = {
        "left": [(outer.left + middle, y) for y in contact_row(inner.bottom, inner.top, pitch)],
        "right": [(inner.right + middle, y) for y in contact_row(inner.bottom, inner.top, pitch)],
        "bottom": [(x, outer.bottom + middle) for x in contact_row(inner.left, inner.right, pitch)],
        "top": [(x, inner.top + middle) for x in contact_row(inner.left, inner.right, pitch)],
    }
    if ring == "metal_slot":
        # a cut through the Metal1 between two contacts of the bottom side, every contact still covered
        x = (centres["bottom"][2][0] + centres["bottom"][3][0]) // 2
        metal -= db.Region(db.Box(x - 50, outer.bottom - 10, x + 50, inner.bottom + 10))
    if ring == "row_cut_right":
        centres["right"] = []
    if ring == "row_short_right":
        # the right row stops at mid height, so the gap up to the upper inner corner is long
        centres["right"] = [(x, y) for x, y in centres["right"] if y < inner.center().y]
    if ring == "psd_narrow_left":
        # pSD covers only the inner half of the left side, and the left contacts sit in the outer half
        top.shapes(psd).clear()
        top.shapes(psd).insert(shape - db.Region(db.Box(outer.left, inner.bottom, inner.left - width // 2, inner.top)))
        centres["left"] = [(outer.left + width // 4, y) for _, y in centres["left"]]
    if ring == "row_inside_left":
        # the left contacts move onto a Metal1 strip just inside the ring hole, off the ptap
        strip = db.Box(inner.left + 100, inner.bottom, inner.left + 100 + width, inner.top)
        metal += db.Region(strip)
        centres["left"] = [(strip.center().x, y) for _, y in centres["left"]]
    corner_centres = [box.center() for box in corners.values()]
    if ring == "corner_contacts":
        centres = {}
        corner_centres = [corners["bottom_left"].center(), corners["top_right"].center()]
    top.shapes(metal1).insert(metal)

    half = round(CONTACT_UM * um) // 2
    points = [db.Point(x, y) for side in centres.values() for x, y in side] + corner_centres
    for point in points:
        top.shapes(cont).insert(db.Box(point.x - half, point.y - half, point.x + half, point.y + half))


def build(path, places, ring="full", contact_pitch=CONTACT_PITCH_UM, outside=(), untagged=(), extra_ring=None,
          cell_name="doubler_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    cells = {}

    def cell(name):
        if name not in cells:
            cells[name] = make_cell(layout, name)
        return cells[name]

    for place in list(places) + list(outside):
        name = place.cell or ("npn_tail" if place.code == "T" else "npn_quad")
        device = place.name or f"XQ{place.code}"
        properties = layout.properties_id({ROLE_PROPERTY: ROLES[place.code], NAME_PROPERTY: device})
        trans = db.DTrans.from_s(f"{place.orientation} {place.x:.4f},{place.y:.4f}")
        top.insert(db.DCellInstArray(cell(name).cell_index(), trans), properties)
    for x, y in untagged:
        top.insert(db.DCellInstArray(cell("npn_quad").cell_index(), db.DTrans(db.DVector(x, y))))

    # ptap ring 0.5 um clear of the placements, leaving out those in outside
    if ring:
        inner = db.DBox()
        for place in places:
            inner += db.DPoint(place.x, place.y)
        inner = inner.enlarged(UNIT_UM / 2 + CLEARANCE_UM, UNIT_UM / 2 + CLEARANCE_UM)
        draw_ring(layout, top, inner, ring, contact_pitch)

    # a second closed ptap ring that holds no device
    if extra_ring:
        box = db.DBox(extra_ring[0], extra_ring[1], extra_ring[0] + 2.0, extra_ring[1] + 2.0)
        shape = db.Region(box.to_itype(layout.dbu)) - db.Region(box.enlarged(-RING_UM, -RING_UM).to_itype(layout.dbu))
        for layer in (ACTIV, PSD, METAL1):
            top.shapes(layout.layer(*layer)).insert(shape)

    layout.write(str(path))
    return path


def results(path, **options):
    return {result.name: result for result in run_checks(path, **options)}


def verdict(path, name, **options):
    return results(path, **options)[name]


# guard ring

def test_complete_ring_passes(tmp_path):
    checks = results(build(tmp_path / "core.gds", core()))
    assert list(checks) == ["guard_ring", "centroid", "matched_groups", "wide_space"]
    for check in checks.values():
        assert check.passed, check.line()


@pytest.mark.parametrize("ring", [None, "activ"])
def test_missing_ring_fails(tmp_path, ring):
    check = verdict(build(tmp_path / "core.gds", core(), ring=ring), "guard_ring")
    assert not check.passed
    assert "no ptap" in check.reason


def test_ring_with_gap_fails(tmp_path):
    check = verdict(build(tmp_path / "core.gds", core(), ring="gap"), "guard_ring")
    assert not check.passed
    assert "no closed ptap ring" in check.reason


def test_pair_outside_ring_fails(tmp_path):
    check = verdict(build(tmp_path / "core.gds", core(), outside=[Place("1", 9.0, 0.0, name="XQ9")]), "guard_ring")
    assert not check.passed
    assert "XQ9 (pair)" in check.reason
    assert "XQ1" not in check.reason


# the ring inner edge sits 0.5 um from the outer units, so at x = 5.5 the box of this unit ends on it
@pytest.mark.parametrize("x, passes", [(5.5, False), (5.499, True)])
def test_device_touching_ring_fails(tmp_path, x, passes):
    check = verdict(build(tmp_path / "core.gds", core(), outside=[Place("1", x, 0.0, name="XQ9")]), "guard_ring")
    assert check.passed == passes, check.reason
    if not passes:
        assert "XQ9" in check.reason


@pytest.mark.parametrize("corner", [(-8.0, -8.0), (12.0, 12.0)])
def test_ring_that_holds_most_devices_is_reported(tmp_path, corner):
    # an empty ring of its own leaves every device outside and must not be the one reported
    path = build(tmp_path / "core.gds", core(), outside=[Place("1", 9.0, 0.0, name="XQ9")], extra_ring=corner)
    check = verdict(path, "guard_ring")
    assert not check.passed
    assert check.reason == "outside the ring: XQ9 (pair)"


@pytest.mark.parametrize("ring, message", [
    ("bare", "without contacts"),
    ("corner_contacts", "without contacts"),
    ("corner_metal", "without contacts"),
    ("metal_cut_left", "left"),
    ("metal_cut_right", "right"),
    ("row_cut_right", "right"),
    ("row_short_right", "right"),
    ("row_inside_left", "left"),
    ("psd_narrow_left", "left"),
])
def test_ring_sides_need_contacts_under_metal1(tmp_path, ring, message):
    check = verdict(build(tmp_path / "core.gds", core(), ring=ring), "guard_ring")
    assert not check.passed
    assert message in check.reason


@pytest.mark.parametrize("ring", ["corner_metal", "metal_cut_left", "metal_cut_right", "metal_slot"])
def test_ring_metal1_must_close(tmp_path, ring):
    check = verdict(build(tmp_path / "core.gds", core(), ring=ring), "guard_ring")
    assert not check.passed
    assert "closed Metal1 loop" in check.reason


# every gap is one contact pitch, so the limit of 1 um is met at a pitch of 1 um and passed at 1.001 um
@pytest.mark.parametrize("pitch, passes", [(0.72, True), (1.0, True), (1.001, False), (1.08, False)])
def test_ring_contact_gap_limit(tmp_path, pitch, passes):
    check = verdict(build(tmp_path / "core.gds", core(), contact_pitch=pitch), "guard_ring")
    assert check.passed == passes, check.reason
    if not passes:
        assert "gap" in check.reason


# centroid

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("offset, passes", [(0.09, True), (0.1, True), (0.11, False)])
def test_centroid_offset(tmp_path, axis, sign, offset, passes):
    shift = {"dx": sign * offset} if axis == "x" else {"dy": sign * offset}
    path = build(tmp_path / "core.gds", shifted(core(), {"XQ3", "XQ5"}, **shift))
    check = verdict(path, "centroid")
    assert check.passed == passes, check.reason
    if not passes:
        assert "quad_a centroid is offset" in check.reason


@pytest.mark.parametrize("rows, message", [
    (("D3465D", "D435D"), "4 quad_a against 3 quad_b"),
    (("D3465D", "D436D"), "3 quad_a against 4 quad_b"),
])
def test_unequal_quad_counts_fail(tmp_path, rows, message):
    check = verdict(build(tmp_path / "core.gds", core(*rows)), "centroid")
    assert not check.passed
    assert message in check.reason


@pytest.mark.parametrize("names", [("XQ3",), ("XQ4",), ("XQ5",), ("XQ6",), ("XQ1",), ("XQ2",)])
@pytest.mark.parametrize("axis", ["dx", "dy"])
@pytest.mark.parametrize("offset, passes", [(0.1, True), (0.11, False), (-0.11, False)])
def test_device_centroids_of_each_pair(tmp_path, names, axis, offset, passes):
    # moving both units of one device moves its centroid by the same step
    check = verdict(build(tmp_path / "core.gds", shifted(core(), set(names), **{axis: offset})), "centroid")
    assert check.passed == passes, check.reason
    if not passes:
        assert "centroid is offset" in check.reason
        assert names[0] in check.reason


@pytest.mark.parametrize("rows, message", [
    # A and B centroids coincide while XQ3 sits half a pitch from XQ4
    (("D3465D", "D4536D", "D1221D"), "XQ3 centroid is offset from XQ4"),
    (("D3465D", "D4356D", "D1122D"), "XQ1 centroid is offset from XQ2"),
])
def test_pairs_centred_on_their_own(tmp_path, rows, message):
    check = verdict(build(tmp_path / "core.gds", core(*rows)), "centroid")
    assert not check.passed
    assert message in check.reason


def one_dummy(tmp_path):
    layout = db.Layout()
    layout.read(str(build(tmp_path / "core.gds", core())))
    devices = collect_devices(layout, layout.cell("doubler_core"))
    return [device for device in devices if device.role == "dummy"][:1], layout.dbu


def test_centroid_of_empty_quad_fails(tmp_path):
    devices, dbu = one_dummy(tmp_path)
    check = check_centroid(devices, 100, dbu)
    assert not check.passed
    assert "no quad_a or quad_b units" in check.reason


@pytest.mark.parametrize("rows, message", [
    (("D3455D", "D4353D"), "XQ6 has no units"),
    (("D3443D", "D4334D"), "XQ5 has no units"),
    (("D3465D", "D4356D", "D1111D"), "XQ2 has no units"),
])
def test_missing_device_of_a_pair_fails(tmp_path, rows, message):
    checks = results(build(tmp_path / "core.gds", core(*rows)))
    assert not checks["centroid"].passed
    assert message in checks["centroid"].reason


# matched groups

def test_matched_groups_of_empty_quad_fail(tmp_path):
    devices, dbu = one_dummy(tmp_path)
    check = check_matched_groups(devices, 100, dbu)
    assert not check.passed
    assert "no units in the quad" in check.reason
    assert "no units in the transconductor pair" in check.reason


@pytest.mark.parametrize("rows", [(".3465D", "D4356D"), ("D3465D", "D4356."), ("D3465D", "D4356D", "D1221."),
                                  ("D3465D", "D4356D", ".1221D"), ("D3465D", "D4356D", "1221")])
def test_missing_dummy_at_row_end_fails(tmp_path, rows):
    check = verdict(build(tmp_path / "core.gds", core(*rows)), "matched_groups")
    assert not check.passed
    assert "has no dummy next to" in check.reason


def test_row_end_needs_a_dummy_role(tmp_path):
    places = changed(core(), "XQD1", code="T", name="XQ7")
    check = verdict(build(tmp_path / "core.gds", places), "matched_groups")
    assert not check.passed
    assert "has no dummy next to XQ3" in check.reason


def test_device_between_units_fails(tmp_path):
    places = core() + [Place("D", 2.5, 2 * ROW_UM, "m0", "XQD9", "npn_quad")]
    check = verdict(build(tmp_path / "core.gds", places), "matched_groups")
    assert not check.passed
    assert "XQD9 (dummy) sits between the units" in check.reason


def test_no_dummies_fail(tmp_path):
    check = verdict(build(tmp_path / "core.gds", core("3465", "4356", "1221")), "matched_groups")
    assert not check.passed
    assert "no dummy" in check.reason


@pytest.mark.parametrize("name", ["XQD1", "XQD4", "XPD1", "XPD2"])
@pytest.mark.parametrize("axis", ["dx", "dy"])
@pytest.mark.parametrize("offset, passes", [(0.1, True), (-0.1, True), (0.11, False), (-0.11, False)])
def test_dummy_one_pitch_from_row_end(tmp_path, name, axis, offset, passes):
    check = verdict(build(tmp_path / "core.gds", moved(core(), name, **{axis: offset})), "matched_groups")
    assert check.passed == passes, check.reason
    if not passes:
        assert name in check.reason


@pytest.mark.parametrize("name, dx", [("XQD1", -PITCH_UM), ("XQD2", PITCH_UM), ("XPD2", PITCH_UM)])
def test_dummy_two_pitches_from_row_end_fails(tmp_path, name, dx):
    check = verdict(build(tmp_path / "core.gds", moved(core(), name, dx=dx)), "matched_groups")
    assert not check.passed
    assert name in check.reason


def test_dummy_reach_follows_pitch_not_largest_step(tmp_path):
    # a gap of one column in the row must not let the right dummy stand two pitches out
    check = verdict(build(tmp_path / "core.gds", core("D34.65.D")), "matched_groups")
    assert not check.passed
    assert "consecutive" in check.reason
    assert "XQD2" in check.reason


@pytest.mark.parametrize("name, index", [("XQ3", 0), ("XQ6", 1), ("XQ1", 1)])
@pytest.mark.parametrize("dx, dy, passes", [
    (0.1, 0.0, True), (0.0, -0.1, True), (0.11, 0.0, False), (-0.11, 0.0, False), (0.0, 0.11, False),
    (0.4, 0.0, False), (0.0, -0.4, False),
])
def test_unit_on_array_pitch(tmp_path, name, index, dx, dy, passes):
    check = verdict(build(tmp_path / "core.gds", moved(core(), name, index, dx=dx, dy=dy)), "matched_groups")
    assert check.passed == passes, check.reason
    if not passes:
        assert name in check.reason


# a pitch of two grid steps or less leaves the pitch point of a unit within tolerance ambiguous
@pytest.mark.parametrize("scale, passes", [(0.2, False), (0.21, True)])
def test_array_pitch_above_two_grid_steps(tmp_path, scale, passes):
    places = [replace(place, x=place.x * scale) for place in core()]
    check = verdict(build(tmp_path / "core.gds", places), "matched_groups")
    assert check.passed == passes, check.reason
    if not passes:
        assert "no array pitch" in check.reason


def test_quad_rows_share_columns(tmp_path):
    # a whole row moved by three grid steps keeps every centroid but leaves the columns of the other row
    places = [replace(place, x=place.x + 0.3) if place.y == ROW_UM else place for place in core()]
    check = verdict(build(tmp_path / "core.gds", places), "matched_groups")
    assert not check.passed
    assert "columns" in check.reason


@pytest.mark.parametrize("name, index", [("XQ3", 0), ("XQ4", 1), ("XQ2", 0)])
@pytest.mark.parametrize("orientation", ["r180", "m90", "r0", "m0"])
def test_unit_orientations_balance(tmp_path, name, index, orientation):
    places = core()
    unchanged = pick(places, name, index).orientation == orientation
    path = build(tmp_path / "core.gds", changed(places, name, index, orientation=orientation))
    check = verdict(path, "matched_groups")
    assert check.passed == unchanged, check.reason
    if not unchanged:
        assert "orientations" in check.reason


@pytest.mark.parametrize("name, index", [("XQ5", 1), ("XQ2", 0)])
def test_units_of_another_cell_fail(tmp_path, name, index):
    # same outline, smaller emitter
    check = verdict(
        build(tmp_path / "core.gds", changed(core(), name, index, cell="npn_quad_small_emitter")), "matched_groups"
    )
    assert not check.passed
    assert "npn_quad_small_emitter" in check.reason


@pytest.mark.parametrize("cell", ["npn_quad_small", "npn_quad_small_emitter", "npn_pair"])
@pytest.mark.parametrize("name", ["XQD3", "XPD2"])
def test_dummy_of_another_cell_fails(tmp_path, cell, name):
    places = core()
    unchanged = pick(places, name).cell == cell
    check = verdict(build(tmp_path / "core.gds", changed(places, name, cell=cell)), "matched_groups")
    assert check.passed == unchanged, check.reason
    if not unchanged:
        assert name in check.reason


def test_arrayed_dummies_count_per_member(tmp_path):
    path = build(tmp_path / "core.gds", core("3465", "4356", "1221"))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("doubler_core")
    for cell, name, rows in (("npn_quad", "XQD1", 2), ("npn_pair", "XPD1", 1)):
        properties = layout.properties_id({ROLE_PROPERTY: "dummy", NAME_PROPERTY: name})
        origin = db.DVector(-PITCH_UM, ROW_UM if rows == 2 else 0.0)
        array = db.DCellInstArray(
            layout.cell(cell).cell_index(), db.DTrans(origin),
            db.DVector(5 * PITCH_UM, 0), db.DVector(0, ROW_UM), 2, rows,
        )
        top.insert(array, properties)
    layout.write(str(path))
    check = verdict(path, "matched_groups")
    assert check.passed, check.reason


def test_distant_dummy_closes_row(tmp_path):
    # the lower quad row has no right dummy, and the dummy that ends a pair row at the same y stands in
    places = core("D3465D", "D4356", None) + [
        Place("1", 5.0, ROW_UM, name="XQ1", cell="npn_pair"), Place("2", 6.0, ROW_UM, name="XQ2", cell="npn_pair"),
        Place("2", 7.0, ROW_UM, name="XQ2", cell="npn_pair"), Place("1", 8.0, ROW_UM, name="XQ1", cell="npn_pair"),
        Place("D", 9.0, ROW_UM, name="XPD1", cell="npn_pair"),
    ]
    check = verdict(build(tmp_path / "core.gds", places), "matched_groups")
    assert not check.passed


@pytest.mark.parametrize("cell", ["npn_quad_large", "npn_quad_small"])
def test_quad_units_of_different_size(tmp_path, cell):
    places = [replace(place, cell=cell) if place.name in ("XQ4", "XQ6") else place for place in core()]
    check = verdict(build(tmp_path / "core.gds", places), "matched_groups")
    assert not check.passed
    assert "differ in size" in check.reason


@pytest.mark.parametrize("name, role, message", [
    ("XQ9", "3", "XQ9 (quad_a) is not a device of the quad"),
    ("XQ3", "1", "XQ3 (pair) is not a device of the transconductor pair"),
])
def test_unit_with_foreign_name_fails(tmp_path, name, role, message):
    places = changed(core(), "XQ1", 0, name=name, code=role)
    check = verdict(build(tmp_path / "core.gds", places), "matched_groups")
    assert not check.passed
    assert message in check.reason


@pytest.mark.parametrize("name, index, code, message", [
    ("XQ4", None, "3", "XQ3 and XQ4 are not one quad_a and one quad_b device"),
    ("XQ5", 0, "6", "units of XQ5 carry different roles (quad_a, quad_b)"),
])
def test_unit_roles_follow_the_device(tmp_path, name, index, code, message):
    places = core()
    targets = [pick(places, name, i) for i in ((0, 1) if index is None else (index,))]
    places = [replace(place, code=code) if any(place is t for t in targets) else place for place in places]
    check = verdict(build(tmp_path / "core.gds", places), "matched_groups")
    assert not check.passed
    assert message in check.reason


# space beside wide lines

WIDE_ORIGIN = (20.0, 20.0)


def with_lines(path, layer, lines):
    """Adds horizontal lines (bottom edge, width, length in um) left-aligned at WIDE_ORIGIN to the top cell."""
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.cell("doubler_core").shapes(layout.layer(*layer))
    x, y = WIDE_ORIGIN
    for bottom, width, length in lines:
        shapes.insert(db.DBox(x, y + bottom, x + length, y + bottom + width))
    layout.write(str(path))
    return path


def wide_space(tmp_path, layer, lines):
    layout, cell = load_top(with_lines(build(tmp_path / "core.gds", core()), layer, lines), "doubler_core")
    return check_wide_space(layout, cell)


@pytest.mark.parametrize("space, passes", [(0.24, True), (0.239, False)])
def test_space_beside_wide_line(tmp_path, space, passes):
    check = wide_space(tmp_path, METAL2, [(0.0, 0.4, 4.0), (0.4 + space, 0.2, 2.0)])
    assert check.passed is passes
    if not passes:
        assert "M2.e 1 under 0.24 um" in check.reason
        assert "least 0.239 um" in check.reason


@pytest.mark.parametrize("width, passes", [(0.39, True), (0.391, False)])
def test_width_of_a_wide_line(tmp_path, width, passes):
    check = wide_space(tmp_path, METAL2, [(0.0, width, 4.0), (width + 0.23, 0.2, 2.0)])
    assert check.passed is passes


@pytest.mark.parametrize("run, passes", [(1.0, True), (1.001, False)])
def test_parallel_run_beside_wide_line(tmp_path, run, passes):
    check = wide_space(tmp_path, METAL2, [(0.0, 0.4, 4.0), (0.63, 0.2, run)])
    assert check.passed is passes


@pytest.mark.parametrize(
    "layer, rule, width, space",
    [(METAL1, "M1.e", 0.3, 0.22), (METAL3, "M3.e", 0.39, 0.24), (METAL4, "M4.e", 0.39, 0.24),
     (METAL5, "M5.e", 0.39, 0.24)],
)
@pytest.mark.parametrize("step, passes", [(0.0, True), (-0.001, False)])
def test_wide_line_rule_of_each_metal(tmp_path, layer, rule, width, space, step, passes):
    bottom = width + 0.001 + space + step
    check = wide_space(tmp_path, layer, [(0.0, width + 0.001, 4.0), (bottom, 0.2, 2.0)])
    assert check.passed is passes
    if not passes:
        assert check.reason.startswith(f"{rule} 1 under {space:g} um")


@pytest.mark.parametrize("space, run, passes", [(0.6, 10.5, True), (0.599, 10.5, False), (0.5, 10.0, True)])
def test_space_beside_very_wide_line(tmp_path, space, run, passes):
    check = wide_space(tmp_path, METAL2, [(0.0, 10.01, 12.0), (10.01 + space, 0.2, run)])
    assert check.passed is passes
    if not passes:
        assert check.reason.startswith("M2.f 1 under 0.6 um")


@pytest.mark.parametrize("spaces", [(0.23, 0.22), (0.22, 0.23)])
def test_least_wide_space_is_reported(tmp_path, spaces):
    below, above = spaces
    check = wide_space(tmp_path, METAL2, [(-below - 0.2, 0.2, 2.0), (0.0, 0.4, 4.0), (0.4 + above, 0.2, 2.0)])
    assert not check.passed
    assert "M2.e 2 under 0.24 um" in check.reason
    assert "least 0.22 um" in check.reason


def test_wide_space_lists_three_places(tmp_path):
    lines = [(k * 2.0, 0.4, 4.0) for k in range(5)] + [(k * 2.0 + 0.63, 0.2, 2.0) for k in range(5)]
    check = wide_space(tmp_path, METAL2, lines)
    assert "M2.e 5 under 0.24 um" in check.reason
    assert check.reason.endswith("and 2 more")
    assert check.reason.count("(") == 3


def test_notch_between_wide_arms_fails(tmp_path):
    # the arms of one U-shaped polygon face each other as two lines do
    check = wide_space(tmp_path, METAL2, [(0.0, 0.5, 4.0), (0.7, 0.5, 4.0), (0.0, 1.2, 0.5)])
    assert not check.passed
    assert "least 0.2 um" in check.reason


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
    path = build(tmp_path / "core.gds", core())
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(LayoutCheckError, match="cannot read"):
        run_checks(path)


def test_missing_top_cell_is_error(tmp_path):
    path = build(tmp_path / "core.gds", core(), cell_name="other")
    with pytest.raises(LayoutCheckError, match="no cell doubler_core"):
        run_checks(path)


@pytest.mark.parametrize(
    "places, message",
    [
        (core(None, None), "no quad_a or quad_b"),
        (core(pair=None), "no pair"),
        ([Place("D", 0.0, 0.0, name="XQD1"), Place("T", 1.0, 0.0, name="XQ7")], "no quad"),
    ],
)
def test_missing_devices_are_error(tmp_path, places, message):
    with pytest.raises(LayoutCheckError, match=message):
        run_checks(build(tmp_path / "core.gds", places))


def with_instance(path, role, name, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("doubler_core")
    cell = layout.cell(cell_name) or layout.create_cell(cell_name)
    properties = layout.properties_id({ROLE_PROPERTY: role, NAME_PROPERTY: name})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()), properties)
    layout.write(str(path))
    return path


def test_unknown_role_is_error(tmp_path):
    path = with_instance(build(tmp_path / "core.gds", core()), "Quad_A", "XQ9", "npn_quad")
    with pytest.raises(LayoutCheckError, match="unknown role"):
        run_checks(path)


def test_empty_device_cell_is_error(tmp_path):
    path = with_instance(build(tmp_path / "core.gds", core()), "dummy", "XQD9", "empty")
    with pytest.raises(LayoutCheckError, match="empty cell"):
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
    good = build(tmp_path / "good.gds", core())
    assert main([str(good), "--cell", "doubler_core", "--grid", "0.1"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "guard_ring: pass", "centroid: pass", "matched_groups: pass", "wide_space: pass",
    ]

    bad = build(tmp_path / "bad.gds", core(), ring="gap")
    assert main([str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("guard_ring: FAIL ")
    assert lines[1:] == ["centroid: pass", "matched_groups: pass", "wide_space: pass"]

    unbalanced = build(tmp_path / "unbalanced.gds", changed(core(), "XQ1", orientation="r180"))
    assert main([str(unbalanced)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["guard_ring: pass", "centroid: pass"]
    assert lines[2].startswith("matched_groups: FAIL ")
    assert lines[3] == "wide_space: pass"

    crowded = with_lines(build(tmp_path / "crowded.gds", core()), METAL2, [(0.0, 0.4, 4.0), (0.639, 0.2, 2.0)])
    assert main([str(crowded)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["guard_ring: pass", "centroid: pass", "matched_groups: pass"]
    assert lines[3].startswith("wide_space: FAIL M2.e 1 under 0.24 um")


def test_grid_option_sets_position_limit(tmp_path, capsys):
    path = build(tmp_path / "core.gds", shifted(core(), {"XQ3", "XQ5"}, dx=0.11))
    assert not verdict(path, "centroid").passed
    assert not verdict(path, "matched_groups").passed
    assert all(check.passed for check in results(path, grid_um=0.12).values())
    assert main([str(path), "--grid", "0.12"]) == 0
    capsys.readouterr()


def test_cli_missing_cell_exits_2(tmp_path, capsys):
    path = build(tmp_path / "core.gds", core())
    assert main([str(path), "--cell", "doubler"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no cell doubler" in captured.err


# known weaknesses

def test_untagged_device_outside_ring(tmp_path):
    path = build(tmp_path / "core.gds", core(), untagged=[(9.0, 0.0)])
    assert not verdict(path, "guard_ring").passed

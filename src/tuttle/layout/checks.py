import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tuttle.layout import (
    ACTIV,
    CONT,
    DUMMY,
    METAL1,
    METAL2,
    METAL3,
    METAL4,
    METAL5,
    NAME_PROPERTY,
    PAIR,
    PLACE_GRID_UM,
    PSD,
    QUAD_A,
    QUAD_B,
    QUAD_DEVICES,
    ROLE_PROPERTY,
    ROLES,
    SWITCHING_PAIRS,
    TRANSCONDUCTOR_PAIR,
)

UNTAGGED = "untagged"
GDS_HEADER = b"\x00\x06\x00\x02"

# largest gap between tied contacts along a ring side, in um
# kept under three pitches of the generated 0.36 um row, so that a run of two missing contacts (1.08 um)
# fails while the row may still be re-spaced or drop a single contact (0.72 um)
RING_CONTACT_GAP_UM = 1.0

# matched groups by unit roles and schematic names
QUAD = "quad"
TRANSCONDUCTOR = "transconductor pair"
GROUPS = {QUAD: ({QUAD_A, QUAD_B}, QUAD_DEVICES), TRANSCONDUCTOR: ({PAIR}, TRANSCONDUCTOR_PAIR)}

# space rules of the kit beside wide lines: rule, layer, width above which a line is wide,
# parallel run above which the space applies and least space, in um
WIDE_LINE_RULES = (
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", METAL5, 10.0, 10.0, 0.6),
)

# places listed in a failing wide_space line
PLACES_SHOWN = 3


class LayoutCheckError(Exception):
    """A check could not run on the given layout."""


@dataclass
class Device:
    name: str
    role: str
    box: db.Box
    device: str = ""
    cell: int = -1
    cell_name: str = ""
    orientation: str = "r0"

    @property
    def x2(self):
        # twice the centre keeps odd dbu sizes in integers
        return self.box.left + self.box.right

    @property
    def y2(self):
        return self.box.bottom + self.box.top


@dataclass
class CheckResult:
    name: str
    passed: bool
    reason: str = ""

    def line(self):
        if self.passed:
            return f"{self.name}: pass"
        return f"{self.name}: FAIL {self.reason}"


def load_top(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no GDS file at {path}")

    # KLayout detects the format by content, so a file that is not GDS must be refused here
    with open(path, "rb") as handle:
        if handle.read(len(GDS_HEADER)) != GDS_HEADER:
            raise LayoutCheckError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"cannot read {path}: {error}") from error

    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutCheckError(f"no cell {cell_name} in {path}")
    return layout, cell


def orientation(trans):
    angle = trans.angle % 360
    label = f"m{angle / 2:g}" if trans.is_mirror() else f"r{angle:g}"
    if abs(trans.mag - 1) > 1e-9:
        label += f"*{trans.mag:g}"
    return label


def collect_devices(layout, cell):
    devices = []
    for inst in cell.each_inst():
        role = inst.property(ROLE_PROPERTY)
        if role is None:
            # an untagged instance could be a quad or pair device outside the ring
            for trans in inst.cell_inst.each_cplx_trans():
                name = f"{inst.cell.name}@{trans.disp}"
                devices.append(Device(
                    name, UNTAGGED, inst.cell.bbox().transformed(trans), name, inst.cell_index, inst.cell.name,
                    orientation(trans),
                ))
            continue
        role = str(role)
        name = inst.property(NAME_PROPERTY)
        name = str(name) if name is not None else f"{role}@{inst.dbbox().center()}"
        if role not in ROLES:
            raise LayoutCheckError(f"{name} has unknown role {role!r}")

        child_box = inst.cell.bbox()
        if child_box.empty():
            raise LayoutCheckError(f"{name} is an empty cell ({inst.cell.name})")

        # an arrayed instance carries one property set for all its members
        members = list(inst.cell_inst.each_cplx_trans())
        for index, trans in enumerate(members):
            member_name = name if len(members) == 1 else f"{name}[{index}]"
            devices.append(Device(
                member_name, role, child_box.transformed(trans), name, inst.cell_index, inst.cell.name,
                orientation(trans),
            ))

    roles = {device.role for device in devices}
    if not roles & {QUAD_A, QUAD_B}:
        raise LayoutCheckError(f"no {QUAD_A} or {QUAD_B} instances in {cell.name}")
    if PAIR not in roles:
        raise LayoutCheckError(f"no {PAIR} instances in {cell.name}")
    return devices


def ring_holes(polygon):
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return (hull - db.Region(polygon)).merged()


def metal1_loop_closed(ring, holes, metal1):
    for loop in (metal1 & ring).merged().each():
        hull = db.Region(db.Polygon(list(loop.each_point_hull())))
        if loop.holes() and (holes - hull).is_empty():
            return True
    return False


def ring_faults(polygon, holes, contacts, metal1, gap_dbu, dbu):
    ring = db.Region(polygon)
    tied = contacts.inside(ring).inside(metal1)
    centres = [contact.bbox().center() for contact in tied.each()]

    # each side spans the ring between its inner corners, so a corner contact serves neither side
    inner, outer = holes.bbox(), polygon.bbox()
    sides = (
        ("left", db.Box(outer.left, inner.bottom, inner.left, inner.top), True),
        ("right", db.Box(inner.right, inner.bottom, outer.right, inner.top), True),
        ("bottom", db.Box(inner.left, outer.bottom, inner.right, inner.bottom), False),
        ("top", db.Box(inner.left, inner.top, inner.right, outer.top), False),
    )
    bare, gaps = [], []
    for side, strip, vertical in sides:
        along = sorted(point.y if vertical else point.x for point in centres if strip.contains(point))
        if not along:
            bare.append(side)
            continue
        ends = (strip.bottom, strip.top) if vertical else (strip.left, strip.right)
        stops = [ends[0], *along, ends[1]]
        gap = max(b - a for a, b in zip(stops, stops[1:]))
        if gap > gap_dbu:
            gaps.append(f"{side} {gap * dbu:g} um")

    faults = []
    if bare:
        faults.append(f"ring sides without contacts under Metal1: {', '.join(bare)}")
    if gaps:
        limit = f"{gap_dbu * dbu:g} um"
        faults.append(f"ring sides with a gap between contacts under Metal1 above {limit}: {', '.join(gaps)}")
    if not metal1_loop_closed(ring, holes, metal1):
        faults.append("no closed Metal1 loop over the ring")
    return faults


def check_guard_ring(layout, cell, devices):
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
    psd = db.Region(cell.begin_shapes_rec(layout.layer(*PSD)))
    ptap = (activ & psd).merged()
    if ptap.is_empty():
        return CheckResult("guard_ring", False, "no ptap (Activ and pSD) in the cell")

    untagged = [device.name for device in devices if device.role == UNTAGGED]
    if untagged:
        return CheckResult("guard_ring", False, f"instances without a role: {', '.join(untagged)}")

    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*CONT)))
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(*METAL1)))
    gap_dbu = round(RING_CONTACT_GAP_UM / layout.dbu)
    guarded = [device for device in devices if device.role in (QUAD_A, QUAD_B, PAIR)]
    best_outside = None
    best_faults = None
    for polygon in ptap.each():
        if polygon.holes() == 0:
            continue
        holes = ring_holes(polygon)

        # one dbu of margin makes a device that touches the ring count as outside
        outside = [
            device for device in guarded
            if not (db.Region(device.box.enlarged(1)) - holes).is_empty()
        ]
        if outside:
            if best_outside is None or len(outside) < len(best_outside):
                best_outside = outside
            continue
        faults = ring_faults(polygon, holes, contacts, metal1, gap_dbu, layout.dbu)
        if not faults:
            return CheckResult("guard_ring", True)
        if best_faults is None or len(faults) < len(best_faults):
            best_faults = faults

    if best_faults is not None:
        return CheckResult("guard_ring", False, "; ".join(best_faults))
    if best_outside is None:
        return CheckResult("guard_ring", False, "no closed ptap ring (no Activ and pSD polygon with a hole)")
    names = ", ".join(f"{device.name} ({device.role})" for device in best_outside)
    return CheckResult("guard_ring", False, f"outside the ring: {names}")


def lower_median(values):
    ordered = sorted(values)
    return ordered[(len(ordered) - 1) // 2]


def by_device(units):
    named = {}
    for unit in units:
        named.setdefault(unit.device, []).append(unit)
    return named


def group_of(role):
    return next(group for group, (roles, _) in GROUPS.items() if role in roles)


def check_centroid(devices, grid_dbu, dbu):
    faults = []
    quad_a = [device for device in devices if device.role == QUAD_A]
    quad_b = [device for device in devices if device.role == QUAD_B]
    if not quad_a and not quad_b:
        faults.append(f"no {QUAD_A} or {QUAD_B} units")
    elif len(quad_a) != len(quad_b):
        faults.append(f"{len(quad_a)} {QUAD_A} against {len(quad_b)} {QUAD_B} units")
    else:
        # with equal counts the centroid offset is the difference of the sums divided by the count
        count = len(quad_a)
        limit = 2 * count * grid_dbu
        offset_x = sum(d.x2 for d in quad_a) - sum(d.x2 for d in quad_b)
        offset_y = sum(d.y2 for d in quad_a) - sum(d.y2 for d in quad_b)
        if abs(offset_x) > limit or abs(offset_y) > limit:
            scale = dbu / (2 * count)
            faults.append(
                f"{QUAD_A} centroid is offset from {QUAD_B} by "
                f"({offset_x * scale:.4g}, {offset_y * scale:.4g}) um, limit {grid_dbu * dbu:g} um"
            )

    # each switching pair and the transconductor pair centred on their own
    for pair in (*SWITCHING_PAIRS, TRANSCONDUCTOR_PAIR):
        roles = GROUPS[TRANSCONDUCTOR][0] if pair == TRANSCONDUCTOR_PAIR else GROUPS[QUAD][0]
        named = by_device(device for device in devices if device.role in roles)
        first, second = (named.get(name, []) for name in pair)
        missing = [name for name in pair if not named.get(name)]
        for name in missing:
            faults.append(f"{name} has no units")
        if missing:
            continue

        # centroids compared as sum(first) / n(first) - sum(second) / n(second), kept in integers
        limit = 2 * grid_dbu * len(first) * len(second)
        offset_x = sum(d.x2 for d in first) * len(second) - sum(d.x2 for d in second) * len(first)
        offset_y = sum(d.y2 for d in first) * len(second) - sum(d.y2 for d in second) * len(first)
        if abs(offset_x) > limit or abs(offset_y) > limit:
            scale = dbu / (2 * len(first) * len(second))
            faults.append(
                f"{pair[0]} centroid is offset from {pair[1]} by "
                f"({offset_x * scale:.4g}, {offset_y * scale:.4g}) um, limit {grid_dbu * dbu:g} um"
            )
    return CheckResult("centroid", not faults, "; ".join(faults))


def group_faults(group, units, dbu):
    roles, names = GROUPS[group]
    if not units:
        return [f"no units in the {group}"]
    faults = []
    named = by_device(units)
    for name, own in named.items():
        if name not in names:
            faults.append(f"{name} ({own[0].role}) is not a device of the {group}")
        if len({unit.role for unit in own}) > 1:
            faults.append(f"units of {name} carry different roles ({', '.join(sorted({u.role for u in own}))})")
    for name in names:
        if name not in named:
            faults.append(f"{name} has no units")

    if group == QUAD:
        for pair in SWITCHING_PAIRS:
            if all(name in named for name in pair) and {named[name][0].role for name in pair} != {QUAD_A, QUAD_B}:
                faults.append(f"{pair[0]} and {pair[1]} are not one {QUAD_A} and one {QUAD_B} device")

    # one cell for every unit, hence one set of device parameters
    if len({unit.cell for unit in units}) > 1:
        cells = ", ".join(sorted({unit.cell_name for unit in units}))
        faults.append(f"units of the {group} are instances of different cells ({cells})")
    sizes = {(unit.box.width() * dbu, unit.box.height() * dbu) for unit in units}
    if len(sizes) > 1:
        listed = ", ".join(f"{w:g} x {h:g}" for w, h in sorted(sizes))
        faults.append(f"units of the {group} differ in size ({listed} um)")

    mixes = {name: sorted(unit.orientation for unit in own) for name, own in named.items() if name in names}
    if len({tuple(mix) for mix in mixes.values()}) > 1:
        listed = ", ".join(f"{name} ({' '.join(mix)})" for name, mix in sorted(mixes.items()))
        faults.append(f"unit orientations differ between devices of the {group}: {listed}")
    return faults


def check_matched_groups(devices, grid_dbu, dbu):
    faults = []
    tolerance = 2 * grid_dbu
    grid = f"{grid_dbu * dbu:g} um"
    units = {group: [d for d in devices if d.role in roles] for group, (roles, _) in GROUPS.items()}
    for group in GROUPS:
        faults += group_faults(group, units[group], dbu)

    arrayed = units[QUAD] + units[TRANSCONDUCTOR]
    if not arrayed:
        return CheckResult("matched_groups", False, "; ".join(faults))

    # rows of units whose centres lie within half a unit height of each other
    reach = min(unit.box.height() for unit in arrayed)
    rows = []
    for unit in sorted(arrayed, key=lambda unit: unit.y2):
        if rows and unit.y2 - rows[-1][-1].y2 <= reach:
            rows[-1].append(unit)
        else:
            rows.append([unit])

    # the array pitch is the median step between neighbouring units, so one misplaced unit cannot set it
    steps = []
    for row in rows:
        xs = sorted(unit.x2 for unit in row)
        steps += [b - a for a, b in zip(xs, xs[1:])]
    pitch = lower_median(steps) if steps else 0
    if pitch <= 2 * tolerance:
        faults.append(f"no array pitch above two grid steps (median step {pitch * dbu / 2:g} um)")
        return CheckResult("matched_groups", False, "; ".join(faults))

    origins = {}
    for row in rows:
        row.sort(key=lambda unit: unit.x2)
        y2 = lower_median(unit.y2 for unit in row)
        where = f"row at y = {y2 * dbu / 2:g} um"
        groups = {group_of(unit.role) for unit in row}
        if len(groups) > 1:
            faults.append(f"{where} mixes {' and '.join(sorted(groups))} units")
            continue

        # units on consecutive pitch points of one line
        for unit in row:
            if abs(unit.y2 - y2) > tolerance:
                faults.append(f"{unit.name} is {(unit.y2 - y2) * dbu / 2:+g} um off the {where}, limit {grid}")
        points = [round((unit.x2 - row[0].x2) / pitch) for unit in row]
        if points != list(range(len(row))):
            faults.append(f"units of the {where} are not on consecutive pitch points")
        origin = lower_median(unit.x2 - k * pitch for unit, k in zip(row, points))
        for unit, k in zip(row, points):
            offset = unit.x2 - origin - k * pitch
            if abs(offset) > tolerance:
                faults.append(f"{unit.name} is {offset * dbu / 2:+g} um off the pitch of the {where}, limit {grid}")
        origins.setdefault(groups.pop(), []).append((where, origin))

        # every device at this height, so that a dummy beyond some other device cannot end the row
        inside = {id(unit) for unit in row}
        others = sorted(
            (d for d in devices if id(d) not in inside and abs(d.y2 - y2) <= reach), key=lambda device: device.x2
        )
        for device in others:
            if row[0].x2 < device.x2 < row[-1].x2:
                faults.append(f"{device.name} ({device.role}) sits between the units of the {where}")
        ends = (
            (row[0], points[0] - 1, [d for d in others if d.x2 <= row[0].x2][-1:]),
            (row[-1], points[-1] + 1, [d for d in others if d.x2 >= row[-1].x2][:1]),
        )
        for unit, k, neighbour in ends:
            if not neighbour or neighbour[0].role != DUMMY:
                faults.append(f"{where} has no dummy next to {unit.name} ({unit.role})")
                continue
            dummy = neighbour[0]
            offset = dummy.x2 - origin - k * pitch
            if abs(offset) > tolerance:
                faults.append(
                    f"dummy {dummy.name} is {offset * dbu / 2:+g} um off one pitch beyond {unit.name}, limit {grid}"
                )
            if abs(dummy.y2 - y2) > tolerance:
                faults.append(f"dummy {dummy.name} is {(dummy.y2 - y2) * dbu / 2:+g} um off the {where}, limit {grid}")
            if dummy.cell != unit.cell:
                faults.append(f"dummy {dummy.name} is an instance of {dummy.cell_name}, not {unit.cell_name}")

    # rows of one group share their columns
    for group, entries in origins.items():
        reference = lower_median(origin % pitch for _, origin in entries)
        for where, origin in entries:
            offset = (origin - reference + pitch // 2) % pitch - pitch // 2
            if abs(offset) > tolerance:
                faults.append(f"the {where} is {offset * dbu / 2:+g} um off the columns of the other {group} rows")
    return CheckResult("matched_groups", not faults, "; ".join(faults))


def wide_space_faults(layout, cell, rule, layer, width, run, space):
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)

    # unshielded, because a wide line is also a polygon of the metal and would shield its own neighbour
    pairs = metal.separation_check(
        wide, round(space / layout.dbu), False, db.Metrics.Euclidian, None, round(run / layout.dbu) + 1, None, False
    )

    # each place is found once from either line
    places = {}
    for pair in pairs.each():
        key = tuple(sorted((str(pair.first), str(pair.second))))
        places[key] = pair
    if not places:
        return None
    ordered = sorted(places.values(), key=lambda pair: (pair.distance(), pair.bbox().center().y, pair.bbox().center().x))
    shown = ", ".join(
        f"({pair.bbox().center().x * layout.dbu:g}, {pair.bbox().center().y * layout.dbu:g})"
        for pair in ordered[:PLACES_SHOWN]
    )
    more = f" and {len(ordered) - PLACES_SHOWN} more" if len(ordered) > PLACES_SHOWN else ""
    return (
        f"{rule} {len(ordered)} under {space:g} um beside a line wider than {width:g} um over a run of more than "
        f"{run:g} um, least {ordered[0].distance() * layout.dbu:g} um, at {shown}{more}"
    )


def check_wide_space(layout, cell):
    faults = [wide_space_faults(layout, cell, *rule) for rule in WIDE_LINE_RULES]
    faults = [fault for fault in faults if fault]
    return CheckResult("wide_space", not faults, "; ".join(faults))


def run_checks(path, cell_name="doubler_core", grid_um=PLACE_GRID_UM):
    layout, cell = load_top(path, cell_name)
    devices = collect_devices(layout, cell)
    grid_dbu = round(grid_um / layout.dbu)
    if grid_dbu < 1:
        raise LayoutCheckError(f"grid {grid_um} um is below the database unit {layout.dbu} um")
    return [
        check_guard_ring(layout, cell, devices),
        check_centroid(devices, grid_dbu, layout.dbu),
        check_matched_groups(devices, grid_dbu, layout.dbu),
        check_wide_space(layout, cell),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tuttle.layout.checks",
        description="Guard ring, common-centroid, matched-group and wide-line space checks of a doubler_core layout.",
    )
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", default="doubler_core", help="top cell (default doubler_core)")
    parser.add_argument(
        "--grid", type=float, default=PLACE_GRID_UM,
        help="placement grid in um, the position tolerance of the centroid and matched-group checks",
    )
    arguments = parser.parse_args(argv)

    try:
        results = run_checks(arguments.gds, arguments.cell, arguments.grid)
    except LayoutCheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result.line())
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())

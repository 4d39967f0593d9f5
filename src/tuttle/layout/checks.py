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
    NAME_PROPERTY,
    PAIR,
    PLACE_GRID_UM,
    PSD,
    QUAD_A,
    QUAD_B,
    ROLE_PROPERTY,
    ROLES,
)

UNTAGGED = "untagged"
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutCheckError(Exception):
    """A check could not run on the given layout."""


@dataclass
class Device:
    name: str
    role: str
    box: db.Box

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


def collect_devices(layout, cell):
    devices = []
    for inst in cell.each_inst():
        role = inst.property(ROLE_PROPERTY)
        if role is None:
            # an untagged instance could be a quad or pair device outside the ring
            for trans in inst.cell_inst.each_cplx_trans():
                devices.append(Device(f"{inst.cell.name}@{trans.disp}", UNTAGGED, inst.cell.bbox().transformed(trans)))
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
            devices.append(Device(member_name, role, child_box.transformed(trans)))

    roles = {device.role for device in devices}
    if not roles & {QUAD_A, QUAD_B}:
        raise LayoutCheckError(f"no {QUAD_A} or {QUAD_B} instances in {cell.name}")
    if PAIR not in roles:
        raise LayoutCheckError(f"no {PAIR} instances in {cell.name}")
    return devices


def ring_holes(polygon):
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return (hull - db.Region(polygon)).merged()


def ring_sides_without_contacts(polygon, holes, contacts, metal1):
    """Name the sides of a ring that hold no contact covered by Metal1."""
    tied = (contacts & db.Region(polygon)) - (contacts - metal1)
    inner = holes.bbox()
    sides = {
        "left": lambda box: box.right <= inner.left,
        "right": lambda box: box.left >= inner.right,
        "bottom": lambda box: box.top <= inner.bottom,
        "top": lambda box: box.bottom >= inner.top,
    }
    boxes = [contact.bbox() for contact in tied.each()]
    return [side for side, test in sides.items() if not any(test(box) for box in boxes)]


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
    guarded = [device for device in devices if device.role in (QUAD_A, QUAD_B, PAIR)]
    best_outside = None
    bare = None
    for polygon in ptap.each():
        if polygon.holes() == 0:
            continue
        holes = ring_holes(polygon)

        # one dbu of margin makes a device that touches the ring count as outside
        outside = [
            device for device in guarded
            if not (db.Region(device.box.enlarged(1)) - holes).is_empty()
        ]
        if not outside:
            missing = ring_sides_without_contacts(polygon, holes, contacts, metal1)
            if not missing:
                return CheckResult("guard_ring", True)
            bare = missing
            continue
        if best_outside is None or len(outside) < len(best_outside):
            best_outside = outside

    if bare is not None:
        return CheckResult("guard_ring", False, f"ring sides without contacts under Metal1: {', '.join(bare)}")
    if best_outside is None:
        return CheckResult("guard_ring", False, "no closed ptap ring (no Activ and pSD polygon with a hole)")
    names = ", ".join(f"{device.name} ({device.role})" for device in best_outside)
    return CheckResult("guard_ring", False, f"outside the ring: {names}")


def check_centroid(devices, grid_dbu, dbu):
    quad_a = [device for device in devices if device.role == QUAD_A]
    quad_b = [device for device in devices if device.role == QUAD_B]
    if len(quad_a) != len(quad_b):
        return CheckResult(
            "centroid", False, f"{len(quad_a)} {QUAD_A} against {len(quad_b)} {QUAD_B} units"
        )

    # with equal counts the centroid offset is the difference of the sums divided by the count
    count = len(quad_a)
    limit = 2 * count * grid_dbu
    offset_x = sum(d.x2 for d in quad_a) - sum(d.x2 for d in quad_b)
    offset_y = sum(d.y2 for d in quad_a) - sum(d.y2 for d in quad_b)
    if abs(offset_x) > limit or abs(offset_y) > limit:
        scale = dbu / (2 * count)
        return CheckResult(
            "centroid", False,
            f"{QUAD_A} centroid is offset from {QUAD_B} by "
            f"({offset_x * scale:.4g}, {offset_y * scale:.4g}) um, limit {grid_dbu * dbu:g} um",
        )

    sizes = {(device.box.width(), device.box.height()) for device in quad_a + quad_b}
    if len(sizes) > 1:
        listed = ", ".join(f"{w * dbu:g} x {h * dbu:g}" for w, h in sorted(sizes))
        return CheckResult("centroid", False, f"quad units differ in size ({listed} um)")

    dummies = [device for device in devices if device.role == DUMMY]
    if not dummies:
        return CheckResult("centroid", False, "no dummy instances")

    quad_rows = sorted({device.y2 for device in quad_a + quad_b})
    for y2 in quad_rows:
        # every device at this height, so that a dummy beyond some other device cannot end the row
        row = sorted((device for device in devices if device.y2 == y2), key=lambda device: device.x2)
        units = [index for index, device in enumerate(row) if device.role in (QUAD_A, QUAD_B)]
        first, last = units[0], units[-1]
        steps = [row[j].x2 - row[i].x2 for i, j in zip(units, units[1:])] or [2 * row[first].box.width()]
        reach = 3 * max(steps) // 2
        ends = (
            (row[first - 1] if first > 0 else None, row[first], -1),
            (row[last + 1] if last + 1 < len(row) else None, row[last], 1),
        )
        for neighbour, unit, sense in ends:
            if neighbour is None or neighbour.role != DUMMY or sense * (neighbour.x2 - unit.x2) > reach:
                return CheckResult(
                    "centroid", False,
                    f"quad row at y = {y2 * dbu / 2:g} um has no dummy next to {unit.name} ({unit.role})",
                )
    return CheckResult("centroid", True)


def run_checks(path, cell_name="doubler_core", grid_um=PLACE_GRID_UM):
    layout, cell = load_top(path, cell_name)
    devices = collect_devices(layout, cell)
    grid_dbu = round(grid_um / layout.dbu)
    if grid_dbu < 1:
        raise LayoutCheckError(f"grid {grid_um} um is below the database unit {layout.dbu} um")
    return [
        check_guard_ring(layout, cell, devices),
        check_centroid(devices, grid_dbu, layout.dbu),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tuttle.layout.checks",
        description="Guard ring and common-centroid checks of a doubler_core layout.",
    )
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", default="doubler_core", help="top cell (default doubler_core)")
    parser.add_argument("--grid", type=float, default=PLACE_GRID_UM, help="centroid tolerance in um")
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

import json
import math
from collections import defaultdict
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import klayout.db as db
import laygo2.object.grid as lgrid
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text
from laygo2.object.template import NativeInstanceTemplate

from tuttle.layout import (ACTIV, CAPACITOR, CONT, DUMMY, METAL1, NAME_PROPERTY, PAIR, PLACE_GRID_UM, PSD, QUAD_A, QUAD_B,
                           RESISTOR, ROLE_PROPERTY, TAIL)

ROOT = Path(__file__).resolve().parents[3]
CELL = "doubler_core"
DESIGN = "design/xband_source.toml"
SCHEMATIC = f"cells/{CELL}.spice"
RECORDS = ROOT / "build" / "layout" / "devices.json"
DEVICES_GDS = ROOT / "build" / "layout" / "devices.gds"
OUTPUT = ROOT / "build" / "gds" / f"{CELL}.gds"
CURRENT_TABLE = ROOT / "build" / "layout" / "current_density.md"

NM = 1000
LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}

# cut layer, size, space, space inside arrays of 3 x 3 or more, enclosure below, enclosure above
CUTS = {
    ("Metal1", "Metal2"): ((19, 0), 0.19, 0.22, 0.29, 0.05, 0.05),
    ("Metal2", "Metal3"): ((29, 0), 0.19, 0.22, 0.29, 0.05, 0.05),
    ("Metal3", "Metal4"): ((49, 0), 0.19, 0.22, 0.29, 0.05, 0.05),
    ("Metal4", "Metal5"): ((66, 0), 0.19, 0.22, 0.29, 0.05, 0.05),
    ("Metal5", "TopMetal1"): ((125, 0), 0.42, 0.42, 0.42, 0.10, 0.42),
}
ORDER = list(LAYERS)

# pSD ring width of an npn13G2; neighbours overlap by this much and share the ring
NPN_RING = 0.9

# DC current densities of the kit's technology LEF: mA/um for a metal, mA for one cut
DENSITY = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
CUT_CURRENT = {("Metal1", "Metal2"): 0.4, ("Metal2", "Metal3"): 0.4, ("Metal3", "Metal4"): 0.4,
               ("Metal4", "Metal5"): 0.4, ("Metal5", "TopMetal1"): 1.4}
MARGIN = 1.5

# widths of wires that carry no DC current and spaces, in um
BASE_BUS = 0.4
BASE_STUB = 0.6
SHIELD = 0.4
GAP = 0.3
RING_CLEARANCE = 0.5

# LO risers either side of an output riser, and Metal3 shields outside them
RISER_STEP = 1.5
RISER_SHIELD = 3.0

# height of the Metal2 landing that an emitter strap takes from an emitter pin
EMITTER_LANDING = 1.4

# length by which a bus of a differential pair runs on past its outermost tap
BUS_OVERRUN = 2.0

# least gap between the pSD rings of matched units that do not share their ring (pSD.b with margin)
NPN_APART = 0.4

# spaces around the passive devices, in um
COLUMN_GAP = 0.6
TAIL_CLEARANCE = 0.5
CAP_CLEARANCE = 1.0
FEED_CLEARANCE = 0.3

# Metal2 to Metal2 space next to a wire wider than 0.39 um (M2.e), kept between a bus and a device's
# emitter pin, which is itself that wide
WIDE_SPACE = 0.24

# TopMetal1 tabs: the kit's least TopMetal1 width for a landing, the tab width and its reach into a plate
TOP_LANDING = 1.64
TAB_WIDTH = 2.1
TAB_REACH = 1.0

# width of a Metal5 feed to a bottom plate
FEED_WIDTH = 1.6

# widest stub or strap that a via array may ask for, in um
MAX_STUB = 10.0


def nm(value):
    return int(round(value * NM))


def on_grid(value, step=5):
    return int(round(value * NM / step)) * step


def snap_up(value, step=PLACE_GRID_UM):
    return math.ceil(round(value / step, 6)) * step


def snap_down(value, step=PLACE_GRID_UM):
    return math.floor(round(value / step, 6)) * step


def snap_nearest(value, step=PLACE_GRID_UM):
    return round(round(value / step) * step, 6)


def run_pcells():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set; the PCells come from $PDK_ROOT/ihp-sg13g2")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit), TUTTLE_ROOT=str(ROOT), TUTTLE_DESIGN=DESIGN)
    script = Path(__file__).with_name("pcells.py")
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment, capture_output=True, text=True, timeout=120)
    if done.returncode or not RECORDS.exists():
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit("the PCell step failed")


def read_netlist(path):
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and not line.startswith("*"):
            nodes = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = nodes[:-1]
    return devices


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2


class Device:
    """A record of step 1, placed at (x, y) with a laygo2 transform."""

    def __init__(self, record, x=0.0, y=0.0, transform="R0"):
        self.record, self.x, self.y, self.transform = record, x, y, transform

    def map(self, box):
        matrix = {"R0": (1, 0, 0, 1), "MX": (1, 0, 0, -1), "MY": (-1, 0, 0, 1), "R90": (0, -1, 1, 0)}[self.transform]
        corners = [(matrix[0] * x + matrix[1] * y + self.x, matrix[2] * x + matrix[3] * y + self.y)
                   for x, y in ((box[0], box[1]), (box[2], box[3]))]
        return Box(corners[0][0], corners[0][1], corners[1][0], corners[1][1])

    def pin(self, name):
        return self.map(self.record["pins"][name]["box"])

    @property
    def bbox(self):
        return self.map(self.record["bbox"])

    @property
    def xc(self):
        return self.bbox.xc


class Tracks:
    """Named tracks of one laygo2 routing grid: vertical wires on one layer, horizontal ones on another."""

    def __init__(self, name, vlayer, hlayer):
        self.name, self.vlayer, self.hlayer = name, vlayer, hlayer
        self.vertical, self.horizontal = {}, {}
        self.grid = None

    def v(self, name, x, width):
        self.vertical[name] = (on_grid(x), on_grid(width, 10))

    def h(self, name, y, width):
        self.horizontal[name] = (on_grid(y), on_grid(width, 10))

    def build(self, vias):
        vnames, hnames = list(self.vertical), list(self.horizontal)
        self.vindex = {name: i for i, name in enumerate(vnames)}
        self.hindex = {name: i for i, name in enumerate(hnames)}
        span = 10 ** 7
        xs = [self.vertical[name][0] for name in vnames]
        ys = [self.horizontal[name][0] for name in hnames]
        vwidth = [self.vertical[name][1] for name in vnames]
        hwidth = [self.horizontal[name][1] for name in hnames]
        viamap = np.empty((len(vnames), len(hnames)), dtype=object)
        for i, vname in enumerate(vnames):
            for j, hname in enumerate(hnames):
                viamap[i, j] = vias.template(self.vlayer, self.hlayer, vwidth[i], hwidth[j])
        self.grid = lgrid.RoutingGrid(
            name=self.name,
            vgrid=lgrid.OneDimGrid(name=self.name + "_x", scope=[0, span], elements=xs),
            hgrid=lgrid.OneDimGrid(name=self.name + "_y", scope=[0, span], elements=ys),
            vwidth=lgrid.CircularMapping(vwidth), hwidth=lgrid.CircularMapping(hwidth),
            vextension=lgrid.CircularMapping([0] * len(vnames)), hextension=lgrid.CircularMapping([0] * len(hnames)),
            vlayer=lgrid.CircularMapping([[self.vlayer, "drawing"]] * len(vnames), dtype=object),
            hlayer=lgrid.CircularMapping([[self.hlayer, "drawing"]] * len(hnames), dtype=object),
            pin_vlayer=lgrid.CircularMapping([[self.vlayer, "pin"]] * len(vnames), dtype=object),
            pin_hlayer=lgrid.CircularMapping([[self.hlayer, "pin"]] * len(hnames), dtype=object),
            viamap=lgrid.CircularMappingArray(viamap, dtype=object),
        )

    def mn(self, vname, hname):
        return [self.vindex[vname], self.hindex[hname]]


class Vias:
    """Via templates, one for each layer pair and landing size; they are drawn flat at export."""

    def __init__(self):
        self.specs = {}

    def template(self, lower, upper, width, height):
        if ORDER.index(lower) > ORDER.index(upper):
            lower, upper = upper, lower
        name = f"{lower}_{upper}_{width}x{height}"
        if name not in self.specs:
            self.specs[name] = (lower, upper, width, height)
        return NativeInstanceTemplate(libname="vias", cellname=name,
                                      bbox=np.array([[-width // 2, -height // 2], [width // 2, height // 2]]))

    @staticmethod
    def array(lower, upper, width, height):
        """Columns, rows and space of the cut array that a landing of width x height nm holds."""
        cut, size, space, dense, below, above = CUTS[lower, upper]
        enclosure = max(below, above)

        def count(length, gap):
            return max(1, int((length / NM - 2 * enclosure + gap) / (size + gap) + 1e-6))

        columns, rows = count(width, space), count(height, space)
        if columns > 2 and rows > 2:
            columns, rows = count(width, dense), count(height, dense)
            space = dense
        return columns, rows, space

    @classmethod
    def cuts(cls, lower, upper, width, height):
        columns, rows, _ = cls.array(lower, upper, width, height)
        return columns * rows

    def draw(self, layout, cell, name, x, y):
        lower, upper, width, height = self.specs[name]
        cut, size = CUTS[lower, upper][:2]
        box = db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)
        cell.shapes(layout.layer(LAYERS[lower], 0)).insert(box)
        cell.shapes(layout.layer(LAYERS[upper], 0)).insert(box)
        columns, rows, space = self.array(lower, upper, width, height)
        pitch = nm(size + space)
        x0 = x - ((columns - 1) * pitch) // 2
        y0 = y - ((rows - 1) * pitch) // 2
        half = nm(size) // 2
        shapes = cell.shapes(layout.layer(*cut))
        for i in range(columns):
            for j in range(rows):
                cx, cy = x0 + i * pitch, y0 + j * pitch
                shapes.insert(db.Box(cx - half, cy - half, cx + half, cy + half))


def templates(records):
    result = {}
    for name, record in records.items():
        pins = {pin: Pin(xy=np.array([[nm(spec["box"][0]), nm(spec["box"][1])], [nm(spec["box"][2]), nm(spec["box"][3])]]),
                         layer=[spec["layer"], "pin"], netname=pin)
                for pin, spec in record["pins"].items()}
        bbox = record["bbox"]
        result[name] = NativeInstanceTemplate(libname="devices", cellname=record["cell"],
                                              bbox=np.array([[nm(bbox[0]), nm(bbox[1])], [nm(bbox[2]), nm(bbox[3])]]), pins=pins)
    return result


def rated(current, layer):
    """Least width in um, on a 10 nm step, that carries `current` mA with MARGIN on the layer's DC rating."""
    width = MARGIN * current / DENSITY[layer]
    return math.ceil(round(width / 0.01, 6)) * 0.01


def carrying(current, layer, arrays=()):
    """Least width in um, on a 10 nm step, of a wire on `layer` that carries `current` mA with MARGIN.

    Each entry of `arrays` is a via array on the wire as (lower, upper, across, current), where `across`
    is the width of the wire it crosses in um. The wire is widened until every such array carries its
    current with MARGIN too, because a narrow wire holds too few cuts at small currents."""
    width = rated(current, layer)
    while not all(Vias.cuts(lower, upper, nm(width), nm(across)) * CUT_CURRENT[lower, upper] >= MARGIN * load - 1e-9
                  for lower, upper, across, load in arrays):
        width = round(width + 0.01, 2)
        if width > MAX_STUB:
            raise ValueError(f"no wire on {layer} up to {MAX_STUB} um holds the via arrays for {current:.2f} mA")
    return width


def stack(edge, entries, sense):
    """Centres and widths of buses laid GAP apart from `edge`, upwards for sense +1 and downwards for -1."""
    buses = {}
    for name, width in entries:
        buses[name] = (edge + sense * width / 2, width)
        edge += sense * (width + GAP)
    return buses, edge - sense * GAP


class Currents:
    """Branch currents of doubler_core at the strongest corner, in mA."""

    def __init__(self, design):
        core = design["doubler_core"]
        self.total = float(core["tail_current_max_ma"])
        if not self.total > 0:
            raise ValueError(f"tail_current_max_ma = {self.total} is not a current")
        self.tail = self.total / 2
        self.load = self.total / 2
        self.pair_unit = self.tail / int(core["pair"]["units"])

        # a quad device conducts for half of each period, so it averages half of its tail
        self.quad_unit = self.tail / 2 / int(core["quad"]["units"])


class Ratings:
    """Every wire and via array that carries DC current, against the kit's DC rating."""

    def __init__(self):
        self.rows = {}

    def wire(self, path, layer, width, current):
        self.rows[path] = {"path": path, "layer": layer, "size": f"{width:.2f} um", "current": current,
                           "rating": width * DENSITY[layer]}

    def cuts(self, path, layers, count, current):
        name = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}[layers[0]]
        row = {"path": path, "layer": name, "size": f"{count} cuts", "current": current,
               "rating": count * CUT_CURRENT[layers]}
        if path not in self.rows or row["rating"] < self.rows[path]["rating"]:
            self.rows[path] = row

    def check(self):
        over = [row for row in self.rows.values() if row["current"] * MARGIN > row["rating"] + 1e-9]
        if over:
            listed = ", ".join(f"{row['path']} ({row['current']:.2f} mA on {row['rating']:.2f} mA)" for row in over)
            raise ValueError(f"under {MARGIN} times margin on the DC rating: {listed}")

    def markdown(self):
        lines = ["| Path | Layer | Size | Current (mA) | Rating (mA) | Current over rating |",
                 "| --- | --- | --- | --- | --- | --- |"]
        for row in self.rows.values():
            lines.append(f"| {row['path']} | {row['layer']} | {row['size']} | {row['current']:.2f} | "
                         f"{row['rating']:.2f} | {row['current'] / row['rating']:.3f} |")
        return "\n".join(lines) + "\n"


def centre_offset(record):
    return (record["bbox"][0] + record["bbox"][2]) / 2


def column_pitch(*records):
    """Column pitch of the matched rows: the widest unit shares its pSD ring with its neighbours.

    A narrower unit on the same pitch must either share its ring too or stand clear of its neighbours,
    because rings that only just miss each other leave a pSD notch."""
    widths = [record["bbox"][2] - record["bbox"][0] for record in records]
    pitch = snap_up(max(widths) - NPN_RING)
    for width in widths:
        gap = pitch - width
        shared = gap <= -NPN_RING + PLACE_GRID_UM + 1e-9
        if not shared and gap < NPN_APART - 1e-9:
            raise ValueError(f"a {width:.2f} um unit on the {pitch:.2f} um pitch leaves a {gap:.2f} um gap between rings")
    return pitch


class Floorplan:
    """Device places and routing channels of doubler_core, in um, with the quad's lower emitter row at y = 0.

    The left-right mirror maps the layout onto itself with the IF side and the outputs swapped
    (XQ3 with XQ5, XQ4 with XQ6, IFP with IFN, EX1 with EX2, E1 with E2, DP with DN, T1 with T2,
    LP with LN, OUTP with OUTN). The LO nets map onto themselves, so LOP and LON are given the same buses, stubs
    and shields in mirror order about the middle channel. A device whose mirror image falls between
    two placement grid points is placed on the nearer one, at most 0.05 um from the image.
    """

    def __init__(self, records, netlist, design):
        self.records, self.netlist, self.design = records, netlist, design
        self.currents = Currents(design)
        self.devices = {}
        self.g12 = Tracks("m1m2", "Metal1", "Metal2")
        self.g23 = Tracks("m3m2", "Metal3", "Metal2")
        self.g34 = Tracks("m3m4", "Metal3", "Metal4")
        self.g45 = Tracks("m5m4", "Metal5", "Metal4")
        self.g56 = Tracks("t1m5", "TopMetal1", "Metal5")
        self.place()

    def grids(self, lower, upper):
        """The track grids of every via layer from `lower` up to `upper`."""
        grids = [self.g12, self.g23, self.g34, self.g45, self.g56]
        return grids[ORDER.index(lower):ORDER.index(upper)]

    def add(self, name, record, x, y, transform="R0", role=None):
        for value in (x, y):
            if abs(value / PLACE_GRID_UM - round(value / PLACE_GRID_UM)) > 1e-6:
                raise ValueError(f"{name} at {value} um is off the {PLACE_GRID_UM} um placement grid")
        device = Device(self.records[record], x, y, transform)
        device.name, device.template, device.role = name, record, role
        self.devices[name] = device
        return device

    def add_mirrored(self, names, record, x, y, role):
        """Two devices of one record, the second at the mirror image of the first about the centre."""
        mirrored = snap_nearest(2 * self.centre - x - 2 * centre_offset(self.records[record]))
        self.add(names[0], record, x, y, "R0", role)
        self.add(names[1], record, mirrored, y, "R0", role)

    def nets(self, name):
        return dict(zip("CBE", self.netlist[name][:3]))

    def dummy(self, prefix):
        names = sorted(name for name in self.netlist if name.startswith(prefix))
        placed = [name for name in self.devices if name.startswith(prefix)]
        if len(placed) >= len(names):
            raise ValueError(f"the schematic has too few dummies {prefix}n for the rows")
        return names[len(placed)]

    def place(self):
        core = self.design["doubler_core"]
        quad_units, pair_units = int(core["quad"]["units"]), int(core["pair"]["units"])
        if quad_units % 2 or pair_units % 2:
            raise ValueError("the common-centroid patterns need an even number of units a device")
        npn = self.records["npn_quad"]
        top = npn["bbox"][3]
        emitter = npn["pins"]["E"]["box"]
        self.pitch_x = column_pitch(npn, self.records["npn_pair"])
        self.pitch_mid = snap_up(2 * top - NPN_RING)
        self.loads = (self.nets("XQ3")["C"], self.nets("XQ4")["C"])

        # quad rows ABBA over BAAB, dummies at the row ends
        upper = ["XQ3", "XQ4", "XQ6", "XQ5"] * (quad_units // 2)
        lower = ["XQ4", "XQ3", "XQ5", "XQ6"] * (quad_units // 2)
        self.columns = len(upper)
        self.quad = {"upper": [], "lower": []}
        for row, names, y, transform in (("lower", lower, 0.0, "R0"), ("upper", upper, self.pitch_mid, "MX")):
            for k, name in enumerate([None, *names, None]):
                x = k * self.pitch_x
                if name is None:
                    dummy = self.dummy("XQD")
                    self.add(dummy, "npn_quad", x, y, transform, DUMMY)
                    self.quad[row].append(dummy)
                    continue
                unit = sum(1 for other in self.devices if other.startswith(name + "."))
                role = QUAD_A if self.nets(name)["B"] == self.nets("XQ3")["B"] else QUAD_B
                self.add(f"{name}.{unit}", "npn_quad", x, y, transform, role)
                self.quad[row].append(f"{name}.{unit}")
        self.centre = (self.columns + 1) * self.pitch_x / 2 + centre_offset(npn)

        # middle channel: each row's two load buses, the far one of each row in the middle
        positive, negative = self.loads
        width = rated(self.currents.load / 2, "Metal2")
        low = emitter[3] + WIDE_SPACE
        high = self.pitch_mid + emitter[1] - WIDE_SPACE
        height = 4 * width + 3 * GAP
        if height > high - low + 1e-9:
            raise ValueError(f"the middle channel holds {high - low:.2f} um, the load buses need {height:.2f} um")
        order = [(f"mid_lower_{positive}", width), (f"mid_lower_{negative}", width),
                 (f"mid_upper_{positive}", width), (f"mid_upper_{negative}", width)]
        self.middle, _ = stack(snap_down((low + high - height) / 2, 0.01), order, 1)
        self.middle_far = {"lower": f"mid_lower_{negative}", "upper": f"mid_upper_{positive}"}

        # LO channels: shield, near bus, far bus, shield; the near bus is LOP above the quad and LON below it
        start = snap_up(self.pitch_mid - emitter[1] + WIDE_SPACE, 0.01)
        self.top, _ = stack(start, [("shield_top_inner", SHIELD), ("top_LOP", BASE_BUS), ("top_LON", BASE_BUS),
                                    ("shield_top_outer", SHIELD)], 1)
        ex = rated(self.currents.tail, "Metal2")
        start = snap_down(emitter[1] - WIDE_SPACE, 0.01)
        self.lower, edge = stack(start, [("shield_quad", SHIELD), ("low_LON", BASE_BUS), ("low_LOP", BASE_BUS),
                                         ("shield_lo", SHIELD), ("low_EX1", ex), ("low_EX2", ex), ("shield_ex", SHIELD)], -1)

        self.place_pair(edge, pair_units)

        # IF channel below the pair
        pair_emitter = self.records["npn_pair"]["pins"]["E"]["box"]
        start = snap_down(self.y_pair + pair_emitter[1] - WIDE_SPACE, 0.01)
        self.below_pair, _ = stack(start, [("shield_pair", SHIELD), ("IFP", BASE_BUS), ("IFN", BASE_BUS),
                                           ("shield_if", SHIELD)], -1)

        # guard ring around quad and pair with their dummies
        boxes = [self.devices[name].bbox for name in self.quad["lower"] + self.quad["upper"] + self.pair_row]
        inside = Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))
        self.ring_inner = Box(inside.x0 - RING_CLEARANCE, inside.y0 - RING_CLEARANCE, inside.x1 + RING_CLEARANCE, inside.y1 + RING_CLEARANCE)
        self.ring_outer = Box(self.ring_inner.x0 - NPN_RING, self.ring_inner.y0 - NPN_RING,
                              self.ring_inner.x1 + NPN_RING, self.ring_inner.y1 + NPN_RING)

        self.place_tails()
        self.place_block()
        self.place_loads()
        self.place_highpass()

    def place_pair(self, edge, units):
        """Pair row below the channel, interdigitated with a dummy at each end, its units on the quad columns.

        The emitter buses must lie over field alone, so the pair outline starts below the channel."""
        record = self.records["npn_pair"]
        self.y_pair = snap_down(edge - record["bbox"][3])
        half = ["XQ1", "XQ2"] * (units // 2)
        first = (self.columns - 2 * units) / 2
        shift = centre_offset(self.records["npn_quad"]) - centre_offset(record)
        self.pair, self.pair_row = [], []
        for k, name in enumerate([None, *half, *half[::-1], None]):
            x = snap_nearest((k + first) * self.pitch_x + shift)
            if name is None:
                dummy = self.dummy("XPD")
                self.add(dummy, "npn_pair", x, self.y_pair, "R0", DUMMY)
                self.pair_row.append(dummy)
                continue
            unit = sum(1 for other in self.devices if other.startswith(name + "."))
            self.add(f"{name}.{unit}", "npn_pair", x, self.y_pair, "R0", PAIR)
            self.pair.append(f"{name}.{unit}")
            self.pair_row.append(f"{name}.{unit}")

    def place_tails(self):
        centre = self.centre
        branch = rated(self.currents.tail, "Metal2")
        self.branch, edge = stack(self.ring_outer.y0 - GAP, [("shield_ring", SHIELD), ("E1", branch), ("E2", branch),
                                                              ("shield_tail", SHIELD)], -1)

        # degeneration halves either side of the axis, mirror images of each other
        degeneration = self.records["rppd_degeneration"]
        x = snap_down(centre - COLUMN_GAP / 2 - degeneration["bbox"][2])
        y = snap_down(edge - GAP - degeneration["bbox"][3])
        self.add_mirrored(("XRD1", "XRD2"), "rppd_degeneration", x, y, RESISTOR)

        # tails either side, clear of the degeneration
        tail = self.records["npn_tail"]
        self.y_tail = snap_down(edge - GAP - tail["bbox"][3])
        x = snap_down(self.devices["XRD1"].bbox.x0 - TAIL_CLEARANCE - tail["bbox"][2])
        self.add_mirrored(("XQ7", "XQ8"), "npn_tail", x, self.y_tail, TAIL)
        self.vtail = self.devices["XQ7"].pin("B").y0 - GAP - BASE_BUS / 2

        # tail resistors beside the tails, the landing on their upper end level with the tail emitter
        resistor = self.records["rppd_tail"]
        end = resistor["pins"]["B"]["box"]
        emitter = tail["pins"]["E"]["box"]
        y = snap_down(self.y_tail + (emitter[1] + emitter[3]) / 2 - branch / 2 - end[1])
        x = snap_down(self.devices["XQ7"].bbox.x0 - 0.5 - resistor["bbox"][2])
        self.add_mirrored(("XRT1", "XRT2"), "rppd_tail", x, y, RESISTOR)

        # VSS rail under the lower ends of the tail resistors
        rail = rated(self.currents.total, "Metal2")
        rail_top = min(self.devices[name].pin("A").y1 for name in ("XRT1", "XRT2"))
        if rail_top > self.vtail - BASE_BUS / 2 - GAP:
            raise ValueError("the tail resistors end above the VTAIL bus, so the VSS rail cannot take their lower ends")
        self.vss_rail = (rail_top - rail / 2, rail)

    def place_block(self):
        """DC block below the VSS rail: the caps side by side with their bottom plates meeting on the axis,
        and the bias resistor of the middle node hanging from the rail on the axis, under the seam."""
        cap = self.records["cmim_degeneration"]
        plate = cap["pins"]["bottom"]["box"]
        rail_bottom = self.vss_rail[0] - self.vss_rail[1] / 2
        y = snap_down(rail_bottom - CAP_CLEARANCE - plate[3])

        # the plates overlap on the axis by at least half a grid step, which the snap of the mirror image
        # cannot open into a Metal5 notch
        x = snap_up(self.centre + PLACE_GRID_UM / 2 - plate[2])
        self.add_mirrored(("XCD1", "XCD2"), "cmim_degeneration", x, y, CAPACITOR)

        bias = self.records["rppd_block_bias"]
        x = snap_nearest(self.centre - centre_offset(bias))
        self.add("XRDM", "rppd_block_bias", x, snap_up(rail_bottom - bias["pins"]["B"]["box"][1]), "R0", RESISTOR)

    def place_loads(self):
        centre = self.centre
        out = rated(self.currents.load, "Metal2")
        load = self.records["rppd_load"]
        end = load["pins"]["A"]["box"]

        # load buses above the ring, each landing reaching up to the top of the lower load end
        y = snap_up(self.ring_outer.y1 + GAP + out - end[3])
        gap = 1.4
        body = end[2] + end[0]
        self.add_mirrored(("XRL1", "XRL2"), "rppd_load", snap_down(centre - gap / 2 - body), y, RESISTOR)
        self.out_y = self.devices["XRL1"].pin("A").y1 - out / 2

        # supply rail from the lower edge of the upper load end upwards
        rail = rated(self.currents.total, "Metal2")
        self.vcc_rail = (self.devices["XRL1"].pin("B").y0 + rail / 2, rail)

        # load caps over the load resistors, so that the top plate drops onto the lower end's landing
        cap = self.records["cmim_load"]
        plate = cap["pins"]["bottom"]["box"]
        y = snap_up(self.vcc_rail[0] + rail / 2 - plate[1] + 0.6)
        x = snap_nearest(self.devices["XRL1"].xc - centre_offset(cap))
        self.add_mirrored(("XCL1", "XCL2"), "cmim_load", x, y, CAPACITOR)

    def place_highpass(self):
        """High-pass resistors standing on the supply rail outside the load caps, their caps outside them.

        Each cap's top plate is centred on the landing over the resistor's upper end where the rail
        allows, so that a level TopMetal1 tab joins them."""
        rail_top = self.vcc_rail[0] + self.vcc_rail[1] / 2
        resistor = self.records["rppd_highpass"]
        x = snap_down(self.devices["XCL1"].bbox.x0 - COLUMN_GAP - resistor["bbox"][2])
        self.add_mirrored(("XRH1", "XRH2"), "rppd_highpass", x, snap_down(rail_top - resistor["pins"]["A"]["box"][3]),
                          RESISTOR)
        landing = self.devices["XRH1"].pin("B").y0 + TOP_LANDING / 2

        cap = self.records["cmim_highpass"]
        plate, top = cap["pins"]["bottom"]["box"], cap["pins"]["top"]["box"]
        y = snap_up(max(rail_top + 0.6 - plate[1], landing - (top[1] + top[3]) / 2))
        x = snap_down(self.devices["XRH1"].bbox.x0 - COLUMN_GAP - plate[2])
        self.add_mirrored(("XCH1", "XCH2"), "cmim_highpass", x, y, CAPACITOR)


class Router:
    """Routing steps on the floorplan's tracks, replayed on the laygo2 grids once every track is known."""

    def __init__(self, plan, dsn, vias, ratings):
        self.plan, self.dsn, self.vias, self.ratings = plan, dsn, vias, ratings
        self.dev, self.amps = plan.devices, plan.currents
        self.steps = []
        self.reach = defaultdict(set)
        self.spans = {}
        self.outputs = {}

    def nets(self, device):
        return self.plan.nets(device.name.split(".")[0])

    def wire(self, tracks, v, h0, h1):
        self.steps.append(("route", tracks, v, h0, h1))

    def hwire(self, tracks, h, v0, v1):
        self.steps.append(("hroute", tracks, h, v0, v1))

    def via(self, tracks, v, h, path=None, current=0.0):
        self.steps.append(("via", tracks, v, h))
        if path:
            layers = tuple(sorted((tracks.vlayer, tracks.hlayer), key=ORDER.index))
            count = self.vias.cuts(*layers, tracks.vertical[v][1], tracks.horizontal[h][1])
            self.ratings.cuts(path, layers, count, current)

    def tap(self, tracks, v, start, own, far, path=None, current=0.0):
        """A stub from `start` across both buses of a pair to the far one, with a via on its own bus.

        A stub that ends on the far bus without a via gets a landing of the same size in metal,
        so that the stubs of both nets couple alike to the pair."""
        self.wire(tracks, v, start, far)
        self.via(tracks, v, own, path, current)
        if own != far:
            (x, width), (y, height) = tracks.vertical[v], tracks.horizontal[far]
            self.rect(tracks.vlayer, Box((x - width / 2) / NM, (y - height / 2) / NM, (x + width / 2) / NM, (y + height / 2) / NM))

    def column(self, name, x, y, width, height, lower, upper):
        """Via arrays from `lower` up to `upper`, each on a landing of width x height um centred at (x, y)."""
        for tracks in self.plan.grids(lower, upper):
            tracks.v(name, x, width)
            tracks.h(name, y, height)
            self.via(tracks, name, name)

    def tab(self, landing, plate):
        """TopMetal1 from a landing into the middle of a top plate, level first and then upright if need be."""
        x = plate.xc
        self.rect("TopMetal1", Box(min(landing.x0, x - TAB_WIDTH / 2), landing.y0, max(landing.x1, x + TAB_WIDTH / 2), landing.y1))
        if landing.y0 < plate.y0 + TAB_REACH or landing.y1 > plate.y1 - TAB_REACH:
            self.rect("TopMetal1", Box(x - TAB_WIDTH / 2, min(landing.y0, plate.yc), x + TAB_WIDTH / 2, max(landing.y1, plate.yc)))
        self.cover(plate)

    def cover(self, plate):
        """The PCell draws only a TopVia1 landing as the top plate of a small cap, narrower than the kit's
        least TopMetal1 width, so such a plate is covered by a square as wide as a tab."""
        if min(plate.x1 - plate.x0, plate.y1 - plate.y0) < TOP_LANDING - 1e-9:
            half = TAB_WIDTH / 2
            self.rect("TopMetal1", Box(plate.xc - half, plate.yc - half, plate.xc + half, plate.yc + half))

    def channel(self, buses, *grids):
        for name, (y, width) in buses.items():
            for tracks in grids:
                tracks.h(name, y, width)

    def rect(self, layer, box):
        self.dsn.append(Rect(xy=np.array([[nm(box.x0), nm(box.y0)], [nm(box.x1), nm(box.y1)]]), layer=[layer, "drawing"]))

    def label(self, net, layer, x, y):
        self.dsn.append(Text(xy=np.array([on_grid(x), on_grid(y)]), layer=[layer, "text"], text=net, name=f"label_{net}"))

    def bus_y(self, h):
        return (self.plan.g12.horizontal.get(h) or self.plan.g23.horizontal[h])[0] / NM

    def finish(self, buses):
        """Builds the grids, draws each Metal2 bus over its span or its taps, and replays the steps."""
        plan = self.plan
        for step in self.steps:
            if step[0] in ("route", "via"):
                tracks, v = step[1], step[2]
                for h in step[3:]:
                    self.reach[h].add(tracks.vertical[v][0])
        for tracks in (plan.g12, plan.g23, plan.g34, plan.g45, plan.g56):
            tracks.build(self.vias)

        for h in buses:
            if h in self.spans:
                xs = [on_grid(self.spans[h][0]), on_grid(self.spans[h][1])]
            else:
                xs = sorted(self.reach[h])
            if len(xs) < 2:
                raise ValueError(f"the bus {h} has fewer than two taps")
            y, width = plan.g12.horizontal.get(h) or plan.g23.horizontal[h]
            self.dsn.append(Rect(xy=np.array([[xs[0], y], [xs[-1], y]]), layer=["Metal2", "drawing"], vextension=width // 2, netname=h))

        for step in self.steps:
            kind, tracks = step[0], step[1]
            if kind == "route":
                self.dsn.route(grid=tracks.grid, mn=[tracks.mn(step[2], step[3]), tracks.mn(step[2], step[4])])
            elif kind == "hroute":
                self.dsn.route(grid=tracks.grid, mn=[tracks.mn(step[3], step[2]), tracks.mn(step[4], step[2])])
            else:
                self.dsn.via(grid=tracks.grid, mn=tracks.mn(step[2], step[3]))


def quad_rows(r):
    return [r.dev[name] for name in r.plan.quad["lower"]], [r.dev[name] for name in r.plan.quad["upper"]]


def route_quad_collectors(r):
    """Middle channel: every collector stub reaches the far bus of its row so that all are alike."""
    plan, amps, g12 = r.plan, r.amps, r.plan.g12
    lower, upper = quad_rows(r)
    r.channel(plan.middle, g12, plan.g23)
    bus = plan.middle[f"mid_lower_{plan.loads[0]}"][1]
    stub = carrying(amps.quad_unit, "Metal1", [("Metal1", "Metal2", bus, amps.quad_unit)])
    g12.h("quad_lower_C", lower[1].pin("C").yc, 0.24)
    g12.h("quad_upper_C", upper[1].pin("C").yc, 0.24)
    for k in range(1, len(lower) - 1):
        for row, device in (("lower", lower[k]), ("upper", upper[k])):
            name = f"c_{row}_{k}"
            g12.v(name, device.xc, stub)
            r.tap(g12, name, f"quad_{row}_C", f"mid_{row}_{r.nets(device)['C']}", plan.middle_far[row],
                  "quad collector to load bus", amps.quad_unit)
    r.ratings.wire("quad collector stubs", "Metal1", stub, amps.quad_unit)
    r.ratings.wire("load buses between the quad rows", "Metal2", bus, amps.load / 2)


def route_quad_bases(r):
    """LO channels, every base stub reaching the far LO bus."""
    plan, g12 = r.plan, r.plan.g12
    lower, upper = quad_rows(r)
    r.channel(plan.top, g12, plan.g23)
    r.channel(plan.lower, g12, plan.g23)
    g12.h("quad_upper_B", upper[1].pin("B").yc, 0.24)
    g12.h("quad_lower_B", lower[1].pin("B").yc, 0.24)
    for k in range(1, len(lower) - 1):
        for row, device, prefix, far in (("upper", upper[k], "top", "top_LON"), ("lower", lower[k], "low", "low_LOP")):
            name = f"b_{row}_{k}"
            g12.v(name, device.xc, BASE_STUB)
            r.tap(g12, name, f"quad_{row}_B", f"{prefix}_{r.nets(device)['B']}", far)


def route_quad_emitters(r):
    """One Metal3 strap a column from the upper row to the far emitter bus."""
    amps, g23 = r.amps, r.plan.g23
    lower, upper = quad_rows(r)
    bus = r.plan.lower["low_EX1"][1]
    strap = carrying(2 * amps.quad_unit, "Metal3", [("Metal2", "Metal3", EMITTER_LANDING, amps.quad_unit),
                                                     ("Metal2", "Metal3", bus, 2 * amps.quad_unit)])
    g23.h("quad_upper_E", upper[1].y, EMITTER_LANDING)
    g23.h("quad_lower_E", lower[1].y, EMITTER_LANDING)
    for k in range(1, len(lower) - 1):
        nets = {r.nets(upper[k])["E"], r.nets(lower[k])["E"]}
        if len(nets) != 1:
            raise ValueError(f"column {k} of the quad mixes emitter nets {nets}")
        net = nets.pop()
        name = f"e_{k}"
        g23.v(name, lower[k].xc, strap)
        r.via(g23, name, "quad_upper_E", "quad emitter to strap", amps.quad_unit)
        r.via(g23, name, "quad_lower_E", "quad emitter to strap", amps.quad_unit)
        r.tap(g23, name, "quad_upper_E", f"low_{net}", "low_EX2", "quad emitter strap to EX bus", 2 * amps.quad_unit)
    r.ratings.wire("quad emitter straps", "Metal3", strap, 2 * amps.quad_unit)
    r.ratings.wire("EX1 and EX2 buses", "Metal2", bus, amps.tail)


def route_pair(r):
    """Pair collectors up to the far emitter bus, bases down to the far IF bus, emitters across the ring."""
    plan, amps, g12, g23 = r.plan, r.amps, r.plan.g12, r.plan.g23
    pair = [r.dev[name] for name in plan.pair]
    stub = carrying(amps.pair_unit, "Metal1", [("Metal1", "Metal2", plan.lower["low_EX1"][1], amps.pair_unit)])
    g12.h("pair_C", pair[0].pin("C").yc, 0.24)
    g12.h("pair_B", pair[0].pin("B").yc, 0.24)
    r.channel(plan.below_pair, g12, g23)
    for k, device in enumerate(pair):
        nets = r.nets(device)
        g12.v(f"pc_{k}", device.xc, stub)
        r.tap(g12, f"pc_{k}", "pair_C", f"low_{nets['C']}", "low_EX1", "pair collector to EX bus", amps.pair_unit)
        g12.v(f"pb_{k}", device.xc, BASE_STUB)
        r.tap(g12, f"pb_{k}", "pair_B", nets["B"], "IFN")
    r.ratings.wire("pair collector stubs", "Metal1", stub, amps.pair_unit)

    # emitters down across the ring to the far branch bus
    r.pair_strap = carrying(amps.pair_unit, "Metal3", [("Metal2", "Metal3", EMITTER_LANDING, amps.pair_unit),
                                                       ("Metal2", "Metal3", plan.branch["E1"][1], amps.pair_unit)])
    g23.h("pair_E", pair[0].y, EMITTER_LANDING)
    r.channel(plan.branch, g12, g23)
    for k, device in enumerate(pair):
        net = r.nets(device)["E"]
        g23.v(f"pe_{k}", device.xc, r.pair_strap)
        r.via(g23, f"pe_{k}", "pair_E", "pair emitter to strap", amps.pair_unit)
        r.tap(g23, f"pe_{k}", "pair_E", net, "E2", "pair emitter strap to E bus", amps.pair_unit)
    r.ratings.wire("pair emitter straps", "Metal3", r.pair_strap, amps.pair_unit)
    r.ratings.wire("E1 and E2 buses", "Metal2", plan.branch["E1"][1], amps.tail)

    first, last = pair[0].xc, pair[-1].xc
    r.pair_reach = (first - r.pair_strap / 2, last + r.pair_strap / 2)
    for name in ("low_EX1", "low_EX2"):
        r.spans[name] = (first - stub / 2 - BUS_OVERRUN, last + stub / 2 + BUS_OVERRUN)
    for name in ("IFP", "IFN"):
        r.spans[name] = (first - BASE_STUB / 2 - BUS_OVERRUN, last + BASE_STUB / 2 + BUS_OVERRUN)


def route_risers(r):
    """Risers over the dummy columns: the load in the middle, LOP and LON either side of it."""
    plan, amps, g12, g23 = r.plan, r.amps, r.plan.g12, r.plan.g23
    lower, _ = quad_rows(r)
    left, right = lower[0].xc, lower[-1].xc
    out = rated(amps.load, "Metal2")
    middle = plan.middle[f"mid_lower_{plan.loads[0]}"][1]
    riser = carrying(amps.load, "Metal3", [("Metal2", "Metal3", middle, amps.load / 2), ("Metal2", "Metal3", out, amps.load)])
    positive = plan.loads[0]
    r.risers = dict(zip(plan.loads, (left, right)))
    for net, x in r.risers.items():
        g12.h(f"top_{net}", plan.out_y, out)
        g23.h(f"top_{net}", plan.out_y, out)
        g23.v(net, x, riser)
        r.tap(g23, net, f"top_{net}", f"mid_lower_{net}", f"mid_lower_{positive}", "load bus to riser", amps.load / 2)
        r.via(g23, net, f"mid_upper_{net}", "load bus to riser", amps.load / 2)
        r.via(g23, net, f"top_{net}", "riser to load bus", amps.load)
    r.ratings.wire("load risers", "Metal3", riser, amps.load)
    r.ratings.wire("load buses at the resistors", "Metal2", out, amps.load)

    lo_risers = {"LOP_left": left - RISER_STEP, "LON_left": left + RISER_STEP,
                 "LON_right": right - RISER_STEP, "LOP_right": right + RISER_STEP}
    for name, x in lo_risers.items():
        net = name.split("_")[0]
        g23.v(name, x, BASE_BUS)
        r.tap(g23, name, "low_LOP", f"top_{net}", "top_LON")
        if net == "LOP":
            r.via(g23, name, "low_LOP")
        else:
            r.tap(g23, name, "top_LON", "low_LON", "low_LOP")


def route_shields(r):
    """Metal3 shields outside the LO risers, so that LOP and LON see alike surroundings, and the Metal2 shields."""
    plan, g12, g23 = r.plan, r.plan.g12, r.plan.g23
    lower, _ = quad_rows(r)
    left, right = lower[0].xc, lower[-1].xc
    for side, x in (("left", left), ("right", right)):
        for sense in (-1, 1):
            name = f"shield_{side}_{sense:+d}"
            g23.v(name, x + sense * RISER_SHIELD, SHIELD)
            r.wire(g23, name, "shield_lo", "shield_top_outer")
            for bus in ("shield_lo", "shield_quad", "shield_top_inner", "shield_top_outer"):
                r.via(g23, name, bus)

    # buses of one pair share their span
    lo_span = (left - RISER_SHIELD - SHIELD / 2, right + RISER_SHIELD + SHIELD / 2)
    for name in (*plan.middle, "top_LOP", "top_LON", "low_LOP", "low_LON"):
        r.spans[name] = lo_span

    # Metal2 shields tied to the ring sides
    g12.v("ring_left", plan.ring_outer.x0 + NPN_RING / 2, 0.7)
    g12.v("ring_right", plan.ring_outer.x1 - NPN_RING / 2, 0.7)
    shields = [name for buses in (plan.top, plan.lower, plan.below_pair, plan.branch) for name in buses if name.startswith("shield")]
    for name in shields:
        r.spans[name] = (plan.ring_outer.x0 + NPN_RING / 2, plan.ring_outer.x1 - NPN_RING / 2)
        r.via(g12, "ring_left", name)
        r.via(g12, "ring_right", name)


def route_tails(r):
    """Tail collectors up to their branch bus, bases on VTAIL, emitters over to the tail resistors."""
    plan, amps, g12 = r.plan, r.amps, r.plan.g12
    q7, q8 = r.dev["XQ7"], r.dev["XQ8"]
    stub = carrying(amps.tail, "Metal1", [("Metal1", "Metal2", plan.branch["E1"][1], amps.tail)])
    g12.h("tail_C", q7.pin("C").yc, 0.24)
    g12.h("tail_B", q7.pin("B").yc, 0.24)
    g12.h("VTAIL", plan.vtail, BASE_BUS)
    for device in (q7, q8):
        name = f"tc_{device.name}"
        g12.v(name, device.pin("C").xc, stub)
        r.tap(g12, name, "tail_C", r.nets(device)["C"], "E1", "tail collector to E bus", amps.tail)
        name = f"tb_{device.name}"
        g12.v(name, device.pin("B").xc, BASE_STUB)
        r.wire(g12, name, "tail_B", "VTAIL")
        r.via(g12, name, "VTAIL")
    r.ratings.wire("tail collector stubs", "Metal1", stub, amps.tail)

    # the branch buses run on past their outer taps, so that no tap sees the end of one bus only
    first, last = r.pair_reach
    r.spans["E1"] = r.spans["E2"] = (min(q7.pin("C").xc - stub / 2, first) - BUS_OVERRUN,
                                     max(q8.pin("C").xc + stub / 2, last) + BUS_OVERRUN)

    # tail resistors: upper end to the tail emitter, lower end on the VSS rail; landings reach outwards
    g12.h("VSS", *plan.vss_rail)
    branch = rated(amps.tail, "Metal2")
    for resistor, tail in (("XRT1", q7), ("XRT2", q8)):
        upper_end = r.dev[resistor].pin("B")
        emitter_net = r.nets(tail)["E"]
        g12.h(emitter_net, upper_end.y0 + branch / 2, branch)
        g12.v(resistor, upper_end.xc, upper_end.x1 - upper_end.x0)
        g12.v(f"{tail.name}_E", tail.pin("E").xc, 1.0)
        r.via(g12, resistor, emitter_net, "tail resistor upper end", amps.tail)
        r.hwire(g12, emitter_net, resistor, f"{tail.name}_E")
        r.via(g12, resistor, "VSS", "tail resistor lower end to VSS rail", amps.tail)
    r.ratings.wire("T1 and T2 from tail emitter to tail resistor", "Metal2", branch, amps.tail)
    r.ratings.wire("VSS and VCC_SW rails", "Metal2", plan.vss_rail[1], amps.total)

    # ring corners down through the branch shields on Metal1, then on to the VSS rail on Metal3,
    # which may pass over tail resistors that reach out beyond the ring
    g12.h("ring_bottom", plan.ring_outer.y0 + NPN_RING / 2, 0.7)
    plan.g23.h("VSS", *plan.vss_rail)
    for side in ("ring_left", "ring_right"):
        r.wire(g12, side, "ring_bottom", "shield_tail")
        plan.g23.v(side, plan.g12.vertical[side][0] / NM, 0.7)
        r.wire(plan.g23, side, "shield_tail", "VSS")
        r.via(plan.g23, side, "shield_tail")
        r.via(plan.g23, side, "VSS")


def route_degeneration(r):
    """Each half of the degeneration up to its branch bus and down to the top plate of its cap."""
    g12 = r.plan.g12
    g12.h("rd_upper", r.dev["XRD1"].pin("B").yc, 0.3)
    g12.h("rd_lower", r.dev["XRD1"].pin("A").y1 - 0.4, 0.8)
    for resistor, cap in (("XRD1", "XCD1"), ("XRD2", "XCD2")):
        route_degeneration_half(r, resistor, cap)


def route_degeneration_half(r, resistor, cap):
    """Upper end on a stub that crosses both branch buses, lower end up to TopMetal1 and down onto the
    top plate. Neither end carries DC current."""
    plan, g12 = r.plan, r.plan.g12
    rd = r.dev[resistor]
    upper, lower = rd.pin("B"), rd.pin("A")
    branch_net, inner_net = plan.netlist[resistor][:2]

    g12.v(f"{resistor}_upper", upper.xc, upper.x1 - upper.x0)
    r.tap(g12, f"{resistor}_upper", "rd_upper", branch_net, "E1")

    # lower end up to TopMetal1, then down onto the top plate
    if lower.y1 - TOP_LANDING < plan.vtail + BASE_BUS / 2 + WIDE_SPACE:
        raise ValueError(f"the landing under {resistor} reaches the VTAIL bus")
    g12.v(f"{resistor}_lower", lower.xc, lower.x1 - lower.x0)
    r.via(g12, f"{resistor}_lower", "rd_lower")
    r.column(f"{inner_net}_landing", lower.xc, lower.y1 - TOP_LANDING / 2, TAB_WIDTH, TOP_LANDING, "Metal2", "TopMetal1")
    top = r.dev[cap].pin("top")
    if not top.x0 <= lower.xc - TAB_WIDTH / 2 <= lower.xc + TAB_WIDTH / 2 <= top.x1:
        raise ValueError(f"the strap from {resistor} misses the top plate of {cap}")
    r.rect("TopMetal1", Box(lower.xc - TAB_WIDTH / 2, top.y1 - TAB_REACH, lower.xc + TAB_WIDTH / 2, lower.y1))
    r.cover(top)


def route_block_bias(r):
    """Bias resistor of the middle node: upper end on the VSS rail, lower end up to the bottom plates,
    which meet over it on the axis."""
    plan, g12 = r.plan, r.plan.g12
    bias = r.dev["XRDM"]
    upper, lower = bias.pin("B"), bias.pin("A")
    middle_net = plan.netlist["XRDM"][0]
    plates = [r.dev[cap].pin("bottom") for cap in ("XCD1", "XCD2")]
    if not (plates[0].x1 >= plates[1].x0 and plates[0].y0 <= lower.y0 and lower.y1 <= plates[0].y1):
        raise ValueError("the bottom plates of the DC block do not meet over its bias resistor")

    g12.v("XRDM", upper.xc, upper.x1 - upper.x0)
    g12.h("XRDM_upper", upper.yc, upper.y1 - upper.y0)
    r.via(g12, "XRDM", "XRDM_upper")
    r.column(f"{middle_net}_stack", lower.xc, lower.y1 - 0.4, lower.x1 - lower.x0, 0.8, "Metal1", "Metal5")


def route_loads(r):
    """Load resistors from their load bus to the supply rail."""
    plan, amps, g12 = r.plan, r.amps, r.plan.g12
    g12.h("load_upper", r.dev["XRL1"].pin("B").y0 + 0.4, 0.8)
    g12.h("VCC_SW", *plan.vcc_rail)
    plan.g23.h("VCC_SW", *plan.vcc_rail)
    for resistor in ("XRL1", "XRL2"):
        body = r.dev[resistor]
        nodes = plan.netlist[resistor]
        lower_net = nodes[1] if body.pin("A").yc < body.pin("B").yc else nodes[0]
        g12.v(resistor, body.pin("A").xc, body.pin("A").x1 - body.pin("A").x0)
        r.via(g12, resistor, f"top_{lower_net}", "load lower end", amps.load)
        r.via(g12, resistor, "load_upper", "load upper end", amps.load)
        r.reach["VCC_SW"].add(on_grid(body.pin("A").xc))


def route_load_caps(r):
    """Load caps: supply stack under the bottom plate, top plate down to the load bus."""
    plan, g23, g34, g45, g56 = r.plan, r.plan.g23, r.plan.g34, r.plan.g45, r.plan.g56
    out_y = plan.out_y
    for cap in ("XCL1", "XCL2"):
        net = plan.netlist[cap][0]
        body = r.dev[cap]
        top_plate = body.pin("top")
        plate = body.pin("bottom")
        x = snap_down(top_plate.xc, 0.01)
        name = f"{cap}_stack"
        for tracks in (g23, g34, g45, g56):
            tracks.v(name, x, TAB_WIDTH if tracks is g56 else 1.6)
        g34.h(f"{cap}_out", out_y, 1.0)
        g45.h(f"{cap}_out", out_y, 1.0)
        g56.h(f"{cap}_out", out_y, 1.26)
        r.via(g23, name, f"top_{net}")
        r.via(g34, name, f"{cap}_out")
        r.via(g45, name, f"{cap}_out")
        r.via(g56, name, f"{cap}_out")
        r.rect("TopMetal1", Box(x - TAB_WIDTH / 2, out_y - 0.63, x + TAB_WIDTH / 2, top_plate.y0 + TAB_REACH))
        r.cover(top_plate)
        g34.h(f"{cap}_supply", *plan.vcc_rail)
        g45.h(f"{cap}_supply", *plan.vcc_rail)
        for tracks in (g23, g34, g45):
            tracks.v(f"{cap}_supply", x, 1.6)
        r.via(g23, f"{cap}_supply", "VCC_SW")
        r.via(g34, f"{cap}_supply", f"{cap}_supply")
        r.via(g45, f"{cap}_supply", f"{cap}_supply")
        r.rect("Metal5", Box(plate.x0, plan.vcc_rail[0] - plan.vcc_rail[1] / 2, plate.x1, plate.y0 + 0.1))


def route_highpass(r):
    """High-pass resistors from the supply rail to the output landing, and their caps between output and load."""
    plan, g12 = r.plan, r.plan.g12
    g12.h("highpass_lower", r.dev["XRH1"].pin("A").y1 - 0.4, 0.8)
    for resistor, cap in (("XRH1", "XCH1"), ("XRH2", "XCH2")):
        lower = r.dev[resistor].pin("A")
        g12.v(resistor, lower.xc, lower.x1 - lower.x0)
        r.via(g12, resistor, "highpass_lower")
        r.reach["VCC_SW"].add(on_grid(lower.xc))
        route_output(r, resistor, cap)
        route_highpass_bottom(r, cap)


def route_output(r, resistor, cap):
    """Upper end of a high-pass resistor up to a TopMetal1 landing, tabbed to the cap's top plate."""
    g12 = r.plan.g12
    upper = r.dev[resistor].pin("B")
    net = r.plan.netlist[cap][0]
    g12.v(f"{resistor}_upper", upper.xc, upper.x1 - upper.x0)
    g12.h(f"{resistor}_upper", upper.y0 + 0.4, 0.8)
    r.via(g12, f"{resistor}_upper", f"{resistor}_upper")
    y = upper.y0 + TOP_LANDING / 2
    r.column(f"{net}_landing", upper.xc, y, TAB_WIDTH, TOP_LANDING, "Metal2", "TopMetal1")
    landing = Box(upper.xc - TAB_WIDTH / 2, upper.y0, upper.xc + TAB_WIDTH / 2, upper.y0 + TOP_LANDING)
    r.tab(landing, r.dev[cap].pin("top"))
    r.outputs[net] = (upper.xc, y)


def route_highpass_bottom(r, cap):
    """Bottom plate down on Metal5 to its load bus, through the top of the load riser where it lies under the plate."""
    plan = r.plan
    net = plan.netlist[cap][1]
    plate = r.dev[cap].pin("bottom")
    riser = r.risers[net]
    if plate.x0 + FEED_WIDTH <= riser <= plate.x1 - FEED_WIDTH:
        x, lowest = riser, "Metal3"
    else:
        x, lowest = plate.xc, "Metal2"
        if abs(x - riser) < (FEED_WIDTH + rated(r.amps.load, "Metal3")) / 2 + FEED_CLEARANCE:
            raise ValueError(f"the bottom plate feed of {cap} lands next to the {net} riser")
        r.reach[f"top_{net}"].add(on_grid(x))
    r.column(f"{cap}_bottom", x, plan.out_y, FEED_WIDTH, 1.0, lowest, "Metal5")
    r.rect("Metal5", Box(x - FEED_WIDTH / 2, plan.out_y - 0.5, x + FEED_WIDTH / 2, plate.y0 + TAB_REACH))


def route_dummies(r):
    """Every dummy terminal on Metal1, tied to the ring under both LO risers of its side."""
    plan = r.plan
    lower, upper = quad_rows(r)
    pair_row = [r.dev[name] for name in plan.pair_row]
    for device in lower + upper + pair_row:
        if device.role != DUMMY:
            continue
        c, b = device.pin("C"), device.pin("B")
        r.rect("Metal1", Box(c.x0, min(c.y0, b.y0), c.x1, max(c.y1, b.y1)))
        reach_inward = c.x1 - device.xc if device in pair_row else RISER_STEP + BASE_BUS / 2 + 0.3
        if device.xc < plan.centre:
            span = (plan.ring_inner.x0 - 0.3, device.xc + reach_inward)
        else:
            span = (device.xc - reach_inward, plan.ring_inner.x1 + 0.3)
        r.rect("Metal1", Box(span[0], device.y - 0.5, span[1], device.y + 0.5))


def route_labels(r):
    plan = r.plan
    pair = [r.dev[name] for name in plan.pair]
    _, upper = quad_rows(r)
    r.label("LOP", "Metal2", upper[1].xc, r.bus_y("top_LOP"))
    r.label("LON", "Metal2", upper[2].xc, r.bus_y("top_LON"))
    r.label("IFP", "Metal2", pair[0].xc, r.bus_y("IFP"))
    r.label("IFN", "Metal2", pair[1].xc, r.bus_y("IFN"))
    r.label("VTAIL", "Metal2", plan.centre, plan.vtail)
    r.label("VSS", "Metal2", plan.centre, plan.vss_rail[0])
    r.label("VCC_SW", "Metal2", plan.centre, plan.vcc_rail[0])
    for net, (x, y) in r.outputs.items():
        r.label(net, "Metal2", x, y)


def route(plan, dsn, vias, ratings):
    r = Router(plan, dsn, vias, ratings)
    for step in (route_quad_collectors, route_quad_bases, route_quad_emitters, route_pair, route_risers,
                 route_shields, route_tails, route_degeneration, route_block_bias, route_loads,
                 route_load_caps, route_highpass, route_dummies):
        step(r)
    r.finish([*plan.middle, *plan.top, *plan.lower, *plan.below_pair, *plan.branch,
              "VTAIL", "VSS", "VCC_SW", *(f"top_{net}" for net in plan.loads)])
    route_labels(r)


def ring(layout, top, plan):
    inner, outer = plan.ring_inner, plan.ring_outer

    def annulus(margin):
        box = db.Box(nm(outer.x0 + margin), nm(outer.y0 + margin), nm(outer.x1 - margin), nm(outer.y1 - margin))
        hole = db.Box(nm(inner.x0 - margin), nm(inner.y0 - margin), nm(inner.x1 + margin), nm(inner.y1 + margin))
        return db.Region(box) - db.Region(hole)

    top.shapes(layout.layer(*PSD)).insert(annulus(0))
    top.shapes(layout.layer(*ACTIV)).insert(annulus(0.1))
    top.shapes(layout.layer(*METAL1)).insert(annulus(0.1))

    # contacts along the centre line of each side, clear of the corners
    size, pitch = 0.16, 0.36
    middle = NPN_RING / 2
    contacts = top.shapes(layout.layer(*CONT))

    def row(x0, y0, x1, y1):
        length = max(x1 - x0, y1 - y0)
        count = int((length - size) / pitch) + 1
        start = (length - (count - 1) * pitch) / 2
        for i in range(count):
            if x1 - x0 >= y1 - y0:
                cx, cy = x0 + start + i * pitch, y0
            else:
                cx, cy = x0, y0 + start + i * pitch
            cx, cy, half = on_grid(cx), on_grid(cy), nm(size / 2)
            contacts.insert(db.Box(cx - half, cy - half, cx + half, cy + half))

    x0, x1 = outer.x0 + middle, outer.x1 - middle
    y0, y1 = outer.y0 + middle, outer.y1 - middle
    row(x0, y0, x1, y0)
    row(x0, y1, x1, y1)
    row(x0, y0 + 0.45, x0, y1 - 0.45)
    row(x1, y0 + 0.45, x1, y1 - 0.45)


def export(plan, dsn, vias):
    layout = db.Layout()
    layout.dbu = 1.0 / NM
    layout.read(str(DEVICES_GDS))
    top = layout.create_cell(CELL)
    transforms = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R90": db.Trans.R90}

    for obj in dsn.instances.values():
        if obj.libname == "vias":
            vias.draw(layout, top, obj.cellname, int(obj.xy[0]), int(obj.xy[1]))
            continue
        device = plan.devices[obj.name]
        cell = layout.cell(obj.cellname)
        trans = db.Trans(transforms[obj.transform], int(obj.xy[0]), int(obj.xy[1]))
        instance = top.insert(db.CellInstArray(cell.cell_index(), trans))
        instance.set_property(ROLE_PROPERTY, device.role)
        instance.set_property(NAME_PROPERTY, obj.name.split(".")[0])

    for obj in dsn.rects.values():
        (x0, y0), (x1, y1) = obj.xy
        box = db.Box(int(min(x0, x1) - obj.hextension), int(min(y0, y1) - obj.vextension),
                     int(max(x0, x1) + obj.hextension), int(max(y0, y1) + obj.vextension))
        top.shapes(layout.layer(LAYERS[obj.layer[0]], 0)).insert(box)
    for obj in dsn.texts.values():
        top.shapes(layout.layer(LAYERS[obj.layer[0]], 25)).insert(db.Text(obj.text, db.Trans(int(obj.xy[0]), int(obj.xy[1]))))

    ring(layout, top, plan)

    # drop device cells that were recorded but not placed
    used = {instance.cell_index for instance in top.each_inst()}
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index() and cell.is_top() and cell.cell_index() not in used:
            layout.delete_cell(cell.cell_index())

    # shapes merged layer by layer, then the cell moved so that its corner sits at the origin
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        region = db.Region(shapes)
        if region.is_empty() or layout.get_info(index).datatype != 0:
            continue
        shapes.clear()
        shapes.insert(region.merged())
    box = top.bbox()
    step = nm(PLACE_GRID_UM)
    top.transform(db.Trans(-(box.left // step) * step, -(box.bottom // step) * step))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    return top.dbbox()


def main():
    started = time.time()
    run_pcells()
    records = json.loads(RECORDS.read_text())["devices"]
    with open(ROOT / DESIGN, "rb") as handle:
        design = tomllib.load(handle)
    netlist = read_netlist(ROOT / SCHEMATIC)

    plan = Floorplan(records, netlist, design)
    library = templates(records)
    dsn = Design(name=CELL, libname="tuttle")

    # placement on the laygo2 grid
    step = nm(PLACE_GRID_UM)
    placement = lgrid.PlacementGrid(name="placement", vgrid=lgrid.OneDimGrid(name="px", scope=[0, step], elements=[0]),
                                    hgrid=lgrid.OneDimGrid(name="py", scope=[0, step], elements=[0]))
    for name, device in plan.devices.items():
        instance = library[device.template].generate(name=name, transform=device.transform)
        dsn.place(inst=instance, grid=placement, mn=[round(device.x / PLACE_GRID_UM), round(device.y / PLACE_GRID_UM)])

    vias = Vias()
    ratings = Ratings()
    route(plan, dsn, vias, ratings)
    ratings.check()
    CURRENT_TABLE.parent.mkdir(parents=True, exist_ok=True)
    CURRENT_TABLE.write_text(ratings.markdown())
    box = export(plan, dsn, vias)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

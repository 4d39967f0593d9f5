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

# wire widths in um, sized for the kit's 1 mA/um on Metal1 and 2 mA/um on Metal2 to Metal5
COLLECTOR_BUS = 1.0
COLLECTOR_STUB = 0.8
BASE_BUS = 0.4
BASE_STUB = 0.6
EMITTER_BUS = 0.8
STRAP = 0.8
PAIR_STUB = 1.0
BRANCH_BUS = 1.0
TAIL_STUB = 2.0
RAIL = 2.0
GAP = 0.3
RING_CLEARANCE = 0.5


def nm(value):
    return int(round(value * NM))


def on_grid(value, step=5):
    return int(round(value * NM / step)) * step


def snap_up(value, step=PLACE_GRID_UM):
    return math.ceil(round(value / step, 6)) * step


def snap_down(value, step=PLACE_GRID_UM):
    return math.floor(round(value / step, 6)) * step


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

    def draw(self, layout, cell, name, x, y):
        lower, upper, width, height = self.specs[name]
        cut, size, space, dense, below, above = CUTS[lower, upper]
        box = db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)
        cell.shapes(layout.layer(LAYERS[lower], 0)).insert(box)
        cell.shapes(layout.layer(LAYERS[upper], 0)).insert(box)
        enclosure = max(below, above)

        def count(length, gap):
            return max(1, int((length / NM - 2 * enclosure + gap) / (size + gap) + 1e-6))

        columns, rows = count(width, space), count(height, space)
        if columns > 2 and rows > 2:
            columns, rows = count(width, dense), count(height, dense)
            space = dense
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


class Floorplan:
    """Device places and routing tracks of doubler_core, in um, with the quad's lower emitter row at y = 0."""

    def __init__(self, records, netlist, design):
        self.records, self.netlist, self.design = records, netlist, design
        self.devices = {}
        self.g12 = Tracks("m1m2", "Metal1", "Metal2")
        self.g23 = Tracks("m3m2", "Metal3", "Metal2")
        self.g34 = Tracks("m3m4", "Metal3", "Metal4")
        self.g45 = Tracks("m5m4", "Metal5", "Metal4")
        self.g56 = Tracks("t1m5", "TopMetal1", "Metal5")
        self.place()

    def add(self, name, record, x, y, transform="R0", role=None):
        for value in (x, y):
            if abs(value / PLACE_GRID_UM - round(value / PLACE_GRID_UM)) > 1e-6:
                raise ValueError(f"{name} at {value} um is off the {PLACE_GRID_UM} um placement grid")
        device = Device(self.records[record], x, y, transform)
        device.name, device.template, device.role = name, record, role
        self.devices[name] = device
        return device

    def nets(self, name):
        return dict(zip("CBE", self.netlist[name][:3]))

    def place(self):
        core = self.design["doubler_core"]
        quad_units, pair_units = int(core["quad"]["units"]), int(core["pair"]["units"])
        if quad_units % 2 or pair_units % 2:
            raise ValueError("the common-centroid patterns need an even number of units a device")
        npn = self.records["npn_quad"]
        bottom, top = npn["bbox"][1], npn["bbox"][3]
        self.pitch_x = snap_up(npn["bbox"][2] - npn["bbox"][0] - NPN_RING)
        self.pitch_mid = snap_up(2 * top - NPN_RING)

        # quad rows ABBA over BAAB, dummies at the row ends
        upper = ["XQ3", "XQ4", "XQ6", "XQ5"] * (quad_units // 2)
        lower = ["XQ4", "XQ3", "XQ5", "XQ6"] * (quad_units // 2)
        self.columns = len(upper)
        dummies = iter(sorted(name for name in self.netlist if name.startswith("XQD")))
        self.quad = {"upper": [], "lower": []}
        for row, names, y, transform in (("lower", lower, 0.0, "R0"), ("upper", upper, self.pitch_mid, "MX")):
            for k, name in enumerate([None, *names, None]):
                x = k * self.pitch_x
                if name is None:
                    dummy = next(dummies)
                    self.add(dummy, "npn_quad", x, y, transform, DUMMY)
                    self.quad[row].append(dummy)
                    continue
                unit = sum(1 for other in self.devices if other.startswith(name + "."))
                role = QUAD_A if self.nets(name)["B"] == self.nets("XQ3")["B"] else QUAD_B
                self.add(f"{name}.{unit}", "npn_quad", x, y, transform, role)
                self.quad[row].append(f"{name}.{unit}")
        self.centre = (self.columns + 1) * self.pitch_x / 2

        # lower channel: two base buses and two emitter buses between the quad and the pair
        base_pad = self.devices[self.quad["lower"][1]].pin("B")
        y = base_pad.y0 - GAP
        self.lower_buses = {}
        for net, width in (("LON", BASE_BUS), ("LOP", BASE_BUS), ("EX1", EMITTER_BUS), ("EX2", EMITTER_BUS)):
            self.lower_buses[net] = (y - width / 2, width)
            y -= width + GAP
        collector_top = self.records["npn_pair"]["pins"]["C"]["box"][3]
        pitch_pair = snap_up(collector_top - y)
        height = top - bottom
        pitch_pair = max(pitch_pair, snap_up(height - NPN_RING)) if pitch_pair <= height else max(pitch_pair, snap_up(height + 0.5))
        self.y_pair = -pitch_pair

        pair_names = []
        half = ["XQ1", "XQ2"] * (pair_units // 2)
        for k, name in enumerate(half + half[::-1]):
            unit = sum(1 for other in self.devices if other.startswith(name + "."))
            self.add(f"{name}.{unit}", "npn_pair", (k + 1 + (self.columns - 2 * pair_units) / 2) * self.pitch_x, self.y_pair, "R0", PAIR)
            pair_names.append(f"{name}.{unit}")
        self.pair = pair_names

        # guard ring around quad and pair
        boxes = [self.devices[name].bbox for name in self.quad["lower"] + self.quad["upper"] + self.pair]
        inside = Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))
        self.ring_inner = Box(inside.x0 - RING_CLEARANCE, inside.y0 - RING_CLEARANCE, inside.x1 + RING_CLEARANCE, inside.y1 + RING_CLEARANCE)
        self.ring_outer = Box(self.ring_inner.x0 - NPN_RING, self.ring_inner.y0 - NPN_RING,
                              self.ring_inner.x1 + NPN_RING, self.ring_inner.y1 + NPN_RING)

        self.place_tails()
        self.place_loads()

    def place_tails(self):
        centre = self.centre
        y = self.ring_outer.y0 - 0.4
        self.branch_buses = {}
        for net in ("E1", "E2"):
            self.branch_buses[net] = (y - BRANCH_BUS / 2, BRANCH_BUS)
            y -= BRANCH_BUS + GAP
        tail = self.records["npn_tail"]
        collector = tail["pins"]["C"]["box"]
        self.y_tail = snap_down(y - 0.1 - collector[3])
        width = tail["pins"]["E"]["box"][2] + tail["pins"]["E"]["box"][0]
        offset = snap_down(centre - 6.5 - width / 2)
        self.add("XQ7", "npn_tail", offset, self.y_tail, "R0", TAIL)
        self.add("XQ8", "npn_tail", 2 * centre - offset, self.y_tail, "MY", TAIL)

        # degeneration turned a quarter so that its ends face E1 and E2
        degeneration = self.records["rppd_degeneration"]
        span = degeneration["bbox"][2]
        x = snap_down(centre + (degeneration["pins"]["B"]["box"][3] + degeneration["pins"]["A"]["box"][1]) / 2)
        y = snap_down(self.branch_buses["E2"][0] - BRANCH_BUS / 2 - GAP - span)
        self.add("XRD", "rppd_degeneration", x, y, "R90", RESISTOR)

        # tail resistors beside the tails, their upper end level with the tail emitter
        resistor = self.records["rppd_tail"]
        end = resistor["pins"]["B"]["box"]
        y = snap_down(self.y_tail - (end[1] + end[3]) / 2)
        x = snap_down(self.devices["XQ7"].bbox.x0 - 0.5 - resistor["bbox"][2])
        self.add("XRT1", "rppd_tail", x, y, "R0", RESISTOR)
        self.add("XRT2", "rppd_tail", 2 * centre - x - (resistor["bbox"][2] + resistor["bbox"][0]), y, "R0", RESISTOR)

    def place_loads(self):
        centre = self.centre
        load = self.records["rppd_load"]
        end = load["pins"]["A"]["box"]
        bus_bottom = self.ring_outer.y1 + 0.4
        y = snap_up(bus_bottom + BRANCH_BUS / 2 - (end[1] + end[3]) / 2)
        gap = 1.4
        body = load["pins"]["A"]["box"][2] + load["pins"]["A"]["box"][0]
        x = snap_down(centre - gap / 2 - body)
        self.add("XRL1", "rppd_load", x, y, "R0", RESISTOR)
        self.add("XRL2", "rppd_load", 2 * centre - x - body, y, "R0", RESISTOR)

        cap = self.records["cmim_load"]
        mim = cap["shapes"]["MIM"][0]
        plate = cap["pins"]["bottom"]["box"]
        rail = self.devices["XRL1"].pin("B").yc + RAIL / 2 - 0.15
        self.vcc_rail = (rail, RAIL)
        y = snap_up(rail + RAIL / 2 - plate[1] + 0.6)
        x = snap_down(self.devices["XRL1"].bbox.x0 - 1.3 - plate[2])
        self.add("XCL1", "cmim_load", x, y, "R0", CAPACITOR)
        self.add("XCL2", "cmim_load", 2 * centre - x - (mim[2] + mim[0]), y, "R0", CAPACITOR)


def route(plan, dsn, vias):
    g12, g23, g34, g45, g56 = plan.g12, plan.g23, plan.g34, plan.g45, plan.g56
    dev = plan.devices
    steps = []

    def wire(tracks, v, h0, h1):
        steps.append(("route", tracks, v, h0, h1))

    def via(tracks, v, h):
        steps.append(("via", tracks, v, h))

    def hwire(tracks, h, v0, v1):
        steps.append(("hroute", tracks, h, v0, v1))

    def rect(layer, box):
        dsn.append(Rect(xy=np.array([[nm(box.x0), nm(box.y0)], [nm(box.x1), nm(box.y1)]]), layer=[layer, "drawing"]))

    def label(net, layer, x, y):
        dsn.append(Text(xy=np.array([on_grid(x), on_grid(y)]), layer=[layer, "text"], text=net, name=f"label_{net}"))

    reach = defaultdict(set)
    quad_lower = [dev[name] for name in plan.quad["lower"]]
    quad_upper = [dev[name] for name in plan.quad["upper"]]
    columns = len(quad_lower)
    netname = lambda device: plan.nets(device.name.split(".")[0])

    # middle channel: collector buses
    low_c = quad_lower[1].pin("C").y1
    high_c = quad_upper[1].pin("C").y0
    collector_buses = {"OUTP": low_c + 0.4 + COLLECTOR_BUS / 2, "OUTN": high_c - 0.4 - COLLECTOR_BUS / 2}
    for net, y in collector_buses.items():
        g12.h(net, y, COLLECTOR_BUS)
        g23.h(net, y, COLLECTOR_BUS)
    g12.h("quad_lower_C", quad_lower[1].pin("C").yc, 0.24)
    g12.h("quad_upper_C", quad_upper[1].pin("C").yc, 0.24)
    offset = 0.925 - COLLECTOR_STUB / 2
    for k in range(1, columns - 1):
        x = quad_lower[k].x
        for row, device, dx in (("lower", quad_lower[k], -offset), ("upper", quad_upper[k], offset)):
            name = f"c_{row}_{k}"
            g12.v(name, x + dx, COLLECTOR_STUB)
            net = netname(device)["C"]
            wire(g12, name, f"quad_{row}_C", net)
            via(g12, name, net)

    # quad bases: upper row into the top channel, lower row into the lower channel
    upper_b = quad_upper[1].pin("B")
    y = upper_b.y1 + GAP
    for net in ("LON", "LOP"):
        g12.h(f"top_{net}", y + BASE_BUS / 2, BASE_BUS)
        g23.h(f"top_{net}", y + BASE_BUS / 2, BASE_BUS)
        y += BASE_BUS + GAP
    g12.h("quad_upper_B", upper_b.yc, 0.24)
    g12.h("quad_lower_B", quad_lower[1].pin("B").yc, 0.24)
    for net, (y, width) in plan.lower_buses.items():
        g12.h(f"low_{net}", y, width)
        g23.h(f"low_{net}", y, width)
    for k in range(1, columns - 1):
        for row, device, prefix in (("upper", quad_upper[k], "top"), ("lower", quad_lower[k], "low")):
            name = f"b_{row}_{k}"
            g12.v(name, device.x, BASE_STUB)
            net = netname(device)["B"]
            wire(g12, name, f"quad_{row}_B", f"{prefix}_{net}")
            via(g12, name, f"{prefix}_{net}")

    # quad emitters: one Metal3 strap a column down to the emitter buses
    g23.h("quad_upper_E", quad_upper[1].y, 1.4)
    g23.h("quad_lower_E", quad_lower[1].y, 1.4)
    for k in range(1, columns - 1):
        nets = {netname(quad_upper[k])["E"], netname(quad_lower[k])["E"]}
        if len(nets) != 1:
            raise ValueError(f"column {k} of the quad mixes emitter nets {nets}")
        net = nets.pop()
        name = f"e_{k}"
        g23.v(name, quad_lower[k].x, STRAP)
        wire(g23, name, "quad_upper_E", f"low_{net}")
        for row in ("quad_upper_E", "quad_lower_E", f"low_{net}"):
            via(g23, name, row)

    # pair collectors up to the emitter buses, bases down to the input buses
    pair = [dev[name] for name in plan.pair]
    g12.h("pair_C", pair[0].pin("C").yc, 0.24)
    g12.h("pair_B", pair[0].pin("B").yc, 0.24)
    y = pair[0].pin("B").y0 - GAP
    input_buses = {}
    for net in ("IFP", "IFN"):
        input_buses[net] = y - BASE_BUS / 2
        g12.h(net, y - BASE_BUS / 2, BASE_BUS)
        y -= BASE_BUS + GAP
    for k, device in enumerate(pair):
        nets = netname(device)
        g12.v(f"pc_{k}", device.x, PAIR_STUB)
        wire(g12, f"pc_{k}", "pair_C", f"low_{nets['C']}")
        via(g12, f"pc_{k}", f"low_{nets['C']}")
        g12.v(f"pb_{k}", device.x, BASE_STUB)
        wire(g12, f"pb_{k}", "pair_B", nets["B"])
        via(g12, f"pb_{k}", nets["B"])

    # pair emitters down across the ring to the branch buses
    g23.h("pair_E", pair[0].y, 1.4)
    for net, (y, width) in plan.branch_buses.items():
        g12.h(net, y, width)
        g23.h(net, y, width)
    for k, device in enumerate(pair):
        net = netname(device)["E"]
        g23.v(f"pe_{k}", device.x, STRAP)
        wire(g23, f"pe_{k}", "pair_E", net)
        via(g23, f"pe_{k}", "pair_E")
        via(g23, f"pe_{k}", net)

    # horizontal buses, from the first to the last track that lands on them
    left, right = quad_lower[0].x, quad_lower[-1].x
    g23.v("OUTP", left - 0.8, COLLECTOR_BUS)
    g23.v("OUTN", right + 0.8, COLLECTOR_BUS)
    g23.v("LOP", left + 0.8, BASE_BUS)
    g23.v("LON", right - 0.8, BASE_BUS)

    # tails
    q7, q8 = dev["XQ7"], dev["XQ8"]
    g12.h("tail_C", q7.pin("C").yc, 0.24)
    g12.h("tail_B", q7.pin("B").yc, 0.24)
    vtail = q7.pin("B").y0 - GAP - BASE_BUS / 2
    g12.h("VTAIL", vtail, BASE_BUS)
    for device in (q7, q8):
        nets = netname(device)
        name = f"tc_{device.name}"
        g12.v(name, device.pin("C").xc, TAIL_STUB)
        wire(g12, name, "tail_C", nets["C"])
        via(g12, name, nets["C"])
        name = f"tb_{device.name}"
        g12.v(name, device.pin("B").xc, BASE_STUB)
        wire(g12, name, "tail_B", "VTAIL")
        via(g12, name, "VTAIL")

    # degeneration ends up to E1 and E2
    rd = dev["XRD"]
    ends = {plan.netlist["XRD"][0]: rd.pin("B"), plan.netlist["XRD"][1]: rd.pin("A")}
    g12.h("rd_end", rd.pin("A").yc, 0.3)
    for net, end in ends.items():
        name = f"rd_{net}"
        g12.v(name, end.xc, end.x1 - end.x0)
        wire(g12, name, "rd_end", net)
        via(g12, name, net)

    # tail resistors: upper end to the tail emitter, lower end down to VSS
    rail_y = dev["XQ7"].bbox.y0 - GAP - RAIL / 2
    g12.h("VSS", rail_y, RAIL)
    g23.h("VSS", rail_y, RAIL)
    for resistor, tail in (("XRT1", q7), ("XRT2", q8)):
        body = dev[resistor]
        upper_end, lower_end = body.pin("B"), body.pin("A")
        emitter_net = netname(tail)["E"]
        g12.h(f"{resistor}_upper", upper_end.yc, 0.3)
        g12.h(emitter_net, upper_end.yc, BRANCH_BUS)
        g12.h(f"{resistor}_lower", lower_end.yc, 0.3)
        g23.h(f"{resistor}_lower", lower_end.yc, 0.8)
        g12.v(resistor, upper_end.xc, upper_end.x1 - upper_end.x0)
        g23.v(resistor, upper_end.xc, upper_end.x1 - upper_end.x0)
        g12.v(f"{tail.name}_E", tail.pin("E").xc, 1.0)
        via(g12, resistor, f"{resistor}_upper")
        hwire(g12, emitter_net, resistor, f"{tail.name}_E")
        via(g12, resistor, f"{resistor}_lower")
        via(g23, resistor, f"{resistor}_lower")
        wire(g23, resistor, f"{resistor}_lower", "VSS")
        via(g23, resistor, "VSS")

    # ring corners down to the VSS rail on Metal1
    for side, x in (("left", plan.ring_outer.x0 + NPN_RING / 2), ("right", plan.ring_outer.x1 - NPN_RING / 2)):
        g12.v(f"ring_{side}", x, 0.7)
        g12.h("ring_bottom", plan.ring_outer.y0 + NPN_RING / 2, 0.7)
        wire(g12, f"ring_{side}", "ring_bottom", "VSS")
        via(g12, f"ring_{side}", "VSS")

    # loads: resistor ends on the output buses and the supply rail
    rl1, rl2 = dev["XRL1"], dev["XRL2"]
    out_y = rl1.pin("A").yc
    g12.h("load_lower", out_y, 0.3)
    g12.h("load_upper", rl1.pin("B").yc, 0.3)
    g12.h("VCC_SW", plan.vcc_rail[0], RAIL)
    g23.h("VCC_SW", plan.vcc_rail[0], RAIL)
    for net in ("OUTP", "OUTN"):
        g12.h(f"top_{net}", out_y, BRANCH_BUS)
        g23.h(f"top_{net}", out_y, BRANCH_BUS)
    for resistor in ("XRL1", "XRL2"):
        body = dev[resistor]
        nodes = plan.netlist[resistor]
        lower_net = nodes[1] if body.pin("A").yc < body.pin("B").yc else nodes[0]
        g12.v(resistor, body.pin("A").xc, body.pin("A").x1 - body.pin("A").x0)
        via(g12, resistor, "load_lower")
        via(g12, resistor, "load_upper")
        reach[f"top_{lower_net}"].add(on_grid(body.pin("A").xc))
        reach["VCC_SW"].add(on_grid(body.pin("A").xc))

    # collector buses up to the load buses
    for net in ("OUTP", "OUTN"):
        wire(g23, net, net, f"top_{net}")
        via(g23, net, net)
        via(g23, net, f"top_{net}")
    for net, top in (("LOP", "top_LOP"), ("LON", "top_LON")):
        wire(g23, net, f"low_{net}", top)
        via(g23, net, f"low_{net}")
        via(g23, net, top)

    # load capacitors: supply stack under the bottom plate, top plate down to the output bus
    for cap, net in (("XCL1", plan.netlist["XCL1"][0]), ("XCL2", plan.netlist["XCL2"][0])):
        body = dev[cap]
        top_plate = body.pin("top")
        plate = body.pin("bottom")
        x = snap_down(top_plate.xc, 0.01)
        name = f"{cap}_stack"
        for tracks in (g23, g34, g45, g56):
            tracks.v(name, x, 2.1 if tracks is g56 else 1.6)
        g34.h(f"{cap}_out", out_y, 1.0)
        g45.h(f"{cap}_out", out_y, 1.0)
        g56.h(f"{cap}_out", out_y, 1.26)
        via(g23, name, f"top_{net}")
        via(g34, name, f"{cap}_out")
        via(g45, name, f"{cap}_out")
        via(g56, name, f"{cap}_out")
        rect("TopMetal1", Box(x - 1.05, out_y - 0.63, x + 1.05, top_plate.y0 + 1.0))
        g34.h(f"{cap}_supply", plan.vcc_rail[0], RAIL)
        g45.h(f"{cap}_supply", plan.vcc_rail[0], RAIL)
        g23.v(f"{cap}_supply", x, 1.6)
        g34.v(f"{cap}_supply", x, 1.6)
        g45.v(f"{cap}_supply", x, 1.6)
        via(g23, f"{cap}_supply", "VCC_SW")
        via(g34, f"{cap}_supply", f"{cap}_supply")
        via(g45, f"{cap}_supply", f"{cap}_supply")
        rect("Metal5", Box(plate.x0, plan.vcc_rail[0] - RAIL / 2, plate.x1, plate.y0 + 0.1))

    # dummies: every terminal on Metal1, tied to the ring
    for device in quad_lower + quad_upper:
        if device.role != DUMMY:
            continue
        c, b = device.pin("C"), device.pin("B")
        rect("Metal1", Box(c.x0, min(c.y0, b.y0), c.x1, max(c.y1, b.y1)))
        edge = plan.ring_inner.x0 - 0.3 if device.x < plan.centre else plan.ring_inner.x1 + 0.3
        rect("Metal1", Box(min(edge, device.x), device.y - 0.5, max(edge, device.x), device.y + 0.5))

    # taps of each bus, then the grids
    for step in steps:
        if step[0] in ("route", "via"):
            tracks, v = step[1], step[2]
            for h in step[3:]:
                reach[h].add(tracks.vertical[v][0])
    for tracks in (g12, g23, g34, g45, g56):
        tracks.build(vias)

    # Metal2 buses from the first to the last track that lands on them
    buses = ["OUTP", "OUTN", "top_LON", "top_LOP", "low_LON", "low_LOP", "low_EX1", "low_EX2", "IFP", "IFN",
             "VTAIL", "E1", "E2", "VSS", "VCC_SW", "top_OUTP", "top_OUTN"]
    for h in buses:
        xs = sorted(reach[h])
        if len(xs) < 2:
            raise ValueError(f"the bus {h} has fewer than two taps")
        y, width = g12.horizontal.get(h) or g23.horizontal[h]
        dsn.append(Rect(xy=np.array([[xs[0], y], [xs[-1], y]]), layer=["Metal2", "drawing"], vextension=width // 2, netname=h))

    for step in steps:
        kind, tracks = step[0], step[1]
        if kind == "route":
            dsn.route(grid=tracks.grid, mn=[tracks.mn(step[2], step[3]), tracks.mn(step[2], step[4])])
        elif kind == "hroute":
            dsn.route(grid=tracks.grid, mn=[tracks.mn(step[3], step[2]), tracks.mn(step[4], step[2])])
        else:
            dsn.via(grid=tracks.grid, mn=tracks.mn(step[2], step[3]))

    # port labels on the buses
    def g(h):
        return (g12.horizontal.get(h) or g23.horizontal[h])[0] / NM

    label("LOP", "Metal2", dev[plan.quad["upper"][1]].x, g("top_LOP"))
    label("LON", "Metal2", dev[plan.quad["upper"][2]].x, g("top_LON"))
    label("IFP", "Metal2", pair[0].x, input_buses["IFP"])
    label("IFN", "Metal2", pair[1].x, input_buses["IFN"])
    label("VTAIL", "Metal2", plan.centre, vtail)
    label("VSS", "Metal2", plan.centre, rail_y)
    label("VCC_SW", "Metal2", plan.centre, plan.vcc_rail[0])
    label("OUTP", "Metal2", rl1.pin("A").xc, out_y)
    label("OUTN", "Metal2", rl2.pin("A").xc, out_y)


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
    route(plan, dsn, vias)
    box = export(plan, dsn, vias)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

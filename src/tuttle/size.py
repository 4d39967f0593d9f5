import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from tuttle import equations as eq
from tuttle import kit, ngspice, targets

ROOT = Path(__file__).resolve().parents[2]
SPEC = "specs/xband_source.toml"
DESIGN = "design/xband_source.toml"
MOS_TABLE = Path(__file__).resolve().parent / "data" / "hv_mos.toml"

# expected keys of a specification: type and the range that its unit allows
SPEC_KEYS = {
    "limits": (str, None),
    "source.pin_dbm": (float, (-30.0, 20.0)),
    "source.band_ghz": (list, (1.0, 20.0)),
    "source.source_ohm": (float, (10.0, 1000.0)),
    "output.pout_dbm": (float, (-40.0, 0.0)),
    "output.load_ohm": (float, (10.0, 1000.0)),
    "output.matching_loss_db": (float, (0.0, 20.0)),
    "output.below_db": (float, (0.0, 10.0)),
    "output.above_db": (float, (0.0, 10.0)),
    "lo.level_dbm": (float, (-20.0, 10.0)),
    "supply.vdd_v": (float, (1.0, 5.0)),
    "supply.tolerance": (float, (0.0, 0.2)),
    "supply.temp_c": (list, (-55.0, 150.0)),
    "bounds.idd_max_ma": (float, (1.0, 200.0)),
    "bounds.vce_max_v": (float, (0.5, 5.0)),
    "bounds.vbc_max_v": (float, (0.0, 1.0)),
    "bounds.startup_ns": (float, (1.0, 10000.0)),
    "bounds.header_drop_v": (float, (0.001, 0.5)),
    "choices.tail_current_ma": (float, (0.1, 50.0)),
    "choices.degeneration_span_v": (float, (0.01, 2.0)),
    "choices.load_pole_ghz": (float, (1.0, 200.0)),
    "choices.ring_c_ff": (float, (10.0, 10000.0)),
    "choices.follower_k": (float, (1.0, 50.0)),
}

# device choices that the layout is drawn for
PAIR = {"nx": 1, "le": 0.9, "units": 2, "dummies": 2}
QUAD = {"nx": 1, "le": 0.9, "units": 2, "dummies": 4}
TAIL_NX = 2
LE = 0.9
FOLLOWER_NX = (1, 2, 4, 8)

# resistor widths in um: signal paths wide for matching, bias resistors narrow
WIDE = 8.0
MEDIUM = 4.0
NARROW = 2.0
BIAS = 1.0
MAX_WIDTH = 16.0

# drawn lengths of rppd and sides of cap_cmim, on grids that keep the layout on its placement grid
LENGTH_GRID = 0.01
SIDE_GRID = 0.1
MIN_LENGTH = 0.5

# the HV MOS unit devices of the characterisation table
NMOS_UNIT_UA = 100.0
PMOS_UNIT_UA = 50.0
UNIT_W = 10.0
UNIT_L = 1.0
SWITCH_L = 0.45
HEADER_FINGER_W = 50.0
HEADER_FINGERS = 5

# bias currents of the reference, the PMOS feed, the tail reference and the level generator
REFERENCE_UA = 200.0
TAIL_REFERENCE_RATIO = 4
LEVEL_UA = 300.0

# the ring's coupling reactance and the input and output coupling reactances are this many
# times below, and the ring bias resistors this many times above, the impedance they serve
RING_RATIO = 10.0

# a coupling capacitor is this many times the load it drives, and the bias
# resistor behind it sets a corner this many times below the band
COUPLING_RATIO = 20.0
CORNER_RATIO = 20.0

# Miller capacitor of the header that sets the VCC_SW slope, and the 10 to 90 % span of the ramp
RAMP_CAP = 2e-12
RAMP_SPAN = 0.8

# drops and margins of the headroom plan, in V
TAIL_DROP_V = 0.3
HEADROOM_MARGIN_V = 0.05
DEGENERATION_STEP = 25.0

# strongest corner current over the typical, for the device limits and the layout
FAST_CURRENT_RATIO = 1.2

HEADROOM_SUPPLIES = ("low", "high")
HEADROOM_CASES = (("bcs", "ff"), ("wcs", "ss"))


class SpecError(ValueError):
    """A specification that cannot be read: missing key, wrong type or unit, garbled file."""


class ModelError(Exception):
    """A prediction whose numerical solution did not converge."""


class Refused(Exception):
    """A specification that the sizer cannot meet, with the bound that fails."""

    def __init__(self, bound, text):
        super().__init__(f"{bound}: {text}")
        self.bound = bound


# specification

def load_spec(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such specification") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not a TOML file ({error})") from None
    return check_spec(raw, path)


def _keys(table, prefix=""):
    for key, value in table.items():
        if isinstance(value, dict):
            yield from _keys(value, f"{prefix}{key}.")
        else:
            yield f"{prefix}{key}"


def check_spec(raw, path="specification"):
    unknown = [key for key in _keys(raw) if key not in SPEC_KEYS]
    if unknown:
        raise SpecError(f"{path}: key {unknown[0]} is not a key of the specification")
    spec = {}
    for key, (kind, span) in SPEC_KEYS.items():
        value = raw
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise SpecError(f"{path}: key {key} is missing")
            value = value[part]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(f"{path}: key {key} must be a number, not {value!r}")
            value = float(value)
            values = [value]
        elif kind is list:
            if (not isinstance(value, list) or len(value) != 2
                    or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)):
                raise SpecError(f"{path}: key {key} must be a pair of numbers, not {value!r}")
            value = [float(item) for item in value]
            values = value
            if not value[0] < value[1]:
                raise SpecError(f"{path}: key {key} must rise, not {value!r}")
        else:
            if not isinstance(value, str):
                raise SpecError(f"{path}: key {key} must be text, not {value!r}")
            values = []
        for item in values:
            if not math.isfinite(item) or not span[0] <= item <= span[1]:
                unit = key.rsplit("_", 1)[-1]
                raise SpecError(
                    f"{path}: key {key} = {item!r} is outside {span[0]:g} to {span[1]:g} {unit}; "
                    f"check its unit"
                )
        spec[key] = value
    return spec


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    case: str
    vdd: float
    temp: float


def spec_corners(spec):
    """The corners of the limits file, each with one model case for the HBT, rppd and cmim."""
    limits = ROOT / spec["limits"]
    try:
        table = ngspice.corners(limits)
    except ngspice.NgspiceError as error:
        raise SpecError(str(error)) from None
    corners = []
    for corner in table.values():
        if not corner.hbt == corner.res == corner.cap:
            raise SpecError(f"{limits}: corner {corner.name} mixes the model cases {corner.hbt}, {corner.res} "
                            f"and {corner.cap} of hbt, res and cap, which the level chain takes as one")
        corners.append(Corner(corner.name, corner.process, corner.hbt, float(corner.vdd), float(corner.temp)))
    return corners


def pout_bound(spec):
    """The lower bound of the pout row of the limits file, in dBm."""
    path = ROOT / spec["limits"]
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = [row.get("min") for row in rows if row.get("name") == "pout"]
    if len(found) != 1 or not isinstance(found[0], (int, float)):
        raise SpecError(f"{path}: no pout row with a lower bound")
    return float(found[0])


def headroom_corners(spec):
    vdd = spec["supply.vdd_v"]
    low, high = vdd * (1 - spec["supply.tolerance"]), vdd * (1 + spec["supply.tolerance"])
    corners = []
    for supply in (low, high):
        for temp in spec["supply.temp_c"]:
            for case, mos in HEADROOM_CASES:
                corners.append(Corner(f"{supply:.3f}V_{temp:g}C_{case}", mos, case, supply, temp))
    return corners


def typical(spec):
    return Corner("typical", "tt", "typ", spec["supply.vdd_v"], 27.0)


# HV MOS table

@lru_cache(maxsize=1)
def mos_table():
    with open(MOS_TABLE, "rb") as handle:
        return tomllib.load(handle)


def _mos_interpolate(corner, field_current, field_value, current):
    table = mos_table()
    temps = sorted({float(key.split("_")[1]) for key in table if key.startswith(corner.mos + "_")})
    values = []
    for temp in temps:
        entry = table[f"{corner.mos}_{temp:g}"]
        values.append(np.interp(math.log(current), np.log(entry[field_current]), entry[field_value]))
    return float(np.interp(corner.temp, temps, values))


def nmos_vgs(corner, current_ua):
    return _mos_interpolate(corner, "nmos_current_ua", "nmos_vgs_v", current_ua)


def header_ron_um(corner):
    table = mos_table()
    temps = sorted({float(key.split("_")[1]) for key in table if key.startswith(corner.mos + "_")})
    values = []
    for temp in temps:
        entry = table[f"{corner.mos}_{temp:g}"]
        values.append(np.interp(corner.vdd, entry["header_supply_v"], entry["header_ron_ohm_um"]))
    return float(np.interp(corner.temp, temps, values))


def drain_capacitance(corner, device):
    """Drain capacitance of a sink of unit devices, from the table at 27 C."""
    units = device["m"] * device["w"] / UNIT_W
    return units * mos_table()[f"{corner.mos}_27"]["nmos_drain_ff"] * 1e-15


def header_vsg(corner, current_per_um):
    """VSG of the header at a drain current per um of width, from the 100 um test device."""
    return _mos_interpolate(corner, "header_current_ua", "header_vsg_v", current_per_um * 100 * 1e6)


def gate_charge_per_um(corner):
    return mos_table()[f"{corner.mos}_27"]["header_gate_charge_fc_per_um"] * 1e-15


# passive values at a corner

def rppd(device, corner):
    return _rppd(device["w"], device["l"], corner.case, corner.temp)


@lru_cache(maxsize=None)
def _rppd(w, l, case, temp):
    return float(kit.rppd_ohm(w, l, case, temp))


def cmim(device, corner):
    return _cmim(device["w"], device["l"], corner.case, corner.temp)


@lru_cache(maxsize=None)
def _cmim(w, l, case, temp):
    return float(kit.cmim_f(w, l, case, temp))


def resistor(r_ohm, width):
    """An rppd of r_ohm at `width`, widened step by step until its length reaches MIN_LENGTH."""
    while True:
        length = float(kit.rppd_length_um(r_ohm, width)) if r_ohm > kit.rppd_ohm(width, 0.0) else 0.0
        if length >= MIN_LENGTH or width * 2 > MAX_WIDTH:
            break
        width *= 2
    if length < MIN_LENGTH:
        raise Refused("rppd size", f"{r_ohm:.1f} ohm is shorter than {MIN_LENGTH} um at {width} um of width")
    return {"w": width, "l": round(round(length / LENGTH_GRID) * LENGTH_GRID, 3)}


def capacitor(c_f):
    side = round(round(float(kit.cmim_side_um(c_f)) / SIDE_GRID) * SIDE_GRID, 3)
    return {"w": side, "l": side}


def mos(m, w=UNIT_W, l=UNIT_L, ng=1):
    return {"w": w, "l": l, "ng": ng, "m": int(m)}


def hbt(nx, corner):
    return _hbt(nx, corner.case, corner.temp)


@lru_cache(maxsize=None)
def _hbt(nx, case, temp):
    return kit.hbt(case, nx, temp)


# small-signal pieces

def base_capacitance(nx, ic, corner):
    """Input capacitance of one npn13G2 unit at ic: junctions, overlaps and diffusion."""
    device = hbt(nx, corner)
    transconductance = eq.gm(ic, device.nf, corner.temp, device.ikf_a)
    return device.cje_f + device.cbeo_f + base_collector_capacitance(device) + device.tf_s * transconductance


def output_resistance(nx, ic, corner):
    return float(eq.follower_output_resistance(ic, hbt(nx, corner), corner.temp))


def base_collector_capacitance(device):
    """Intrinsic and extrinsic base-collector junctions with the overlap, at zero bias."""
    return device.cjc_f + device.cjep_f + device.cbco_f


def follower_input(nx, ic, z_emitter, corner, freq):
    """Base impedance of a follower, equation (3.2) with rb and re, beside its base-collector capacitance."""
    device = hbt(nx, corner)
    gm = eq.gm(ic, device.nf, corner.temp, device.ikf_a)
    c_pi = device.cje_f + device.cbeo_f + device.tf_s * gm
    r_pi = beta(nx, ic, corner) / gm
    z_in = complex(eq.follower_input_impedance(freq, device.rbx_ohm + device.rbi_ohm, z_emitter + device.re_ohm,
                                               gm, r_pi, c_pi))
    return parallel(z_in, cap_impedance(base_collector_capacitance(device), freq))


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def cap_impedance(c, freq):
    return 1 / (2j * math.pi * freq * c)


# the sized design

@dataclass
class Design:
    spec: dict
    values: dict
    notes: dict = field(default_factory=dict)


def size(spec):
    """Device values of every cell for a checked specification."""
    corner = typical(spec)
    f_low, f_high = (value * 1e9 for value in spec["source.band_ghz"])
    f_centre = math.sqrt(f_low * f_high)
    emf = targets.source_emf(spec["source.pin_dbm"], spec["source.source_ohm"])
    mixer_vpp = targets.mixer_vpp(spec["output.pout_dbm"], spec["output.load_ohm"], spec["output.matching_loss_db"])
    lo_amplitude = targets.lo_amplitude(spec["lo.level_dbm"])
    values = {}
    notes = {"f_low": f_low, "f_high": f_high, "f_centre": f_centre, "emf": emf,
             "mixer_vpp": mixer_vpp, "lo_amplitude": lo_amplitude}

    # transconductor and tails: the linear-span rule rounded up as in the thesis
    tail_current = spec["choices.tail_current_ma"] * 1e-3
    half = tail_current / 2
    rd_half = float(eq.linear_span_degeneration(spec["choices.degeneration_span_v"], tail_current))
    rd_half = math.ceil(rd_half / DEGENERATION_STEP - 1e-9) * DEGENERATION_STEP
    tail_resistor = TAIL_DROP_V / half
    core = {
        "tail_current_ma": spec["choices.tail_current_ma"],
        "tail_current_max_ma": round(spec["choices.tail_current_ma"] * FAST_CURRENT_RATIO, 3),
        "pair": dict(PAIR),
        "quad": dict(QUAD),
        "tail": {"nx": TAIL_NX, "le": LE},
        "tail_resistor": resistor(tail_resistor, MEDIUM),
        "degeneration": resistor(2 * rd_half, NARROW),
    }
    notes.update(rd_half=rd_half, tail_resistor=tail_resistor)

    # load from the closed form of the doubler gain, refined by the level chain later
    gain = mixer_vpp / (2 * lo_amplitude)
    pair_device = hbt(PAIR["nx"], corner)
    load = float(eq.load_for_gain(gain, tail_current, pair_device.nf, rd_half, corner.temp,
                                  pair_device.re_ohm / PAIR["units"]))
    core["load"] = resistor(load, MEDIUM)
    core["load_cap"] = capacitor(float(eq.load_capacitance(load, spec["choices.load_pole_ghz"] * 1e9)))

    # ring at the band centre and its input network
    ring_c = spec["choices.ring_c_ff"] * 1e-15
    ring_r = float(eq.ring_rc(f_low, f_high)) / ring_c
    ring_input = abs(complex(eq.ring_input_impedance(f_low, ring_r, ring_c)))
    input_cap = RING_RATIO / (2 * math.pi * f_low * ring_input)
    ring_bias = RING_RATIO * ring_input
    polyphase = {
        "termination": resistor(spec["source.source_ohm"] / 2, WIDE),
        "input_cap": capacitor(input_cap),
        "ring_bias": resistor(ring_bias, BIAS),
        "ring_r": resistor(ring_r, NARROW),
        "ring_c": capacitor(ring_c),
    }
    notes.update(ring_r=ring_r, ring_input=ring_input)

    # coupling into the bases: the quad takes two devices a node, the pair one degenerated device
    quad_unit = half / 2 / QUAD["units"]
    lo_load = 2 * QUAD["units"] * base_capacitance(QUAD["nx"], quad_unit, corner)
    pair_unit = half / PAIR["units"]
    gm_pair = eq.gm(pair_unit, pair_device.nf, corner.temp, pair_device.ikf_a)
    if_load = PAIR["units"] * (base_capacitance(PAIR["nx"], pair_unit, corner)
                               / (1 + gm_pair * rd_half * PAIR["units"]))
    base_load = max(lo_load, if_load)
    coupling = COUPLING_RATIO * base_load
    base_bias = CORNER_RATIO / (2 * math.pi * f_low * (coupling + base_load))
    polyphase["lo_cap"] = capacitor(coupling)
    polyphase["if_cap"] = capacitor(coupling)
    polyphase["lo_bias"] = resistor(base_bias, BIAS)
    polyphase["if_bias"] = resistor(base_bias, BIAS)
    notes.update(lo_load=lo_load, if_load=if_load)

    # buffer followers: equation (3.1) with the series coupling and base as load at f_high
    ring_amplitude = emf / 4
    load_z = abs(cap_impedance(coupling, f_high) + cap_impedance(base_load, f_high))
    follower_current = float(eq.follower_bias(ring_amplitude, load_z, spec["choices.follower_k"]))
    follower_nx = smallest_nx(follower_current, corner)
    polyphase["follower"] = {"nx": follower_nx, "le": LE}
    follower_units = max(1, round(follower_current * 1e6 / NMOS_UNIT_UA))
    polyphase["follower_sink"] = mos(follower_units)
    notes.update(follower_current=follower_current)

    # output followers: equation (3.1) into the series resistor and the DUT half
    half_load = spec["output.load_ohm"] / 2
    series = half_load
    for _ in range(4):
        output_current = float(eq.follower_bias(mixer_vpp / 4, half_load + series, spec["choices.follower_k"]))
        output_nx = smallest_nx(output_current, corner)
        series = float(eq.series_match(half_load, output_current, hbt(output_nx, corner), corner.temp))
    output_units = max(1, round(output_current * 1e6 / NMOS_UNIT_UA))
    out_cap = RING_RATIO / (2 * math.pi * 2 * f_low * spec["output.load_ohm"])
    buffer = {
        "follower": {"nx": output_nx, "le": LE},
        "sink": mos(output_units),
        "series": resistor(series, WIDE),
        "coupling": capacitor(out_cap),
    }
    notes.update(output_current=output_current, series=series)

    values.update(polyphase=polyphase, doubler_core=core, output_buffer=buffer)
    values["bias_enable"] = size_bias(spec, values, notes, corner)
    design = Design(spec, values, notes)
    centre_load(design)
    return design


def smallest_nx(current, corner):
    for nx in FOLLOWER_NX:
        if current * FAST_CURRENT_RATIO <= hbt(nx, corner).ikf_a / 2:
            return nx
    raise Refused("follower size", f"{current * 1e3:.2f} mA needs more than Nx = {FOLLOWER_NX[-1]}")


def size_bias(spec, values, notes, corner):
    """Reference, mirrors, level generator and header of bias_enable."""
    vdd = spec["supply.vdd_v"]
    reference = REFERENCE_UA * 1e-6
    reference_units = round(REFERENCE_UA / NMOS_UNIT_UA)
    switch = mos(1, w=20.0, l=SWITCH_L)
    switch_drop = reference * header_ron_um(corner) / switch["w"]
    vgs = nmos_vgs(corner, NMOS_UNIT_UA)
    reference_resistor = (vdd - switch_drop - vgs) / reference

    # tail reference: equation (3.36) solved for R1 so that the tails take half the tail current each
    core = values["doubler_core"]
    half = core["tail_current_ma"] * 1e-3 / 2
    tail_reference = half / TAIL_REFERENCE_RATIO
    small, large = hbt(1, corner), hbt(TAIL_NX, corner)
    r2 = kit.rppd_ohm(core["tail_resistor"]["w"], core["tail_resistor"]["l"])
    vt = eq.thermal_voltage(corner.temp)
    r1 = (half * r2 - vt * math.log(tail_reference * large.is_a / (half * small.is_a))) / tail_reference

    # level generator: VLO below VCC_SW by the quad's base-collector allowance
    level = LEVEL_UA * 1e-6
    bias = {
        "inverter_n": mos(1, w=2.0, l=SWITCH_L),
        "inverter_p": mos(1, w=4.0, l=SWITCH_L),
        "gate_pull_down": mos(1, w=2.0, l=SWITCH_L),
        "gate_pull_up": mos(1, w=10.0, l=SWITCH_L),
        "supply_pull_down": mos(1, w=10.0, l=SWITCH_L),
        "enable_switch": switch,
        "reference_resistor": resistor(reference_resistor, BIAS),
        "reference_diode": mos(reference_units),
        "pmos_feed": mos(reference_units),
        "pmos_diode": mos(round(REFERENCE_UA / PMOS_UNIT_UA)),
        "tail_mirror": mos(round(tail_reference * 1e6 / PMOS_UNIT_UA)),
        "tail_reference": {"nx": 1, "le": LE},
        "tail_reference_resistor": resistor(r1, NARROW),
        "level_diode": {"nx": 1, "le": LE},
        "level_sink": mos(round(LEVEL_UA / NMOS_UNIT_UA)),
        "bias_pull_down": mos(1, w=2.0, l=SWITCH_L),
        "bias_pull_up": mos(1, w=2.0, l=SWITCH_L),
        # placeholders until the level plan and the header are sized below
        "level_resistor": resistor(500.0, NARROW),
        "level_offset": resistor(100.0, WIDE),
        "header": mos(1, w=HEADER_FINGER_W, l=SWITCH_L, ng=HEADER_FINGERS),
        "ramp_resistor": resistor(5000.0, BIAS),
        "ramp_cap": capacitor(RAMP_CAP),
    }
    notes.update(reference_resistor=reference_resistor, tail_reference=tail_reference, level=level)
    return bias


# operating point at a corner

@dataclass
class Operating:
    corner: Corner
    reference: float
    tail: float
    follower: float
    output: float
    level: float
    tail_reference: float
    supply: float
    switched: float
    feed: float
    vcc_sw: float
    vlo: float
    vif: float
    vtail: float
    ring: float
    values: dict


def operating(design, corner, faults=()):
    v = design.values
    bias, core, ppf, buf = v["bias_enable"], v["doubler_core"], v["polyphase"], v["output_buffer"]
    if "tail_w_halved" in faults:
        bias = dict(bias, tail_mirror=dict(bias["tail_mirror"], w=bias["tail_mirror"]["w"] / 2))

    # reference current by fixed point on the NMOS diode voltage
    units = bias["reference_diode"]["m"]
    r_ref = rppd(bias["reference_resistor"], corner)
    switch_r = header_ron_um(corner) / bias["enable_switch"]["w"]
    reference = (corner.vdd - 1.0) / r_ref
    for _ in range(8):
        vgs = nmos_vgs(corner, reference * 1e6 / units)
        reference = (corner.vdd - vgs) / (r_ref + switch_r)

    def sink(device):
        return reference * device["m"] * device["w"] / (units * UNIT_W)

    feed = sink(bias["pmos_feed"])
    pdiode = bias["pmos_diode"]
    tail_reference = feed * bias["tail_mirror"]["m"] * bias["tail_mirror"]["w"] / (pdiode["m"] * pdiode["w"])
    small, large = hbt(1, corner), hbt(core["tail"]["nx"], corner)
    tail = float(eq.mirror_output(tail_reference, rppd(bias["tail_reference_resistor"], corner),
                                  rppd(core["tail_resistor"], corner), small.is_a, large.is_a, corner.temp))
    follower = sink(ppf["follower_sink"])
    output = sink(buf["sink"])
    level = sink(bias["level_sink"])

    # switched supply after the header
    switched = 2 * tail + 4 * follower + 2 * output + level
    header_w = bias["header"]["w"] * bias["header"]["m"]
    vcc_sw = corner.vdd - switched * header_ron_um(corner) / header_w
    supply = switched + reference + feed + tail_reference

    # levels: base currents of the quad through the VLO resistor, the pair through the diode
    quad_base = 2 * tail / beta(core["quad"]["nx"], tail / 2 / core["quad"]["units"], corner)
    pair_base = 2 * tail / beta(core["pair"]["nx"], tail / core["pair"]["units"], corner)
    vlo = vcc_sw - rppd(bias["level_resistor"], corner) * (level + quad_base + pair_base)
    diode = hbt(bias["level_diode"]["nx"], corner)
    vif = vlo - float(eq.vbe(level + pair_base, diode, corner.temp)) - rppd(bias["level_offset"], corner) * level
    vtail = (float(eq.vbe(tail_reference, small, corner.temp))
             + tail_reference * rppd(bias["tail_reference_resistor"], corner))
    ring_base = 2 * follower / beta(ppf["follower"]["nx"], follower, corner)
    ring = vcc_sw - rppd(ppf["ring_bias"], corner) * ring_base
    return Operating(corner, reference, tail, follower, output, level, tail_reference, supply,
                     switched, feed, vcc_sw, vlo, vif, vtail, ring, {})


def beta(nx, ic, corner):
    device = hbt(nx, corner)
    return ic / float(eq.base_current(ic, device, corner.temp))


# level chain from the ATE to the DUT

@dataclass
class Levels:
    corner: str
    fin: float
    input: float
    ring: float
    lo: float
    if_: float
    dphi: float
    gm: float
    switching: float
    mixer: float
    pout_dbm: float
    gain_db: float
    mixer_vpp: float
    dut_vpp: float
    idd_ma: float
    out_amplitude: float
    emitter_amplitude: float


def levels(design, point, fin, faults=()):
    v, spec, corner = design.values, design.spec, point.corner
    ppf, core, buf = v["polyphase"], v["doubler_core"], v["output_buffer"]
    emf = design.notes["emf"]
    omega = 2 * math.pi * fin

    # input network: nodes INP INN RP RN P0 P90 P180 P270, solved by nodal analysis
    nodes = ["inp", "inn", "rp", "rn", "p0", "p90", "p180", "p270"]
    index = {name: i for i, name in enumerate(nodes)}
    y = np.zeros((8, 8), complex)
    current = np.zeros(8, complex)

    def stamp(a, b, admittance):
        for node, sign in ((a, 1), (b, -1)):
            if node is None:
                continue
            y[index[node], index[node]] += admittance
            other = b if sign == 1 else a
            if other is not None:
                y[index[node], index[other]] -= admittance

    source = spec["source.source_ohm"] / 2
    current[index["inp"]] += emf / 2 / source
    current[index["inn"]] -= emf / 2 / source
    for node in ("inp", "inn"):
        stamp(node, None, 1 / source + 1 / rppd(ppf["termination"], corner))
    c_in = cmim(ppf["input_cap"], corner)
    stamp("inp", "rp", 1j * omega * c_in)
    stamp("inn", "rn", 1j * omega * c_in)
    for node in ("rp", "rn"):
        stamp(node, None, 1 / rppd(ppf["ring_bias"], corner))
    ring_r = rppd(ppf["ring_r"], corner)
    if "ppf_r_doubled" in faults:
        ring_r *= 2
    ring_g, ring_c = 1 / ring_r, 1j * omega * cmim(ppf["ring_c"], corner)
    for output, via_r, via_c in (("p0", "rp", "rp"), ("p90", "rn", "rp"), ("p180", "rn", "rn"), ("p270", "rp", "rn")):
        stamp(via_r, output, ring_g)
        stamp(via_c, output, ring_c)

    # buffer followers: emitter load is the coupling capacitor into the base node
    nx = ppf["follower"]["nx"]
    coupling = cmim(ppf["lo_cap"], corner)
    base_bias = rppd(ppf["lo_bias"], corner)
    quad_unit = point.tail / 2 / core["quad"]["units"]
    lo_base = 2 * core["quad"]["units"] * base_capacitance(core["quad"]["nx"], quad_unit, corner)
    pair_unit = point.tail / core["pair"]["units"]
    transconductor = eq.transconductor(pair_unit, rppd(core["degeneration"], corner) / 2 * core["pair"]["units"],
                                       1.0, hbt(core["pair"]["nx"], corner), corner.temp, fin)
    z_pi = transconductor.r_pi / (1 + 1j * omega * transconductor.r_pi * transconductor.c_pi)
    pair_device = hbt(core["pair"]["nx"], corner)
    if_input = (z_pi + transconductor.rd_eff * (1 + transconductor.gm * z_pi)) / core["pair"]["units"]
    if_input = parallel(if_input, cap_impedance(core["pair"]["units"] * base_collector_capacitance(pair_device), fin))
    base_z = {"lo": parallel(base_bias, cap_impedance(lo_base, fin)), "if": parallel(base_bias, if_input)}
    sink_z = cap_impedance(drain_capacitance(corner, ppf["follower_sink"]), fin)
    emitter_z = {key: parallel(cap_impedance(coupling, fin) + z, sink_z) for key, z in base_z.items()}
    path = {"p0": "lo", "p180": "lo", "p90": "if", "p270": "if"}
    for node, kind in path.items():
        stamp(node, None, 1 / follower_input(nx, point.follower, emitter_z[kind], corner, fin))
    voltage = np.linalg.solve(y, current)
    ring_amplitude = abs(voltage[index["p0"]])

    # followers and coupling into the bases
    r_out = output_resistance(nx, point.follower, corner)
    base = {}
    for node, kind in path.items():
        z_e = emitter_z[kind]
        emitter = voltage[index[node]] * z_e / (z_e + r_out)
        base[node] = emitter * base_z[kind] / (base_z[kind] + cap_impedance(coupling, fin))
    lo = base["p0"] - base["p180"]
    if_ = base["p90"] - base["p270"]
    dphi = float(np.angle(if_ / lo))

    # Gilbert cell at the drive levels, with the transconductor poles of equation (3.12)
    rd = rppd(core["degeneration"], corner)
    quad_device = hbt(core["quad"]["nx"], corner)
    pole = abs(transconductor.gm_at_freq / transconductor.gm_dc)
    second = pole * doubler_current(abs(if_), abs(lo), dphi, point.tail, rd, pair_device, quad_device,
                                    core["pair"]["units"], core["quad"]["units"], corner.temp)
    gm_eff = second / abs(if_)
    scale = float(eq.switching_scale(quad_device.nf, corner.temp))
    switching = float(eq.switching_gain(abs(lo), scale))

    # load at 2 fin with the quad collectors, substrate included
    load = rppd(core["load"], corner)
    out_nx = buf["follower"]["nx"]
    collector_c = 2 * core["quad"]["units"] * (base_collector_capacitance(quad_device) + quad_device.cjcp_f)
    c_load = cmim(core["load_cap"], corner) + collector_c

    # output follower and match into the DUT half
    half = spec["output.load_ohm"] / 2
    r_out = output_resistance(out_nx, point.output, corner)
    series = rppd(buf["series"], corner)
    branch = half + series + cap_impedance(cmim(buf["coupling"], corner), 2 * fin)
    emitter = parallel(branch, cap_impedance(drain_capacitance(corner, buf["sink"]), 2 * fin))

    # the follower base loads RL with its emitter network
    z_load = parallel(load, cap_impedance(c_load, 2 * fin), follower_input(out_nx, point.output, emitter, corner, 2 * fin))
    mixer = second * abs(z_load)
    dut = mixer * abs(emitter / (emitter + r_out) * half / branch)
    pout = 10 * math.log10(dut ** 2 / (2 * spec["output.load_ohm"]) / 1e-3)
    rd_half_eff = transconductor.rd_eff
    emitter_amplitude = abs(if_) / 2 * rd_half_eff / (rd_half_eff + 1 / transconductor.gm)
    dc_offset = mixer * abs(math.cos(dphi))
    return Levels(
        corner=corner.name, fin=fin, input=abs(voltage[index["inp"]] - voltage[index["inn"]]), ring=ring_amplitude, lo=abs(lo), if_=abs(if_), dphi=math.degrees(dphi),
        gm=gm_eff, switching=switching, mixer=mixer, pout_dbm=pout, gain_db=pout - spec["source.pin_dbm"],
        mixer_vpp=2 * mixer, dut_vpp=2 * dut, idd_ma=point.supply * 1e3, out_amplitude=(mixer + dc_offset) / 2,
        emitter_amplitude=emitter_amplitude,
    )


SAMPLES = 64
NEWTON_STEPS = 40
NEWTON_TOLERANCE_V = 1e-9


def _junction(current, ikf, nvt):
    """Intrinsic VBE with VBIC high injection, up to a constant: nf VT ln(Ic (1 + Ic/IKF))."""
    return nvt * np.log(current * (1 + current / ikf))


def _junction_slope(current, ikf, nvt):
    return nvt * (1 / current + 1 / (ikf + current))


def doubler_current(v_if, v_lo, dphi, tail, rd, pair, quad, pair_units, quad_units, temp_c):
    """2*fin differential output current of the Gilbert cell, quasi-static.

    Each transconductor half carries `tail` from its own source, so with x
    through RD the devices carry tail + x and tail - x, and each quad pair
    splits its half by its LO voltage. Both use the card's high injection
    (IKF) and emitter resistance re, which the small-signal forms of equations
    (3.14) and (3.17) and the tanh of equation (3.18) leave out. For hard
    switching at quadrature the result tends to 8/(3 pi) Gm v_if of equation (3.15).
    """
    theta = 2 * math.pi * (np.arange(SAMPLES) + 0.5) / SAMPLES
    vt = float(eq.thermal_voltage(temp_c))
    pair_nvt, quad_nvt = pair.nf * vt, quad.nf * vt
    pair_ikf, quad_ikf = pair.ikf_a * pair_units, quad.ikf_a * quad_units
    pair_re, quad_re = pair.re_ohm / pair_units, quad.re_ohm / quad_units
    drive = v_if * np.sin(theta + dphi)
    resistance = rd + 2 * pair_re
    x = drive / (resistance + 2 * pair_nvt / tail)
    for _ in range(NEWTON_STEPS):
        x = np.clip(x, -0.999 * tail, 0.999 * tail)
        error = _junction(tail + x, pair_ikf, pair_nvt) - _junction(tail - x, pair_ikf, pair_nvt) + x * resistance - drive
        slope = _junction_slope(tail + x, pair_ikf, pair_nvt) + _junction_slope(tail - x, pair_ikf, pair_nvt) + resistance
        x = x - error / slope
        if np.max(np.abs(error)) < NEWTON_TOLERANCE_V:
            break
    else:
        raise ModelError(f"no solution of the transconductor pair at {v_if * 1e3:.0f} mV")

    def split(current, lo):
        # solved for r = ln(i1/i2), which stays well conditioned when the pair switches hard
        r = lo / quad_nvt
        for _ in range(NEWTON_STEPS):
            one = current / (1 + np.exp(-r))
            two = current - one
            share = one * two / current
            error = (quad_nvt * (r + np.log((1 + one / quad_ikf) / (1 + two / quad_ikf)))
                     + quad_re * (one - two) - lo)
            slope = (quad_nvt * (1 + share / (quad_ikf + one) + share / (quad_ikf + two))
                     + 2 * quad_re * share)
            r = r - error / slope
            if np.max(np.abs(error)) < NEWTON_TOLERANCE_V:
                return np.tanh(r / 2)
        raise ModelError(f"no solution of the switching quad at {v_lo * 1e3:.0f} mV")

    lo = v_lo * np.sin(theta)
    first, second = split(tail + x, lo), split(tail - x, -lo)
    differential = (tail + x) * first + (tail - x) * second
    return 2 * abs(np.mean(differential * np.exp(-2j * theta)))


# centring and the bias plan

def check_fins(design):
    low, high = design.notes["f_low"], design.notes["f_high"]
    return (low, (low + high) / 2, high)


def level_table(design, faults=()):
    rows = []
    for corner in spec_corners(design.spec):
        point = operating(design, corner, faults)
        for fin in check_fins(design):
            rows.append(levels(design, point, fin, faults))
    return rows


def centre_load(design):
    """Set RL so that the weakest and strongest corners sit symmetric in the aim window."""
    spec, core = design.spec, design.values["doubler_core"]
    low, high = targets.window(spec["output.pout_dbm"], spec["output.below_db"], spec["output.above_db"])
    for _ in range(6):
        size_levels_and_header(design)
        rows = level_table(design)
        weakest, strongest = min(r.pout_dbm for r in rows), max(r.pout_dbm for r in rows)
        shift = (low + high) / 2 - (weakest + strongest) / 2
        load = kit.rppd_ohm(core["load"]["w"], core["load"]["l"]) * 10 ** (shift / 20)
        core["load"] = resistor(load, MEDIUM)
        core["load_cap"] = capacitor(float(eq.load_capacitance(load, spec["choices.load_pole_ghz"] * 1e9)))
        if abs(shift) < 0.01:
            break
    size_levels_and_header(design)


def size_levels_and_header(design):
    """Level generator resistors, header width and ramp resistor from the corners."""
    spec, v = design.spec, design.values
    bias, core = v["bias_enable"], v["doubler_core"]
    vbc_max = spec["bounds.vbc_max_v"]

    # header: drop at the largest current and the largest on-resistance
    required = 0.0
    for corner in spec_corners(spec) + headroom_corners(spec):
        point = operating(design, corner)
        required = max(required, point.switched * header_ron_um(corner) / spec["bounds.header_drop_v"])
    fingers = math.ceil(required / HEADER_FINGER_W)
    bias["header"] = mos(fingers, w=HEADER_FINGER_W, l=SWITCH_L, ng=HEADER_FINGERS)

    # VLO sits below VCC_SW by the quad's swing, load drop and output swing, less the VBC allowance
    resistance = 0.0
    for corner in headroom_corners(spec):
        point = operating(design, corner)
        worst = max((levels(design, point, fin) for fin in check_fins(design)), key=lambda row: row.lo)
        load_drop = rppd(core["load"], corner) * point.tail
        drop = worst.lo / 2 + load_drop + worst.out_amplitude - vbc_max + HEADROOM_MARGIN_V
        resistance = max(resistance, drop / point.level * kit.rppd_ohm(1, 1) / rppd({"w": 1, "l": 1}, corner))
    bias["level_resistor"] = resistor(max(resistance, kit.rppd_ohm(NARROW, MIN_LENGTH)), NARROW)

    # VIF between the pair's VBC bound (from above) and the tail's VBC bound (from below)
    lowest, highest = -math.inf, math.inf
    for corner in headroom_corners(spec):
        point = operating(design, corner)
        rows = [levels(design, point, fin) for fin in check_fins(design)]
        if_amp = max(row.if_ for row in rows) / 2
        emitter = max(row.emitter_amplitude for row in rows)
        offset_now = rppd(bias["level_offset"], corner) * point.level
        vbe_quad = float(eq.vbe(point.tail / 2 / core["quad"]["units"], hbt(core["quad"]["nx"], corner), corner.temp))
        vbe_pair = float(eq.vbe(point.tail / core["pair"]["units"], hbt(core["pair"]["nx"], corner), corner.temp))
        vbe_tail = float(eq.vbe(point.tail, hbt(core["tail"]["nx"], corner), corner.temp))
        vif_free = point.vif + offset_now
        # pair: VIF + a_if - (VLO - VBE_quad) <= vbc_max
        need_low = vif_free - (point.vlo - vbe_quad + vbc_max - if_amp - HEADROOM_MARGIN_V)
        # tail: VTAIL - (VIF - VBE_pair - a_e) <= vbc_max
        tail_drop = point.tail * rppd(core["tail_resistor"], corner)
        need_high = vif_free - (vbe_tail + tail_drop + vbe_pair + emitter - vbc_max + HEADROOM_MARGIN_V)
        lowest, highest = max(lowest, need_low), min(highest, need_high)
    if lowest > highest:
        raise Refused(
            "bounds.vbc_max_v",
            f"no VIF keeps the pair and the tails at VBC <= {vbc_max} V at every headroom corner "
            f"(offset needs {lowest * 1e3:.0f} mV and at most {highest * 1e3:.0f} mV)",
        )
    offset = max((lowest + highest) / 2, 0.0)
    minimum = kit.rppd_ohm(WIDE, MIN_LENGTH)
    bias["level_offset"] = resistor(max(offset / design.notes["level"], minimum), WIDE)
    design.notes["level_window"] = (lowest, highest)

    # ramp: a buffer follower collector rises with VCC_SW while its base lags by the
    # ring bias time constant times the slope, so the slope is held to the VCE that remains
    strongest = max(headroom_corners(spec), key=lambda corner: corner.vdd - corner.temp / 1000)
    point = operating(design, strongest)
    follower = float(eq.vbe(point.follower, hbt(v["polyphase"]["follower"]["nx"], strongest), strongest.temp))
    ring = max(levels(design, point, fin).ring for fin in check_fins(design))
    lag = spec["bounds.vce_max_v"] - follower - ring - HEADROOM_MARGIN_V
    if lag <= 0:
        raise Refused("bounds.vce_max_v", f"the buffer followers leave no VCE for the VCC_SW ramp ({lag:.3f} V)")
    taus = time_constants(design)
    ramp = max(RAMP_SPAN * strongest.vdd * taus["ring bias"] / lag, 5 * max(taus.values()))

    # the gate falls through the ramp resistor to its plateau, and that current charges the
    # Miller capacitor with the header's own gate-drain charge while VCC_SW rises, and the
    # gate-source charge while the header VSG grows with the current it passes
    corner = typical(spec)
    point = operating(design, corner)
    width = bias["header"]["w"] * bias["header"]["m"]
    final = header_vsg(corner, point.switched / width)
    start = header_vsg(corner, point.switched / width / 10)
    plateau = corner.vdd - (final + start) / 2
    entry = mos_table()["tt_27"]
    gate_drain = entry["header_miller_ff_per_um"] * 1e-15 * width
    gate_source = gate_charge_per_um(corner) / corner.vdd * width - gate_drain
    miller = cmim(bias["ramp_cap"], corner) + gate_drain
    charge = miller * RAMP_SPAN * corner.vdd + gate_source * (final - start)
    bias["ramp_resistor"] = resistor(ramp * plateau / charge, BIAS)
    design.notes.update(ramp=ramp, taus=taus, lag=lag, plateau=plateau)


def time_constants(design):
    """The five bias time constants at the typical corner, in s."""
    v, corner = design.values, typical(design.spec)
    ppf, bias, core = v["polyphase"], v["bias_enable"], v["doubler_core"]
    point = operating(design, corner)
    base_load = max(design.notes["lo_load"], design.notes["if_load"])
    # gate capacitance of a unit sink from the header's gate charge per um of width at SWITCH_L
    unit_gate = gate_charge_per_um(corner) / corner.vdd / SWITCH_L * UNIT_W * UNIT_L
    sink_units = (4 * ppf["follower_sink"]["m"] + 2 * design.values["output_buffer"]["sink"]["m"]
                  + bias["level_sink"]["m"] + bias["pmos_feed"]["m"] + bias["reference_diode"]["m"])

    # the reference diode's resistance from the slope of its VGS in the table
    units = bias["reference_diode"]["m"]
    unit_current = point.reference * 1e6 / units
    slope = (nmos_vgs(corner, 1.1 * unit_current) - nmos_vgs(corner, 0.9 * unit_current)) / (0.2 * unit_current * 1e-6)
    diode_r = slope / units

    # VTAIL: the tail reference diode and its resistor against the three bases on the line
    tail_device = hbt(bias["tail_reference"]["nx"], corner)
    tail_r = (1 / eq.gm(point.tail_reference, tail_device.nf, corner.temp, tail_device.ikf_a)
              + rppd(bias["tail_reference_resistor"], corner))
    tail_c = (2 * base_capacitance(core["tail"]["nx"], point.tail, corner)
              + base_capacitance(bias["tail_reference"]["nx"], point.tail_reference, corner))
    return {
        "ring bias": rppd(ppf["ring_bias"], corner) * cmim(ppf["input_cap"], corner),
        "LO base bias": rppd(ppf["lo_bias"], corner) * (cmim(ppf["lo_cap"], corner) + base_load),
        "IF base bias": rppd(ppf["if_bias"], corner) * (cmim(ppf["if_cap"], corner) + base_load),
        "VBN line": diode_r * sink_units * unit_gate,
        "VTAIL line": tail_r * tail_c,
    }


# tables

@dataclass
class Headroom:
    corner: str
    device: str
    group: str
    vce: float
    vbc: float


NPN_GROUPS = {
    "buffer follower": ["XPPF.XQF0", "XPPF.XQF90", "XPPF.XQF180", "XPPF.XQF270"],
    "transconductor": ["XCORE.XQ1", "XCORE.XQ2"],
    "quad": ["XCORE.XQ3", "XCORE.XQ4", "XCORE.XQ5", "XCORE.XQ6"],
    "tail": ["XCORE.XQ7", "XCORE.XQ8"],
    "output follower": ["XOUT.XQO1", "XOUT.XQO2"],
    "tail reference": ["XBIAS.XQTR"],
    "level diode": ["XBIAS.XQLV"],
}


def headroom(design, corner, faults=()):
    """VCE and VBC of every npn13G2 at the signal peak, from the DC levels and the swings."""
    v = design.values
    core, ppf, buf, bias = v["doubler_core"], v["polyphase"], v["output_buffer"], v["bias_enable"]
    point = operating(design, corner, faults)
    rows = [levels(design, point, fin, faults) for fin in check_fins(design)]
    ring = max(row.ring for row in rows)
    lo, if_ = max(row.lo for row in rows) / 2, max(row.if_ for row in rows) / 2
    out = max(row.out_amplitude for row in rows)
    emitter = max(row.emitter_amplitude for row in rows)
    temp = corner.temp

    def vbe(ic, nx):
        return float(eq.vbe(ic, hbt(nx, corner), temp))

    vcc = point.vcc_sw
    follower_e = point.ring - vbe(point.follower, ppf["follower"]["nx"])
    out_dc = vcc - rppd(core["load"], corner) * point.tail
    quad_full = vbe(point.tail / core["quad"]["units"], core["quad"]["nx"])
    quad_half = vbe(point.tail / 2 / core["quad"]["units"], core["quad"]["nx"])
    common_high, common_low = point.vlo + lo - quad_full, point.vlo - quad_half
    e1 = point.vif - vbe(point.tail / core["pair"]["units"], core["pair"]["nx"])
    tail_e = point.tail * rppd(core["tail_resistor"], corner)
    output_e = out_dc - vbe(point.output, buf["follower"]["nx"])
    output_swing = out
    values = {
        "buffer follower": (vcc - follower_e + ring, point.ring + ring - vcc),
        "transconductor": (common_high - (e1 - emitter), point.vif + if_ - common_low),
        "quad": (out_dc + out - common_low, point.vlo + lo - (out_dc - out)),
        "tail": (e1 + emitter - tail_e, point.vtail - (e1 - emitter)),
        "output follower": (vcc - output_e + output_swing, out_dc + out - vcc),
        "tail reference": (point.vtail - point.tail_reference * rppd(bias["tail_reference_resistor"], corner), 0.0),
        "level diode": (vbe(point.level, bias["level_diode"]["nx"]), 0.0),
    }
    table = []
    for group, devices in NPN_GROUPS.items():
        vce, vbc = values[group]
        table += [Headroom(corner.name, device, group, vce, vbc) for device in devices]
    return table


def headroom_table(design):
    return [row for corner in headroom_corners(design.spec) for row in headroom(design, corner)]


def current_table(design, faults=()):
    table = []
    for corner in spec_corners(design.spec):
        point = operating(design, corner, faults)
        table.append({
            "corner": corner.name,
            "transconductor tails": 2 * point.tail,
            "four buffer followers": 4 * point.follower,
            "two output followers": 2 * point.output,
            "bias, reference and level": point.level + point.reference + point.feed + point.tail_reference,
            "total": point.supply,
        })
    return table


def startup(design):
    taus = time_constants(design)
    return design.notes["ramp"], taus, design.notes["ramp"] + 5 * max(taus.values())


def fault_table(design):
    """Predicted output power of the planted design faults at every corner and fin (R9)."""
    table = {}
    for fault in ("tail_w_halved", "ppf_r_doubled"):
        table[fault] = level_table(design, (fault,))
    return table


def rival(design):
    """The thesis's input followers (section 3.5) driving the ring, by equation (3.1)."""
    spec, notes = design.spec, design.notes
    ring_current = abs(complex(eq.ring_input_current(notes["emf"] / 4, notes["ring_r"])))
    current = float(eq.follower_bias(notes["emf"] / 4, notes["emf"] / 4 / ring_current, spec["choices.follower_k"]))
    total = max(row["total"] for row in current_table(design)) + 2 * current * FAST_CURRENT_RATIO
    budget = spec["bounds.idd_max_ma"] * 1e-3
    spare = budget - max(row["total"] for row in current_table(design))
    ring_r = math.inf if spare <= 0 else notes["ring_r"] * 2 * current * FAST_CURRENT_RATIO / spare
    return {"follower_ma": current * 1e3, "pair_ma": 2 * current * 1e3, "strongest_total_ma": total * 1e3,
            "ring_r_to_fit_ohm": ring_r}


# limits

def check_limits(design):
    spec = design.spec
    low, high = targets.window(spec["output.pout_dbm"], spec["output.below_db"], spec["output.above_db"])
    rows = level_table(design)
    unknown = [row for row in rows if not math.isfinite(row.pout_dbm)]
    weakest = unknown[0] if unknown else min(rows, key=lambda row: row.pout_dbm)
    strongest = unknown[0] if unknown else max(rows, key=lambda row: row.pout_dbm)
    # written as "not within" so that a figure that is not a number is refused too
    if not weakest.pout_dbm >= low:
        raise Refused("output.below_db", f"weakest pout {weakest.pout_dbm:.2f} dBm at {weakest.corner}, "
                      f"{weakest.fin / 1e9:g} GHz is under {low:g} dBm")
    if not strongest.pout_dbm <= high:
        raise Refused("output.above_db", f"strongest pout {strongest.pout_dbm:.2f} dBm at {strongest.corner}, "
                      f"{strongest.fin / 1e9:g} GHz is over {high:g} dBm")
    for row in current_table(design):
        if not row["total"] * 1e3 <= spec["bounds.idd_max_ma"]:
            raise Refused("bounds.idd_max_ma", f"{row['total'] * 1e3:.2f} mA at {row['corner']} is over "
                          f"{spec['bounds.idd_max_ma']:g} mA")
    for row in headroom_table(design):
        if not row.vce <= spec["bounds.vce_max_v"]:
            raise Refused("bounds.vce_max_v", f"{row.device} reaches VCE = {row.vce:.3f} V at {row.corner}")
        if not row.vbc <= spec["bounds.vbc_max_v"]:
            raise Refused("bounds.vbc_max_v", f"{row.device} reaches VBC = {row.vbc:.3f} V at {row.corner}")
    ramp, taus, total = startup(design)
    if not total * 1e9 <= spec["bounds.startup_ns"]:
        raise Refused("bounds.startup_ns", f"ramp {ramp * 1e9:.1f} ns plus five bias time constants is "
                      f"{total * 1e9:.1f} ns")


# output

def format_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}"
    return f'"{value}"'


def design_text(design, spec_file):
    lines = [
        "# Device values of xband_source. Lengths are in um, currents in mA.",
        f"# Generated by tuttle.size from {spec_file}; do not edit.",
        'status = "sized"',
        f'spec = "{spec_file}"',
    ]
    for cell in ("polyphase", "doubler_core", "output_buffer", "bias_enable"):
        values = design.values[cell]
        lines += ["", f"[{cell}]"]
        tables = []
        for key, value in values.items():
            if isinstance(value, dict):
                tables.append((key, value))
            else:
                lines.append(f"{key} = {format_value(value)}")
        for key, value in tables:
            inner = ", ".join(f"{name} = {format_value(item)}" for name, item in value.items())
            if cell == "doubler_core":
                lines += ["", f"[{cell}.{key}]"] + [f"{name} = {format_value(item)}" for name, item in value.items()]
            else:
                lines.append(f"{key} = {{{inner}}}")
    return "\n".join(lines) + "\n"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def tables_text(design, spec_file):
    spec = design.spec
    out = [f"# Sizing tables of xband_source", "",
           f"Generated by tuttle.size from {spec_file}; do not edit.", ""]

    out += ["## Branch currents", "", "Currents in mA at every corner of the specification.", ""]
    currents = current_table(design)
    header = ["corner"] + [key for key in currents[0] if key != "corner"]
    out.append(markdown_table(header, [[row["corner"]] + [f"{row[key] * 1e3:.2f}" for key in header[1:]]
                                       for row in currents]))

    out += ["", "## Headroom", "",
            f"VCE and VBC in V of every npn13G2 at the signal peak, at {', '.join(c.name for c in headroom_corners(spec))}. "
            "Each cell gives the largest over the band as VCE / VBC.", ""]
    corners = headroom_corners(spec)
    rows = {}
    for corner in corners:
        for row in headroom(design, corner):
            rows.setdefault(row.device, []).append(f"{row.vce:.3f} / {row.vbc:.3f}")
    out.append(markdown_table(["device"] + [c.name for c in corners], [[name] + cells for name, cells in rows.items()]))

    out += ["", "## Signal levels", "",
            f"From pin_dbm = {spec['source.pin_dbm']:g} dBm through every stage: the input after the termination "
            "and the ring load, the ring output, the LO and IF at the bases after the followers and the coupling, "
            "the mixer and the DUT. Amplitudes are differential peaks in mV, swings peak to peak; "
            "dphi is the IF phase against the LO.", ""]
    header = ["corner", "fin GHz", "input", "ring", "LO", "IF", "dphi deg", "switching gain", "Gm mS",
              "mixer mVpp", "DUT mVpp", "pout dBm", "gain dB"]
    out.append(markdown_table(header, [
        [r.corner, f"{r.fin / 1e9:g}", f"{r.input * 1e3:.0f}", f"{2 * r.ring * 1e3:.0f}", f"{r.lo * 1e3:.0f}",
         f"{r.if_ * 1e3:.0f}", f"{r.dphi:.1f}", f"{r.switching:.3f}", f"{r.gm * 1e3:.2f}",
         f"{r.mixer_vpp * 1e3:.1f}", f"{r.dut_vpp * 1e3:.1f}", f"{r.pout_dbm:.2f}", f"{r.gain_db:.2f}"]
        for r in level_table(design)]))

    ramp, taus, total = startup(design)
    out += ["", "## Start-up", "",
            f"The VCC_SW ramp (10 to 90 %) is {ramp * 1e9:.1f} ns. The header gate falls through the ramp resistor "
            f"to its plateau of {design.notes['plateau']:.2f} V, and that current charges the Miller capacitor from the "
            f"gate to VCC_SW, the gate-drain charge of the header and its gate-source charge as the VSG grows. The slope keeps the buffer follower VCE within the limit while the ring bias lags by "
            f"its time constant ({design.notes['lag']:.3f} V of lag allowed). "
            f"With five of the longest bias time constant it takes {total * 1e9:.1f} ns, against "
            f"{spec['bounds.startup_ns']:g} ns.", ""]
    out.append(markdown_table(["bias line", "time constant ns"], [[k, f"{v * 1e9:.2f}"] for k, v in taus.items()]))

    bound = pout_bound(spec)
    out += ["", "## Planted faults", "",
            "Predicted pout in dBm with the tail mirror W halved and with the ring resistance doubled. "
            f"A corner under {bound:g} dBm catches the fault on the pout row.", ""]
    faults = fault_table(design)
    names = list(faults)
    rows = []
    clean = level_table(design)
    for i, row in enumerate(clean):
        rows.append([row.corner, f"{row.fin / 1e9:g}", f"{row.pout_dbm:.2f}"]
                    + [f"{faults[name][i].pout_dbm:.2f}" for name in names])
    out.append(markdown_table(["corner", "fin GHz", "clean"] + names, rows))
    for name in names:
        caught = sorted({r.corner for r in faults[name] if r.pout_dbm < bound})
        out.append("")
        out.append(f"{name}: " + (f"caught at {', '.join(caught)}." if caught else f"no corner falls under {bound:g} dBm."))

    rival_figures = rival(design)
    out += ["", "## Rival: input followers", "",
            f"The thesis drives the ring through an input follower pair (section 3.5). By equation (3.1) each follower "
            f"needs {rival_figures['follower_ma']:.2f} mA for the ring of {design.notes['ring_r']:.0f} ohm, "
            f"{rival_figures['pair_ma']:.2f} mA for the pair, and the strongest corner would draw "
            f"{rival_figures['strongest_total_ma']:.1f} mA against {spec['bounds.idd_max_ma']:g} mA. "
            f"The pair fits the budget only with a ring of about {rival_figures['ring_r_to_fit_ohm']:.0f} ohm.", ""]
    return "\n".join(out) + "\n"


def run(spec_file=SPEC, design_file=DESIGN, quiet=False):
    """Size a specification and write the design file and its tables.

    Nothing is written when the specification is malformed or refused.
    """
    spec = load_spec(ROOT / spec_file if not Path(spec_file).is_absolute() else spec_file)
    design = size(spec)
    check_limits(design)
    text = design_text(design, spec_file)
    tables = tables_text(design, spec_file)
    design_path = ROOT / design_file if not Path(design_file).is_absolute() else Path(design_file)
    design_path.parent.mkdir(parents=True, exist_ok=True)
    design_path.write_text(text)
    design_path.with_suffix(".tables.md").write_text(tables)
    if not quiet:
        print(tables)
    return design


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tuttle size", description="size xband_source from a specification")
    parser.add_argument("spec", nargs="?", default=SPEC)
    parser.add_argument("-o", "--output", default=DESIGN)
    parser.add_argument("-q", "--quiet", action="store_true")
    args = parser.parse_args(argv)
    try:
        run(args.spec, args.output, args.quiet)
    except SpecError as error:
        print(f"tuttle size: {error}", file=sys.stderr)
        return 2
    except Refused as error:
        print(f"tuttle size: refused, {error}", file=sys.stderr)
        return 1
    except ModelError as error:
        print(f"tuttle size: the prediction failed, {error}", file=sys.stderr)
        return 3
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

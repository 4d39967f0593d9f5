import bisect
import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from tuttle import equations as eq
from tuttle import kit
from tuttle.spec import Refused

MOS_TABLE = Path(__file__).resolve().parent / "data" / "hv_mos.toml"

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

# strongest corner current over the typical, for the device limits and the layout
FAST_CURRENT_RATIO = 1.2


class TableError(Exception):
    """A figure that the HV MOS table lacks, holds garbled or does not span."""


# HV MOS table

@lru_cache(maxsize=1)
def mos_table():
    with open(MOS_TABLE, "rb") as handle:
        return tomllib.load(handle)


def _numbers(values, label, length=None):
    """A list of finite numbers from the table, of `length` items when given."""
    if not isinstance(values, list) or not values:
        raise TableError(f"{MOS_TABLE.name}: no list {label}")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise TableError(f"{MOS_TABLE.name}: {label} holds an item that is not a number")
    values = np.array(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{MOS_TABLE.name}: {label} holds an item that is not finite")
    if length is not None and len(values) != length:
        raise TableError(f"{MOS_TABLE.name}: {label} has {len(values)} items, not {length}")
    return values


def _rising(values, label):
    if not np.all(np.diff(values) > 0):
        raise TableError(f"{MOS_TABLE.name}: {label} does not rise")
    return values


def _inside(value, grid, what):
    """np.interp clamps at the ends of its grid, so a value off the tabulated span is refused instead."""
    if not grid[0] <= value <= grid[-1]:
        raise TableError(f"{MOS_TABLE.name}: {what} {value:.6g} is outside {grid[0]:g} to {grid[-1]:g}")
    return value


@lru_cache(maxsize=None)
def _temperatures(mos):
    table = mos_table()
    temps = sorted({float(key.split("_")[1]) for key in table if key.startswith(mos + "_")})
    if not temps:
        raise TableError(f"{MOS_TABLE.name}: no entry of the MOS corner {mos}")
    return temps


def _over_temperature(corner, value_at):
    """A figure of the table at the corner's temperature, interpolated between the tabulated ones."""
    temps = _temperatures(corner.mos)
    values = [value_at(mos_table()[f"{corner.mos}_{temp:g}"]) for temp in temps]
    return float(np.interp(corner.temp, temps, values))


def _over_current(corner, field_current, field_value, current):
    return _over_temperature(corner, lambda entry: np.interp(math.log(current), np.log(entry[field_current]),
                                                             entry[field_value]))


def nmos_vgs(corner, current_ua):
    return _over_current(corner, "nmos_current_ua", "nmos_vgs_v", current_ua)


def pmos_vsg(corner, current_ua):
    return _over_current(corner, "pmos_current_ua", "pmos_vsg_v", current_ua)


@dataclass(frozen=True)
class MirrorCurves:
    """Unit diode currents in uA, and for each the current of a unit copy on its gate at each drain voltage.

    The figures are kept as tuples of floats, since a sizing reads them some ten thousand times.
    """
    currents: tuple
    grid: tuple
    drain: tuple
    diode: tuple


def mirror_curves(entry, kind):
    """The mirror curves of `kind` ("nmos" or "pmos") in one table entry, checked item by item."""
    current_key, drain_key = f"{kind}_current_ua", f"{kind}_drain_ua"
    diode_key = f"{kind}_vgs_v" if kind == "nmos" else f"{kind}_vsg_v"
    currents = _rising(_numbers(entry.get(current_key), current_key), current_key)
    if not np.all(currents > 0):
        raise TableError(f"{MOS_TABLE.name}: {current_key} holds a current that is not positive")
    diode_v = _numbers(entry.get(diode_key), diode_key, len(currents))
    grid = _rising(_numbers(entry.get("mirror_drain_v"), "mirror_drain_v"), "mirror_drain_v")
    rows = entry.get(drain_key)
    if not isinstance(rows, list) or len(rows) != len(currents):
        raise TableError(f"{MOS_TABLE.name}: {drain_key} has no row for each of {current_key}")
    drain = np.array([_numbers(row, f"{drain_key} row {index + 1}", len(grid)) for index, row in enumerate(rows)])
    if not np.all(drain > 0):
        raise TableError(f"{MOS_TABLE.name}: {drain_key} holds a current that is not positive")
    diode = [np.interp(_inside(voltage, grid, f"{diode_key} item"), grid, row) for voltage, row in zip(diode_v, drain)]
    return MirrorCurves(tuple(map(float, currents)), tuple(map(float, grid)),
                        tuple(tuple(map(float, row)) for row in drain), tuple(map(float, diode)))


@lru_cache(maxsize=None)
def _mirror_curves(key, kind):
    table = mos_table()
    if key not in table:
        raise TableError(f"{MOS_TABLE.name}: no entry {key}")
    return mirror_curves(table[key], kind)


def _between(x, xs, ys):
    """Linear interpolation of ys over the rising xs at an x inside them."""
    step = min(bisect.bisect_right(xs, x), len(xs) - 1)
    share = (x - xs[step - 1]) / (xs[step] - xs[step - 1])
    return ys[step - 1] + share * (ys[step] - ys[step - 1])


def copy_ratio(curves, current_ua, drain_v):
    """Current of a unit copy at drain_v over that of its diode, interpolated in log current between the diodes."""
    _inside(current_ua, curves.currents, "diode current in uA")
    _inside(drain_v, curves.grid, "drain voltage in V")
    ratios = [_between(drain_v, curves.grid, row) / diode for row, diode in zip(curves.drain, curves.diode)]
    return _between(math.log(current_ua), [math.log(current) for current in curves.currents], ratios)


def _drain_ratio(corner, kind, current_ua, drain_v):
    temps = _temperatures(corner.mos)
    ratios = [copy_ratio(_mirror_curves(f"{corner.mos}_{temp:g}", kind), current_ua, drain_v) for temp in temps]
    return float(np.interp(corner.temp, temps, ratios))


def nmos_drain_ratio(corner, current_ua, vds):
    """Current of an NMOS mirror copy at vds over that of its diode, whose unit carries current_ua."""
    return _drain_ratio(corner, "nmos", current_ua, vds)


def pmos_drain_ratio(corner, current_ua, vsd):
    """Current of a PMOS mirror copy at vsd over that of its diode, whose unit carries current_ua."""
    return _drain_ratio(corner, "pmos", current_ua, vsd)


def header_ron_um(corner):
    return _over_temperature(corner, lambda entry: np.interp(corner.vdd, entry["header_supply_v"],
                                                             entry["header_ron_ohm_um"]))


def drain_capacitance(corner, device):
    """Drain capacitance of a sink of unit devices, from the table at 27 C."""
    units = device["m"] * device["w"] / UNIT_W
    return units * mos_table()[f"{corner.mos}_27"]["nmos_drain_ff"] * 1e-15


def header_vsg(corner, current_per_um):
    """VSG of the header at a drain current per um of width, from the 100 um test device."""
    return _over_current(corner, "header_current_ua", "header_vsg_v", current_per_um * 100 * 1e6)


def gate_charge_per_um(corner):
    return mos_table()[f"{corner.mos}_27"]["header_gate_charge_fc_per_um"] * 1e-15


def gate_drain_charge_per_um():
    """Gate-drain (Miller) capacitance of the header per um of width, at tt and 27 C."""
    return mos_table()["tt_27"]["header_miller_ff_per_um"] * 1e-15


# passive values at a corner

def rppd(device, corner):
    """Resistance of a drawn rppd, or of `series` equal ones in series."""
    return device.get("series", 1) * _rppd(device["w"], device["l"], corner.case, corner.temp)


@lru_cache(maxsize=None)
def _rppd(w, l, case, temp):
    return float(kit.rppd_ohm(w, l, case, temp))


def cmim(device, corner):
    return _cmim(device["w"], device["l"], corner.case, corner.temp)


@lru_cache(maxsize=None)
def _cmim(w, l, case, temp):
    return float(kit.cmim_f(w, l, case, temp))


# drawn sizes on their grids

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


# npn13G2 at a size and corner

def hbt(nx, corner):
    return _hbt(nx, corner.case, corner.temp)


@lru_cache(maxsize=None)
def _hbt(nx, case, temp):
    return kit.hbt(case, nx, temp)


def vbe(ic, nx, corner):
    return float(eq.vbe(ic, hbt(nx, corner), corner.temp))


def hbt_at(nx, corner, temp_c):
    """npn13G2 of the corner's model case at a junction temperature other than the corner's."""
    return _hbt_at(nx, corner.case, temp_c)


# bounded, since every step of a heated device asks at a new temperature
@lru_cache(maxsize=4096)
def _hbt_at(nx, case, temp_c):
    return kit.hbt(case, nx, temp_c)


def junction_temperature(nx, ic, vce, corner):
    """Temperature of an npn13G2 heated through rth of the card by Ic VCE + Ib VBE, with VBE taken unheated."""
    device = hbt(nx, corner)
    power = ic * vce + float(eq.base_current(ic, device, corner.temp)) * vbe(ic, nx, corner)
    return corner.temp + device.rth_k_per_w * power


def early_gain(nx, vcb, corner):
    """Collector current at vcb over that at zero VCB and equal VBE, 1/(1 - VCB/VEF) of the VBIC q1 term."""
    return 1 / (1 - vcb / hbt(nx, corner).vef_v)


def beta(nx, ic, corner):
    device = hbt(nx, corner)
    return ic / float(eq.base_current(ic, device, corner.temp))


def base_collector_capacitance(device):
    """Intrinsic and extrinsic base-collector junctions with the overlap, at zero bias."""
    return device.cjc_f + device.cjep_f + device.cbco_f


def base_capacitance(nx, ic, corner):
    """Input capacitance of one npn13G2 unit at ic: junctions, overlaps and diffusion."""
    device = hbt(nx, corner)
    transconductance = eq.gm(ic, device.nf, corner.temp, device.ikf_a)
    return device.cje_f + device.cbeo_f + base_collector_capacitance(device) + device.tf_s * transconductance


def output_resistance(nx, ic, corner):
    return float(eq.follower_output_resistance(ic, hbt(nx, corner), corner.temp))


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

import math
import tomllib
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


# HV MOS table

@lru_cache(maxsize=1)
def mos_table():
    with open(MOS_TABLE, "rb") as handle:
        return tomllib.load(handle)


def _over_temperature(corner, value_at):
    """A figure of the table at the corner's temperature, interpolated between the tabulated ones."""
    table = mos_table()
    temps = sorted({float(key.split("_")[1]) for key in table if key.startswith(corner.mos + "_")})
    values = [value_at(table[f"{corner.mos}_{temp:g}"]) for temp in temps]
    return float(np.interp(corner.temp, temps, values))


def _over_current(corner, field_current, field_value, current):
    return _over_temperature(corner, lambda entry: np.interp(math.log(current), np.log(entry[field_current]),
                                                             entry[field_value]))


def nmos_vgs(corner, current_ua):
    return _over_current(corner, "nmos_current_ua", "nmos_vgs_v", current_ua)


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

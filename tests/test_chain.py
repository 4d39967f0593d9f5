import copy
import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from tuttle import equations as eq
from tuttle import chain, check, devices, kit, ngspice
from tuttle.spec import Corner, SpecError, corner_of, spec_corners

ROOT = Path(__file__).resolve().parents[1]

TT = Corner("tt", "tt", "typ", 3.3, 27.0)


# planted design faults

def test_fault_transforms_leave_the_design_unchanged(design):
    before = copy.deepcopy(design.values)
    for transform in chain.FAULTS.values():
        assert transform(design).values != before
    assert design.values == before


def test_tail_w_halved_halves_the_tail_reference(design):
    faulted = chain.tail_w_halved(design)
    assert faulted.values["bias_enable"]["tail_mirror"]["w"] == design.values["bias_enable"]["tail_mirror"]["w"] / 2
    clean, halved = chain.currents(design, TT), chain.currents(faulted, TT)

    # VTAIL falls with the current, so the halved mirror sits at a larger source-drain voltage
    # and passes a little more than half; at its diode's voltage it passes half
    def at_diode_voltage(point):
        unit = chain.pmos_unit(design, point.feed)
        return point.tail_reference / point.feed / devices.pmos_drain_ratio(TT, unit, point.drains.tail_mirror)

    assert at_diode_voltage(halved) == pytest.approx(at_diode_voltage(clean) / 2, rel=1e-12)
    assert clean.tail_reference / 2 < halved.tail_reference < clean.tail_reference / 2 * 1.01
    assert halved.tail < clean.tail


def test_ppf_r_doubled_doubles_the_ring_resistance(design):
    ring_r = design.values["polyphase"]["ring_r"]
    once = chain.ppf_r_doubled(design)
    twice = chain.ppf_r_doubled(once)
    assert devices.rppd(once.values["polyphase"]["ring_r"], TT) == 2 * devices.rppd(ring_r, TT)
    assert devices.rppd(twice.values["polyphase"]["ring_r"], TT) == 4 * devices.rppd(ring_r, TT)


def test_fault_table_is_the_level_table_of_each_faulted_design(design):
    table = chain.fault_table(design)
    assert list(table) == ["tail_w_halved", "ppf_r_doubled"]
    for name, transform in chain.FAULTS.items():
        assert table[name] == chain.level_table(transform(design))


# corners of the limits file

def limits_corner(hbt="typ", res="typ", cap="typ"):
    return SimpleNamespace(name="tt", process="tt", hbt=hbt, res=res, cap=cap, vdd=3.3, temp=27)


def test_corner_of_keeps_the_corner(spec):
    assert corner_of(limits_corner()) == TT
    assert [corner.name for corner in spec_corners(spec)] == ["tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]


@pytest.mark.parametrize("cases", [("wcs", "typ", "typ"), ("typ", "wcs", "typ"), ("typ", "typ", "bcs")])
def test_corner_with_mixed_model_cases_is_an_error(cases):
    with pytest.raises(SpecError, match="corner tt mixes the model cases"):
        corner_of(limits_corner(*cases))


# HV MOS table over temperature

def test_table_figures_interpolate_linearly_between_temperatures():
    table = devices.mos_table()
    cold, room = (Corner("tt", "tt", "typ", 3.3, temp) for temp in (0.0, 27.0))
    between = Corner("tt", "tt", "typ", 3.3, 13.5)

    # 100 uA is a tabulated current, so VGS at 0 and 27 C is read off the table
    cold_vgs = table["tt_0"]["nmos_vgs_v"][table["tt_0"]["nmos_current_ua"].index(100)]
    room_vgs = table["tt_27"]["nmos_vgs_v"][table["tt_27"]["nmos_current_ua"].index(100)]
    assert devices.nmos_vgs(cold, 100.0) == pytest.approx(cold_vgs, abs=1e-9)
    assert devices.nmos_vgs(room, 100.0) == pytest.approx(room_vgs, abs=1e-9)
    assert devices.nmos_vgs(between, 100.0) == pytest.approx((cold_vgs + room_vgs) / 2, abs=1e-9)

    cold_ron = table["tt_0"]["header_ron_ohm_um"][table["tt_0"]["header_supply_v"].index(3.3)]
    room_ron = table["tt_27"]["header_ron_ohm_um"][table["tt_27"]["header_supply_v"].index(3.3)]
    assert devices.header_ron_um(between) == pytest.approx((cold_ron + room_ron) / 2, rel=1e-9)


# input match against an ac run of the rendered schematic

AC_BENCH = """\
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
RSP sp inp 50
RSN sn inn 50
RLP outp 0 50
RLN outn 0 50
XDUT vdd 0 inp inn outp outn en xband_source
"""
ZIN = "(v(inp)-v(inn))/((v(sp)-v(inp))/50)"


def test_input_match_against_an_ac_run_of_the_schematic(tmp_path, design):
    corner = ngspice.corners(ROOT / design.spec["limits"])["fast_hot"]
    values = ngspice.op("match", tmp_path, check.cells_text(ROOT / "cells") + AC_BENCH, corner,
                        {"s11": f"db(({ZIN}-100)/({ZIN}+100))"}, analysis="ac lin 1 6e9 6e9")
    point = chain.currents(design, corner_of(corner))
    predicted = 20 * math.log10(abs(chain.input_reflection(design, point, 6e9)))
    assert values["s11"] == pytest.approx(predicted, abs=0.5)
    assert [row for row in chain.match_table(design) if row[0] == "fast_hot"][0][2] >= predicted


# branch currents at the drain voltages of the copies

def test_sinks_take_the_table_ratio_at_their_own_drain_voltage(design):
    point = chain.operating(design, TT)
    v = design.values
    unit = point.reference * 1e6 / v["bias_enable"]["reference_diode"]["m"]
    for current, device, drain in ((point.follower, v["polyphase"]["follower_sink"], point.drains.follower_sink),
                                   (point.output, v["output_buffer"]["sink"], point.drains.output_sink),
                                   (point.level, v["bias_enable"]["level_sink"], point.drains.level_sink),
                                   (point.feed, v["bias_enable"]["pmos_feed"], point.drains.feed)):
        ideal = point.reference * device["m"] * device["w"] / (v["bias_enable"]["reference_diode"]["m"] * 10.0)
        assert current == pytest.approx(ideal * devices.nmos_drain_ratio(TT, unit, drain), rel=1e-12)
        assert current > 1.03 * ideal

    # the follower sink sits one VBE under the ring, the level sink at VIF
    follower_nx = v["polyphase"]["follower"]["nx"]
    assert point.drains.follower_sink == pytest.approx(point.ring - devices.vbe(point.follower, follower_nx, TT),
                                                       abs=1e-6)
    assert point.drains.level_sink == pytest.approx(point.vif, abs=1e-6)
    assert point.drains.tail_mirror == pytest.approx(TT.vdd - point.vtail, abs=1e-6)


def test_tail_meets_vtail_heated_and_with_the_early_effect(design):
    point = chain.operating(design, TT)
    core = design.values["doubler_core"]
    device = kit.hbt("typ", core["tail"]["nx"], 27.0)
    resistor = devices.rppd(core["tail_resistor"], TT)

    # the tail is heated by rth (Ic VCE + Ib VBE) with VBE unheated, rth being 3260 K/W on
    # the Nx 4 card, and at equal VBE it passes 1/(1 - VCB/VEF) more than at zero VCB
    vce = point.drains.tail
    cold = float(eq.vbe(point.tail, device, 27.0))
    base = float(eq.base_current(point.tail, device, 27.0))
    heated = 27.0 + 3260.0 * (point.tail * vce + base * cold)
    assert heated == pytest.approx(31.0, abs=1.0)
    drop = float(eq.vbe(point.tail * (1 - (vce - cold) / 189), kit.hbt("typ", core["tail"]["nx"], heated), heated))
    assert drop + (point.tail + base) * resistor == pytest.approx(point.vtail, abs=1e-6)

    # the diode takes what the PMOS mirror gives less the three bases on VTAIL
    diode = kit.hbt("typ", design.values["bias_enable"]["tail_reference"]["nx"], 27.0)
    bases = float(eq.base_current(point.tail_diode, diode, 27.0)) + 2 * base
    assert point.tail_diode == pytest.approx(point.tail_reference - bases, rel=1e-8)


def test_currents_of_a_design_before_its_header_and_levels(design):
    values = copy.deepcopy(design.values)
    for key in ("header", "level_resistor", "level_offset", "ramp_resistor", "ramp_cap"):
        del values["bias_enable"][key]
    partial = dataclasses.replace(design, values=values)
    point = chain.operating(partial, TT)

    # an unsized header and level resistors drop nothing
    assert point.vcc_sw == TT.vdd
    assert point.vlo == TT.vdd
    assert point.drains.level_sink == pytest.approx(point.vif, abs=1e-12)
    assert point.vif > chain.operating(design, TT).vif
    assert point.supply == pytest.approx(chain.currents(design, TT).supply, rel=0.01)


def test_mirror_off_the_table_is_a_model_error(design):
    values = copy.deepcopy(design.values)
    values["bias_enable"]["pmos_diode"]["m"] = 1
    with pytest.raises(chain.ModelError, match="leaves the HV MOS table"):
        chain.currents(dataclasses.replace(design, values=values), TT)

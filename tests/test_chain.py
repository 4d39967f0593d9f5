import copy
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from tuttle import chain, check, devices, ngspice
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
    assert halved.tail_reference == pytest.approx(clean.tail_reference / 2, rel=1e-12)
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

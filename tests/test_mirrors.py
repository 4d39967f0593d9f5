import copy
import math

import pytest

from tuttle import devices, kit
from tuttle.spec import Corner

TT = Corner("tt", "tt", "typ", 3.3, 27.0)


def entry(key="tt_27"):
    return copy.deepcopy(devices.mos_table()[key])


def hand_ratio(table_entry, kind, row, diode_v, low, drain_step):
    """Copy over diode current of one row, the diode read between grid points low and low + 1 by hand."""
    grid, currents = table_entry["mirror_drain_v"], table_entry[f"{kind}_drain_ua"][row]
    share = (diode_v - grid[low]) / (grid[low + 1] - grid[low])
    diode = currents[low] + share * (currents[low + 1] - currents[low])
    return currents[drain_step] / diode


# mirror copies of the HV MOS table

def test_nmos_copy_at_2_25_v_over_its_diode_at_100_ua_by_hand():
    table_entry = entry()
    vgs = table_entry["nmos_vgs_v"][1]
    assert table_entry["nmos_current_ua"][1] == 100.0
    assert table_entry["mirror_drain_v"][2:4] == [1.0, 1.25] and 1.0 < vgs < 1.25
    assert table_entry["mirror_drain_v"][7] == 2.25

    # the copy gains about 4 % a volt of drain voltage over the diode
    ratio = hand_ratio(table_entry, "nmos", 1, vgs, 2, 7)
    assert ratio == pytest.approx(1.052, abs=0.005)
    assert devices.nmos_drain_ratio(TT, 100.0, 2.25) == pytest.approx(ratio, rel=1e-9)


def test_pmos_copy_at_2_v_over_its_diode_at_50_ua_by_hand():
    table_entry = entry()
    vsg = table_entry["pmos_vsg_v"][1]
    assert table_entry["pmos_current_ua"][1] == 50.0
    assert table_entry["mirror_drain_v"][2:4] == [1.0, 1.25] and 1.0 < vsg < 1.25
    assert table_entry["mirror_drain_v"][6] == 2.0

    ratio = hand_ratio(table_entry, "pmos", 1, vsg, 2, 6)
    assert ratio == pytest.approx(1.006, abs=0.002)
    assert devices.pmos_drain_ratio(TT, 50.0, 2.0) == pytest.approx(ratio, rel=1e-9)
    assert devices.pmos_vsg(TT, 50.0) == pytest.approx(vsg, abs=1e-12)


def test_copy_at_its_diode_voltage_passes_the_diode_current():
    for current, vgs in zip(entry()["nmos_current_ua"], entry()["nmos_vgs_v"]):
        assert devices.nmos_drain_ratio(TT, current, vgs) == pytest.approx(1.0, rel=1e-12)


def test_ratio_interpolates_in_log_current_and_in_temperature():
    # the geometric mean of two diode currents is halfway in log current
    table_entry = entry()
    one = devices.nmos_drain_ratio(TT, 100.0, 2.5)
    two = devices.nmos_drain_ratio(TT, 150.0, 2.5)
    assert one != pytest.approx(two, rel=1e-4)
    assert devices.nmos_drain_ratio(TT, math.sqrt(100.0 * 150.0), 2.5) == pytest.approx((one + two) / 2, rel=1e-12)
    assert table_entry["nmos_current_ua"][1:3] == [100.0, 150.0]

    cold, room = (Corner("tt", "tt", "typ", 3.3, temp) for temp in (0.0, 27.0))
    between = Corner("tt", "tt", "typ", 3.3, 13.5)
    expected = (devices.pmos_drain_ratio(cold, 50.0, 2.2) + devices.pmos_drain_ratio(room, 50.0, 2.2)) / 2
    assert devices.pmos_drain_ratio(between, 50.0, 2.2) == pytest.approx(expected, rel=1e-12)


# a garbled or short table is refused

def garbled(change):
    table_entry = entry()
    change(table_entry)
    return table_entry


GARBLED = {
    "no grid": lambda e: e.pop("mirror_drain_v"),
    "no rows": lambda e: e.pop("nmos_drain_ua"),
    "a row short": lambda e: e["nmos_drain_ua"][2].pop(),
    "a row missing": lambda e: e["nmos_drain_ua"].pop(),
    "text item": lambda e: e["nmos_drain_ua"][0].__setitem__(3, "101.0"),
    "not finite": lambda e: e["nmos_drain_ua"][1].__setitem__(4, math.nan),
    "negative current": lambda e: e["nmos_drain_ua"][1].__setitem__(4, -1.0),
    "grid not rising": lambda e: e["mirror_drain_v"].reverse(),
    "diode voltages short": lambda e: e["nmos_vgs_v"].pop(),
    "diode off the grid": lambda e: e["nmos_vgs_v"].__setitem__(0, 0.2),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_mirror_curves_raise(name):
    with pytest.raises(devices.TableError):
        devices.mirror_curves(garbled(GARBLED[name]), "nmos")


def test_intact_entry_gives_curves():
    curves = devices.mirror_curves(entry(), "pmos")
    assert len(curves.drain) == len(curves.currents) == len(curves.diode)
    assert all(len(row) == len(curves.grid) for row in curves.drain)


@pytest.mark.parametrize("current, drain", [(40.0, 2.0), (250.0, 2.0), (100.0, 0.4), (100.0, 3.6)])
def test_figures_off_the_table_raise(current, drain):
    with pytest.raises(devices.TableError, match="outside"):
        devices.nmos_drain_ratio(TT, current, drain)


def test_missing_mos_corner_raises():
    with pytest.raises(devices.TableError, match="no entry of the MOS corner sf"):
        devices.pmos_drain_ratio(Corner("sf", "sf", "typ", 3.3, 27.0), 50.0, 2.0)


# npn13G2 heating and Early effect

def test_early_gain_by_hand():
    # VEF = 189 V on the card, so 0.3 V of VCB gives 1/(1 - 0.3/189)
    assert kit.hbt("typ", 2, 27.0).vef_v == 189
    assert devices.early_gain(2, 0.3, TT) == pytest.approx(1 / (1 - 0.3 / 189), rel=1e-12)
    assert devices.early_gain(2, 0.3, TT) > 1 > devices.early_gain(2, -0.3, TT)


def test_junction_temperature_by_hand():
    # rth = 3260 (4/2)**0.9 = 6083.4 K/W at Nx = 2, so 2 mA at 1 V heats by 12.2 K; the base adds under 0.05 K
    assert devices.junction_temperature(2, 2e-3, 1.0, TT) == pytest.approx(27.0 + 6083.375 * 2e-3, abs=0.05)
    assert devices.hbt_at(2, TT, 27.0) == devices.hbt(2, TT)

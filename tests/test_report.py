import copy
import dataclasses
import math
import re
from pathlib import Path

import pytest

from tuttle import kit, netlist, report

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "src" / "tuttle" / "templates"
MODELS = {"rppd": "rppd", "cap_cmim": "cmim", "npn13G2": "npn13G2", "sg13_hv_nmos": "HV MOS", "sg13_hv_pmos": "HV MOS"}


@pytest.fixture(scope="module")
def rows(design):
    lines = report.values_section(design)[-1].splitlines()[2:]
    table = {}
    for line in lines:
        cell, device, kind, drawn, value, current = [item.strip() for item in line.strip("|").split("|")]
        assert (cell, device) not in table
        table[(cell, device)] = {"kind": kind, "drawn": drawn, "value": value, "current": current}
    return table


def number(text, unit):
    match = re.fullmatch(rf"(-?[0-9.]+) {unit}", text)
    assert match, text
    return float(match.group(1))


def template_kinds(cell):
    """The model that each design key of a cell's template is drawn as."""
    kinds = {}
    for line in (TEMPLATES / f"{cell}.spice.j2").read_text().splitlines():
        keys = set(re.findall(r"\bd\.([a-z_]+)\b", line))
        models = [kind for model, kind in MODELS.items() if re.search(rf"\b{model}\b", line)]
        if line.startswith("{%"):
            continue
        for key in keys:
            assert len(models) == 1, line
            assert kinds.setdefault(key, models[0]) == models[0], line
    return kinds


def test_every_device_has_one_row_of_the_kind_its_template_draws(design, rows):
    expected = {(cell, key) for cell in netlist.SIZED_CELLS
                for key, value in design.values[cell].items() if isinstance(value, dict)}
    assert set(rows) == expected
    for cell in netlist.SIZED_CELLS:
        for key, kind in template_kinds(cell).items():
            if (cell, key) in rows:
                assert rows[(cell, key)]["kind"] == kind, (cell, key)


def test_tables_file_carries_the_sized_values_first(design):
    text = report.tables_text(design, "specs/xband_source.toml")
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings[:2] == ["## Sized values", "## Branch currents"]


# hand calculations at the typical corner (tt, 3.3 V, 27 C)

def test_reference_resistor_by_hand(rows):
    # R_REF = (VDD - VGS - switch drop)/0.2 mA, with VGS = 1.0579 V of the unit NMOS at
    # 100 uA and 5453.4 ohm um of the PMOS switch over its 20 um, both from the HV MOS table
    drop = 0.2e-3 * 5453.39 / 20.0
    hand = (3.3 - drop - 1.05791) / 0.2e-3
    assert number(rows[("bias_enable", "reference_resistor")]["value"], "Ω") == pytest.approx(hand, rel=0.005)
    assert float(rows[("bias_enable", "reference_resistor")]["current"]) == pytest.approx(0.2, rel=0.01)


def test_load_and_its_pole_by_hand(design, rows):
    load = design.values["doubler_core"]["load"]
    ohm = number(rows[("doubler_core", "load")]["value"], "Ω")
    assert ohm == pytest.approx(kit.rppd_ohm(load["w"], load["l"], "typ", 27.0), abs=0.06)

    # the shunt sets a 60 GHz pole with RL, C = 1/(2 pi 60 GHz RL), within the 0.1 um grid of its side
    femtofarad = number(rows[("doubler_core", "load_cap")]["value"], "fF")
    assert femtofarad == pytest.approx(1e15 / (2 * math.pi * 60e9 * ohm), rel=0.03)


def test_tail_takes_half_the_tail_current(rows):
    assert float(rows[("doubler_core", "tail")]["current"]) == pytest.approx(2.5 / 2, rel=0.05)
    assert float(rows[("doubler_core", "quad")]["current"]) == pytest.approx(2.5 / 4, rel=0.05)


def test_header_carries_the_switched_branches(rows):
    def current(cell, key):
        return float(rows[(cell, key)]["current"])

    switched = (2 * current("doubler_core", "tail") + 4 * current("polyphase", "follower")
                + 2 * current("output_buffer", "follower") + current("bias_enable", "level_sink"))
    assert current("bias_enable", "header") == pytest.approx(switched, abs=0.005)


# garbled devices

def test_device_without_a_length_is_an_error(design):
    values = copy.deepcopy(design.values)
    del values["doubler_core"]["load"]["l"]
    with pytest.raises(KeyError):
        report.values_section(dataclasses.replace(design, values=values))


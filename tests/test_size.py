import copy
import dataclasses
import itertools
import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from tuttle import equations as eq
from tuttle import chain, devices, kit, netlist, report, size, targets, vce
from tuttle.chain import ModelError
from tuttle.spec import (DESIGN, SPEC, SPEC_KEYS, Corner, Refused, SpecError, check_spec, headroom_corners, limit_row,
                         limit_rows, load_spec, spec_corners)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "size"
SPEC_TEXT = (ROOT / SPEC).read_text()
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
FINS = (4e9, 5e9, 6e9)
VCE_LIMIT = 1.5
VBC_LIMIT = 0.3
IDD_LIMIT = 25e-3
STARTUP_LIMIT = 150e-9


@pytest.fixture(scope="module")
def levels(design):
    return chain.level_table(design)


def pout_row_minimum():
    limits = tomllib.loads((ROOT / "signoff" / "xband_source.limits.toml").read_text())
    return next(row["min"] for row in limits["spec"] if row["name"] == "pout")


def variant(tmp_path, *replacements):
    """The default specification with each (old, new) line replaced, as a file."""
    text = SPEC_TEXT
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def outputs(tmp_path):
    design_file = tmp_path / "design" / "xband_source.toml"
    return design_file, design_file.with_suffix(".tables.md")


def with_spec(design, changes):
    return dataclasses.replace(design, spec={**design.spec, **changes})


def row_at(rows, corner, fin):
    found = [row for row in rows if row.corner == corner and row.fin == fin]
    assert len(found) == 1
    return found[0]


# malformed specifications

MALFORMED = [
    pytest.param([("pout_dbm = -20.0\n", "")], "output.pout_dbm", id="pout missing"),
    pytest.param([("band_ghz = [4.0, 6.0]\n", "")], "source.band_ghz", id="band missing"),
    pytest.param([("pout_dbm = -20.0", 'pout_dbm = "-20 dBm"')], "output.pout_dbm", id="pout as text"),
    pytest.param([("pout_dbm = -20.0", "pout_dbm = true")], "output.pout_dbm", id="pout as boolean"),
    pytest.param([("pout_dbm = -20.0", "pout_dbm = nan")], "output.pout_dbm", id="pout not a number"),
    pytest.param([("band_ghz = [4.0, 6.0]", "band_ghz = [4e9, 6e9]")], "source.band_ghz", id="band in Hz"),
    pytest.param([("tail_current_ma = 2.5", "tail_current_ma = 0.0025")], "choices.tail_current_ma",
                 id="tail current in A"),
    pytest.param([("band_ghz = [4.0, 6.0]", "band_ghz = [6.0, 4.0]")], "source.band_ghz", id="band falls"),
    pytest.param([("band_ghz = [4.0, 6.0]", "band_ghz = [5.0, 5.0]")], "source.band_ghz", id="band flat"),
    pytest.param([("band_ghz = [4.0, 6.0]", "band_ghz = [5.0]")], "source.band_ghz", id="band of one"),
    pytest.param([("band_ghz = [4.0, 6.0]", 'band_ghz = [4.0, "6"]')], "source.band_ghz", id="band with text"),
    pytest.param([("temp_c = [0.0, 85.0]", "temp_c = [85.0, 0.0]")], "supply.temp_c", id="temperatures fall"),
    pytest.param([('limits = "signoff/xband_source.limits.toml"', "limits = 3")], "limits", id="limits not text"),
    pytest.param([("pout_dbm = -20.0", "pout_dbm = -20.0\npout_dbn = -19.0")], "output.pout_dbn", id="unknown key"),
]


@pytest.mark.parametrize("replacements, key", MALFORMED)
def test_malformed_specification_names_the_key_and_writes_nothing(tmp_path, capsys, replacements, key):
    spec_file = variant(tmp_path, *replacements)
    design_file, tables_file = outputs(tmp_path)
    with pytest.raises(SpecError, match=re.escape(key)):
        size.run(spec_file, design_file, quiet=True)
    assert not design_file.exists() and not tables_file.exists()

    assert size.main([str(spec_file), "-o", str(design_file), "-q"]) == 2
    assert key in capsys.readouterr().err
    assert not design_file.exists() and not tables_file.exists()


@pytest.mark.parametrize("spec_file, words", [
    pytest.param(CASES / "garbled.toml", "not a TOML file", id="garbled"),
    pytest.param(CASES / "absent.toml", "no such specification", id="missing"),
])
def test_unreadable_specification_is_an_error_and_writes_nothing(tmp_path, capsys, spec_file, words):
    design_file, tables_file = outputs(tmp_path)
    with pytest.raises(SpecError, match=words):
        size.run(spec_file, design_file, quiet=True)
    assert size.main([str(spec_file), "-o", str(design_file), "-q"]) == 2
    assert str(spec_file) in capsys.readouterr().err
    assert not design_file.exists() and not tables_file.exists()


def test_missing_limits_file_is_an_error_and_writes_nothing(tmp_path, capsys):
    spec_file = variant(tmp_path, ('"signoff/xband_source.limits.toml"', '"signoff/absent.limits.toml"'))
    design_file, tables_file = outputs(tmp_path)
    assert size.main([str(spec_file), "-o", str(design_file), "-q"]) == 2
    assert "absent.limits.toml" in capsys.readouterr().err
    assert not design_file.exists() and not tables_file.exists()


@pytest.mark.parametrize("edit, words", [
    pytest.param(('hbt = "wcs"', 'hbt = "bcs"'), "slow_hot mixes the model cases", id="mixed cases"),
    pytest.param(("vdd = 3.135\n", ""), "no 'vdd'", id="vdd missing"),
])
def test_bad_corner_in_the_limits_file_is_an_error_and_writes_nothing(tmp_path, capsys, edit, words):
    limits = (ROOT / "signoff" / "xband_source.limits.toml").read_text().replace(*edit, 1)
    (tmp_path / "limits.toml").write_text(limits)
    spec_file = variant(tmp_path, ('"signoff/xband_source.limits.toml"', f'"{tmp_path / "limits.toml"}"'))
    design_file, tables_file = outputs(tmp_path)
    assert size.main([str(spec_file), "-o", str(design_file), "-q"]) == 2
    assert words in capsys.readouterr().err
    assert not design_file.exists() and not tables_file.exists()


def nudged(value, direction):
    return math.nextafter(value, direction * math.inf)


@pytest.mark.parametrize("key", [key for key, (kind, _) in SPEC_KEYS.items() if kind is not str])
def test_every_number_is_held_to_its_range_at_both_edges(key):
    kind, (low, high) = SPEC_KEYS[key]
    section, name = key.split(".")
    raw = tomllib.loads(SPEC_TEXT)

    def checked(value):
        changed = copy.deepcopy(raw)
        changed[section][name] = value
        return check_spec(changed)

    if kind is float:
        inside, outside = [low, high], [nudged(low, -1), nudged(high, 1)]
    else:
        first, last = raw[section][name]
        inside = [[low, last], [first, high]]
        outside = [[nudged(low, -1), last], [first, nudged(high, 1)]]
    for value in inside:
        assert checked(value)[key] == value
    for value in outside:
        with pytest.raises(SpecError, match=re.escape(key)):
            checked(value)


# refused specifications

REFUSED = [
    pytest.param([("idd_max_ma = 25.0", "idd_max_ma = 10.0")], {"bounds.idd_max_ma"}, id="current"),
    pytest.param([("startup_ns = 150.0", "startup_ns = 10.0")], {"bounds.startup_ns"}, id="startup"),
    pytest.param([("vce_max_v = 1.5", "vce_max_v = 1.0")], {"bounds.vce_max_v"}, id="vce"),
    pytest.param([("below_db = 1.0", "below_db = 0.5"), ("above_db = 4.0", "above_db = 0.5")],
                 {"output.below_db", "output.above_db", "pout row"}, id="window"),
    pytest.param([("vbc_max_v = 0.3", "vbc_max_v = 0.15")], {"bounds.vbc_max_v"}, id="vbc"),
]


@pytest.mark.parametrize("replacements, bounds", REFUSED)
def test_refused_specification_names_the_bound_and_writes_nothing(tmp_path, capsys, replacements, bounds):
    spec_file = variant(tmp_path, *replacements)
    design_file, tables_file = outputs(tmp_path)
    with pytest.raises(Refused) as refusal:
        size.run(spec_file, design_file, quiet=True)
    assert refusal.value.bound in bounds
    assert not design_file.exists() and not tables_file.exists()

    assert size.main([str(spec_file), "-o", str(design_file), "-q"]) == 1
    assert refusal.value.bound in capsys.readouterr().err
    assert not design_file.exists() and not tables_file.exists()


def largest_current_ma(design):
    return max(row["total"] for row in chain.current_table(design)) * 1e3


def largest_vce(design):
    return max(row.vce for row in chain.headroom_table(design))


@pytest.mark.parametrize("line, key, largest, step", [
    pytest.param("idd_max_ma = 25.0", "bounds.idd_max_ma", largest_current_ma, 0.001, id="current"),
    pytest.param("vce_max_v = 1.5", "bounds.vce_max_v", largest_vce, 0.0001, id="vce"),
])
def test_limit_just_past_the_design(tmp_path, design, line, key, largest, step):
    value = largest(design)
    name = line.split(" = ")[0]
    design_file, tables_file = outputs(tmp_path)

    above = variant(tmp_path, (line, f"{name} = {value + step:.6f}"))
    assert size.main([str(above), "-o", str(design_file), "-q"]) == 0
    assert design_file.exists() and tables_file.exists()

    design_file.unlink()
    tables_file.unlink()
    below = variant(tmp_path, (line, f"{name} = {value - step:.6f}"))
    with pytest.raises(Refused) as refusal:
        size.run(below, design_file, quiet=True)
    assert refusal.value.bound == key
    assert not design_file.exists() and not tables_file.exists()


def test_startup_limit_just_past_the_design(design):
    total = chain.startup(design)[2] * 1e9
    chain.check_limits(with_spec(design, {"bounds.startup_ns": total + 0.01}))
    with pytest.raises(Refused) as refusal:
        chain.check_limits(with_spec(design, {"bounds.startup_ns": total - 0.01}))
    assert refusal.value.bound == "bounds.startup_ns"


def window_edge(design, levels, side, past):
    """The spec with the aim edge on `side` moved to `past` dB beyond the weakest or strongest row."""
    pout = design.spec["output.pout_dbm"]
    if side == "below":
        return with_spec(design, {"output.below_db": pout - min(row.pout_dbm for row in levels) - past})
    return with_spec(design, {"output.above_db": max(row.pout_dbm for row in levels) - pout - past})


@pytest.mark.parametrize("side", ["below", "above"])
def test_output_just_inside_the_window_is_accepted(design, levels, side):
    chain.check_limits(window_edge(design, levels, side, -0.01))


@pytest.mark.parametrize("side", ["below", "above"])
def test_output_just_outside_the_window_is_refused(design, levels, side):
    with pytest.raises(Refused) as refusal:
        chain.check_limits(window_edge(design, levels, side, 0.01))
    assert refusal.value.bound == f"output.{side}_db"


# the limit checks on hand-made tables

def level_row(corner, pout):
    return SimpleNamespace(corner=corner, fin=5e9, pout_dbm=pout)


def headroom_row(device, vce, vbc=0.0):
    return chain.Headroom("tt", device, "group", vce, vbc)


@pytest.fixture
def quiet_tables(monkeypatch, design):
    """check_limits on tables that sit inside every bound, to be replaced one at a time."""
    monkeypatch.setattr(chain, "level_table", lambda design: [level_row("tt", -18.0), level_row("fast_cold", -17.0)])
    monkeypatch.setattr(chain, "current_table", lambda design: [{"corner": "tt", "total": 0.02}])
    monkeypatch.setattr(chain, "headroom_table", lambda design: [headroom_row("XCORE.XQ1", 1.2, 0.1)])
    monkeypatch.setattr(chain, "startup", lambda design: (50e-9, {}, 100e-9))
    chain.check_limits(design)
    return monkeypatch


@pytest.mark.parametrize("table, rows, bound", [
    ("level_table", [level_row("tt", -18.0), level_row("slow_hot", -21.2)], "output.below_db"),
    ("level_table", [level_row("tt", -18.0), level_row("fast_cold", -15.8)], "output.above_db"),
    ("current_table", [{"corner": "tt", "total": 0.0245}, {"corner": "fast_cold", "total": 0.0251}],
     "bounds.idd_max_ma"),
    ("headroom_table", [headroom_row("XCORE.XQ1", 1.2), headroom_row("XCORE.XQ7", 1.51)], "bounds.vce_max_v"),
    ("headroom_table", [headroom_row("XCORE.XQ1", 1.2, 0.1), headroom_row("XCORE.XQ3", 1.0, 0.31)],
     "bounds.vbc_max_v"),
])
@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_limits_find_the_worst_row_in_either_order(quiet_tables, design, table, rows, bound, order):
    rows = rows if order == "as given" else rows[::-1]
    quiet_tables.setattr(chain, table, lambda design: rows)
    with pytest.raises(Refused) as refusal:
        chain.check_limits(design)
    assert refusal.value.bound == bound


@pytest.mark.parametrize("table, rows", [
    ("level_table", [level_row("tt", -18.0), level_row("slow_hot", math.nan)]),
    ("current_table", [{"corner": "tt", "total": math.nan}]),
    ("headroom_table", [headroom_row("XCORE.XQ1", math.nan)]),
])
def test_limits_refuse_a_figure_that_is_not_a_number(quiet_tables, design, table, rows):
    quiet_tables.setattr(chain, table, lambda design: rows)
    with pytest.raises(Refused):
        chain.check_limits(design)


# level table

def test_level_table_covers_every_corner_and_fin(levels):
    assert sorted((row.corner, row.fin) for row in levels) == sorted(itertools.product(CORNERS, FINS))


def test_levels_sit_in_the_aim_window(levels):
    assert min(row.pout_dbm for row in levels) >= -21.0
    assert max(row.pout_dbm for row in levels) <= -16.0


def test_gain_is_pout_over_the_ate_drive(spec, design, levels):
    for row in levels:
        assert row.gain_db == pytest.approx(row.pout_dbm - design.notes["drive_dbm"], abs=1e-12)

    # a second LO target moves the drive, so pout - drive is told from pout - pin_dbm; with
    # its margins the sizer refuses it on the gain row, which the lower drive raises
    other = size.size({**spec, "lo.level_dbm": spec["lo.level_dbm"] - 1.0}, margins=False)
    assert other.notes["drive_dbm"] < spec["source.pin_dbm"] - 0.5
    for row in chain.level_table(other):
        assert row.gain_db == pytest.approx(row.pout_dbm - other.notes["drive_dbm"], abs=1e-12)


# LO target (design review R29 and R32)

def weakest_lo_dbm(design):
    return 10 * math.log10(min(row.lo for row in chain.level_table(design)) ** 2 / (2 * 100.0) / 1e-3)


def test_lo_level_sets_the_ate_drive(spec, design):
    assert weakest_lo_dbm(design) == pytest.approx(spec["lo.level_dbm"], abs=0.02)
    # the lower drive raises the gain past its row, which this test does not look at
    lower = size.size({**spec, "lo.level_dbm": spec["lo.level_dbm"] - 2.0}, margins=False)
    assert weakest_lo_dbm(lower) == pytest.approx(spec["lo.level_dbm"] - 2.0, abs=0.02)
    assert lower.notes["drive_dbm"] == pytest.approx(design.notes["drive_dbm"] - 2.0, abs=0.1)
    assert report.design_text(lower, SPEC) != report.design_text(design, SPEC)
    assert f"drive_dbm = {lower.notes['drive_dbm']:g}" in report.design_text(lower, SPEC).splitlines()


def test_lo_target_beyond_the_ate_is_refused_with_both_figures(tmp_path, capsys):
    spec_file = variant(tmp_path, ("level_dbm = -3.6", "level_dbm = -1.0"))
    design_file, tables_file = outputs(tmp_path)
    assert size.main([str(spec_file), "-o", str(design_file), "-q"]) == 1
    error = capsys.readouterr().err
    assert re.search(r"source\.pin_dbm: the LO target of -1 dBm at the quad bases needs 2\.\d\d dBm from the ATE "
                     r"at fast_hot, 6 GHz, more than pin_dbm = 0 dBm", error), error
    assert not design_file.exists() and not tables_file.exists()


def test_lo_target_just_inside_the_ate_is_sized(spec, design):
    drive = design.notes["drive_dbm"]
    assert size.size({**spec, "source.pin_dbm": drive}).notes["drive_dbm"] == drive
    with pytest.raises(Refused) as refusal:
        size.size({**spec, "source.pin_dbm": drive - 0.01})
    assert refusal.value.bound == "source.pin_dbm"


def test_a_larger_drive_takes_a_smaller_tail_drop(monkeypatch, spec, design):
    assert design.notes["tail_drop"] == size.TAIL_DROPS_V[0]
    # from 0.6 dBm on the LO swings the quad far enough that 0.3 V on the tails is refused
    driven = {**spec, "lo.level_dbm": 0.6, "source.pin_dbm": 5.0}
    lowered = size.size(driven, margins=False)
    assert lowered.notes["tail_drop"] == 0.25
    tail = lowered.values["doubler_core"]["tail_resistor"]
    half = spec["choices.tail_current_ma"] * 1e-3 / 2
    assert kit.rppd_ohm(tail["w"], tail["l"]) * half == pytest.approx(0.25, rel=0.01)
    low, high = lowered.notes["level_window"]
    assert low <= high

    monkeypatch.setattr(size, "TAIL_DROPS_V", (0.3,))
    with pytest.raises(Refused) as refusal:
        size.size(driven, margins=False)
    assert refusal.value.bound == "bounds.vbc_max_v" and "with 0.3 V across the tail resistors" in str(refusal.value)


# a value of each key that must change the design file or be refused
ACTING = {
    "source.pin_dbm": -1.0,
    "source.band_ghz": [4.2, 6.0],
    "source.source_ohm": 90.0,
    "output.pout_dbm": -20.5,
    "output.load_ohm": 110.0,
    "output.matching_loss_db": 5.5,
    "output.below_db": 1.5,
    "output.above_db": 3.5,
    "lo.level_dbm": -4.0,
    "supply.vdd_v": 3.25,
    "supply.tolerance": 0.1,
    "supply.temp_c": [0.0, 95.0],
    "bounds.idd_max_ma": 20.0,
    "bounds.vce_max_v": 1.3,
    "bounds.vbc_max_v": 0.25,
    "bounds.startup_ns": 60.0,
    "bounds.header_drop_v": 0.06,
    "choices.tail_current_ma": 3.8,
    "choices.degeneration_span_v": 0.45,
    "choices.load_pole_ghz": 25.0,
    "choices.highpass_ghz": 25.0,
    "choices.ring_c_ff": 120.0,
    "choices.follower_k": 6.0,
}

# the corner of the limits file that is moved from 85 C to 50 C, by its place among those at 85 C
LIMITS_AT_50_C = {"slow_hot": 1, "fast_hot": 2}

# The hot end of the temperature range sets no sized value. The case stays in as a listed
# miss (tuttle:sizer:idle_hot_end), and a case beside it shows that the key still acts
# through another value.
IDLE_HOT_END = pytest.mark.xfail(strict=True, reason=(
    "idle since b2e5ae4: supply.temp_c = [0, 95] gives the default design file, because the level resistor, the "
    "VIF window and the ramp bind at the 0 C headroom corners, and the header width that the drop bound needs at "
    "3.465V_95C_wcs (2389 um) stays within the 48 fingers of 85 C (2393 um)"))
ACTING_CASES = [
    *(pytest.param(key, value, id=key, marks=IDLE_HOT_END if key == "supply.temp_c" else ())
      for key, value in ACTING.items()),
    pytest.param("supply.temp_c", [-10.0, 85.0], id="supply.temp_c, cold end"),
    pytest.param("limits", "slow_hot", id="limits, slow_hot"),
    pytest.param("limits", "fast_hot", id="limits, fast_hot"),
]


def test_every_key_of_the_specification_has_an_acting_value():
    assert {case.values[0] for case in ACTING_CASES} == set(SPEC_KEYS)


@pytest.mark.parametrize("key, value", ACTING_CASES)
def test_every_key_of_the_specification_acts(tmp_path, spec, design, key, value):
    if key == "limits":
        parts = (ROOT / spec["limits"]).read_text().split("temp = 85\n")
        moved = LIMITS_AT_50_C[value]
        text = "temp = 85\n".join(parts[:moved]) + "temp = 50\n" + "temp = 85\n".join(parts[moved:])
        (tmp_path / "limits.toml").write_text(text)
        value = str(tmp_path / "limits.toml")
    try:
        changed = size.size({**spec, key: value})
        chain.check_limits(changed)
    except Refused:
        return
    assert report.design_text(changed, SPEC) != report.design_text(design, SPEC)


def hand_load(design, freq):
    """Collector impedance and high-pass gain of the core at tt and 27 C by hand, at `freq`.

    RL beside CL, the quad collectors (two units of cjc + cjep + cbco + cjcp each side), the
    wiring Cw of the load net that the sizer counts and the high-pass branch 1/(j w CH) + RH,
    so Z = RL || 1/(j w (CL + Cq + Cw)) || (1/(j w CH) + RH), and the follower base takes
    RH/(RH + 1/(j w CH)) of the collector swing.
    """
    core = design.values["doubler_core"]
    omega = 2 * math.pi * freq
    quad = kit.hbt("typ", core["quad"]["nx"], 27.0)
    load = kit.rppd_ohm(core["load"]["w"], core["load"]["l"], "typ", 27.0)
    load_cap = (kit.cmim_f(core["load_cap"]["w"], core["load_cap"]["l"], "typ", 27.0)
                + 2 * core["quad"]["units"] * (quad.cjc_f + quad.cjep_f + quad.cbco_f + quad.cjcp_f)
                + design.notes["load_wiring_f"])
    shunt = kit.rppd_ohm(core["highpass_resistor"]["w"], core["highpass_resistor"]["l"], "typ", 27.0)
    block = 1 / (1j * omega * kit.cmim_f(core["highpass_cap"]["w"], core["highpass_cap"]["l"], "typ", 27.0))
    return 1 / (1 / load + 1j * omega * load_cap + 1 / (block + shunt)), shunt / (shunt + block)


def test_output_stage_at_tt_and_5_ghz_by_hand(design, levels):
    row = row_at(levels, "tt", 5e9)
    corner = spec_corners(design.spec)[0]
    assert corner.name == "tt"
    core, buffer = design.values["doubler_core"], design.values["output_buffer"]
    current = chain.operating(design, corner).output
    omega = 2 * math.pi * 2 * row.fin

    # the 2 fin current I2 = Gm VIF gives Vc = I2 |Z| at the collectors and Vm = Vc |H| at the
    # follower base (hand_load). The follower input, about -j1.5 kohm beside RH, is left out.
    # In the chain it raises Vc by 0.13 dB and takes 0.24 dB more in the high-pass, so the
    # allowance is 0.3 dB
    load, highpass = hand_load(design, 2 * row.fin)
    collector = row.gm * row.if_ * abs(load)
    base = collector * abs(highpass)
    assert 20 * math.log10(row.collector / collector) == pytest.approx(0.0, abs=0.3)
    assert 20 * math.log10(row.mixer / base) == pytest.approx(0.0, abs=0.3)
    assert row.highpass_db == pytest.approx(20 * math.log10(row.mixer / row.collector), abs=1e-9)

    # follower output resistance ro = 1/gm + re of the npn13G2 card at its Nx, with
    # gm = Io/(nf VT) (1 + Io/IKF)/(1 + 2 Io/IKF)
    device = kit.hbt("typ", buffer["follower"]["nx"], 27.0)
    vt = eq.thermal_voltage(27.0)
    gm = current / (device.nf * vt) * (1 + current / device.ikf_a) / (1 + 2 * current / device.ikf_a)
    ro = 1 / gm + device.re_ohm

    # each half of the differential swing Vm at the follower bases drives ro, the series rppd, the
    # coupling cmim and the 50 ohm DUT half in series, so the DUT takes
    # Vdut = Vm 50/|ro + Rs + 1/(j w C) + 50| differentially, and P = Vdut^2/(2 100 ohm);
    # the drain capacitance of the sink is left out, so the allowance is 0.3 dB
    series = kit.rppd_ohm(buffer["series"]["w"], buffer["series"]["l"], "typ", 27.0)
    coupling = kit.cmim_f(buffer["coupling"]["w"], buffer["coupling"]["l"], "typ", 27.0)
    dut = row.mixer * 50.0 / abs(ro + series + 1 / (1j * omega * coupling) + 50.0)
    pout = 10 * math.log10(dut ** 2 / (2 * 100.0) / 1e-3)
    assert row.pout_dbm == pytest.approx(pout, abs=0.3)


# headroom table

def netlist_devices(design):
    values = tomllib.loads(report.design_text(design, SPEC))
    cells = "".join(netlist.render(cell, values, DESIGN) + "\n" for cell in netlist.CELLS)
    return vce.devices(cells + "XDUT vdd 0 inp inn outp outn en xband_source\n")


def test_headroom_lists_every_npn_of_the_netlist(design):
    found = netlist_devices(design)

    # dummies have collector and emitter on VSS, so they hold no VCE and are not listed
    dummies = [device for device in found if device.collector == device.emitter]
    assert all(device.collector == "0" for device in dummies)
    active = sorted(device.name.removeprefix("xdut.") for device in found if device not in dummies)
    listed = [name for names in chain.NPN_GROUPS.values() for name in names]
    assert sorted(name.lower() for name in listed) == active
    assert len(set(listed)) == len(listed)

    # the follower rows take their collectors at VCC_SW
    by_name = {device.name: device for device in found}
    for group in ("buffer follower", "output follower"):
        for name in chain.NPN_GROUPS[group]:
            assert by_name["xdut." + name.lower()].collector == "xdut.vcc_sw"


def test_headroom_corners_span_supply_temperature_and_models(spec):
    corners = headroom_corners(spec)
    found = sorted((round(corner.vdd, 6), corner.temp, corner.case, corner.mos) for corner in corners)
    expected = sorted((vdd, temp, case, mos) for vdd, temp, (case, mos) in itertools.product(
        (3.135, 3.465), (0.0, 85.0), (("bcs", "ff"), ("wcs", "ss"))))
    assert found == expected
    assert len({corner.name for corner in corners}) == 8


def test_headroom_table_holds_every_device_within_its_limits(design):
    table = chain.headroom_table(design)
    names = [name for group in chain.NPN_GROUPS.values() for name in group]
    for corner in headroom_corners(design.spec):
        assert sorted(row.device for row in table if row.corner == corner.name) == sorted(names)
    for row in table:
        assert row.vce <= VCE_LIMIT, row
        assert row.vbc <= VBC_LIMIT, row


def headroom_corner(design, name):
    return next(corner for corner in headroom_corners(design.spec) if corner.name == name)


def assert_group(design, corner, group, devices, vce, vbc):
    rows = [row for row in chain.headroom(design, corner) if row.group == group]
    assert sorted(row.device for row in rows) == sorted(devices)
    for row in rows:
        assert row.vce == pytest.approx(vce, abs=1e-6)
        assert row.vbc == pytest.approx(vbc, abs=1e-6)


def test_buffer_follower_vce_by_hand(design):
    corner = headroom_corner(design, "3.465V_0C_wcs")
    polyphase = design.values["polyphase"]
    point = chain.operating(design, corner)

    # the ring node sits at its DC level and swings by its amplitude, the emitter
    # follows one VBE lower, so at the trough VCE = VCC_SW - (ring - VBE - amplitude)
    # and at the crest VBC = ring + amplitude - VCC_SW
    vbe = eq.vbe(point.follower, kit.hbt("wcs", polyphase["follower"]["nx"], 0.0), 0.0)
    amplitude = max(chain.levels(design, point, fin).ring for fin in FINS)
    vce_hand = point.vcc_sw - (point.ring - vbe - amplitude)
    vbc_hand = point.ring + amplitude - point.vcc_sw
    assert_group(design, corner, "buffer follower", ["XPPF.XQF0", "XPPF.XQF90", "XPPF.XQF180", "XPPF.XQF270"],
                 vce_hand, vbc_hand)


def test_output_follower_vce_by_hand(design):
    corner = headroom_corner(design, "3.465V_85C_bcs")
    core, buffer = design.values["doubler_core"], design.values["output_buffer"]
    point = chain.operating(design, corner)

    # the follower base hangs from VCC_SW through the high-pass resistor RH, so it sits
    # at VCC_SW - RH Ib, its emitter one VBE lower, and both swing by the single-ended
    # amplitude Vm/2 that passes the high-pass (the DC offset of the collectors stays
    # behind CH), so at the emitter trough VCE = VCC_SW - (VCC_SW - RH Ib - VBE - Vm/2)
    # and at the base crest VBC = (VCC_SW - RH Ib + Vm/2) - VCC_SW
    device = kit.hbt("bcs", buffer["follower"]["nx"], 85.0)
    shunt = kit.rppd_ohm(core["highpass_resistor"]["w"], core["highpass_resistor"]["l"], "bcs", 85.0)
    base = eq.base_current(point.output, device, 85.0)
    vbe = eq.vbe(point.output, device, 85.0)
    swing = max(chain.levels(design, point, fin).mixer for fin in FINS) / 2
    vce_hand = point.vcc_sw - (point.vcc_sw - shunt * base - vbe - swing)
    vbc_hand = point.vcc_sw - shunt * base + swing - point.vcc_sw
    assert_group(design, corner, "output follower", ["XOUT.XQO1", "XOUT.XQO2"], vce_hand, vbc_hand)


# current table

BRANCHES = ("transconductor tails", "four buffer followers", "two output followers", "bias, reference and level")


def test_current_total_is_the_sum_of_its_branches(design):
    table = chain.current_table(design)
    assert [row["corner"] for row in table] == list(CORNERS)
    for row in table:
        assert set(row) == {"corner", "total", *BRANCHES}
        assert row["total"] == pytest.approx(sum(row[key] for key in BRANCHES), rel=1e-12)


def test_current_total_holds_with_a_scaled_reference_feed(design):
    changed = copy.deepcopy(design.values)
    changed["bias_enable"]["pmos_feed"]["m"] *= 2
    for row in chain.current_table(dataclasses.replace(design, values=changed)):
        assert row["total"] == pytest.approx(sum(row[key] for key in BRANCHES), rel=1e-9)


def test_current_stays_in_budget_and_rises_at_the_fast_corners(design):
    totals = {row["corner"]: row["total"] for row in chain.current_table(design)}
    assert max(totals.values()) <= IDD_LIMIT
    assert min(totals["fast_hot"], totals["fast_cold"]) > max(totals["slow_hot"], totals["slow_cold"])
    assert totals["slow_hot"] < totals["tt"] < totals["fast_cold"]


# doubler current

IDEAL = SimpleNamespace(nf=1.0, ikf_a=1e9, re_ohm=0.0)


@pytest.mark.parametrize("rd", [0.0, 200.0])
def test_doubler_current_tends_to_equation_3_15_and_2_13(rd):
    tail, v_if = 2e-3, 1e-3
    vt = eq.thermal_voltage(27.0)

    # Gm = 2/(RD + 2 nf VT/I) of the pair; at quadrature the 2 fin current is
    # 8/(3 pi) Gm v_if (3.15), and in phase sqrt(1 + 3 sin^2) falls from 2 to 1 (2.13)
    gm = 2 / (rd + 2 * IDEAL.nf * vt / tail)
    quadrature = 8 / (3 * math.pi) * gm * v_if
    found = chain.doubler_current(v_if, 2.0, math.pi / 2, tail, rd, IDEAL, IDEAL, 1, 1, 27.0)
    assert found == pytest.approx(quadrature, rel=0.01)
    found = chain.doubler_current(v_if, 2.0, 0.0, tail, rd, IDEAL, IDEAL, 1, 1, 27.0)
    assert found == pytest.approx(quadrature / 2, rel=0.01)


# start-up

def test_startup_stays_under_its_bound(design):
    ramp, taus, total = chain.startup(design)
    assert set(taus) == {"ring bias", "LO base bias", "IF base bias", "VBN line", "VTAIL line"}
    assert all(tau > 0 for tau in taus.values())
    assert total == pytest.approx(ramp + 5 * max(taus.values()), rel=1e-12)
    assert total < STARTUP_LIMIT


def test_ramp_is_at_least_five_of_the_longest_time_constant(design):
    ramp, taus, _ = chain.startup(design)
    assert ramp >= 5 * max(taus.values())


# planted faults

def test_fault_table_covers_both_faults(design, levels):
    faults = chain.fault_table(design)
    assert set(faults) == {"tail_w_halved", "ppf_r_doubled"}
    for rows in faults.values():
        assert [(row.corner, row.fin) for row in rows] == [(row.corner, row.fin) for row in levels]
    for clean, halved in zip(levels, faults["tail_w_halved"]):
        assert halved.pout_dbm < clean.pout_dbm, clean.corner


def test_tables_name_the_corners_that_catch_each_fault(design):
    text = report.tables_text(design, SPEC)
    bound = pout_row_minimum()
    for fault, rows in chain.fault_table(design).items():
        caught = sorted({row.corner for row in rows if row.pout_dbm < bound})
        lines = [line for line in text.splitlines() if line.startswith(f"{fault}: ")]
        assert len(lines) == 1
        if caught:
            assert lines[0] == f"{fault}: caught at {', '.join(caught)}."
        else:
            assert lines[0] == f"{fault}: no corner falls under {bound:g} dBm."


# design file

def test_design_text_reads_back_and_renders_every_cell(design):
    text = report.design_text(design, SPEC)
    assert text.splitlines()[1] == f"# Generated by tuttle.size from {SPEC}; do not edit."
    values = tomllib.loads(text)
    assert values["spec"] == SPEC
    for cell in ("polyphase", "doubler_core", "output_buffer", "bias_enable"):
        assert values[cell].keys() == design.values[cell].keys()
        for key, value in design.values[cell].items():
            assert values[cell][key] == (pytest.approx(value, rel=1e-5) if not isinstance(value, dict)
                                         else {name: pytest.approx(item, rel=1e-5) for name, item in value.items()})
    for cell in netlist.CELLS:
        assert netlist.render(cell, values, DESIGN)


def test_design_text_keeps_six_digits(design):
    values = copy.deepcopy(design.values)
    values["doubler_core"]["load"]["l"] = 123.456
    values["polyphase"]["ring_r"]["l"] = 0.00123457
    text = report.design_text(dataclasses.replace(design, values=values), SPEC)
    read = tomllib.loads(text)
    assert read["doubler_core"]["load"]["l"] == 123.456
    assert read["polyphase"]["ring_r"]["l"] == 0.00123457


def test_committed_design_is_the_sizing_of_the_default_specification(design):
    assert (ROOT / DESIGN).read_text() == report.design_text(design, SPEC)
    tables = (ROOT / DESIGN).with_suffix(".tables.md")
    assert tables.read_text() == report.tables_text(design, SPEC)


def test_limits_row_without_a_bound_is_an_error(tmp_path, spec):
    limits = (ROOT / "signoff" / "xband_source.limits.toml").read_text().replace("min = -22\n", "", 1)
    (tmp_path / "limits.toml").write_text(limits)
    with pytest.raises(SpecError, match="row pout needs one numeric min or max"):
        limit_rows({**spec, "limits": str(tmp_path / "limits.toml")})


def test_limits_file_without_the_pout_row_is_an_error(tmp_path, spec):
    limits = (ROOT / "signoff" / "xband_source.limits.toml").read_text().replace('name = "pout"', 'name = "pout_dut"')
    (tmp_path / "limits.toml").write_text(limits)
    other = {**spec, "limits": str(tmp_path / "limits.toml")}
    with pytest.raises(SpecError, match="no pout row"):
        limit_row(limit_rows(other), "pout", other)


def test_limits_rows_carry_bound_sense_and_conditions(spec):
    rows = limit_rows(spec)
    assert list(rows)[:5] == ["pout", "gain", "hd1", "hd1_mc", "ion"]
    assert (rows["pout"].sense, rows["pout"].bound, rows["pout"].at) == ("min", -22.0, {"fin": [4e9, 5e9, 6e9]})
    assert (rows["ion"].sense, rows["ion"].bound, rows["ion"].unit) == ("max", 25.0, "mA")
    assert rows["hd1_mc"].samples == 40 and rows["hd3"].stretch and not rows["pout"].stretch
    assert rows["ion"].met(24.99) and not rows["ion"].met(25.01) and not rows["ion"].met(math.nan)
    assert rows["pout"].met(-21.99) and not rows["pout"].met(-22.01) and not rows["pout"].met(math.nan)


# ngspice 45 run of tests/cases/equations/npn13g2_follower_zin_typ_27c.sp: Ic = 5.039 mA,
# base admittance -0.299 + j1.331 mS at 10.206 GHz. Without the extrinsic base-collector
# junction (cjep) the level chain read j0.77 mS.
def test_follower_input_against_ngspice():
    corner = Corner("tt", "tt", "typ", 3.18, 27.0)
    freq = 10.206e9
    branch = (54.75 + devices.rppd({"w": 8.0, "l": 1.11}, corner)
              + devices.cap_impedance(devices.cmim({"w": 34.3, "l": 34.3}, corner), freq))
    emitter = devices.parallel(branch, devices.cap_impedance(devices.drain_capacitance(corner, devices.mos(49)), freq))
    admittance = 1 / devices.follower_input(8, 5.039e-3, emitter, corner, freq)
    assert admittance.imag == pytest.approx(1.331e-3, rel=0.1)
    assert admittance.real == pytest.approx(-0.299e-3, abs=0.05e-3)


# margins on the rows of the limits file (design review R28, R31, R33 and R35)

CASES = ROOT / "tests" / "cases" / "size"


def errors_with(spec, **by_corner):
    """Errors of 0.1 dB and 0.5 % at every corner, with the given (pout, gain, idd) at some."""
    table = {corner.name: {"pout_db": 0.1, "gain_db": 0.1, "idd_pct": 0.5} for corner in spec_corners(spec)}
    for corner, (pout, gain, idd) in by_corner.items():
        table[corner] = {"pout_db": pout, "gain_db": gain, "idd_pct": idd}
    return table


def slack_of(design, errors):
    rows = limit_rows(design.spec)
    return chain.row_slack(design, errors, rows["pout"], rows["gain"], rows["ion"])


def test_a_window_that_reaches_the_row_is_held_by_the_measured_error(tmp_path):
    spec = load_spec(CASES / "window_at_row.toml")
    assert targets.window(spec["output.pout_dbm"], spec["output.below_db"], spec["output.above_db"])[0] == -22.0
    measured = tomllib.loads((ROOT / "src" / "tuttle" / "data" / "prediction_errors.toml").read_text())
    design_file, _ = outputs(tmp_path)
    try:
        design = size.run(CASES / "window_at_row.toml", design_file, quiet=True)
    except Refused as refusal:
        assert refusal.bound == "pout row"
        return
    for row in chain.level_table(design):
        assert row.pout_dbm >= -22.0 + abs(measured[row.corner]["pout_db"])


@pytest.mark.parametrize("order", ["weakest first", "strongest first"])
def test_each_corner_is_held_by_its_own_error(monkeypatch, spec, design, order):
    rows = chain.level_table(design)
    weakest = min(rows, key=lambda row: row.pout_dbm)
    strongest = max(rows, key=lambda row: row.pout_dbm)
    assert weakest.corner != strongest.corner
    large, small = (weakest.pout_dbm + 22.0 + 0.05, 0.1, 0.5), (0.1, 0.1, 0.5)
    if order == "weakest first":
        errors = errors_with(spec, **{weakest.corner: large, strongest.corner: small})
    else:
        errors = errors_with(spec, **{strongest.corner: large, weakest.corner: small})
    monkeypatch.setattr(chain, "prediction_errors", lambda spec: errors)
    if order == "weakest first":
        with pytest.raises(Refused) as refusal:
            size.size(spec)
        assert refusal.value.bound == "pout row" and f"at {weakest.corner}" in str(refusal.value)
    else:
        assert min(item.pout for item in slack_of(size.size(spec), errors)) >= 0


def test_pout_just_past_its_margin_is_refused(monkeypatch, spec, design):
    weakest = min(row.pout_dbm for row in chain.level_table(design) if row.corner == "slow_hot")
    for error, refused in ((weakest + 22.0 - 0.01, False), (weakest + 22.0 + 0.01, True)):
        errors = errors_with(spec, slow_hot=(error, 0.1, 0.5))
        monkeypatch.setattr(chain, "prediction_errors", lambda spec: errors)
        if refused:
            with pytest.raises(Refused, match="pout row"):
                size.size(spec)
        else:
            size.size(spec)


@pytest.mark.parametrize("order", ["fast_cold first", "tt first"])
def test_gain_is_held_under_its_row_at_each_corner(monkeypatch, spec, design, order):
    strongest = max(row.gain_db for row in chain.level_table(design) if row.corner == "fast_cold")
    large = (0.1, -15.0 - strongest + 0.01, 0.5)
    errors = (errors_with(spec, fast_cold=large, tt=(0.1, 0.1, 0.5)) if order == "fast_cold first"
              else errors_with(spec, tt=large, fast_cold=(0.1, 0.1, 0.5)))
    monkeypatch.setattr(chain, "prediction_errors", lambda spec: errors)
    if order == "fast_cold first":
        with pytest.raises(Refused) as refusal:
            size.size(spec)
        assert refusal.value.bound == "gain row" and "at fast_cold" in str(refusal.value)
    else:
        size.size(spec)


def test_a_current_over_its_margin_lowers_the_output_until_it_holds(monkeypatch, spec, design):
    strongest = max(chain.current_table(design), key=lambda row: row["total"])
    needed = 100 * (25.0 / (strongest["total"] * 1e3 - 0.1) - 1)
    errors = errors_with(spec, **{strongest["corner"]: (0.1, 0.1, needed)})
    monkeypatch.setattr(chain, "prediction_errors", lambda spec: errors)
    held = size.size(spec)
    assert held.notes["aim_db"] < 0
    assert min(item.idd for item in slack_of(held, errors)) >= 0
    assert held.values["output_buffer"]["sink"]["m"] < design.values["output_buffer"]["sink"]["m"]


def test_a_current_that_the_output_cannot_give_up_is_refused_with_both_bounds(monkeypatch, spec):
    errors = errors_with(spec, fast_cold=(0.1, 0.1, 30.0))
    monkeypatch.setattr(chain, "prediction_errors", lambda spec: errors)
    with pytest.raises(Refused) as refusal:
        size.size(spec)
    assert refusal.value.bound in ("ion row, output.below_db", "ion row, pout row")
    assert "the ion row of 25 mA" in str(refusal.value) and "down to the" in str(refusal.value)


def test_a_current_over_the_ion_row_is_refused_with_both_bounds(tmp_path, capsys):
    design_file, tables_file = outputs(tmp_path)
    assert size.main([str(CASES / "load_60_ohm_k_8.toml"), "-o", str(design_file), "-q"]) == 1
    error = capsys.readouterr().err
    assert re.search(r"refused, ion row, (output\.below_db|pout row): \d+\.\d\d mA at \w+ is over \d+\.\d\d mA "
                     r"\(the ion row of 25 mA", error), error
    assert re.search(r"pout floor of -2\d\.\d\d dBm at \w+ \(the pout row of -22 dBm plus the measured error", error)
    assert not design_file.exists() and not tables_file.exists()


def test_missing_or_garbled_errors_are_an_error(tmp_path, spec):
    with pytest.raises(ModelError, match="no table of prediction errors"):
        chain.prediction_errors(spec, tmp_path / "none.toml")
    text = chain.ERRORS_FILE.read_text()
    (tmp_path / "errors.toml").write_text(text.replace("[slow_cold]", "[slow_cold_old]"))
    with pytest.raises(ModelError, match="no errors for corner slow_cold"):
        chain.prediction_errors(spec, tmp_path / "errors.toml")
    (tmp_path / "errors.toml").write_text(re.sub(r"(\[fast_hot\]\npout_db = )\S+", r'\1"0.3"', text))
    with pytest.raises(ModelError, match="pout_db of corner fast_hot is not a number"):
        chain.prediction_errors(spec, tmp_path / "errors.toml")


def test_the_error_table_covers_every_corner(spec):
    errors = chain.prediction_errors(spec)
    assert sorted(errors) == sorted(CORNERS)
    assert all(value >= 0 for entry in errors.values() for value in entry.values())


def test_load_range_lists_each_load_with_its_verdict(monkeypatch, spec):
    monkeypatch.setattr(size, "size", lambda spec: SimpleNamespace(load=spec["output.load_ohm"]))

    def limits(design):
        if design.load < 90:
            raise Refused("ion row, output.below_db", f"{design.load:g} ohm draws too much")

    monkeypatch.setattr(chain, "check_limits", limits)
    found = size.load_range(spec, [110.0, 80.0, 90.0])
    assert [(load, refusal is None) for load, refusal in found] == [(110.0, True), (80.0, False), (90.0, True)]
    lines = size.load_lines(found)
    assert lines[1] == "load 80 ohm: refused, ion row, output.below_db: 80 ohm draws too much"
    assert lines[-1] == "accepted DUT loads of those tried: 90 to 110 ohm"
    assert size.load_lines(found[1:2])[-1] == "accepted DUT loads of those tried: none"
    gap = [(80.0, None), (90.0, Refused("ion row", "over")), (100.0, None), (110.0, None)]
    assert size.load_lines(gap[::-1])[-1] == "accepted DUT loads of those tried: 80 to 80 ohm, 100 to 110 ohm"


def test_load_range_outside_the_key_range_is_an_error(spec):
    with pytest.raises(SpecError, match="output.load_ohm = 5 is outside 10 to 1000"):
        size.load_range(spec, [5.0])
    assert size.main(["--loads", "100", "90", "5"]) == 2


def test_a_large_load_takes_a_smaller_tail_drop(monkeypatch, spec):
    design = size.size({**spec, "output.load_ohm": 250.0})
    assert design.notes["tail_drop"] < size.TAIL_DROPS_V[0]
    assert max(row.vbc for row in chain.headroom_table(design)) <= spec["bounds.vbc_max_v"]
    monkeypatch.setattr(size, "TAIL_DROPS_V", (0.3,))
    with pytest.raises(Refused, match=r"bounds.vbc_max_v: .* with 0.3 V across the tail resistors"):
        size.size({**spec, "output.load_ohm": 250.0})


def test_fin_rejection_of_the_load_and_high_pass_by_hand(design, levels):
    # R21: for equal currents at fin and 2 fin, the follower base takes
    # I |RL || 1/(j w (CL + Cq + Cw)) || (1/(j w CH) + RH)| |RH/(RH + 1/(j w CH))| at each,
    # and the rejection is the ratio in dB; the follower input is left out, as in the
    # hand calculation of the output stage, so the allowance is 0.3 dB
    row = row_at(levels, "tt", 5e9)

    def base(freq):
        load, highpass = hand_load(design, freq)
        return abs(load * highpass)

    assert row.rejection_db == pytest.approx(20 * math.log10(base(2 * row.fin) / base(row.fin)), abs=0.3)
    assert row.rejection_db > 1.0


def test_level_table_carries_the_high_pass_at_every_corner_and_fin(design):
    lines = report.levels_section(design)
    table = [line for line in lines[-1].splitlines() if line.startswith("| ") and "corner" not in line]
    header = lines[-1].splitlines()[0]
    assert "high-pass dB" in header and "fin rejection dB" in header
    assert len(table) == len(chain.level_table(design)) == 15


def test_a_core_without_the_block_and_the_high_pass_renders_the_thesis_core(spec, design):
    # the variants of the mismatch study; the chosen core keeps both
    plain = size.size(spec, margins=False, variant={"highpass": False, "block": False})
    core = plain.values["doubler_core"]
    assert not {"highpass_cap", "highpass_resistor", "degeneration_cap", "degeneration_bias"} & set(core)
    text = netlist.render("doubler_core", plain.values, "design")
    assert "XRD E1 E2 VSS rppd" in text and "XCH1" not in text and "XQ3 OUTP LOP EX1" in text
    assert kit.rppd_ohm(core["degeneration"]["w"], core["degeneration"]["l"]) == pytest.approx(
        2 * kit.rppd_ohm(design.values["doubler_core"]["degeneration"]["w"],
                         design.values["doubler_core"]["degeneration"]["l"]), rel=0.05)
    chosen = netlist.render("doubler_core", design.values, "design")
    assert "XRD1 E1 DP" in chosen and "XCD1 DP DM" in chosen and "XRDM DM VSS" in chosen and "XQ3 LP LOP EX1" in chosen


def test_the_first_load_estimate_counts_the_high_pass(spec):
    # study point 22 (-23.26 dBm into 86.1 ohm at 3.437 V) was refused on an RL of 12.2 ohm,
    # the estimate of equation (3.20) without the loss of the fin high-pass, before the centring
    from tuttle import study

    rows = {row.point: row for row in study.read_rows(ROOT / study.SWEEP, spec)}
    design = size.size(study.point_spec(spec, rows[22]), margins=False)
    assert kit.rppd_ohm(design.values["doubler_core"]["load"]["w"], design.values["doubler_core"]["load"]["l"]) > 50

import math
import shutil
import tomllib
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

from tuttle import kit, mismatch, report
from tuttle.mismatch import MismatchError

ROOT = Path(__file__).resolve().parents[1]

# the median of the largest of 40 draws
MEDIAN_40 = 1 - 0.5 ** (1 / 40)


@pytest.fixture
def models(tmp_path):
    """A copy of the kit's model folder that a test can garble."""
    folder = tmp_path / "models"
    shutil.copytree(kit.models_folder(), folder)
    return folder


def garble(folder, name, old, new):
    """Replace the first occurrence of `old` in one model file."""
    path = folder / name
    text = path.read_text(encoding="latin-1")
    assert old in text, old
    path.write_text(text.replace(old, new, 1), encoding="latin-1")


# kit figures


def test_npn_area_sigma_is_read_from_the_card():
    assert mismatch.npn_area_sigma() == pytest.approx(0.1, rel=1e-12)


def test_npn_vbe_sigma_is_nf_vt_sigma():
    # 1.018 * 8.617333e-5 V/K * 300.15 K * 0.1
    assert mismatch.npn_vbe_sigma(1.018, 27.0) == pytest.approx(2.633049e-3, rel=1e-6)


def test_rppd_sigma_by_hand():
    # doubler load, w = 4 um, l = 0.9 um, from resistors_mod_mismatch.lib and cornerRES.lib:
    # drawn width handed to r3_cmc 4.006 um (weff = w + 0.006u), effective 4.012 um (xw = 0.006)
    # rsh term 0.01*1.5/sqrt(0.9*4.006)  = 0.0079000
    # w term   0.01/sqrt(0.9)/4.012      = 0.0026274
    # l term   0.01/sqrt(4.006)/0.9      = 0.0055514
    # body 260*0.9/4.012 = 58.325 ohm, contacts 2*35e-6/4e-6 = 17.5 ohm
    terms = math.sqrt(0.0079000 ** 2 + 0.0026274 ** 2 + 0.0055514 ** 2)
    share = 58.325 / (58.325 + 17.5)
    assert mismatch.rppd_sigma(4, 0.9) == pytest.approx(terms * share, rel=2e-4)


def test_rppd_sigma_falls_with_size():
    assert mismatch.rppd_sigma(8, 1.8) < mismatch.rppd_sigma(4, 0.9)
    assert mismatch.rppd_sigma(4, 1.8) < mismatch.rppd_sigma(4, 0.9)


def test_cmim_sigma_scales_with_the_plate_area():
    assert mismatch.cmim_sigma(8.3, 8.3) == pytest.approx(0.01 / 8.3, rel=1e-9)
    assert mismatch.cmim_sigma(36.4, 4) == pytest.approx(0.01 / math.sqrt(36.4 * 4), rel=1e-9)


def test_hv_mos_sigma_reads_each_polarity():
    nmos = mismatch.hv_mos_sigma("nmos", 10, 1, 1, 17)
    assert nmos.vth_v == pytest.approx(0.007 / math.sqrt(170), rel=1e-9)
    assert nmos.current_factor == pytest.approx(0.005 / math.sqrt(170), rel=1e-9)
    pmos = mismatch.hv_mos_sigma("pmos", 50, 0.45, 5, 56)
    assert pmos.vth_v == pytest.approx(0.0045 / math.sqrt(50 * 0.45 * 56), rel=1e-9)
    assert pmos.current_factor == pytest.approx(0.004 / math.sqrt(50 * 0.45 * 56), rel=1e-9)


def test_hv_mos_sigma_follows_the_finger_parity_branch(models):
    # only the even-ng branch of sg13_hv_nmos loses its delvto figure
    path = models / "sg13g2_moshv_mod_mismatch.lib"
    text = path.read_text(encoding="latin-1")
    old = "delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/"
    first = text.index(old)
    second = text.index(old, first + 1)
    path.write_text(text[:second] + old.replace("delvto_mm", "even_mm") + text[second + len(old):],
                    encoding="latin-1")
    assert mismatch.hv_mos_sigma("nmos", 10, 1, 1, 2, models).vth_v == pytest.approx(0.007 / math.sqrt(20))
    with pytest.raises(MismatchError, match="sg13_hv_nmos delvto.*sg13g2_hv_nmos_even_mm"):
        mismatch.hv_mos_sigma("nmos", 10, 1, 2, 2, models)


def test_device_sigma_of_each_kind():
    assert mismatch.device_sigma("npn13G2", {"nx": 1, "le": 0.9, "units": 2}).sigmas == {"area": pytest.approx(0.1)}
    single = mismatch.device_sigma("rppd", {"w": 2, "l": 2.24}).sigmas["resistance"]
    double = mismatch.device_sigma("rppd", {"w": 2, "l": 2.24, "series": 2}).sigmas["resistance"]
    assert double == pytest.approx(single / math.sqrt(2))
    assert mismatch.device_sigma("cmim", {"w": 8.3, "l": 8.3}).sigmas["capacitance"] == pytest.approx(0.01 / 8.3)
    mos = mismatch.device_sigma("sg13_hv_pmos", {"w": 10, "l": 1, "ng": 1, "m": 4})
    assert mos.sigmas == {"vth": pytest.approx(0.0045 / math.sqrt(40)),
                          "current_factor": pytest.approx(0.004 / math.sqrt(40))}


def test_device_sigma_of_the_design_file():
    design = tomllib.loads((ROOT / "design" / "xband_source.toml").read_text())
    count = 0
    for cell in ("polyphase", "doubler_core", "output_buffer", "bias_enable"):
        for key, values in design[cell].items():
            if not isinstance(values, dict) or report.device_kind(key, values) == "HV MOS":
                continue
            sigma = mismatch.device_sigma(report.device_kind(key, values), values)
            assert all(0 < item < 0.2 for item in sigma.sigmas.values()), (cell, key)
            count += 1
    assert count > 20


# kit faults


def test_unknown_kind_is_named():
    with pytest.raises(MismatchError, match="'npn13G3'"):
        mismatch.device_sigma("npn13G3", {"nx": 1})
    # the report's kind does not say the polarity
    with pytest.raises(MismatchError, match="'HV MOS'"):
        mismatch.device_sigma("HV MOS", {"w": 10, "l": 1, "ng": 1, "m": 1})
    with pytest.raises(MismatchError, match="'cmos'"):
        mismatch.hv_mos_sigma("cmos", 10, 1, 1, 1)


def test_missing_device_value_is_named():
    with pytest.raises(MismatchError, match="rppd: the device values lack l"):
        mismatch.device_sigma("rppd", {"w": 4})


@pytest.mark.parametrize("w, l", [(0, 1), (1, 0), (-1, 1), (math.nan, 1)])
def test_size_out_of_range_fails(w, l):
    with pytest.raises(MismatchError, match="positive"):
        mismatch.rppd_sigma(w, l)
    with pytest.raises(MismatchError, match="positive"):
        mismatch.cmim_sigma(w, l)
    with pytest.raises(MismatchError, match="positive"):
        mismatch.hv_mos_sigma("nmos", w, l, 1, 1)


@pytest.mark.parametrize(
    "name, old, new, call, message",
    [
        ("sg13g2_hbt_mod_mismatch.lib", ".param qarea='agauss(1, 0.1,", ".param qarea='agauss(1, 0.1 0.2,",
         lambda folder: mismatch.npn_area_sigma(folder), "npn13G2 qarea: .*cannot be parsed"),
        ("resistors_mod_mismatch.lib", "+smm_rsh=1.5 ", "+", lambda folder: mismatch.rppd_sigma(4, 0.9, folder),
         "rppd smm_rsh: parameter 'smm_rsh' missing"),
        ("capacitors_mod_mismatch.lib", ".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'\n.if",
         ".param cap_carea_mm='1.01'\n.if", lambda folder: mismatch.cmim_sigma(8.3, 8.3, folder),
         "cmim cap_carea_mm: '1.01' is not an agauss"),
        ("sg13g2_moshv_mismatch.lib", ".param sg13g2_hv_pmos_factuo_mm  = 0.004\n", "",
         lambda folder: mismatch.hv_mos_sigma("pmos", 10, 1, 1, 1, folder),
         "sg13_hv_pmos factuo: .*unknown parameter 'sg13g2_hv_pmos_factuo_mm'"),
    ],
)
def test_garbled_figure_is_named(models, name, old, new, call, message):
    garble(models, name, old, new)
    with pytest.raises(MismatchError, match=message):
        call(models)


@pytest.mark.parametrize(
    "name, call, message",
    [
        ("sg13g2_hbt_mod_mismatch.lib", lambda folder: mismatch.npn_area_sigma(folder), "npn13G2 qarea"),
        ("resistors_mod_mismatch.lib", lambda folder: mismatch.rppd_sigma(4, 0.9, folder), "rppd"),
        ("capacitors_mod_mismatch.lib", lambda folder: mismatch.cmim_sigma(8, 8, folder), "cmim cap_carea_mm"),
        ("sg13g2_moshv_mismatch.lib", lambda folder: mismatch.hv_mos_sigma("nmos", 10, 1, 1, 1, folder),
         "sg13_hv_nmos"),
    ],
)
def test_missing_kit_file_is_named(models, name, call, message):
    (models / name).unlink()
    with pytest.raises(MismatchError, match=f"{message}.*{name} does not exist"):
        call(models)


# statistics of the worst of N


def test_rms_adds_the_powers():
    assert mismatch.residue_rms([3, 4j]) == pytest.approx(5)
    assert mismatch.residue_rms([3 + 4j]) == pytest.approx(5)


def test_worst_of_one_dimension_is_half_normal():
    z = NormalDist().inv_cdf(1 - MEDIAN_40 / 2)
    assert mismatch.worst_of([3 + 4j]) == pytest.approx(5 * z, rel=1e-9)
    # collinear phasors leave no minor axis
    assert mismatch.worst_of([1 + 1j, -2 - 2j]) == pytest.approx(math.sqrt(10) * z, rel=1e-9)


def test_worst_of_circular_is_rayleigh():
    v = math.sqrt(-2 * math.log(MEDIAN_40))
    assert mismatch.worst_of([1, 1j]) == pytest.approx(v, rel=1e-9)
    assert mismatch.worst_of([2 + 1j, -1 + 2j]) == pytest.approx(math.sqrt(5) * v, rel=1e-9)


@pytest.mark.parametrize("phasors", [[1 + 0.2j, 0.3 - 0.5j, -0.4 + 0.1j], [1, 0.05j]])
@pytest.mark.parametrize("probability", [0.5, 0.9])
def test_worst_of_agrees_with_monte_carlo(phasors, probability):
    draws = np.random.default_rng(20240611).standard_normal((200000, len(phasors)))
    largest = np.abs(draws @ np.array(phasors)).reshape(-1, 40).max(axis=1)
    expected = np.quantile(largest, 1 - probability)
    assert mismatch.worst_of(phasors, 40, probability) == pytest.approx(expected, rel=0.01)


def test_larger_device_dominates_in_either_order():
    forward = mismatch.worst_of([0.1, 1j])
    backward = mismatch.worst_of([1j, 0.1])
    assert forward == pytest.approx(backward, rel=1e-12)
    assert mismatch.worst_of([1j]) < forward < 1.01 * mismatch.worst_of([1j])


def test_more_sigma_raises_the_worst():
    phasors = [0.5 + 0.5j, 0.2 - 0.1j, 0.3j]
    for index in range(len(phasors)):
        stronger = list(phasors)
        stronger[index] *= 2
        assert mismatch.worst_of(stronger) > mismatch.worst_of(phasors)


def test_no_residue_gives_zero():
    assert mismatch.worst_of([0j, 0.0]) == 0.0


def test_limits_just_inside_work():
    assert mismatch.worst_of([1], samples=1, probability=0.5) == pytest.approx(NormalDist().inv_cdf(0.75))
    assert mismatch.worst_of([1, 1j], samples=1, probability=1 - 1e-9) == pytest.approx(math.sqrt(2e-9), rel=1e-6)
    assert mismatch.worst_of([1, 1j], samples=1, probability=1e-9) > 6


@pytest.mark.parametrize(
    "phasors, samples, probability, message",
    [
        ([], 40, 0.5, "empty"),
        ([1, math.nan], 40, 0.5, "not finite"),
        ([complex(math.inf, 0)], 40, 0.5, "not finite"),
        (["a"], 40, 0.5, "complex"),
        ([1], 0, 0.5, "samples"),
        ([1], 2.5, 0.5, "samples"),
        ([1], True, 0.5, "samples"),
        ([1], 40, 0.0, "probability"),
        ([1], 40, 1.0, "probability"),
        ([1], 40, -0.1, "probability"),
        ([1], 40, math.nan, "probability"),
    ],
)
def test_worst_of_refuses_bad_input(phasors, samples, probability, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.worst_of(phasors, samples, probability)


def test_rms_refuses_bad_input():
    with pytest.raises(MismatchError, match="empty"):
        mismatch.residue_rms([])
    with pytest.raises(MismatchError, match="not finite"):
        mismatch.residue_rms([1, math.inf])


def test_hd1_dbc():
    assert mismatch.hd1_dbc(0.1, 0.001) == pytest.approx(40)
    assert mismatch.hd1_dbc(0.001, 0.1) == pytest.approx(-40)


@pytest.mark.parametrize("bad", [0.0, -1e-6, math.nan, math.inf])
def test_hd1_dbc_refuses_bad_input(bad):
    with pytest.raises(MismatchError, match="second_amplitude"):
        mismatch.hd1_dbc(bad, 0.01)
    with pytest.raises(MismatchError, match="residue"):
        mismatch.hd1_dbc(0.1, bad)


# budget of doubler_core

def phasors_of(budget):
    return {item.device: item.phasor for item in budget.contributions}


@pytest.fixture(scope="module")
def budget(design):
    return mismatch.core_budget(design)


def test_budget_lists_every_core_device_of_the_template(design, budget):
    from tuttle import netlist

    text = netlist.render("doubler_core", design.values, "design")
    drawn = {line.split()[0] for line in text.splitlines() if line.startswith("X")}
    dummies = {name for name in drawn if name.startswith(("XQD", "XPD"))}
    assert {item.device for item in budget.contributions} == drawn - dummies


def test_balanced_cell_leaves_no_fin(design):
    from tuttle import chain
    from tuttle.devices import hbt
    from tuttle.spec import spec_corners

    corner = spec_corners(design.spec)[0]
    device = hbt(1, corner)
    for blocked in (False, True):
        first, second = chain.gilbert_currents(0.3, 0.3, math.pi / 2, 1.25e-3, 100.0, device, device, 2, 2, 27.0,
                                               blocked=blocked)
        assert abs(first) < 1e-9 * abs(second)


def test_block_takes_up_the_pair_offset_and_not_the_tail_offset(design):
    from tuttle import chain
    from tuttle.devices import hbt
    from tuttle.spec import spec_corners

    device = hbt(1, spec_corners(design.spec)[0])
    cell = (0.3, 0.3, math.pi / 2, 1.25e-3, 100.0, device, device, 2, 2, 27.0)
    pair = chain.Offsets(pair=(3e-3, 0.0))
    tail = chain.Offsets(tails=(10e-6, 0.0))
    open_pair, _ = chain.gilbert_currents(*cell, offsets=pair)
    blocked_pair, _ = chain.gilbert_currents(*cell, offsets=pair, blocked=True)
    blocked_tail, _ = chain.gilbert_currents(*cell, offsets=tail, blocked=True)
    assert abs(open_pair) > 10e-6
    assert abs(blocked_pair) < 1e-3 * abs(open_pair)
    assert abs(blocked_tail) > 5e-6


def test_tail_offsets_of_either_half_leave_opposite_fin(design):
    from tuttle import chain
    from tuttle.devices import hbt
    from tuttle.spec import spec_corners

    device = hbt(1, spec_corners(design.spec)[0])
    cell = (0.3, 0.3, math.pi / 2, 1.25e-3, 100.0, device, device, 2, 2, 27.0)
    one, _ = chain.gilbert_currents(*cell, offsets=chain.Offsets(tails=(10e-6, 0.0)), blocked=True)
    two, _ = chain.gilbert_currents(*cell, offsets=chain.Offsets(tails=(0.0, 10e-6)), blocked=True)
    assert one == pytest.approx(-two, rel=1e-3)


def test_tail_resistor_by_hand(design, budget):
    # A hard-switched quad turns a DC difference of the halves' currents into 4/pi
    # of it at fin. The hand figure leaves out the 2 fin part that the unequal halves
    # give the exchange current through RD, which the quad also turns into fin; at
    # 80eebb9 the budget read 0.622 mVpp against 0.481 mVpp by hand and 0.607 mVpp
    # from a run at +1 sigma, so the bounds catch a factor of 2. The load is the
    # schematic's, as in the budget.
    from tuttle import chain
    from tuttle.devices import hbt, rppd
    from tuttle.spec import spec_corners

    design = chain.schematic(design)
    core = design.values["doubler_core"]
    corner = spec_corners(design.spec)[0]
    point = chain.operating(design, corner)
    tail = hbt(core["tail"]["nx"], corner)
    resistor = rppd(core["tail_resistor"], corner)
    loop = resistor + tail.re_ohm + tail.nf * 0.025865 / point.tail
    shift = point.tail * mismatch.rppd_sigma(core["tail_resistor"]["w"], core["tail_resistor"]["l"]) * resistor / loop
    transfer = abs(chain.output_stage(design, point, chain.CORE_BENCH_FIN, 1.0, harmonic=1).transfer)
    square = 4 / math.pi * shift * transfer
    found = abs(phasors_of(budget)["XRT1"])
    assert 0.75 * square < found < 1.5 * square


def test_budget_against_one_run_at_plus_one_sigma(design, budget, tmp_path):
    # tuttle mismatch --simulate at commit 80eebb9 gave 0.607 mVpp for XRT1 and 1.807 for XQ3
    # against 0.622 and 1.477 of the budget, whose quad contribution is 18 to 24 % low
    from tuttle import netlist

    core_text = netlist.render("doubler_core", design.values, "design")
    picked = mismatch.Budget([item for item in budget.contributions if item.device in ("XRT1", "XQ3")],
                             budget.second, budget.samples)
    simulated, second = mismatch.device_runs(design, tmp_path, core_text, picked, workers=3)
    assert second == pytest.approx(budget.second, rel=0.05)
    assert abs(simulated["XRT1"]) == pytest.approx(abs(phasors_of(budget)["XRT1"]), rel=0.1)
    assert abs(simulated["XQ3"]) == pytest.approx(abs(phasors_of(budget)["XQ3"]), rel=0.35)


def test_budget_of_unequal_devices_in_either_order():
    big = mismatch.Contribution("XQ7", "npn13G2", 0.1, "", 2e-3 + 0j)
    small = mismatch.Contribution("XRT1", "rppd", 0.004, "", 0.5e-3j)
    one = mismatch.Budget([big, small], 0.1, 40)
    two = mismatch.Budget([small, big], 0.1, 40)
    assert one.worst == pytest.approx(two.worst, rel=1e-9)
    assert one.hd1_worst_dbc == pytest.approx(two.hd1_worst_dbc, rel=1e-9)
    alone = mismatch.Budget([big], 0.1, 40)
    assert alone.worst < one.worst < alone.worst * 1.1


def test_budget_names_a_device_without_a_kit_figure(design, models):
    garble(models, "sg13g2_hbt_mod_mismatch.lib", ".param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'", "")
    with pytest.raises(MismatchError, match="npn13G2"):
        mismatch.core_budget(design, folder=models)


def test_perturbed_moves_one_device(design):
    from tuttle import netlist

    text = netlist.render("doubler_core", design.values, "design")
    series = mismatch.perturbed(text, "XRT1", "rppd", 0.7)
    assert "XRT1 T1 VSS_MM_XRT1 VSS rppd" in series and "R_MM_XRT1 VSS_MM_XRT1 VSS 0.7" in series
    parallel = mismatch.perturbed(text, "XCH1", "cmim", 1e-16)
    assert "C_MM_XCH1 OUTP LP 1e-16" in parallel
    with pytest.raises(MismatchError, match="XRT9"):
        mismatch.perturbed(text, "XRT9", "rppd", 0.7)
    with pytest.raises(MismatchError, match="alter"):
        mismatch.perturbed(text, "XQ3", "npn13G2", 0.1)


def test_common_tail_rearranges_the_tails(design):
    from tuttle import netlist
    from tuttle.spec import spec_corners

    core = design.values["doubler_core"]
    text = netlist.render("doubler_core", {**design.values, "doubler_core": {
        key: value for key, value in core.items() if key != "degeneration_cap"}}, "design")
    changed = mismatch.common_tail(text, core, spec_corners(design.spec)[0])
    assert "XQ8 " not in changed and "XRT2 " not in changed
    assert "XQ7 TC VTAIL T1 VSS npn13G2" in changed and "XRD1 E1 TC" in changed and "XRD2 E2 TC" in changed
    with pytest.raises(MismatchError, match="rearrange"):
        mismatch.common_tail(text.replace("XQ8 ", "XQ9 "), core, spec_corners(design.spec)[0])

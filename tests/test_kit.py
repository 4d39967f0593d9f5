from pathlib import Path

import numpy as np
import pytest

from tuttle import kit
from tuttle.kit import KitError

ROOT = Path(__file__).resolve().parents[1]

# npn13G2 card values by hand, from the card expressions and the corner factors
# of cornerHBT.lib (typ all 1; bcs is 1.26, re 0.73, rbx 0.88, cje 0.83,
# cjc 0.87, tf 0.89; wcs is 0.74, re 1.27, rbx 1.12, cje 1.17, cjc 1.13, tf 1.11):
#   is  = 4.81e-17*(Nx*0.25)*vbic_is       Nx=1: 1.2025e-17 typ, 1.51515e-17 bcs, 8.8985e-18 wcs
#   re  = 7.13*(4/Nx)*vbic_re              Nx=1: 28.52 typ, 20.8196 bcs, 36.2204 wcs
#   rbx = 6.93*(4/Nx)**0.95*vbic_rbx       4**0.95 = 3.732132, Nx=1 typ 25.86367
#   rbi = 22*(4/Nx)**0.95*vbic_rbx         Nx=1 typ 82.10690
#   cje = 8.418e-15*(Nx*0.25)**0.975*vbic_cje   0.25**0.975 = 0.2588162, Nx=1 typ 2.178715e-15
#   cjc = 1.53e-15*(Nx*0.25)*vbic_cjc      Nx=1 typ 3.825e-16
#   ikf = 0.009*(Nx*0.25)                  Nx=1 2.25e-3
#   tf  = 2.08e-13*vbic_tf*((27+273)/300)**0.7 = 2.08e-13*vbic_tf at 27 C
#   rth = 3260*(4/Nx)**0.9                 4**0.9 = 3.482202, Nx=1 11351.98
# At Nx=2, is, ikf and cjc double, re halves, rbx and rbi fall by 2**0.95 = 1.931873,
# cje rises by 2**0.975 = 1.965641 and rth falls by 2**0.9 = 1.866066.
CARD = {
    ("typ", 1): dict(is_a=1.2025e-17, re_ohm=28.52, rbx_ohm=25.86367, rbi_ohm=82.10690,
                     cje_f=2.178715e-15, cjc_f=3.825e-16, ikf_a=2.25e-3, tf_s=2.08e-13,
                     rth_k_per_w=11351.98),
    ("bcs", 1): dict(is_a=1.51515e-17, re_ohm=20.8196, rbx_ohm=22.76003, rbi_ohm=72.25407,
                     cje_f=1.808333e-15, cjc_f=3.32775e-16, ikf_a=2.25e-3, tf_s=1.8512e-13,
                     rth_k_per_w=11351.98),
    ("wcs", 1): dict(is_a=8.8985e-18, re_ohm=36.2204, rbx_ohm=28.96732, rbi_ohm=91.95973,
                     cje_f=2.549097e-15, cjc_f=4.32225e-16, ikf_a=2.25e-3, tf_s=2.3088e-13,
                     rth_k_per_w=11351.98),
    ("typ", 2): dict(is_a=2.405e-17, re_ohm=14.26, rbx_ohm=13.38788, rbi_ohm=42.50120,
                     cje_f=4.282572e-15, cjc_f=7.65e-16, ikf_a=4.5e-3, tf_s=2.08e-13,
                     rth_k_per_w=6083.375),
    ("bcs", 2): dict(is_a=3.0303e-17, re_ohm=10.4098, rbx_ohm=11.78133, rbi_ohm=37.40105,
                     cje_f=3.554535e-15, cjc_f=6.6555e-16, ikf_a=4.5e-3, tf_s=1.8512e-13,
                     rth_k_per_w=6083.375),
    ("wcs", 2): dict(is_a=1.7797e-17, re_ohm=18.1102, rbx_ohm=14.99442, rbi_ohm=47.60134,
                     cje_f=5.010609e-15, cjc_f=8.6445e-16, ikf_a=4.5e-3, tf_s=2.3088e-13,
                     rth_k_per_w=6083.375),
}


@pytest.mark.parametrize("corner, nx", sorted(CARD))
def test_hbt_reads_the_card_at_each_corner_and_size(corner, nx):
    device = kit.hbt(corner, nx)
    for field, value in CARD[corner, nx].items():
        assert getattr(device, field) == pytest.approx(value, rel=2e-6, abs=0), field
    assert device.nf == 1.018
    assert device.nei == 1.066
    assert device.vef_v == 189
    assert device.vce_max_v == 1.6


def test_hbt_temperature_rules_at_85c():
    # typ, Nx=1, 85 C: rT = 358.15/300.15 = 1.1932367, ln rT = 0.17666954,
    # VT = 8.617333e-5*358.15 = 0.03086298 V.
    # is: (2.3*0.17666954 + 1.056*0.1932367/0.03086298)/1.018 = 7.0180792/1.018
    #     = 6.8939875, 1.2025e-17*e^6.8939875 = 1.186058e-14 A
    # re: 28.52*rT**-0.42 = 28.52*0.9284848 = 26.48039 ohm
    # nf: 1.018*(1 + 0.00015*58) = 1.026857
    # rbx: 25.86367*rT**0.9 = 30.32105 ohm
    # ibei: 4.75e-20*e^((3.3*0.17666954 + 1.056*0.1932367/0.03086298)/1.066) = 4.053921e-17 A
    # tf: 2.08e-13*(358/300)**0.7 = 2.353946e-13 s
    hot = kit.hbt("typ", 1, 85.0)
    assert hot.is_a == pytest.approx(1.186058e-14, rel=1e-6, abs=0)
    assert hot.re_ohm == pytest.approx(26.48039, rel=1e-6, abs=0)
    assert hot.nf == pytest.approx(1.026857, rel=1e-6, abs=0)
    assert hot.rbx_ohm == pytest.approx(30.32105, rel=1e-6, abs=0)
    assert hot.ibei_a == pytest.approx(4.053921e-17, rel=1e-6, abs=0)
    assert hot.tf_s == pytest.approx(2.353946e-13, rel=1e-6, abs=0)
    assert hot.is_tnom_a == pytest.approx(1.2025e-17, rel=1e-9, abs=0)
    assert hot.re_tnom_ohm == pytest.approx(28.52, rel=1e-9, abs=0)


def test_hbt_takes_an_array_of_temperatures():
    temperatures = np.array([0.0, 85.0])
    devices = kit.hbt("wcs", 2, temperatures)
    for index, temperature in enumerate(temperatures):
        single = kit.hbt("wcs", 2, float(temperature))
        assert devices.is_a[index] == pytest.approx(single.is_a, rel=1e-12, abs=0)
        assert devices.re_ohm[index] == pytest.approx(single.re_ohm, rel=1e-12, abs=0)
    assert kit.hbt("typ").at(85.0) == kit.hbt("typ", 1, 85.0)


def test_hbt_refuses_an_unknown_corner_and_size():
    with pytest.raises(KitError, match="'slow'"):
        kit.hbt("slow")
    with pytest.raises(KitError, match="Nx"):
        kit.hbt("typ", 0)


# rppd and cap_cmim against ngspice 45: tests/cases/equations/rppd_cmim_typ_27c.sp
# printed 150.3515 and 199.1153 ohm for the two rppd and 1.149270e-13 F for the
# 8.7 x 8.7 um cap_cmim; rppd_wcs_cmim_bcs_85c.sp printed 164.3099, 215.6213 ohm
# and 1.035958e-13 F. By hand at typ: 260*2.05/(4 + 0.006 + 0.006) + 2*35e-6/4e-6
# = 132.8514 + 17.5 = 150.3514 ohm, and 1.5e-15*8.7*8.7 + 2*40e-18*(8.7 + 8.7)
# = 113.535 + 1.392 = 114.927 fF.
@pytest.mark.parametrize(
    "corner, temp_c, w_um, l_um, ohm",
    [
        ("typ", 27.0, 4.0, 2.05, 150.3515),
        ("typ", 27.0, 2.0, 1.27, 199.1153),
        ("wcs", 85.0, 4.0, 2.05, 164.3099),
        ("wcs", 85.0, 2.0, 1.27, 215.6213),
    ],
)
def test_rppd_matches_ngspice(corner, temp_c, w_um, l_um, ohm):
    assert kit.rppd_ohm(w_um, l_um, corner, temp_c) == pytest.approx(ohm, rel=1e-5, abs=0)
    assert kit.rppd_length_um(ohm, w_um, corner, temp_c) == pytest.approx(l_um, rel=1e-5, abs=0)


def test_rppd_at_bcs_by_hand():
    # 234*2.05/4.012 + 17.5 = 119.5663 + 17.5 = 137.0663 ohm
    assert kit.rppd_ohm(4.0, 2.05, "bcs") == pytest.approx(137.0663, rel=1e-6, abs=0)


def test_rppd_length_refuses_a_resistance_below_the_heads():
    # the heads of a 4 um rppd take 2*35e-6/4e-6 = 17.5 ohm
    assert kit.rppd_length_um(17.6, 4.0) > 0
    with pytest.raises(KitError, match="17.50 ohm"):
        kit.rppd_length_um(17.4, 4.0)


@pytest.mark.parametrize(
    "corner, temp_c, farad",
    [("typ", 27.0, 1.149270e-13), ("bcs", 85.0, 1.035958e-13)],
)
def test_cmim_matches_ngspice(corner, temp_c, farad):
    assert kit.cmim_f(8.7, 8.7, corner, temp_c) == pytest.approx(farad, rel=1e-6, abs=0)
    assert kit.cmim_side_um(farad, corner, temp_c) == pytest.approx(8.7, rel=1e-6, abs=0)


def test_cmim_rectangle_and_wcs_by_hand():
    # wcs: 1.1*1.5e-15*5*10 + 2*40e-18*(5 + 10) = 82.5 + 1.2 = 83.7 fF
    assert kit.cmim_f(5.0, 10.0, "wcs") == pytest.approx(83.7e-15, rel=1e-9, abs=0)
    with pytest.raises(KitError, match="positive"):
        kit.cmim_side_um(0.0)


# a small kit for the error cases

SMALL_CORNER = """\
* corner file
.LIB hbt_typ
.param vbic_is = 1.0
.param vbic_re = 1.0
.param vbic_rbx = 1.0
.include small_hbt.lib
.ENDL hbt_typ
"""

SMALL_CARD = """\
* npn13G2 with the values of the kit card
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+selft=1
Qnpn13G2 c b e s1 t small_vbic dtemp=dtemp m=1
.model small_vbic npn
+ level = 9
+ vce_max = 1.6
+ tnom = 27
+ cbeo = '8.00E-16*(Nx*0.25)**0.975'
+ cje = '8.418E-15*(Nx*0.25)**0.975'
+ pe = 0.92
+ me = 0.12
+ cbco = '2.36E-15*(Nx*0.25)'
+ cjc = '1.53E-15*(Nx*0.25)'
+ fc = 0.80
+ vef = 189
+ ver = 5.3
+ is = '4.81E-17*(Nx*0.25)*vbic_is'
+ nf = 1.018
+ ibei = '1.9E-19*(Nx*0.25)'
+ nei = 1.066
+ iben = '4.00E-16*(Nx*0.25)'
+ nen = 2.00
+ ikf = '0.009*(Nx*0.25)'
+ re = '7.13E+00*(4/Nx)**1*vbic_re'
+ rbx = '6.93E+00*(4/Nx)**0.95*vbic_rbx'
+ rbi = '2.20E+01*(4/Nx)**0.95*vbic_rbx'
+ tf = '2.08E-13*((temper+273)/300)**0.7'
+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'
+ ea = 1.056
+ eaie = 1.056
+ eane = 1.12
+ xre = -0.42
+ xrb = 0.90
+ xis = 2.30
+ xii = 3.30
+ xin = 3.30
+ tnf = 0.00015
.ends npn13G2
"""


def small_kit(tmp_path, monkeypatch, corner=SMALL_CORNER, card=SMALL_CARD):
    folder = tmp_path / kit.MODEL_FOLDER
    folder.mkdir(parents=True)
    if corner is not None:
        (folder / "cornerHBT.lib").write_text(corner)
    if card is not None:
        (folder / "small_hbt.lib").write_text(card)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def test_small_kit_reads_like_the_real_card(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch)
    device = kit.hbt("typ", 2)
    assert device.re_ohm == pytest.approx(14.26, rel=1e-12, abs=0)
    assert device.is_a == pytest.approx(2.405e-17, rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("+ nf = 1.018\n", "", "parameter 'nf' missing from model small_vbic"),
        ("*(4/Nx)**1*vbic_re'", "*(4/Nx)**1*vbic_rex'", "unknown parameter 'vbic_rex'"),
        ("+ re = '7.13E+00", "+ re 7.13 '7.13E+00", r"small_hbt.lib:\d+: cannot read"),
        ("+ rth = '1*selft", "+ rth = '1*(selft", "parameter 'rth'.*cannot be parsed"),
        ("+ is = '4.81E-17", "+ is = 'exp(1)*4.81E-17", "parameter 'is'.*Call"),
        ("+ ikf = '0.009*(Nx*0.25)'", "+ ikf = '0.009*ikf'", "'ikf'"),
        ("Qnpn13G2 c b e s1 t small_vbic", "Qnpn13G2 c b e s1 t other_vbic", "model other_vbic"),
        (".ends npn13G2\n", "", "has no .ends"),
    ],
)
def test_card_faults_are_named(tmp_path, monkeypatch, old, new, message):
    assert old in SMALL_CARD
    small_kit(tmp_path, monkeypatch, card=SMALL_CARD.replace(old, new))
    with pytest.raises(KitError, match=message):
        kit.hbt("typ")


def test_missing_corner_parameter_is_named(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch, corner=SMALL_CORNER.replace(".param vbic_re = 1.0\n", ""))
    with pytest.raises(KitError, match="parameter 're'.*unknown parameter 'vbic_re'"):
        kit.hbt("typ")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("vbic_is = 1.0", "vbic_is 1.0", r"cornerHBT.lib:3: cannot read 'vbic_is 1.0'"),
        (".param vbic_is = 1.0", "vbic_is = 1.0", r"cornerHBT.lib:3: cannot read 'vbic_is = 1.0'"),
        (".ENDL hbt_typ\n", "", "section hbt_typ has no .endl"),
    ],
)
def test_garbled_corner_line_is_named(tmp_path, monkeypatch, old, new, message):
    assert old in SMALL_CORNER
    small_kit(tmp_path, monkeypatch, corner=SMALL_CORNER.replace(old, new))
    with pytest.raises(KitError, match=message):
        kit.hbt("typ")


def test_missing_section_is_named(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch)
    with pytest.raises(KitError, match="hbt_wcs"):
        kit.hbt("wcs")


def test_missing_model_file_is_named(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch, card=None)
    with pytest.raises(KitError, match="small_hbt.lib does not exist"):
        kit.hbt("typ")


def test_missing_corner_file_is_named(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch, corner=None)
    with pytest.raises(KitError, match="cornerHBT.lib does not exist"):
        kit.hbt("typ")


def test_unset_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for reader in (kit.hbt, lambda: kit.rppd_ohm(4, 2), lambda: kit.cmim_f(8, 8)):
        with pytest.raises(KitError, match="PDK_ROOT is not set"):
            reader()


def test_pdk_root_without_models_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=str(tmp_path)):
        kit.hbt()


@pytest.mark.parametrize(
    "text, value",
    [
        ("'2u*3'", 6e-6),
        ("{1meg/4}", 250e3),
        ("7.13E+00*(4/Nx)**1", 7.13),
        (".00E-04*(Nx*0.25)", 0.0),
        ("-Nx+10", 6.0),
        ("(Nx>0)*5", 5.0),
        ("(Nx<0)*5", 0.0),
        ("2*3**2", 18.0),
    ],
)
def test_expressions(text, value):
    assert kit.evaluate(text, {"nx": 4.0}.__getitem__) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "text, message",
    [
        ("__import__('os')", "Call"),
        ("nx.real", "Attribute"),
        ("nx if nx else 1", "cannot be parsed"),
        ("0 < nx < 1", "Compare"),
        ('"text"', "Constant"),
        ("1/0", "divides by zero"),
    ],
)
def test_expressions_refuse_anything_else(text, message):
    with pytest.raises(KitError, match=message):
        kit.evaluate(text, {"nx": 4.0}.__getitem__)


def test_scope_names_a_loop():
    scope = kit.Scope({"a": "b*2", "b": "a+1"}, "test scope")
    with pytest.raises(KitError, match="refers to itself"):
        scope("a")


def test_missing_resistor_and_capacitor_files_are_named(tmp_path, monkeypatch):
    small_kit(tmp_path, monkeypatch)
    with pytest.raises(KitError, match="cornerRES.lib does not exist"):
        kit.rppd_ohm(4.0, 2.0)
    with pytest.raises(KitError, match="cornerCAP.lib does not exist"):
        kit.cmim_f(8.0, 8.0)


def test_rppd_refuses_a_zero_width():
    with pytest.raises(KitError, match="width must be positive"):
        kit.rppd_ohm(0.0, 2.0)


@pytest.mark.parametrize("text, value", [
    ("0.9u", 0.9e-6), ("-2", -2.0), ("+1.5e3", 1500.0), ("5meg", 5e6), ("2M", 2e-3), ("10mil", 254e-6), (".5", 0.5),
])
def test_spice_number_reads_sign_and_scale(text, value):
    assert kit.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "u", "abc", "--1", "1..2"])
def test_spice_number_refuses_what_is_not_a_number(text):
    with pytest.raises(ValueError):
        kit.spice_number(text)


# cjep = 3.56e-15*(Nx*0.25)*vbic_cjc and cjcp = 4.56e-15*(Nx*0.25)**0.8*vbic_cjcp, with
# 0.25**0.8 = 0.3298770 and 0.5**0.8 = 0.5743492; wcs has vbic_cjc 1.13 and vbic_cjcp 1.11
@pytest.mark.parametrize("corner, nx, cjep, cjcp", [
    ("typ", 1, 8.9e-16, 1.504239e-15),
    ("wcs", 2, 2.0114e-15, 2.907126e-15),
])
def test_hbt_reads_the_extrinsic_and_substrate_junctions(corner, nx, cjep, cjcp):
    device = kit.hbt(corner, nx)
    assert device.cjep_f == pytest.approx(cjep, rel=2e-6, abs=0)
    assert device.cjcp_f == pytest.approx(cjcp, rel=2e-6, abs=0)

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tuttle import equations as eq
from tuttle import kit

ROOT = Path(__file__).resolve().parents[1]

# kT/q at 27 C = 1.380649e-23*300.15/1.602176634e-19
VT27 = 0.025864926


def symbolic(expression, **values):
    names = {symbol.name for symbol in expression.free_symbols}
    assert names == set(values), names ^ set(values)
    point = {symbol: values[symbol.name] for symbol in expression.free_symbols}
    return complex(expression.subs(point).evalf(30))


def test_thermal_voltage():
    # 8.617333e-5 V/K * 300.15 K = 25.864926 mV; at 0 C, *273.15 K = 23.538246 mV
    assert eq.thermal_voltage(27.0) == pytest.approx(VT27, rel=1e-7, abs=0)
    assert eq.thermal_voltage(0.0) == pytest.approx(0.023538246, rel=1e-7, abs=0)
    assert symbolic(eq.THERMAL_VOLTAGE, temp_c=27.0).real == pytest.approx(VT27, rel=1e-7, abs=0)


def test_gm_per_device_and_with_high_injection():
    # 1 mA/(1.018*25.864926 mV) = 1 mA/26.330494 mV = 37.978778 mS
    # with ikf = 2.25 mA: x = 0.444444, (1 + x)/(1 + 2x) = 1.444444/1.888889 = 0.764706,
    # 37.978778*0.764706 = 29.042595 mS
    assert eq.gm(1e-3, 1.018, 27.0) == pytest.approx(0.037978778, rel=1e-6, abs=0)
    assert eq.gm(1e-3, 1.018, 27.0, 2.25e-3) == pytest.approx(0.029042595, rel=1e-6, abs=0)
    assert symbolic(eq.GM_HIGH_INJECTION, ic=1e-3, nf=1.018, temp_c=27.0, ikf=2.25e-3).real == (
        pytest.approx(0.029042595, rel=1e-6, abs=0)
    )
    # (3.14) with the thesis's IT = 4 mA and n = 1.4: 2 mA/(1.4*25.864926 mV) = 2 mA/36.210896 mV = 55.2320 mS
    assert eq.gm(2e-3, 1.4, 27.0) == pytest.approx(0.0552320, rel=1e-5, abs=0)


def test_vbe_by_hand_without_heating():
    # typ, Nx=1, 1 mA, 27 C: Ic qb/IS + 1 = 1e-3*1.444444/1.2025e-17 + 1 = 1.2012012e14,
    # ln = 32.419513, *26.330494 mV = 0.8536218 V internal.
    # Ib = 4.75e-20*(e^(0.8536218/(1.066*VT)) - 1) + 1e-16*(e^(0.8536218/(2*VT)) - 1)
    #    = 1.325350e-6 + 1.467e-9 = 1.326817e-6 A
    # re Ie = 28.52*(1e-3 + 1.326817e-6) = 28.557841 mV, rb = 25.86367 + 82.10690 = 107.97058 ohm,
    # rb Ib = 0.143259 mV, so VBE = 0.8536218 + 0.0285578 + 0.0001433 = 0.8823229 V
    device = kit.hbt("typ", 1, 27.0)
    assert eq.internal_vbe(1e-3, device, 27.0) == pytest.approx(0.8536218, abs=1e-7)
    assert eq.base_current(1e-3, device, 27.0) == pytest.approx(1.326817e-6, rel=1e-5, abs=0)
    assert eq.vbe(1e-3, device, 27.0) == pytest.approx(0.8823229, abs=1e-7)
    values = dict(
        ic=1e-3, is_a=device.is_a, nf=device.nf, ikf=device.ikf_a, ibei=device.ibei_a,
        nei=device.nei, iben=device.iben_a, nen=device.nen, temp_c=27.0, re=device.re_ohm,
        rb=device.rbx_ohm + device.rbi_ohm,
    )
    assert symbolic(eq.VBE, **values).real == pytest.approx(0.8823229, abs=1e-7)


# ngspice 45 DC sweeps of npn13G2 at VCE = 1 V with self-heating on, decks
# tests/cases/equations/npn13g2_vbe_{typ_27c,wcs_0c,bcs_85c}.sp: VB swept from
# 0.75 to 1.0 V in 0.1 mV steps and read where Ic = 1 mA (Nx=1) or 2 mA (Nx=2).
# vbe() leaves out the Early terms of VBIC's q1 and reads 2.7 to 3.9 mV low:
#   typ 27 C  Nx=1 0.87651 V, vbe() 0.87338 V (-3.1 mV); Nx=2 0.87587 V, 0.87274 V (-3.1 mV)
#   wcs 0 C   Nx=1 0.91273 V, vbe() 0.91000 V (-2.7 mV); Nx=2 0.91212 V, 0.90939 V (-2.7 mV)
#   bcs 85 C  Nx=1 0.81535 V, vbe() 0.81152 V (-3.8 mV); Nx=2 0.81469 V, 0.81084 V (-3.9 mV)
@pytest.mark.parametrize(
    "corner, temp_c, nx, ic, volts",
    [
        ("typ", 27.0, 1, 1e-3, 0.87651),
        ("typ", 27.0, 2, 2e-3, 0.87587),
        ("wcs", 0.0, 1, 1e-3, 0.91273),
        ("wcs", 0.0, 2, 2e-3, 0.91212),
        ("bcs", 85.0, 1, 1e-3, 0.81535),
        ("bcs", 85.0, 2, 2e-3, 0.81469),
    ],
)
def test_vbe_against_ngspice(corner, temp_c, nx, ic, volts):
    assert eq.vbe(ic, kit.hbt(corner, nx, temp_c), temp_c, vce=1.0) == pytest.approx(volts, abs=4.5e-3)


def test_vbe_heating_by_hand():
    # typ, Nx=1, 1 mA, VCE = 1 V: P = 1 mW + 1.3268e-6*0.88232 = 1.0011707 mW,
    # rise = 11351.98*1.0011707e-3 = 11.365 K, so VBE is taken at 38.365 C
    device = kit.hbt("typ", 1, 27.0)
    heated = eq.vbe(1e-3, device, 38.36527)
    assert eq.vbe(1e-3, device, 27.0, vce=1.0) == pytest.approx(heated, abs=2e-6)
    assert heated < eq.vbe(1e-3, device, 27.0) - 5e-3


def test_vbe_takes_arrays():
    device = kit.hbt("wcs", 2)
    currents = np.array([1e-3, 2e-3])
    temperatures = np.array([0.0, 85.0])
    together = eq.vbe(currents, device, temperatures, vce=np.array([1.0, 1.4]))
    apart = [eq.vbe(i, device, t, vce=v) for i, t, v in zip(currents, temperatures, [1.0, 1.4])]
    assert together == pytest.approx(apart, abs=1e-12)


def test_depletion_capacitance_on_both_sides_of_fc():
    # below fc*pe: (1 - 0.46/0.92)**-0.12 = 0.5**-0.12 = 1.0867349
    # above: 0.2**-1.12*(1 - 0.8*1.12 + 0.12*0.85/0.92) = 6.0652179*0.2148696 = 1.3032307
    assert eq.depletion_capacitance(1.0, 0.46, 0.92, 0.12, 0.8) == pytest.approx(1.0867349, rel=1e-7, abs=0)
    assert eq.depletion_capacitance(1.0, 0.85, 0.92, 0.12, 0.8) == pytest.approx(1.3032307, rel=1e-7, abs=0)
    edge = 0.8 * 0.92
    below = eq.depletion_capacitance(1.0, edge - 1e-9, 0.92, 0.12, 0.8)
    above = eq.depletion_capacitance(1.0, edge + 1e-9, 0.92, 0.12, 0.8)
    assert below == pytest.approx(above, rel=1e-6, abs=0)
    assert symbolic(eq.DEPLETION_CAPACITANCE, c0=1.0, v=0.85, pj=0.92, mj=0.12, fcj=0.8).real == (
        pytest.approx(1.3032307, rel=1e-7, abs=0)
    )


def test_degenerated_stage_by_hand():
    # gm = 50 mS, r_pi = 20 kohm, C_pi = 20 fF, R'D = 114.26 ohm, RS = 150 ohm, 10 GHz:
    # Rin = 20000 + 114.26*(1 + 1000) = 134374.26 ohm
    # wp1 = 1/(20e-15*20e3) = 2.5e9 rad/s, wp1' = 2.5e9*(1 + 134374.26/150) = 2.242071e12 rad/s
    # 1 + R'D(gm + 1/r_pi) = 1 + 114.26*0.05005 = 6.718713
    # Gx = 0.05/6.718713 = 7.441901 mS, wp2 = 6.718713/(114.26*20e-15) = 2.940098e12 rad/s
    # Gm(0) = 7.441901e-3*134374.26/134524.26 = 7.433603 mS
    # Gm(j 2 pi 10 GHz) = 7.433603e-3/((1 + j0.0280240)(1 + j0.0213707)) = 7.419933e-3 - j0.366725e-3 S
    stage = eq.degenerated_stage(0.05, 20e3, 20e-15, 114.26, 150.0, 10e9)
    assert stage.rin == pytest.approx(134374.26, rel=1e-9, abs=0)
    assert stage.wp1 == pytest.approx(2.5e9, rel=1e-9, abs=0)
    assert stage.wp1_shifted == pytest.approx(2.242071e12, rel=1e-6, abs=0)
    assert stage.gx == pytest.approx(7.441901e-3, rel=1e-6, abs=0)
    assert stage.wp2 == pytest.approx(2.940098e12, rel=1e-6, abs=0)
    assert stage.gm_dc == pytest.approx(7.433603e-3, rel=1e-6, abs=0)
    assert stage.gm_at_freq == pytest.approx(7.419933e-3 - 0.366725e-3j, rel=1e-5, abs=0)
    # (3.13), exact form: 2.242071e12/2.940098e12 = 0.762584
    assert eq.pole_ratio(0.05, 20e3, 114.26, 150.0) == pytest.approx(0.762584, rel=1e-5, abs=0)
    assert eq.pole_ratio(0.05, 20e3, 114.26, 150.0) == pytest.approx(stage.wp1_shifted / stage.wp2)
    values = dict(gm=0.05, r_pi=20e3, c_pi=20e-15, rd=114.26, rs=150.0)
    assert symbolic(eq.GM_OF_S, s=2j * math.pi * 10e9, **values) == pytest.approx(stage.gm_at_freq, rel=1e-9, abs=0)
    assert symbolic(eq.POLE_RATIO, gm=0.05, r_pi=20e3, rd=114.26, rs=150.0).real == (
        pytest.approx(0.762584, rel=1e-5, abs=0)
    )


def test_transconductor_adds_re_and_the_base_resistance():
    # typ, Nx=2, 2 mA a side, RD/2 = 100 ohm, RS = 50 ohm, 27 C:
    # gm = 2e-3/26.330494e-3*(1 + 0.444444)/(1 + 0.888889) = 75.95704e-3*0.764706 = 58.08519 mS
    # R'D = 100 + re 14.26 = 114.26 ohm, RS' = 50 + 13.38788 + 42.50120 = 105.88908 ohm
    # VBEi = 26.330494e-3*ln(2e-3*1.444444/2.405e-17 + 1) = 0.8536218 V
    # Cje = 4.282572e-15*0.2**-1.12*(1 - 0.896 + 0.12*0.8536218/0.92) = 5.593450 fF,
    # cbeo = 8e-16*0.5**0.975 = 0.406992 fF, tf gm = 2.08e-13*58.08519e-3 = 12.08172 fF,
    # C_pi = 18.08216 fF
    # r_pi = 1/(9.5e-20*e^(VBEi/(1.066 VT))/(1.066 VT) + 2e-16*e^(VBEi/(2 VT))/(2 VT)) = 10395.65 ohm
    half = eq.transconductor(2e-3, 100.0, 50.0, kit.hbt("typ", 2), 27.0, 10e9)
    assert half.gm == pytest.approx(58.08519e-3, rel=1e-6, abs=0)
    assert half.rd_eff == pytest.approx(114.26, rel=1e-9, abs=0)
    assert half.rs_eff == pytest.approx(105.88908, rel=1e-6, abs=0)
    assert half.c_pi == pytest.approx(18.08216e-15, rel=1e-5, abs=0)
    assert half.r_pi == pytest.approx(10395.65, rel=1e-5, abs=0)
    stage = eq.degenerated_stage(half.gm, half.r_pi, half.c_pi, 114.26, 105.88908, 10e9)
    assert half.gm_at_freq == pytest.approx(stage.gm_at_freq, rel=1e-6, abs=0)
    # without re, Gx would be 58.08519e-3/(1 + 100*0.0581814) = 8.5212 mS rather than
    # 58.08519e-3/(1 + 114.26*0.0581814) = 7.5950 mS, 1.0 dB more
    assert half.gx == pytest.approx(7.5950e-3, rel=1e-4, abs=0)


def test_doubler_gain_against_phase():
    # Gm = 10 mS, ZL = 40 ohm: quadrature 8/(3 pi)*0.4 = 0.3395305, in phase
    # 4/(3 pi)*0.4 = 0.1697653, at 45 degrees 4/(3 pi)*0.4*sqrt(2.5) = 0.2684225
    assert eq.doubler_gain(0.01, 40.0, math.pi / 2) == pytest.approx(0.3395305, rel=1e-6, abs=0)
    assert eq.doubler_gain(0.01, 40.0, 0.0) == pytest.approx(0.1697653, rel=1e-6, abs=0)
    assert eq.doubler_gain(0.01, 40.0, math.pi / 4) == pytest.approx(0.2684225, rel=1e-6, abs=0)
    assert eq.doubler_gain(0.01, 40j, math.pi / 2) == pytest.approx(0.3395305, rel=1e-6, abs=0)
    assert symbolic(eq.DOUBLER_GAIN, gm_eff=0.01, z_load=40.0, dphi=math.pi / 4).real == (
        pytest.approx(0.2684225, rel=1e-6, abs=0)
    )
    assert symbolic(eq.DOUBLER_GAIN_QUADRATURE, gm_eff=0.01, rl=40.0).real == (
        pytest.approx(0.3395305, rel=1e-6, abs=0)
    )


def test_doubler_gain_closed_and_its_inverse():
    # thesis point: RL = 40 ohm, IT = 4 mA, n = 1.4, R'D = 100 ohm, 27 C:
    # 2 n VT + IT R'D = 0.0724218 + 0.4 = 0.4724218 V,
    # G = 8*40*4e-3/(3 pi*0.4724218) = 1.28/4.452470 = 0.2874808
    # (3.20) for G = 0.3: 3 pi*0.3*0.4724218/(8*4e-3) = 41.74191 ohm (the thesis rounds to 40)
    # with re = 14.26 ohm: 1.28/(3 pi*(0.0724218 + 0.45704)) = 0.2565100
    # half the tail: 8*40*2e-3/(3 pi*0.2724218) = 0.2492683, 20 log(0.2492683/0.2874808) = -1.24 dB
    assert eq.doubler_gain_closed(40.0, 4e-3, 1.4, 100.0, 27.0) == pytest.approx(0.2874808, rel=1e-6, abs=0)
    assert eq.load_for_gain(0.3, 4e-3, 1.4, 100.0, 27.0) == pytest.approx(41.74191, rel=1e-6, abs=0)
    assert eq.doubler_gain_closed(40.0, 4e-3, 1.4, 100.0, 27.0, re_ohm=14.26) == (
        pytest.approx(0.2565100, rel=1e-6, abs=0)
    )
    assert eq.load_for_gain(0.2565100, 4e-3, 1.4, 100.0, 27.0, re_ohm=14.26) == (
        pytest.approx(40.0, rel=1e-6, abs=0)
    )
    assert eq.doubler_gain_closed(40.0, 2e-3, 1.4, 100.0, 27.0) == pytest.approx(0.2492683, rel=1e-6, abs=0)
    values = dict(rl=40.0, it=4e-3, n=1.4, rd=100.0, temp_c=27.0)
    assert symbolic(eq.DOUBLER_GAIN_CLOSED, **values).real == pytest.approx(0.2874808, rel=1e-6, abs=0)
    assert symbolic(eq.LOAD_FOR_GAIN, g=0.3, it=4e-3, n=1.4, rd=100.0, temp_c=27.0).real == (
        pytest.approx(41.74191, rel=1e-6, abs=0)
    )


def test_load_drop():
    # 40 ohm*4 mA/2 = 80 mV
    assert eq.load_drop(40.0, 4e-3) == pytest.approx(0.08, rel=1e-12, abs=0)
    assert symbolic(eq.LOAD_DROP, rl=40.0, it=4e-3).real == pytest.approx(0.08, rel=1e-12, abs=0)


def test_switching_gain_limits():
    # small drive, tanh u = u - u**3/3 + 2u**5/15: Gs = a/2 - a**3/8 + a**5/24,
    # a = 0.1 gives 0.05 - 0.000125 + 0.0000004 = 0.0498754
    assert eq.switching_gain(0.1, 1.0) == pytest.approx(0.04987542, rel=1e-6, abs=0)
    assert eq.switching_gain(0.01, 0.1) == pytest.approx(0.04987542, rel=1e-6, abs=0)
    # large drive tends to 2/pi = 0.6366198
    assert eq.switching_gain(1000.0, 1.0) == pytest.approx(2 / math.pi, rel=1e-6, abs=0)
    gains = eq.switching_gain(np.array([0.1, 1.0, 10.0, 100.0]), 1.0)
    assert np.all(np.diff(gains) > 0)
    assert gains[0] == pytest.approx(0.04987542, rel=1e-6, abs=0)
    assert eq.SWITCHING_GAIN.subs(eq.a, 0.1).evalf(15) == pytest.approx(0.04987542, rel=1e-6, abs=0)
    # 2*1.018*25.864926 mV = 52.660989 mV
    assert eq.switching_scale(1.018, 27.0) == pytest.approx(0.052660989, rel=1e-7, abs=0)


def test_linear_span_degeneration():
    # (3.19): 350 mV/4 mA = 87.5 ohm
    assert eq.linear_span_degeneration(0.35, 4e-3) == pytest.approx(87.5, rel=1e-12, abs=0)
    assert symbolic(eq.LINEAR_SPAN_DEGENERATION, v_span=0.35, it=4e-3).real == pytest.approx(87.5)


def test_load_pole():
    # 1/(2 pi*40*200e-15) = 19.894368 GHz; 1/(2 pi*40*20e9) = 198.94368 fF
    assert eq.load_pole_hz(40.0, 200e-15) == pytest.approx(19.894368e9, rel=1e-7, abs=0)
    assert eq.load_capacitance(40.0, 20e9) == pytest.approx(198.94368e-15, rel=1e-7, abs=0)
    # at the pole, 1/(1 + j) = 0.5 - 0.5j
    assert eq.pole_factor(20e9, 20e9) == pytest.approx(0.5 - 0.5j, rel=1e-12, abs=0)
    assert eq.pole_factor(10e9, 20e9) == pytest.approx(1 / (1 + 0.5j), rel=1e-12, abs=0)
    assert symbolic(eq.LOAD_POLE, rl=40.0, cl=200e-15).real == pytest.approx(19.894368e9, rel=1e-7, abs=0)
    assert symbolic(eq.POLE_FACTOR, f=20e9, fp=20e9) == pytest.approx(0.5 - 0.5j, rel=1e-12, abs=0)


def test_follower_bias_rule():
    # dVbe = 0.25*VT = 6.4662 mV with n = 1: K = (1 + e^0.25)/(e^0.25 - 1) = 2.2840254/0.2840254 = 8.041623
    assert eq.follower_k(0.25 * VT27, 1.0, 27.0) == pytest.approx(8.041623, rel=1e-6, abs=0)
    assert symbolic(eq.FOLLOWER_K, delta_vbe=0.25 * VT27, n=1.0, temp_c=27.0).real == (
        pytest.approx(8.041623, rel=1e-6, abs=0)
    )
    # 7.5*150 mV/50 ohm = 22.5 mA
    assert eq.follower_bias(0.15, 50.0, 7.5) == pytest.approx(22.5e-3, rel=1e-12, abs=0)


def test_follower_input_impedance():
    # 10 GHz, rb = 100, RL = 200, gm = 0.1, r_pi = 5 kohm, C_pi = 100 fF:
    # s r_pi C_pi = j31.415927, Z_pi = 5000/(1 + j31.415927) = 5.060931 - j158.99385,
    # Zin = 300 + 21*Z_pi = 406.27956 - j3338.8708
    zin = eq.follower_input_impedance(10e9, 100.0, 200.0, 0.1, 5e3, 100e-15)
    assert zin == pytest.approx(406.27956 - 3338.8708j, rel=1e-7, abs=0)
    values = dict(rb=100.0, r_load=200.0, gm=0.1, r_pi=5e3, c_pi=100e-15)
    assert symbolic(eq.FOLLOWER_INPUT_IMPEDANCE, s=2j * math.pi * 10e9, **values) == (
        pytest.approx(zin, rel=1e-9, abs=0)
    )
    # Ceq = 100 fF/21 = 4.7619048 fF
    assert eq.follower_ceq(100e-15, 0.1, 200.0) == pytest.approx(4.7619048e-15, rel=1e-7, abs=0)


def test_input_match_s11():
    # 5 GHz, RS = 50 ohm, Ceq = 200 fF: w RS Ceq = 0.3141593, 0.3141593/sqrt(4.0986961)
    # = 0.1551769 (-16.18 dB)
    assert eq.s11_from_ceq(5e9, 50.0, 200e-15) == pytest.approx(0.1551769, rel=1e-6, abs=0)
    assert symbolic(eq.S11_FROM_CEQ, omega=2 * math.pi * 5e9, rs=50.0, c_eq=200e-15).real == (
        pytest.approx(0.1551769, rel=1e-6, abs=0)
    )
    zin = eq.follower_input_with_bias(5e9, 50.0, 200e-15)
    assert abs((zin - 50) / (zin + 50)) == pytest.approx(0.1551769, rel=1e-6, abs=0)
    assert symbolic(eq.FOLLOWER_INPUT_WITH_BIAS, s=2j * math.pi * 5e9, r_bias=50.0, c_eq=200e-15) == (
        pytest.approx(zin, rel=1e-9, abs=0)
    )


def test_series_match_counts_re():
    # typ, Nx=2, 3.4 mA, 27 C: gm = 3.4e-3/26.330494e-3*(1 + 0.755556)/(1 + 1.511111)
    # = 129.12784e-3*0.699115 = 90.27522 mS, 1/gm = 11.07724 ohm, re = 14.26 ohm,
    # series R = 50 - 11.07724 - 14.26 = 24.66276 ohm
    device = kit.hbt("typ", 2)
    assert eq.follower_output_resistance(3.4e-3, device, 27.0) == pytest.approx(25.33724, rel=1e-6, abs=0)
    assert eq.series_match(50.0, 3.4e-3, device, 27.0) == pytest.approx(24.66276, rel=1e-6, abs=0)
    assert symbolic(eq.SERIES_MATCH, r0=50.0, gm=0.09027522, re=14.26).real == (
        pytest.approx(24.66276, rel=1e-6, abs=0)
    )


def test_matching_loss():
    # matched: 20 log(100/50) = 6.0206 dB; 14 ohm of re left out (R6): 20 log(114/50) = 7.1587 dB
    assert eq.matching_loss_db(25.0, 25.0, 50.0) == pytest.approx(6.0206, abs=1e-4)
    assert eq.matching_loss_db(14.0 + 11.0, 39.0, 50.0) == pytest.approx(7.1587, abs=1e-4)
    assert symbolic(eq.MATCHING_LOSS_DB, ro=25.0, r_series=25.0, r0=50.0).real == (
        pytest.approx(6.0206, abs=1e-4)
    )


def test_ring_at_the_band_centre():
    # (3.21): f0 = sqrt(4e9*6e9) = 4.898979 GHz, RC = 1/(2 pi f0) = 32.487367 ps
    assert eq.ring_rc(4e9, 6e9) == pytest.approx(32.487367e-12, rel=1e-7, abs=0)
    assert symbolic(eq.RING_RC, f_low=4e9, f_high=6e9).real == pytest.approx(32.487367e-12, rel=1e-7, abs=0)
    f0 = math.sqrt(24e18)
    # (2.16): -2 arctan(1) = -pi/2 at f0; (2.17): cos(-pi/2) = 0
    assert eq.ring_phase(f0, f0) == pytest.approx(-math.pi / 2, rel=1e-12, abs=0)
    assert eq.ring_dc_ratio(f0, f0) == pytest.approx(0.0, abs=1e-12)
    # band edges: cos(2 arctan t) = (1 - t**2)/(1 + t**2), t**2 = 4/6 gives +0.2 at 4 GHz
    # and t**2 = 6/4 gives -0.2 at 6 GHz
    assert eq.ring_dc_ratio(4e9, f0) == pytest.approx(0.2, rel=1e-9, abs=0)
    assert eq.ring_dc_ratio(6e9, f0) == pytest.approx(-0.2, rel=1e-9, abs=0)
    assert symbolic(eq.RING_PHASE, f=4e9, f0=f0).real == pytest.approx(eq.ring_phase(4e9, f0), rel=1e-12, abs=0)
    assert symbolic(eq.RING_DC_RATIO, f=4e9, f0=f0).real == pytest.approx(0.2, rel=1e-9, abs=0)


def test_ring_dc_band_in_both_orders():
    # (2.18): |(1 - 4/6)/(1 + 4/6)| = 0.2, with the edges given either way round
    assert eq.ring_dc_band(4e9, 6e9) == pytest.approx(0.2, rel=1e-9, abs=0)
    assert eq.ring_dc_band(6e9, 4e9) == pytest.approx(0.2, rel=1e-9, abs=0)
    # 3 to 12 GHz: (1 - 1/4)/(1 + 1/4) = 0.6
    assert eq.ring_dc_band(12e9, 3e9) == pytest.approx(0.6, rel=1e-9, abs=0)
    assert symbolic(eq.RING_DC_BAND, f_low=6e9, f_high=4e9).real == pytest.approx(0.2, rel=1e-9, abs=0)


def test_ring_input_at_f0():
    # R = 344 ohm, RC = 32.487 ps: at f0, Z = (1 + j)/(j 2 w0 C) = R(1 - j)/2 = 172 - 172j,
    # I = V 2j/((1 + j)R) = V(1 + j)/R, |I| = sqrt(2)*1 V/344 = 4.11109 mA at 45 degrees
    r = 344.0
    c = eq.ring_rc(4e9, 6e9) / r
    f0 = math.sqrt(24e18)
    assert eq.ring_input_impedance(f0, r, c) == pytest.approx(172 - 172j, rel=1e-9, abs=0)
    current = eq.ring_input_current(1.0, r)
    assert abs(current) == pytest.approx(4.11109e-3, rel=1e-5, abs=0)
    assert cmath.phase(current) == pytest.approx(math.pi / 4, rel=1e-12, abs=0)
    assert current == pytest.approx(1.0 / eq.ring_input_impedance(f0, r, c), rel=1e-9, abs=0)
    assert symbolic(eq.RING_INPUT_IMPEDANCE, s=2j * math.pi * f0, r=r, c=c) == pytest.approx(172 - 172j)
    assert symbolic(eq.RING_INPUT_CURRENT, v_in=1.0, r=r) == pytest.approx(current, rel=1e-12, abs=0)


def test_mirror_output_solves_3_36():
    # scaled mirror, N = 4: IS2 = 4 IS1, R1 = 4 R2 gives Iout = N IREF exactly (3.37)
    assert eq.mirror_output(0.25e-3, 800.0, 200.0, 1e-17, 4e-17, 27.0) == pytest.approx(1e-3, rel=1e-9, abs=0)
    assert eq.mirror_ideal(0.25e-3, 4) == pytest.approx(1e-3, rel=1e-12, abs=0)
    # equal areas, R1 = 800, R2 = 200, IREF = 0.25 mA: iterating
    # Iout = (0.2 + VT ln(0.25e-3/Iout))/200 from 1 mA gives 0.82072, 0.84627, 0.84231,
    # 0.84291, ... settling at 0.842831 mA
    assert eq.mirror_output(0.25e-3, 800.0, 200.0, 1e-17, 1e-17, 27.0) == pytest.approx(0.842831e-3, rel=1e-6, abs=0)
    residual = eq.MIRROR.lhs - eq.MIRROR.rhs
    values = dict(i_out=0.842831e-3, i_ref=0.25e-3, r1=800.0, r2=200.0, is1=1e-17, is2=1e-17, temp_c=27.0)
    assert abs(symbolic(residual, **values)) < 1e-9
    # no emitter resistors: 0 = IREF R1 + VT ln(IREF IS2/(Iout IS1)), so with R1 = 0
    # Iout = 2 IREF for IS2 = 2 IS1, and with R1 = 100 ohm Iout = 2e-4*e^(0.01/VT) = 0.2944006 mA
    assert eq.mirror_output(1e-4, 0.0, 0.0, 1e-17, 2e-17, 27.0) == pytest.approx(2e-4, rel=1e-9, abs=0)
    assert eq.mirror_output(1e-4, 100.0, 0.0, 1e-17, 2e-17, 27.0) == pytest.approx(0.2944006e-3, rel=1e-6, abs=0)
    outputs = eq.mirror_output(np.array([0.25e-3, 0.5e-3]), 800.0, 200.0, 1e-17, 4e-17, 27.0)
    assert outputs == pytest.approx([1e-3, 2e-3], rel=1e-9, abs=0)


@pytest.mark.parametrize("i_ref, r1, r2", [(0.0, 800.0, 200.0), (1e-4, -1.0, 200.0), (math.nan, 800.0, 200.0)])
def test_mirror_output_refuses_bad_input(i_ref, r1, r2):
    with pytest.raises(ValueError, match="mirror_output"):
        eq.mirror_output(i_ref, r1, r2, 1e-17, 1e-17, 27.0)


def test_mirror_output_resistance():
    # 50 kohm*(1 + 0.04*200) = 450 kohm
    assert eq.mirror_output_resistance(50e3, 0.04, 200.0) == pytest.approx(450e3, rel=1e-12, abs=0)
    assert symbolic(eq.MIRROR_OUTPUT_RESISTANCE, ro=50e3, gm=0.04, r2=200.0).real == pytest.approx(450e3)


def test_transconductor_headroom():
    # section 3.4.1: 3.3 - 0.1 - 1 = 2.2 V
    assert eq.transconductor_headroom(3.3, 0.1, 1.0) == pytest.approx(2.2, rel=1e-12, abs=0)
    assert symbolic(eq.TRANSCONDUCTOR_HEADROOM, vcc=3.3, v_load=0.1, v_switch=1.0).real == (
        pytest.approx(2.2, rel=1e-12, abs=0)
    )


EVALUATE_EVERYTHING = """
import time
start = time.perf_counter()
import numpy, scipy.integrate, scipy.optimize, sympy
libraries = time.perf_counter()
from tuttle import equations as eq, kit
for corner in kit.KIT_CORNERS:
    for nx in (1, 2, 4):
        for temp_c in (0.0, 27.0, 85.0):
            device = kit.hbt(corner, nx, temp_c)
            eq.vbe(1e-3, device, temp_c, vce=1.0)
            eq.transconductor(2e-3, 100.0, 50.0, device, temp_c, 10e9)
            eq.series_match(50.0, 3.4e-3, device, temp_c)
    kit.rppd_ohm(4.0, 2.05, corner)
    kit.rppd_length_um(150.0, 4.0, corner)
    kit.cmim_f(8.7, 8.7, corner)
    kit.cmim_side_um(114e-15, corner)
eq.thermal_voltage(27.0)
eq.gm(1e-3, 1.018, 27.0)
eq.doubler_gain(0.01, 40.0, 1.0)
eq.doubler_gain_closed(40.0, 4e-3, 1.4, 100.0, 27.0)
eq.load_for_gain(0.3, 4e-3, 1.4, 100.0, 27.0)
eq.load_drop(40.0, 4e-3)
eq.switching_gain(0.3, 0.05)
eq.linear_span_degeneration(0.35, 4e-3)
eq.load_pole_hz(40.0, 200e-15)
eq.pole_factor(10e9, 20e9)
eq.follower_k(0.01, 1.0, 27.0)
eq.follower_bias(0.1, 50.0, 7.5)
eq.follower_input_impedance(5e9, 100.0, 200.0, 0.1, 5e3, 100e-15)
eq.follower_input_with_bias(5e9, 50.0, 10e-15)
eq.s11_from_ceq(5e9, 50.0, 10e-15)
eq.matching_loss_db(25.0, 25.0)
eq.ring_phase(4e9, 5e9)
eq.ring_dc_ratio(4e9, 5e9)
eq.ring_dc_band(4e9, 6e9)
eq.ring_rc(4e9, 6e9)
eq.ring_input_impedance(5e9, 344.0, 100e-15)
eq.ring_input_current(0.3, 344.0)
eq.mirror_output(0.25e-3, 800.0, 200.0, 1e-17, 4e-17, 27.0)
eq.mirror_ideal(0.25e-3, 4)
eq.mirror_output_resistance(50e3, 0.04, 200.0)
eq.transconductor_headroom(3.3, 0.1, 1.0)
print(libraries - start, time.perf_counter() - libraries)
"""


def test_import_and_evaluation_are_fast():
    # numpy, scipy and sympy alone take about 0.7 s to import on this machine, so
    # only the project's own part is bounded here
    result = subprocess.run(
        [sys.executable, "-c", EVALUATE_EVERYTHING],
        capture_output=True, text=True, check=True, env=dict(os.environ), timeout=120,
    )
    libraries, own = (float(value) for value in result.stdout.split())
    assert own < 0.75, f"own import and evaluation took {own:.2f} s (libraries {libraries:.2f} s)"

"""Equations of the thesis "Design of a Built-In Test Equipment for a X-band phased
array radar system in SiGe BiCMOS technology", in sympy and as numeric functions."""

import dataclasses
import math

import numpy as np
import sympy as sp
from scipy import integrate, optimize

from tuttle.kit import BOLTZMANN_OVER_CHARGE, ZERO_CELSIUS

def _numeric(expression, arguments):
    return sp.lambdify(arguments, expression, modules="numpy", docstring_limit=0)


temp_c = sp.Symbol("temp_c")
ic, it, nf, ikf = sp.symbols("ic it nf ikf")
f, f0, f_low, f_high, fp = sp.symbols("f f0 f_low f_high fp")
r, c, rl, cl, r0, ro, r1, r2 = sp.symbols("r c rl cl r0 ro r1 r2")

# thermal voltage

THERMAL_VOLTAGE = sp.Float(repr(BOLTZMANN_OVER_CHARGE)) * (temp_c + sp.Float(repr(ZERO_CELSIUS)))
_thermal_voltage = _numeric(THERMAL_VOLTAGE, (temp_c,))


def thermal_voltage(temp_c):
    """kT/q in V at temp_c in degrees Celsius, as used in thesis, section 3.4.1, equation (3.14)."""
    return _thermal_voltage(temp_c)


vt = THERMAL_VOLTAGE

# transconductance

GM = ic / (nf * vt)
HIGH_INJECTION = (1 + ic / ikf) / (1 + 2 * ic / ikf)
GM_HIGH_INJECTION = GM * HIGH_INJECTION
_gm = _numeric(GM_HIGH_INJECTION, (ic, nf, temp_c, ikf))


def gm(ic, nf, temp_c, ikf=math.inf):
    """Small-signal transconductance in S of one device at collector current ic.

    Thesis, section 3.4.1, equation (3.14) per device: gm = Ic/(nf VT) with the
    card's nf in place of the thesis's n = 1.4, because re is counted apart
    (R6). Given the card's ikf, the VBIC high-injection factor
    (1 + Ic/IKF)/(1 + 2 Ic/IKF) is applied, which follows from qb = 1 + Ic/IKF.
    """
    return _gm(ic, nf, temp_c, ikf)


# base-emitter voltage

is_, ibei, nei, iben, nen, re, rb = sp.symbols("is_a ibei nei iben nen re rb")
vbei_symbol = sp.Symbol("vbei")
VBEI = nf * vt * sp.log(ic * (1 + ic / ikf) / is_ + 1)
BASE_CURRENT = ibei * (sp.exp(vbei_symbol / (nei * vt)) - 1) + iben * (sp.exp(vbei_symbol / (nen * vt)) - 1)
PI_CONDUCTANCE = sp.diff(BASE_CURRENT, vbei_symbol)
VBE = VBEI + re * (ic + BASE_CURRENT.subs(vbei_symbol, VBEI)) + rb * BASE_CURRENT.subs(vbei_symbol, VBEI)
_device_arguments = (ic, is_, nf, ikf, ibei, nei, iben, nen, temp_c)
_vbei = _numeric(VBEI, (ic, is_, nf, ikf, temp_c))
_base_current = _numeric(BASE_CURRENT, (vbei_symbol, ibei, nei, iben, nen, temp_c))
_pi_conductance = _numeric(PI_CONDUCTANCE, (vbei_symbol, ibei, nei, iben, nen, temp_c))
_vbe = _numeric(VBE, _device_arguments + (re, rb))


def _device(hbt, temp_c):
    if np.shape(hbt.temp_c) == np.shape(temp_c) and np.all(hbt.temp_c == temp_c):
        return hbt
    return hbt.at(temp_c)


def _device_values(ic, hbt, temp_c):
    return (ic, hbt.is_a, hbt.nf, hbt.ikf_a, hbt.ibei_a, hbt.nei, hbt.iben_a, hbt.nen, temp_c)


def internal_vbe(ic, hbt, temp_c):
    """Internal base-emitter voltage nf VT ln(Ic qb/IS + 1) in V, without the resistor drops."""
    device = _device(hbt, temp_c)
    return _vbei(ic, device.is_a, device.nf, device.ikf_a, temp_c)


def base_current(ic, hbt, temp_c):
    """Base current in A of an npn13G2 at collector current ic, from the card's ibei/nei and iben/nen."""
    device = _device(hbt, temp_c)
    vbei = _vbei(ic, device.is_a, device.nf, device.ikf_a, temp_c)
    return _base_current(vbei, device.ibei_a, device.nei, device.iben_a, device.nen, temp_c)


def vbe(ic, hbt, temp_c, vce=None):
    """Terminal base-emitter voltage in V of an npn13G2 at collector current ic.

    VBE = nf VT ln(Ic qb/IS(T) + 1) + re Ie + (rbx + rbi) Ib with qb = 1 + Ic/IKF,
    which is VBIC high injection with q1 = 1 and nkf = 0.5, so the Early terms
    of q1 are left out. Ib comes from the card's ibei/nei and iben/nen terms at
    the internal VBE. When vce is given, the device is heated by
    rth (Ic VCE + Ib VBE), with VBE taken unheated, and VBE is evaluated again
    at the raised temperature (one fixed-point step).
    """
    device = _device(hbt, temp_c)
    voltage = _vbe(*_device_values(ic, device, temp_c), device.re_ohm, device.rbx_ohm + device.rbi_ohm)
    if vce is None:
        return voltage
    power = ic * vce + base_current(ic, device, temp_c) * voltage
    heated = temp_c + device.rth_k_per_w * power
    device = device.at(heated)
    return _vbe(*_device_values(ic, device, heated), device.re_ohm, device.rbx_ohm + device.rbi_ohm)


# junction capacitance at bias

c0, v, pj, mj, fcj = sp.symbols("c0 v pj mj fcj")
DEPLETION_CAPACITANCE = sp.Piecewise(
    (c0 / (1 - v / pj) ** mj, v < fcj * pj),
    (c0 / (1 - fcj) ** (1 + mj) * (1 - fcj * (1 + mj) + mj * v / pj), True),
)
_depletion_capacitance = _numeric(DEPLETION_CAPACITANCE, (c0, v, pj, mj, fcj))


def depletion_capacitance(c0, v, pj, mj, fcj):
    """Junction capacitance in F at forward voltage v, linearised above fc*pj as in VBIC with aj < 0."""
    return _depletion_capacitance(c0, v, pj, mj, fcj)


# degenerated transconductor

gmx, rpi, cpi, rd, rs, s = sp.symbols("gm r_pi c_pi rd rs s")
RIN = rpi + rd * (1 + gmx * rpi)
WP1 = 1 / (cpi * rpi)
WP1_SHIFTED = WP1 * (1 + RIN / rs)
GX = gmx / (1 + rd * (gmx + 1 / rpi))
WP2 = (1 + rd * (gmx + 1 / rpi)) / (rd * cpi)
GM_DC = GX * RIN / (rs + RIN)
GM_OF_S = GM_DC / ((1 + s / WP1_SHIFTED) * (1 + s / WP2))
POLE_RATIO = rd / rpi * (1 + (rpi + rd * (1 + gmx * rpi)) / rs) / (1 + rd * (gmx + 1 / rpi))
_stage_arguments = (gmx, rpi, cpi, rd, rs)
_rin = _numeric(RIN, (gmx, rpi, rd))
_wp1 = _numeric(WP1, (rpi, cpi))
_wp1_shifted = _numeric(WP1_SHIFTED, _stage_arguments)
_gx = _numeric(GX, (gmx, rpi, rd))
_wp2 = _numeric(WP2, (gmx, rpi, cpi, rd))
_gm_dc = _numeric(GM_DC, (gmx, rpi, rd, rs))
_gm_of_s = _numeric(GM_OF_S, _stage_arguments + (s,))
_pole_ratio = _numeric(POLE_RATIO, (gmx, rpi, rd, rs))


@dataclasses.dataclass(frozen=True)
class Transconductor:
    gm: float
    r_pi: float
    c_pi: float
    rd_eff: float
    rs_eff: float
    rin: float
    gx: float
    wp1: float
    wp1_shifted: float
    wp2: float
    gm_dc: float
    gm_at_freq: complex


def degenerated_stage(gm, r_pi, c_pi, rd, rs, freq):
    """Small-signal figures of one half of a degenerated emitter-coupled pair.

    Thesis, section 3.4.1, equations (3.6) to (3.12): Rin = r_pi + R'D(1 + gm r_pi),
    wp1 = 1/(C_pi r_pi), wp1' = wp1(1 + Rin/RS) (3.10), Gx = gm/(1 + R'D(gm + 1/r_pi)),
    wp2 = (1 + R'D(gm + 1/r_pi))/(R'D C_pi) and
    Gm(s) = Gx Rin/(RS + Rin)/((1 + s/wp1')(1 + s/wp2)). Equation (3.12) is
    printed with wp1, but (3.9) gives the input pole as wp1', which is used
    here. rd is R'D and rs the source resistance, both in ohm; gm_at_freq is
    Gm(j 2 pi freq).
    """
    values = (gm, r_pi, c_pi, rd, rs)
    return Transconductor(
        gm=gm,
        r_pi=r_pi,
        c_pi=c_pi,
        rd_eff=rd,
        rs_eff=rs,
        rin=_rin(gm, r_pi, rd),
        gx=_gx(gm, r_pi, rd),
        wp1=_wp1(r_pi, c_pi),
        wp1_shifted=_wp1_shifted(*values),
        wp2=_wp2(gm, r_pi, c_pi, rd),
        gm_dc=_gm_dc(gm, r_pi, rd, rs),
        gm_at_freq=_gm_of_s(*values, 2j * np.pi * np.asarray(freq)),
    )


def transconductor(ic_half, rd_half, rs, hbt, temp_c, freq):
    """One half of the degenerated transconductor with npn13G2 values from the card.

    Thesis, section 3.4.1, equations (3.6) to (3.13), as in `degenerated_stage`.
    The card's re is added to RD/2, R'D = RD/2 + re (R6), and the card's
    rbx + rbi is added to RS because it sits in series with the source. gm is
    the card's transconductance with high injection (see `gm`), r_pi is the
    inverse slope of the card's base current, and C_pi = Cje(VBE) + cbeo + tf gm
    with the depletion capacitance at the internal VBE.
    """
    device = _device(hbt, temp_c)
    transconductance = gm(ic_half, device.nf, temp_c, device.ikf_a)
    vbei = _vbei(ic_half, device.is_a, device.nf, device.ikf_a, temp_c)
    r_pi = 1 / _pi_conductance(vbei, device.ibei_a, device.nei, device.iben_a, device.nen, temp_c)
    junction = depletion_capacitance(device.cje_f, vbei, device.pe_v, device.me, device.fc)
    c_pi = junction + device.cbeo_f + device.tf_s * transconductance
    return degenerated_stage(
        transconductance, r_pi, c_pi, rd_half + device.re_ohm,
        rs + device.rbx_ohm + device.rbi_ohm, freq,
    )


def pole_ratio(gm, r_pi, rd, rs):
    """wp1'/wp2 of the transconductor, thesis, section 3.4.1, equation (3.13), exact form."""
    return _pole_ratio(gm, r_pi, rd, rs)


# doubler gain

gm_eff, z_load, dphi, n = sp.symbols("gm_eff z_load dphi n")
g = sp.Symbol("g")
DOUBLER_GAIN = sp.Rational(4, 3) / sp.pi * gm_eff * z_load * sp.sqrt(1 + 3 * sp.sin(dphi) ** 2)
DOUBLER_GAIN_QUADRATURE = sp.Rational(8, 3) / sp.pi * gm_eff * rl
DOUBLER_GAIN_CLOSED = 8 * rl * it / (3 * sp.pi * (2 * n * vt + it * rd))
LOAD_FOR_GAIN = 3 * sp.pi * g * (2 * n * vt + it * rd) / (8 * it)
LOAD_DROP = rl * it / 2
_doubler_gain = _numeric(DOUBLER_GAIN, (gm_eff, z_load, dphi))
_doubler_gain_closed = _numeric(DOUBLER_GAIN_CLOSED, (rl, it, n, rd, temp_c))
_load_for_gain = _numeric(LOAD_FOR_GAIN, (g, it, n, rd, temp_c))
_load_drop = _numeric(LOAD_DROP, (rl, it))


def doubler_gain(gm_eff, z_load, dphi):
    """Conversion gain of the doubler against the I/Q phase dphi in radians.

    Thesis, section 2.3, equation (2.13): 4/(3 pi) Gm |ZL| sqrt(1 + 3 sin^2 dphi),
    the LO fundamental and third harmonic included. At quadrature it gives
    8/(3 pi) Gm RL, equation (3.15).
    """
    return _doubler_gain(gm_eff, np.abs(z_load), dphi)


def doubler_gain_closed(rl, it, n, rd_half, temp_c, re_ohm=0.0):
    """Conversion gain 8 RL IT/(3 pi (2 n VT + IT R'D)), thesis, section 3.4.1, equation (3.17).

    R'D = rd_half + re_ohm, so the card's re is counted by passing it (R6).
    """
    return _doubler_gain_closed(rl, it, n, rd_half + re_ohm, temp_c)


def load_for_gain(g, it, n, rd_half, temp_c, re_ohm=0.0):
    """Load RL = 3 pi G (2 n VT + IT R'D)/(8 IT), thesis, section 3.4.2, equation (3.20).

    R'D = rd_half + re_ohm, as in `doubler_gain_closed`.
    """
    return _load_for_gain(g, it, n, rd_half + re_ohm, temp_c)


def load_drop(rl, it):
    """DC drop RL IT/2 on one load resistor, thesis, section 3.4.1, equation (3.16)."""
    return _load_drop(rl, it)


# switching gain

x, a = sp.symbols("x a")
SWITCHING_INTEGRAND = sp.tanh(a * sp.sin(x)) * sp.sin(x)
SWITCHING_GAIN = sp.Integral(SWITCHING_INTEGRAND, (x, 0, 2 * sp.pi)) / (2 * sp.pi)
_switching_integrand = _numeric(SWITCHING_INTEGRAND, (x, a))


def _switching_gain(ratio):
    # the integrand repeats every pi, so half the period is integrated
    value, _ = integrate.quad(_switching_integrand, 0.0, np.pi, args=(ratio,), limit=200)
    return value / np.pi


_switching_gain_vector = np.vectorize(_switching_gain, otypes=[float])


def switching_gain(v_lo, v_scale):
    """Conversion gain of the switching quad, thesis, section 3.4.2, equation (3.18).

    Gs = (1/2 pi) integral over one period of tanh(v_lo/v_scale sin x) sin x,
    which tends to 2/pi for a large LO. For a pair driven by a differential
    amplitude v_lo the scale is 2 nf VT (see `switching_scale`).
    """
    result = _switching_gain_vector(np.asarray(v_lo, dtype=float) / v_scale)
    return float(result) if np.ndim(result) == 0 else result


def switching_scale(nf, temp_c):
    """2 nf VT, the tanh scale of an emitter-coupled pair for a differential drive."""
    return 2 * nf * thermal_voltage(temp_c)


# degeneration from the linear span

v_span = sp.Symbol("v_span")
LINEAR_SPAN_DEGENERATION = v_span / it
_linear_span_degeneration = _numeric(LINEAR_SPAN_DEGENERATION, (v_span, it))


def linear_span_degeneration(v_span, it):
    """R'D = v_span/IT, thesis, section 3.4.2, equation (3.19)."""
    return _linear_span_degeneration(v_span, it)


# load pole

LOAD_POLE = 1 / (2 * sp.pi * rl * cl)
LOAD_CAPACITANCE = 1 / (2 * sp.pi * rl * fp)
POLE_FACTOR = 1 / (1 + sp.I * f / fp)
_load_pole_hz = _numeric(LOAD_POLE, (rl, cl))
_load_capacitance = _numeric(LOAD_CAPACITANCE, (rl, fp))
_pole_factor = _numeric(POLE_FACTOR, (f, fp))


def load_pole_hz(rl, cl):
    """Pole 1/(2 pi RL CL) of the load with its shunt capacitor, thesis, section 3.4.3."""
    return _load_pole_hz(rl, cl)


def load_capacitance(rl, fp):
    """Shunt capacitor that puts the load pole at fp, thesis, section 3.4.3."""
    return _load_capacitance(rl, fp)


def pole_factor(f, fp):
    """Complex response 1/(1 + j f/fp) of a single pole at fp, thesis, section 3.4.3."""
    return _pole_factor(f, fp)


# emitter follower

delta_vbe, k, v_in, r_load, r_bias, c_eq = sp.symbols("delta_vbe k v_in r_load r_bias c_eq")
_exponent = sp.exp(delta_vbe / (n * vt))
FOLLOWER_K = (1 + _exponent) / (_exponent - 1)
FOLLOWER_BIAS = v_in / r_load * k
FOLLOWER_INPUT_IMPEDANCE = rb + r_load + rpi / (1 + s * rpi * cpi) * (gmx * r_load + 1)
FOLLOWER_CEQ = cpi / (gmx * r_load + 1)
FOLLOWER_INPUT_WITH_BIAS = r_bias / (1 + s * r_bias * c_eq)
omega = sp.Symbol("omega")
S11_FROM_CEQ = omega * rs * c_eq / sp.sqrt(4 + (omega * rs * c_eq) ** 2)
_follower_k = _numeric(FOLLOWER_K, (delta_vbe, n, temp_c))
_follower_bias = _numeric(FOLLOWER_BIAS, (v_in, r_load, k))
_follower_input_impedance = _numeric(FOLLOWER_INPUT_IMPEDANCE, (s, rb, r_load, gmx, rpi, cpi))
_follower_ceq = _numeric(FOLLOWER_CEQ, (cpi, gmx, r_load))
_follower_input_with_bias = _numeric(FOLLOWER_INPUT_WITH_BIAS, (s, r_bias, c_eq))
_s11_from_ceq = _numeric(S11_FROM_CEQ.subs(omega, 2 * sp.pi * f), (f, rs, c_eq))


def follower_k(delta_vbe, nf, temp_c):
    """Bias factor K = (1 + e^(dVbe/nVT))/(e^(dVbe/nVT) - 1), thesis, section 3.3, equation (3.1)."""
    return _follower_k(delta_vbe, nf, temp_c)


def follower_bias(v_in, r_load, k):
    """Least follower bias current K Vin/RL, thesis, section 3.3, equation (3.1)."""
    return _follower_bias(v_in, r_load, k)


def follower_input_impedance(freq, rb, r_load, gm, r_pi, c_pi):
    """Impedance at a follower base, rb + RL + Z_pi (gm RL + 1), thesis, section 3.3, equation (3.2)."""
    return _follower_input_impedance(2j * np.pi * np.asarray(freq), rb, r_load, gm, r_pi, c_pi)


def follower_ceq(c_pi, gm, r_load):
    """Ceq = C_pi/(gm RL + 1), the base capacitance of a follower, thesis, section 3.3, equation (3.3)."""
    return _follower_ceq(c_pi, gm, r_load)


def follower_input_with_bias(freq, r_bias, c_eq):
    """Follower input RB/(1 + s RB Ceq) with its bias resistor, thesis, section 3.3, equation (3.3)."""
    return _follower_input_with_bias(2j * np.pi * np.asarray(freq), r_bias, c_eq)


def s11_from_ceq(freq, rs, c_eq):
    """|S11| = w RS Ceq/sqrt(4 + (w RS Ceq)^2) with RB = RS, thesis, section 3.3, equation (3.4)."""
    return _s11_from_ceq(freq, rs, c_eq)


# output match

FOLLOWER_OUTPUT_RESISTANCE = 1 / gmx + re
SERIES_MATCH = r0 - FOLLOWER_OUTPUT_RESISTANCE
r_series = sp.Symbol("r_series")
MATCHING_LOSS_DB = 20 * sp.log((ro + r_series + r0) / r0, 10)
_series_match = _numeric(SERIES_MATCH, (r0, gmx, re))
_matching_loss_db = _numeric(MATCHING_LOSS_DB, (ro, r_series, r0))


def follower_output_resistance(ic, hbt, temp_c):
    """Output resistance 1/gm + re in ohm of an npn13G2 follower, thesis, section 3.3, with re (R6)."""
    device = _device(hbt, temp_c)
    return 1 / gm(ic, device.nf, temp_c, device.ikf_a) + device.re_ohm


def series_match(r0, ic, hbt, temp_c):
    """Series resistor R0 - (1/gm + re) of the output match, thesis, section 3.3, with re (R6).

    gm is the card's transconductance with high injection (see `gm`). A
    negative result means the follower alone exceeds r0.
    """
    device = _device(hbt, temp_c)
    return _series_match(r0, gm(ic, device.nf, temp_c, device.ikf_a), device.re_ohm)


def matching_loss_db(ro, r_series, r0=50.0):
    """Voltage loss 20 log((ro + R + r0)/r0) in dB of a follower of output resistance ro
    with a series resistor R into r0, against its open-circuit voltage. It is 6 dB
    when ro + R = r0, thesis, sections 3.3 and 3.4.1.
    """
    return _matching_loss_db(ro, r_series, r0)


# polyphase ring

RING_PHASE = -2 * sp.atan(f / f0)
RING_DC_RATIO = sp.cos(RING_PHASE)
RING_DC_BAND = sp.Abs(sp.cos(-2 * sp.atan(sp.sqrt(f_low / f_high))))
RING_RC = 1 / (2 * sp.pi * sp.sqrt(f_low * f_high))
RING_INPUT_IMPEDANCE = (1 + s * r * c) / (s * 2 * c)
RING_INPUT_CURRENT = v_in * 2 * sp.I / ((1 + sp.I) * r)
_ring_phase = _numeric(RING_PHASE, (f, f0))
_ring_dc_ratio = _numeric(RING_DC_RATIO, (f, f0))
_ring_dc_band = _numeric(RING_DC_BAND, (f_low, f_high))
_ring_rc = _numeric(RING_RC, (f_low, f_high))
_ring_input_impedance = _numeric(RING_INPUT_IMPEDANCE, (s, r, c))
_ring_input_current = _numeric(RING_INPUT_CURRENT, (v_in, r))


def ring_phase(f, f0):
    """Phase split -2 arctan(f/f0) in radians of the RC ring, thesis, section 2.4, equation (2.16)."""
    return _ring_phase(f, f0)


def ring_dc_ratio(f, f0):
    """DC offset over the wanted amplitude, cos(-2 arctan(f/f0)), thesis, section 2.4, equation (2.17)."""
    return _ring_dc_ratio(f, f0)


def ring_dc_band(f_low, f_high):
    """Greatest |DC offset ratio| over f_low to f_high with f0 at their geometric mean.

    Thesis, section 2.4, equation (2.18): |cos(-2 arctan(sqrt(fl/fh)))|. Both
    band edges give the same magnitude, so the order of the edges does not matter.
    """
    return _ring_dc_band(f_low, f_high)


def ring_rc(f_low, f_high):
    """RC = 1/(2 pi sqrt(fl fh)) of the ring, thesis, section 3.5, equation (3.21)."""
    return _ring_rc(f_low, f_high)


def ring_input_impedance(freq, r, c):
    """Impedance (1 + sRC)/(s 2C) at one ring input, thesis, section 3.5, equation (3.22)."""
    return _ring_input_impedance(2j * np.pi * np.asarray(freq), r, c)


def ring_input_current(v_in, r):
    """Complex input current Vin 2j/((1 + j)R) of the ring at f0, thesis, section 3.5, equation (3.23)."""
    return _ring_input_current(v_in, r)


# current mirror

i_ref, i_out, is1, is2 = sp.symbols("i_ref i_out is1 is2")
MIRROR = sp.Eq(i_out, (i_ref * r1 + vt * sp.log(i_ref * is2 / (i_out * is1))) / r2)
MIRROR_IDEAL = n * i_ref
MIRROR_OUTPUT_RESISTANCE = ro * (1 + gmx * r2)
_log_out = sp.Symbol("log_out")
_mirror_residual = _numeric(
    (MIRROR.lhs * r2 - MIRROR.rhs * r2).subs(i_out, sp.exp(_log_out)),
    (_log_out, i_ref, r1, r2, is1, is2, temp_c),
)
_mirror_ideal = _numeric(MIRROR_IDEAL, (i_ref, n))
_mirror_output_resistance = _numeric(MIRROR_OUTPUT_RESISTANCE, (ro, gmx, r2))
MIRROR_SEARCH_STEPS = 200


def _mirror_output(i_ref, r1, r2, is1, is2, temp_c):
    arguments = (i_ref, r1, r2, is1, is2, temp_c)
    if not (i_ref > 0 and is1 > 0 and is2 > 0 and r1 >= 0 and r2 >= 0):
        raise ValueError(f"mirror_output needs positive currents and resistances, not {arguments}")

    # the residual rises with log(Iout), so the bracket widens until it changes sign
    low = high = math.log(i_ref)
    for _ in range(MIRROR_SEARCH_STEPS):
        if _mirror_residual(low, *arguments) < 0:
            break
        low -= 1.0
    else:
        raise ValueError(f"mirror_output found no lower bracket for {arguments}")
    for _ in range(MIRROR_SEARCH_STEPS):
        if _mirror_residual(high, *arguments) > 0:
            break
        high += 1.0
    else:
        raise ValueError(f"mirror_output found no upper bracket for {arguments}")
    return math.exp(optimize.brentq(_mirror_residual, low, high, args=arguments, xtol=1e-12))


_mirror_output_vector = np.vectorize(_mirror_output, otypes=[float])


def mirror_output(i_ref, r1, r2, is1, is2, temp_c):
    """Output current of the degenerated mirror, thesis, section 3.7, equation (3.36).

    Solves Iout = (IREF R1 + VT ln(IREF IS2/(Iout IS1)))/R2 for Iout with
    scipy.optimize.brentq in ln(Iout).
    """
    result = _mirror_output_vector(i_ref, r1, r2, is1, is2, temp_c)
    return float(result) if np.ndim(result) == 0 else result


def mirror_ideal(i_ref, n):
    """Iout = N IREF with areas and resistors scaled by N, thesis, section 3.7, equation (3.37)."""
    return _mirror_ideal(i_ref, n)


def mirror_output_resistance(ro, gm, r2):
    """Ro = ro(1 + gm R2) of the degenerated mirror, thesis, section 3.7, equation (3.38)."""
    return _mirror_output_resistance(ro, gm, r2)


# headroom

vcc, v_load, v_switch = sp.symbols("vcc v_load v_switch")
TRANSCONDUCTOR_HEADROOM = vcc - v_load - v_switch
_transconductor_headroom = _numeric(TRANSCONDUCTOR_HEADROOM, (vcc, v_load, v_switch))


def transconductor_headroom(vcc, v_load, v_switch):
    """Voltage left for the transconductor and its tail, thesis, section 3.4.1."""
    return _transconductor_headroom(vcc, v_load, v_switch)

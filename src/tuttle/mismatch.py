import argparse
import contextlib
import dataclasses
import math
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tuttle import chain, check, kit, measure, netlist, ngspice, size
from tuttle import equations as eq
from tuttle.chain import ModelError
from tuttle.devices import MEDIUM, NARROW, cmim, hbt, resistor, rppd
from tuttle.spec import SPEC, Refused, SpecError, load_spec, project_path, spec_corners

# corner library, section, subcircuit and device letter of each device kind, in the
# typical sections with mismatch modelling
KINDS = {
    "npn13G2": ("cornerHBT.lib", "hbt_typ_mismatch", "npn13g2", "q"),
    "rppd": ("cornerRES.lib", "res_typ_mismatch", "rppd", "n"),
    "cmim": ("cornerCAP.lib", "cap_typ_mismatch", "cap_cmim", "c"),
    "sg13_hv_nmos": ("cornerMOShv.lib", "mos_tt_mismatch", "sg13_hv_nmos", "n"),
    "sg13_hv_pmos": ("cornerMOShv.lib", "mos_tt_mismatch", "sg13_hv_pmos", "n"),
}

# r3_cmc defaults where the rppd card leaves a parameter out; sw_mmgeo = 0 gives
# the mismatch terms the lengths handed to r3_cmc rather than the effective ones
R3_CMC_DEFAULTS = {**kit.R3_CMC_DEFAULTS, "sw_mmgeo": 0.0}

# trapezoid points per quarter turn of the polar integral, and the bisection steps
MIN_POINTS = 512
MAX_POINTS = 1 << 16
BISECTION_STEPS = 200

# below this ratio of the minor to the major sigma, the residue is taken as one-dimensional
FLAT_RATIO = 1e-6


class MismatchError(ValueError):
    """A mismatch figure of the kit that cannot be read, or an input that cannot be used."""


@dataclasses.dataclass(frozen=True)
class DeviceSigma:
    """The quantities that the kit varies in one device, each with its sigma.

    `sigmas` maps each quantity to its sigma: "vth" in volts, "area",
    "resistance", "capacitance" and "current_factor" relative to the nominal.
    """

    kind: str
    sigmas: dict


# expressions with functions and conditionals

_FUNCTIONS = {
    "sqrt": math.sqrt, "floor": math.floor, "ceil": math.ceil,
    "abs": abs, "max": max, "min": min, "exp": math.exp,
}
_GROUP = re.compile(r"([a-z_]\w*)?\(([^()]*)\)")
_GAUSS = re.compile(r"(a?gauss)\((.*)\)")


def _strip(text):
    text = text.strip().lower()
    if text[:1] in "'{" and text[-1:] in "'}":
        text = text[1:-1].strip()
    return text


def _simple(text, lookup):
    if "?" in text:
        condition, rest = text.split("?", 1)
        if ":" not in rest:
            raise kit.KitError(f"conditional '{text}' has no ':'")
        chosen, other = rest.split(":", 1)
        return _simple(chosen if _simple(condition, lookup) else other, lookup)
    return kit.evaluate(text, lookup)


def _value(text, scope):
    """Evaluate a SPICE expression in `scope`, with a ? b : c and the functions of ngspice that the kit uses.

    Each innermost parenthesis or function call is evaluated and replaced by a
    placeholder name, until the rest is plain arithmetic for kit.evaluate.
    """
    text = _strip(text)
    held = {}

    def lookup(name):
        return held[name] if name in held else scope(name)

    while match := _GROUP.search(text):
        name, inner = match.groups()
        if name is None:
            result = _simple(inner, lookup)
        elif name in _FUNCTIONS:
            arguments = [_simple(argument, lookup) for argument in inner.split(",")]
            try:
                result = float(_FUNCTIONS[name](*arguments))
            except (ValueError, TypeError, OverflowError) as error:
                raise kit.KitError(f"{name}() in '{text}': {error}") from None
        else:
            raise kit.KitError(f"function {name}() in '{text}' is not known")
        placeholder = f"held_{len(held)}_"
        held[placeholder] = result
        text = text[:match.start()] + placeholder + text[match.end():]
    return _simple(text, lookup)


def _arguments(text):
    """Split a function's argument list at the commas outside parentheses."""
    parts, depth, start = [], 0, 0
    for index, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "," and depth == 0:
            parts.append(text[start:index])
            start = index + 1
    return parts + [text[start:]]


@dataclasses.dataclass(frozen=True)
class _Spread:
    nominal: float
    sigma: float


def _spread(text, scope):
    """Nominal value and absolute sigma of an agauss() or gauss() expression.

    In ngspice, agauss(nominal, deviation, n) has the sigma deviation/n and
    gauss(nominal, deviation, n) the sigma nominal*deviation/n, and both give
    the nominal where n is zero (checked in ngspice 45 with 2000 instances).
    A bare parameter name is followed to its expression.
    """
    text = _strip(text)
    seen = set()
    while re.fullmatch(r"[a-z_]\w*", text) and text not in seen:
        seen.add(text)
        text = _strip(_expression(scope, text))
    match = _GAUSS.fullmatch(text)
    if match is None:
        raise kit.KitError(f"'{text}' is not an agauss() or gauss() draw")
    parts = _arguments(match.group(2))
    if len(parts) != 3:
        raise kit.KitError(f"'{text}' does not have three arguments")
    nominal, deviation, count = (_value(part, scope) for part in parts)
    if count == 0:
        return _Spread(nominal, 0.0)
    if match.group(1) == "gauss":
        deviation *= nominal
    return _Spread(nominal, abs(deviation / count))


def _expression(scope, name):
    while scope is not None:
        if name in scope.expressions:
            return scope.expressions[name]
        scope = scope.parent
    raise kit.KitError(f"unknown parameter '{name}'")


# kit subcircuits


class _KitDevice(NamedTuple):
    element: kit.Instance
    scope: kit.Scope
    model: kit.Model | None


def _top_params(lines, path):
    """The .param values of a file outside its subcircuits and sections."""
    params, depth = {}, 0
    for line in lines:
        fields = line.text.split()
        if fields[0] == ".subckt" or fields[0] == ".lib" and len(fields) == 2:
            depth += 1
        elif fields[0] in (".ends", ".endl"):
            depth -= 1
        elif fields[0] == ".param" and depth == 0:
            params.update(kit._split_param_line(line, path))
    return params


def _body(lines, name):
    start = next((index for index, line in enumerate(lines)
                  if line.text.split()[:2] == [".subckt", name]), None)
    if start is None:
        return None
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].text.split(None, 1)[0] == ".ends"), None)
    if end is None:
        raise kit.KitError(f"subcircuit {name} has no .ends")
    return lines[start:end]


def _branches(body, scope, path):
    """The lines of a subcircuit body that its .if, .elseif and .else lines select."""
    chosen = []
    # one entry per open .if: whether its enclosing branch is active and whether a branch was taken
    stack = []
    active = True
    for line in body:
        keyword, _, rest = line.text.partition(" ")
        if keyword == ".if":
            taken = active and bool(_value(rest, scope))
            stack.append((active, taken))
            active = taken
        elif keyword in (".elseif", ".else", ".endif"):
            if not stack:
                raise kit.KitError(f"{path}:{line.number}: {keyword} without .if")
            outer, taken = stack[-1]
            if keyword == ".endif":
                stack.pop()
                active = outer
            else:
                active = outer and not taken and (keyword == ".else" or bool(_value(rest, scope)))
                stack[-1] = (outer, taken or active)
        elif active:
            chosen.append(line)
    if stack:
        raise kit.KitError(f"{path}: .if without .endif")
    return chosen


def _kit_device(kind, values, folder=None):
    """The device line, its scope and model card of one kit subcircuit instance.

    The subcircuit is looked up in the files that the kind's mismatch section
    includes, with the .param values of the section and of those files, the
    defaults of the .subckt line and its .param lines, and `values` (SI units)
    on top. The .if structure of the subcircuit is followed with these values.
    """
    library, section_name, name, letter = KINDS[kind]
    folder = Path(folder) if folder is not None else kit.models_folder()
    section = kit.corner_section(folder, library, section_name)
    params = dict(section.params)
    found = None
    for include in section.includes:
        path = folder / include
        lines = kit._logical_lines(path)
        params.update(_top_params(lines, path))
        body = _body(lines, name)
        if body is not None and found is None:
            found = path, body
    if found is None:
        raise kit.KitError(f"subcircuit {name} not found in {', '.join(section.includes)}")
    path, body = found

    top = kit.Scope({}, "the simulator", values={"temper": 27.0})
    corner = kit.Scope(params, f"{section.where} and its files", parent=top)
    header = body[0].text
    first = kit._ASSIGNMENT.search(header)
    defaults = kit._assignments(header[first.start():], path, body[0]) if first else {}
    for line in body[1:]:
        if line.text.startswith(".param"):
            defaults.update(kit._split_param_line(line, path))
    where = f"subcircuit {name} in {path.name}"
    scope = kit.Scope(defaults, where, parent=corner, values=values)

    lines = _branches(body[1:], scope, path)
    models = {model.name: model for model in
              (kit._read_model(line, path) for line in lines if line.text.startswith(".model"))}
    elements = [kit._read_instance(line, path) for line in lines
                if line.text[0] == letter and not line.text.startswith(".")]
    if len(elements) != 1:
        raise kit.KitError(f"{where} selects {len(elements)} devices named {letter}..., not one")
    element = elements[0]
    return _KitDevice(element, scope, models.get(element.model))


@contextlib.contextmanager
def _reading(kind, figure):
    """Turn a failure to read one figure into a MismatchError naming the device kind and the figure."""
    try:
        yield
    except MismatchError:
        raise
    except (kit.KitError, ValueError, ArithmeticError) as error:
        raise MismatchError(f"{kind} {figure}: {error}") from None


def _instance_text(device, name):
    if name not in device.element.params:
        raise kit.KitError(f"device {device.element.name} has no parameter '{name}'")
    return device.element.params[name]


def _positive(kind, **sizes):
    for name, size in sizes.items():
        if not (isinstance(size, (int, float)) and not isinstance(size, bool) and math.isfinite(size) and size > 0):
            raise MismatchError(f"{kind}: {name} must be a positive number, not {size!r}")


# npn13G2


def npn_area_sigma(folder=None):
    """Relative sigma of the area factor that the npn13G2 subcircuit passes to its VBIC device.

    The kit draws qarea once for each subcircuit instance, whatever its Nx or m.
    """
    with _reading("npn13G2", "qarea"):
        device = _kit_device("npn13G2", {}, folder)
        draw = _spread(_instance_text(device, "area"), device.scope)
        return draw.sigma / draw.nominal


def npn_vbe_sigma(nf, temp_c, folder=None):
    """VBE offset in V per sigma of the npn13G2 area factor, at equal collector current.

    The area scales the VBIC saturation current, so the junction voltage moves by
    nf*VT*ln(area). The small-signal form nf*VT*sigma is returned. The drops in
    re and rb, which scale as 1/area, the area scaling of ikf and rth are left
    out. For a diode-connected Nx = 1 device over 2000 draws in ngspice 45 the
    sigma of VBE was 2.73 mV at 10 uA and 5.69 mV at 1 mA, against 2.63 mV
    from this function with the card's nf at 27 C.
    """
    return nf * kit.BOLTZMANN_OVER_CHARGE * (temp_c + kit.ZERO_CELSIUS) * npn_area_sigma(folder)


# rppd


def rppd_sigma(w_um, l_um, folder=None):
    """Relative sigma of the two-terminal resistance of one rppd of drawn width and length in um.

    The rppd subcircuit hands r3_cmc the width w + 0.006 um (its weff) and the
    length l (its leff with b = 0), and r3_cmc with sw_mman = 1 shifts, per
    standard deviation nsmm_*:
    rsh by the factor exp(0.01*smm_rsh/sqrt(m*len*wid)),
    the effective width by smm_w/sqrt(m*len) um,
    the effective length by smm_l/sqrt(m*wid) um.
    With sw_mmgeo = 0 (the r3_cmc default, not set by the card) len and wid
    are the lengths handed to r3_cmc, which then adds xw (and nwxw) to the width
    and xl (and xlw) to the length. The three terms are added in root-sum-square
    and scaled by the body's share of the resistance, because the contacts
    (rc = rzspec/w per end) do not vary. The share is taken at the typical sheet
    resistance and 27 C, without the bias and self-heating terms of r3_cmc.

    The kit draws each nsmm_* as gauss(1, 1, 1), with a mean of 1, so every
    instance is shifted by one sigma on average. That shift is common to all
    instances of one size and cancels in a matched pair of them.

    For 10000 rppd of 4 um by 0.9 um in ngspice 45 (res_typ_mismatch), the
    sigma of the resistance was 0.775 % of the nominal, against 0.770 % from
    this function.
    """
    _positive("rppd", w_um=w_um, l_um=l_um)
    with _reading("rppd", "subcircuit"):
        device = _kit_device("rppd", {"w": w_um * 1e-6, "l": l_um * 1e-6}, folder)
        element, scope, model = device
    if model is None:
        raise MismatchError(f"rppd {element.model}: the model card of device {element.name} is not found")

    def card(name):
        with _reading("rppd", name):
            return kit.model_value(model, scope, name, R3_CMC_DEFAULTS.get(name))

    def given(name, default=None):
        with _reading("rppd", name):
            return kit.instance_value(element, scope, name, default)

    def deviations(name):
        with _reading("rppd", name):
            return _spread(_instance_text(device, name), scope).sigma

    if given("sw_mman", 0.0) != 1:
        raise MismatchError(f"rppd sw_mman: device {element.name} does not switch on mismatch analysis")
    width = given("w") * 1e6
    length = given("l") * 1e6
    multiplier = given("m", 1.0)
    ends = [end for end in (given("c1", 0.0), given("c2", 0.0)) if end > 0]
    weff = width + card("xw") + card("nwxw") / width
    leff = length + 0.5 * len(ends) * (card("xl") + card("xlw") / width)
    wid, span = (weff, leff) if card("sw_mmgeo") else (width, length)

    sheet = 0.01 * card("smm_rsh") * deviations("nsmm_rsh") / math.sqrt(multiplier * span * wid)
    narrow = card("smm_w") * deviations("nsmm_w") / math.sqrt(multiplier * span) / weff
    short = card("smm_l") * deviations("nsmm_l") / math.sqrt(multiplier * wid) / leff
    body = card("rsh") * leff / weff
    contacts = sum((card("rc") + card("rcw") / width) / end for end in ends)
    return math.sqrt(sheet ** 2 + narrow ** 2 + short ** 2) * body / (body + contacts)


# cap_cmim


def cmim_sigma(w_um, l_um, folder=None):
    """Relative sigma of the capacitance of one cap_cmim of plate width and length in um.

    The subcircuit multiplies its capacitor by scale = 1 + (cap_carea_mm - 1)/sqrt(l*w*1e12)
    and the ngspice capacitor multiplies its whole capacitance, sidewall (CJSW)
    term included, by scale (captemp.c, checked in ngspice 45), so the relative
    sigma of scale is that of the capacitance. The 55 mohm series resistor does not vary.
    """
    _positive("cmim", w_um=w_um, l_um=l_um)
    with _reading("cmim", "cap_carea_mm"):
        device = _kit_device("cmim", {"w": w_um * 1e-6, "l": l_um * 1e-6}, folder)
        draw = _spread("cap_carea_mm", device.scope)
        scale = _instance_text(device, "scale")

        def scaled(area):
            return _value(scale, kit.Scope({}, device.scope.where, device.scope, {"cap_carea_mm": area}))

        nominal = scaled(draw.nominal)
        return abs(scaled(draw.nominal + draw.sigma) - nominal) / nominal


# HV MOS


@dataclasses.dataclass(frozen=True)
class MosSigma:
    vth_v: float
    current_factor: float


def hv_mos_sigma(kind, w_um, l_um, ng, m, folder=None):
    """Sigma of the threshold in V and relative sigma of the current factor of sg13_hv_nmos or sg13_hv_pmos.

    `kind` is "nmos" or "pmos"; w_um is the total width. The delvto and factuo
    draws of the PSP device are read from the branch of the subcircuit's .if
    structure that applies (rfmode = 0, as = 0, ng odd or even), which scales
    them by 1/sqrt(m*l*w*1e12). The width and length draws (dw_mm and dl_mm,
    not scaled with area) are not included.
    """
    if kind not in ("nmos", "pmos"):
        raise MismatchError(f"HV MOS kind {kind!r} is not nmos or pmos")
    name = f"sg13_hv_{kind}"
    _positive(name, w_um=w_um, l_um=l_um, ng=ng, m=m)
    with _reading(name, "subcircuit"):
        device = _kit_device(name, {"w": w_um * 1e-6, "l": l_um * 1e-6, "ng": float(ng), "m": float(m)}, folder)
    with _reading(name, "delvto"):
        threshold = _spread(_instance_text(device, "delvto"), device.scope).sigma
    with _reading(name, "factuo"):
        factor = _spread(_instance_text(device, "factuo"), device.scope)
    return MosSigma(threshold, factor.sigma / factor.nominal)


# devices of the design file


def device_sigma(kind, values, folder=None):
    """The kit's mismatch sigmas of one device of the design file.

    The kinds are npn13G2 ({nx, le, units}), rppd ({w, l, series}), cmim
    ({w, l}), sg13_hv_nmos and sg13_hv_pmos ({w, l, ng, m}), with sizes in um.
    An npn13G2 keeps the sigma of one draw at any units, because the cells place
    its units as m of one instance. An rppd of `series` equal parts in series
    has independent parts, so its sigma falls by sqrt(series).
    """
    required = {
        "npn13G2": ("nx",), "rppd": ("w", "l"), "cmim": ("w", "l"),
        "sg13_hv_nmos": ("w", "l", "ng", "m"), "sg13_hv_pmos": ("w", "l", "ng", "m"),
    }
    if kind not in required:
        raise MismatchError(f"device kind {kind!r} is not one of {', '.join(required)}")
    missing = [key for key in required[kind] if key not in values]
    if missing:
        raise MismatchError(f"{kind}: the device values lack {', '.join(missing)}")
    if kind == "npn13G2":
        _positive(kind, nx=values["nx"])
        return DeviceSigma(kind, {"area": npn_area_sigma(folder)})
    if kind == "rppd":
        series = values.get("series", 1)
        _positive(kind, series=series)
        return DeviceSigma(kind, {"resistance": rppd_sigma(values["w"], values["l"], folder) / math.sqrt(series)})
    if kind == "cmim":
        return DeviceSigma(kind, {"capacitance": cmim_sigma(values["w"], values["l"], folder)})
    mos = hv_mos_sigma(kind.rsplit("_", 1)[1], values["w"], values["l"], values["ng"], values["m"], folder)
    return DeviceSigma(kind, {"vth": mos.vth_v, "current_factor": mos.current_factor})


# statistics of the fin residue


def _phasors(phasors):
    try:
        items = np.array(list(phasors), dtype=complex)
    except (TypeError, ValueError):
        raise MismatchError("the phasors must be complex numbers") from None
    if items.ndim != 1 or items.size == 0:
        raise MismatchError("the phasor list is empty")
    if not np.all(np.isfinite(items)):
        raise MismatchError("a phasor is not finite")
    return items


def residue_rms(phasors):
    """RMS magnitude of the residue, sqrt(sum |p|^2)."""
    return float(np.sqrt(np.sum(np.abs(_phasors(phasors)) ** 2)))


def _axes(items):
    """Standard deviations along the major and minor axes of the residue."""
    parts = np.stack([items.real, items.imag])
    covariance = parts @ parts.T
    minor, major = np.clip(np.linalg.eigvalsh(covariance), 0.0, None)
    return math.sqrt(major), math.sqrt(minor)


def magnitude_cdf(v, major, minor):
    """P(|residue| < v) for a Gaussian residue with the axis sigmas major >= minor.

    The polar integral 1/(2 pi s1 s2) * integral of (1 - exp(-v^2 g/2))/g over theta,
    g = cos^2/s1^2 + sin^2/s2^2, is taken in the angle psi of the plane scaled
    to unit sigmas (tan theta = s2/s1 tan psi), where it reads
    1/(2 pi) * integral of 1 - exp(-v^2/(2 h^2)) over psi, h^2 = s1^2 cos^2 + s2^2 sin^2.
    That integrand stays smooth as s2 falls. It is summed by the midpoint rule
    over a quarter turn, with more points as v falls below s1. Below FLAT_RATIO
    the half-normal form erf(v/(s1 sqrt 2)) is used.
    """
    if v <= 0:
        return 0.0
    if minor <= FLAT_RATIO * major:
        return math.erf(v / (major * math.sqrt(2)))
    points = int(min(MAX_POINTS, max(MIN_POINTS, 64 * major / v)))
    psi = (np.arange(points) + 0.5) * (math.pi / 2 / points)
    h2 = (major * np.cos(psi)) ** 2 + (minor * np.sin(psi)) ** 2
    return float(np.mean(-np.expm1(-v * v / (2 * h2))))


def worst_of(phasors, samples=40, probability=0.5):
    """Residue magnitude that the largest of `samples` independent draws exceeds with `probability`.

    The residue is sum(p_i x_i) with independent standard normal x_i, a
    two-dimensional Gaussian. CDF(v)**samples = 1 - probability is solved by
    bisection on magnitude_cdf.
    """
    items = _phasors(phasors)
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 1:
        raise MismatchError(f"samples must be a whole number of at least 1, not {samples!r}")
    if not (isinstance(probability, (int, float)) and 0 < probability < 1):
        raise MismatchError(f"probability must lie between 0 and 1, not {probability!r}")
    major, minor = _axes(items)
    if major == 0:
        return 0.0
    target = math.exp(math.log1p(-probability) / samples)

    low, high = 0.0, major
    for _ in range(BISECTION_STEPS):
        if magnitude_cdf(high, major, minor) >= target:
            break
        low, high = high, 2 * high
    else:
        raise MismatchError(f"no magnitude found below {high:g} for {samples} samples at {probability}")
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        if magnitude_cdf(middle, major, minor) < target:
            low = middle
        else:
            high = middle
        if high - low <= 1e-12 * high:
            break
    return 0.5 * (low + high)


def hd1_dbc(second_amplitude, residue):
    """The 2 fin carrier over the fin residue in dBc, as the hd1 rows count it."""
    for name, amount in (("second_amplitude", second_amplitude), ("residue", residue)):
        if not (isinstance(amount, (int, float)) and math.isfinite(amount) and amount > 0):
            raise MismatchError(f"{name} must be a positive finite number, not {amount!r}")
    return 20 * math.log10(second_amplitude / residue)


# budget of doubler_core

# schematic names of the doubler_core devices by design key, as the template places them in a
# core without the DC block; core_devices gives them for either core
CORE_DEVICES = {
    "load": ("XRL1", "XRL2"),
    "load_cap": ("XCL1", "XCL2"),
    "highpass_cap": ("XCH1", "XCH2"),
    "highpass_resistor": ("XRH1", "XRH2"),
    "quad": ("XQ3", "XQ4", "XQ5", "XQ6"),
    "pair": ("XQ1", "XQ2"),
    "degeneration": ("XRD",),
    "degeneration_cap": ("XCD",),
    "tail": ("XQ7", "XQ8"),
    "tail_resistor": ("XRT1", "XRT2"),
}
BLOCKED_DEGENERATION = {"degeneration": ("XRD1", "XRD2"), "degeneration_cap": ("XCD1", "XCD2"),
                        "degeneration_bias": ("XRDM",)}
NPN_KEYS = ("quad", "pair", "tail")
CAP_KEYS = ("load_cap", "highpass_cap", "degeneration_cap")

# why a device with no first-order path leaves no fin at the output
NO_PATH = {
    "load": "carries no fin in the balanced cell",
    "load_cap": "carries no fin in the balanced cell",
    "highpass_cap": "carries no fin in the balanced cell",
    "highpass_resistor": "sets a DC level only",
    "degeneration": "in series in the one exchange path of the halves",
    "degeneration_cap": "in series in the one exchange path of the halves",
    "degeneration_bias": "holds a node that the differential signal leaves at rest",
}

BUDGET_SAMPLES = 40


@dataclasses.dataclass
class Contribution:
    device: str
    kind: str
    sigma: float
    moves: str
    phasor: complex


@dataclasses.dataclass
class Budget:
    """Fin residue at the core outputs for one sigma of each device, and its statistics.

    Amplitudes are differential peaks in V at the output follower bases.
    """
    contributions: list
    second: float
    samples: int

    @property
    def rms(self):
        return residue_rms([item.phasor for item in self.contributions])

    @property
    def worst(self):
        return worst_of([item.phasor for item in self.contributions], self.samples)

    @property
    def hd1_rms_dbc(self):
        return hd1_dbc(self.second, self.rms)

    @property
    def hd1_worst_dbc(self):
        return hd1_dbc(self.second, self.worst)


def core_devices(core):
    """Schematic names of the devices of `core` by design key."""
    if "degeneration_cap" in core:
        return {**CORE_DEVICES, **BLOCKED_DEGENERATION}
    return CORE_DEVICES


def core_kind(key):
    if key in NPN_KEYS:
        return "npn13G2"
    return "cmim" if key in CAP_KEYS else "rppd"


def scaled_card(card, area):
    """An npn13G2 card at `area` times its own area, as the VBIC area factor scales it.

    Saturation and base currents, IKF and the junction capacitances grow with the area;
    re, rb and rth fall with it.
    """
    grow = ("is_a", "is_tnom_a", "ibei_a", "ibei_tnom_a", "iben_a", "iben_tnom_a", "ikf_a", "ikf_tnom_a",
            "cje_f", "cjc_f", "cbeo_f", "cbco_f", "cjep_f", "cjcp_f")
    fall = ("re_ohm", "re_tnom_ohm", "rbx_ohm", "rbx_tnom_ohm", "rbi_ohm", "rbi_tnom_ohm", "rth_k_per_w")
    return dataclasses.replace(card, **{name: getattr(card, name) * area for name in grow},
                               **{name: getattr(card, name) / area for name in fall})


def vbe_offset(card, current, temp_c, area):
    """Lower VBE in V of a device at `area` times its area, at equal collector current, unheated."""
    return float(eq.vbe(current, card, temp_c) - eq.vbe(current, scaled_card(card, area), temp_c))


def core_budget(design, samples=BUDGET_SAMPLES, folder=None):
    """Fin residue that one sigma of each doubler_core device leaves at the core outputs, at tt and 5 GHz.

    The kit draws one factor for each instance (R24). An npn13G2 moves its VBE at its
    own current; a tail resistor moves its tail current. The quasi-static Gilbert cell of
    tuttle.chain turns each move into a fin current, and the load with the high-pass
    carries it to the follower bases. The cell is driven at the level chain's drive, and
    the load is taken as the schematic has it, without the wiring of the layout.
    """
    design = chain.schematic(design)
    core = design.values["doubler_core"]
    corner = next(corner for corner in spec_corners(design.spec) if corner.name == "tt")
    point = chain.operating(design, corner)
    fin = chain.CORE_BENCH_FIN
    bases = chain.base_network(design, point, fin)
    ring = chain.ring_voltages(design, point, fin, bases)
    lo, if_ = chain.base_drive(design, point, fin, ring, bases)
    transconductor = bases.transconductor
    pole = abs(transconductor.gm_at_freq / transconductor.gm_dc)
    drive = (abs(if_) * pole, abs(lo), float(np.angle(if_ / lo)))
    pair, quad, tail = (hbt(core[key]["nx"], corner) for key in ("pair", "quad", "tail"))
    pair_units, quad_units = core["pair"]["units"], core["quad"]["units"]
    cell = (drive[0], drive[1], drive[2], point.tail, chain.degeneration(core, corner, fin), pair, quad,
            pair_units, quad_units, corner.temp)
    blocked = "degeneration_cap" in core
    transfer = chain.output_stage(design, point, fin, 1.0, harmonic=1).transfer
    second = chain.levels(design, point, fin).mixer

    # tail current per volt of tail VBE offset and per relative change of its resistor
    resistor = rppd(core["tail_resistor"], corner)
    vt = float(eq.thermal_voltage(corner.temp))
    tail_loop = resistor + tail.re_ohm + tail.nf * vt / point.tail

    currents = {"quad": point.tail / 2 / quad_units, "pair": point.tail / pair_units, "tail": point.tail}
    contributions = []
    for key, names in core_devices(core).items():
        if key not in core:
            continue
        kind = core_kind(key)
        sigma = next(iter(device_sigma(kind, core[key], folder).sigmas.values()))
        for index, name in enumerate(names):
            offsets = chain.Offsets()
            if kind == "npn13G2":
                card = {"quad": quad, "pair": pair, "tail": tail}[key]
                offset = vbe_offset(card, currents[key], corner.temp, 1 + sigma)
                moves = f"VBE {offset * 1e3:.2f} mV"
                if key == "tail":
                    shift = offset / tail_loop
                    offsets = chain.Offsets(tails=tuple(shift if k == index else 0.0 for k in range(2)))
                    moves += f", tail {shift * 1e6:.2f} uA"
                elif key == "pair":
                    offsets = chain.Offsets(pair=tuple(offset if k == index else 0.0 for k in range(2)))
                else:
                    offsets = chain.Offsets(quad=tuple(offset if k == index else 0.0 for k in range(4)))
            elif key == "tail_resistor":
                shift = -point.tail * sigma * resistor / tail_loop
                offsets = chain.Offsets(tails=tuple(shift if k == index else 0.0 for k in range(2)))
                moves = f"tail {shift * 1e6:.2f} uA"
            else:
                contributions.append(Contribution(name, kind, sigma, NO_PATH[key], 0j))
                continue
            first, _ = chain.gilbert_currents(*cell, offsets=offsets, blocked=blocked)
            contributions.append(Contribution(name, kind, sigma, moves, complex(first * transfer)))
    return Budget(contributions, second, samples)


# second methods: a simulation for each device at +1 sigma, and drawn samples

BENCH_STOP_PERIODS = 52
BENCH_POINTS = 64
BENCH_VECTORS = ["v(outp)", "v(outn)", "i(vcc)"]
CORE_INCLUDE = ".include ../cells/doubler_core.spice"


def bench_body(design, core_text):
    """The core testbench rendered for `design`, with `core_text` in place of the cell and no control block."""
    text = netlist.render("core_tran", chain.bench_values(design), "design", "sp")
    if CORE_INCLUDE not in text or ".control" not in text:
        raise MismatchError("the core testbench template has no cell include or no control block")
    lines = text.split("\n", 1)[1]
    lines = lines[:lines.index(".control")]
    return lines.replace(CORE_INCLUDE, core_text.strip())


def perturbed(core_text, name, kind, change):
    """The doubler_core netlist with device `name` moved by `change` ohm or farad, in series or in parallel."""
    pattern = re.compile(rf"^{re.escape(name)} (\S+) (\S+) (.*)$", re.M)
    found = pattern.search(core_text)
    if found is None:
        raise MismatchError(f"doubler_core has no device {name}")
    plus, minus, rest = found.groups()
    if kind == "rppd":
        inner = f"{minus}_MM_{name}"
        lines = f"{name} {plus} {inner} {rest}\nR_MM_{name} {inner} {minus} {change:.6g}"
    elif kind == "cmim":
        lines = f"{found.group(0)}\nC_MM_{name} {plus} {minus} {change:.6g}"
    else:
        raise MismatchError(f"{name}: a {kind} is moved by an alter line, not in the netlist")
    return core_text[:found.start()] + lines + core_text[found.end():]


def bench_run(name, folder, body, seed=1, setup=(), mismatch=False):
    """One run of the core testbench at tt, bounded by its stop time and step."""
    period = 1 / chain.CORE_BENCH_FIN
    return ngspice.Run(name, Path(folder) / name, body, ngspice.corners()["tt"], BENCH_STOP_PERIODS * period,
                       period / BENCH_POINTS, list(BENCH_VECTORS), seed=seed, setup=list(setup), mismatch=mismatch)


def bench_tones(runs, workers):
    """The fin and 2 fin phasors of the outputs of each run, by name; a failed or unsettled run is an error."""
    tones = {}
    for run, result in zip(runs, ngspice.simulate_all(runs, workers)):
        if isinstance(result, Exception):
            raise MismatchError(f"the run of {run.name} failed: {result}")
        try:
            settled = measure.settled_tones(result.times, result["v(outp)"] - result["v(outn)"],
                                            chain.CORE_BENCH_FIN, measure.WINDOW_PERIODS, (1, 2))
        except measure.MeasureError as error:
            raise MismatchError(f"the run of {run.name} cannot be read: {error}") from None
        tones[run.name] = settled.tones
    return tones


def device_runs(design, folder, core_text, budget, workers=None):
    """Fin residue phasor of one simulation for each device at +1 sigma, less the nominal run's, at tt.

    Returns {device: phasor} in V at the core outputs and the nominal 2 fin amplitude.
    A run that fails raises MismatchError.
    """
    core = design.values["doubler_core"]
    corner = next(corner for corner in spec_corners(design.spec) if corner.name == "tt")
    runs = [bench_run("nominal", folder, bench_body(design, core_text))]
    keys = {name: key for key, names in core_devices(core).items() for name in names}
    for item in budget.contributions:
        values = core[keys[item.device]]
        if item.kind == "npn13G2":
            text, setup = core_text, [f"alter @q.xdut.{item.device.lower()}.qnpn13g2[area] = {1 + item.sigma:.6g}"]
        elif item.kind == "rppd":
            text, setup = perturbed(core_text, item.device, "rppd", item.sigma * rppd(values, corner)), []
        else:
            text, setup = perturbed(core_text, item.device, "cmim", item.sigma * cmim(values, corner)), []
        runs.append(bench_run(item.device, folder, bench_body(design, text), setup=setup))
    tones = bench_tones(runs, workers)
    nominal = tones.pop("nominal")
    return {name: complex(tone[1] - nominal[1]) for name, tone in tones.items()}, abs(nominal[2])


def sample_runs(design, folder, core_text, samples=BUDGET_SAMPLES, workers=None, first_seed=1):
    """hd1 in dBc, 2 fin and fin amplitudes of `samples` runs with every device drawn, seeds from `first_seed`."""
    body = bench_body(design, core_text)
    runs = [bench_run(f"sample_{seed}", folder, body, seed=seed, mismatch=True)
            for seed in range(first_seed, first_seed + samples)]
    tones = bench_tones(runs, workers)
    return [(hd1_dbc(abs(tones[run.name][2]), abs(tones[run.name][1])), abs(tones[run.name][2]),
             abs(tones[run.name][1])) for run in runs]


# study of the levers

THESIS = {"choices.tail_current_ma": 4.0, "choices.degeneration_span_v": 0.35, "choices.load_pole_ghz": 20.0}


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    about: str
    changes: dict
    variant: dict
    common_tail: bool = False


VARIANTS = (
    Variant("thesis", "thesis choices (4 mA tails of Nx 2, 0.35 V span, 20 GHz load pole), no block, no high-pass",
            THESIS, {"highpass": False, "block": False, "tail_nx": 2}),
    Variant("thesis_highpass", "thesis choices with the fin high-pass", THESIS, {"block": False, "tail_nx": 2}),
    Variant("chosen", "the chosen core", {}, {}),
    Variant("highpass_20ghz", "the chosen core with the corner of the fin high-pass at 20 GHz",
            {"choices.highpass_ghz": 20.0}, {}),
    Variant("no_highpass", "the chosen core without the fin high-pass", {}, {"highpass": False}),
    Variant("no_block", "the chosen core without the DC block", {}, {"block": False}),
    Variant("common_tail", "the chosen core without the block, one tail of twice the size for both halves and "
            "RD split around it", {}, {"block": False}, common_tail=True),
    Variant("quad_small", "the chosen core with quad devices of one Nx 1 unit", {},
            {"quad": {"nx": 1, "le": 0.9, "units": 1, "dummies": 4}}),
    Variant("quad_large", "the chosen core with quad devices of two Nx 2 units, and the LO target 0.1 dB lower "
            "because the ATE cannot reach -3.6 dBm at their load", {"lo.level_dbm": -3.7},
            {"quad": {"nx": 2, "le": 0.9, "units": 2, "dummies": 4}}),
)


def common_tail(core_text, core, corner):
    """The core netlist with one tail, of both tails' size and half their resistor, and RD split around it."""
    half_rd = resistor(rppd(core["degeneration"], corner) / 2, NARROW)
    half_rt = resistor(rppd(core["tail_resistor"], corner) / 2, MEDIUM)
    tail = core["tail"]
    lines = [line for line in core_text.splitlines() if not line.startswith(("XQ7 ", "XQ8 ", "XRT1 ", "XRT2 ", "XRD "))]
    if len(lines) != len(core_text.splitlines()) - 5:
        raise MismatchError("doubler_core lacks a tail, a tail resistor or RD to rearrange")
    added = [
        f"XRD1 E1 TC VSS rppd w={half_rd['w']:g}e-6 l={half_rd['l']:g}e-6",
        f"XRD2 E2 TC VSS rppd w={half_rd['w']:g}e-6 l={half_rd['l']:g}e-6",
        f"XQ7 TC VTAIL T1 VSS npn13G2 Nx={tail['nx']} le={tail['le']:g}e-6 we=0.07e-6 m=2",
        f"XRT1 T1 VSS VSS rppd w={half_rt['w']:g}e-6 l={half_rt['l']:g}e-6",
    ]
    end = lines.index(".ends doubler_core")
    return "\n".join(lines[:end] + added + [""] + lines[end:]) + "\n"


@dataclasses.dataclass
class StudyRow:
    variant: Variant
    note: str
    predicted_hd1: float
    worst_hd1: float
    median_hd1: float
    weakest: str
    mixer_predicted: float
    mixer_simulated: float
    idd_predicted: float
    idd_simulated: float
    vce_predicted: float
    vce_simulated: float
    vbc_predicted: float
    vbc_simulated: float


def size_variant(spec, item):
    """The sized design of a variant, with margins where the sizer accepts it and without them otherwise."""
    changed = {**spec, **item.changes}
    try:
        return size.size(changed, variant=item.variant), ""
    except Refused as refusal:
        note = f"sized without margins, refused with them on {refusal}"
    try:
        return size.size(changed, margins=False, variant=item.variant), note
    except Refused as refusal:
        return None, f"refused by the sizer on {refusal}"


def study_variant(spec, item, folder, workers=None, samples=BUDGET_SAMPLES):
    design, note = size_variant(spec, item)
    if design is None:
        return StudyRow(item, note, *([math.nan] * 3), "", *([math.nan] * 8))
    folder = Path(folder) / item.name
    tt = next(corner for corner in spec_corners(design.spec) if corner.name == "tt")
    core_text = netlist.render("doubler_core", design.values, item.name)
    predicted = math.nan
    if item.common_tail:
        core_text = common_tail(core_text, design.values["doubler_core"], tt)
    else:
        predicted = core_budget(design, samples).hd1_worst_dbc
    figures = sample_runs(design, folder / "samples", core_text, samples, workers)
    hd1 = sorted(figure[0] for figure in figures)

    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for cell in netlist.CELLS:
        text = core_text if cell == "doubler_core" else netlist.render(cell, design.values, item.name)
        (cells / f"{cell}.spice").write_text(text)
    points = check.check_designs([(design, cells, folder / "check")], workers)[0]
    failed = [point for point in points if point.simulated is None]
    if failed:
        raise MismatchError(f"{item.name}: the run at {failed[0].corner}, {failed[0].fin / 1e9:g} GHz failed: "
                            f"{failed[0].error}")
    weakest = min(points, key=lambda point: point.predicted["mixer_vpp"])
    headroom = [row for corner in spec_corners(design.spec) for row in chain.headroom(chain.schematic(design), corner)]
    return StudyRow(
        item, note, predicted, hd1[0], hd1[len(hd1) // 2], f"{weakest.corner}, {weakest.fin / 1e9:g} GHz",
        weakest.predicted["mixer_vpp"], weakest.simulated["mixer_vpp"],
        max(point.predicted["idd_ma"] for point in points), max(point.simulated["idd_ma"] for point in points),
        max(row.vce for row in headroom), max(point.simulated["vce_max_v"] for point in points),
        max(row.vbc for row in headroom), max(point.simulated["vbc_max_v"] for point in points),
    )


def study_lines(rows):
    def number(value, digits, missing="not simulated"):
        return missing if not math.isfinite(value) else f"{value:.{digits}f}"

    lines = ["| variant | hd1 worst of 40 dBc, predicted | simulated | median | weakest point | "
             "2 fin at the followers mVpp, predicted | simulated | idd mA, predicted | simulated | "
             "VCE V, predicted | simulated | VBC V, predicted | simulated |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = [number(row.predicted_hd1, 1, "not predicted"), number(row.worst_hd1, 1), number(row.median_hd1, 1),
                 row.weakest or "none", number(row.mixer_predicted, 1), number(row.mixer_simulated, 1),
                 number(row.idd_predicted, 2), number(row.idd_simulated, 2), number(row.vce_predicted, 3),
                 number(row.vce_simulated, 3), number(row.vbc_predicted, 3), number(row.vbc_simulated, 3)]
        lines.append(f"| {row.variant.name} | " + " | ".join(cells) + " |")
    lines.append("")
    lines += [f"- {row.variant.name}: {row.variant.about}" + (f"; {row.note}" if row.note else "") for row in rows]
    return lines


# command

def budget_lines(budget, simulated=None):
    header = "| device | kind | sigma % | one sigma moves | fin mVpp, budget |"
    rule = "|---|---|---|---|---|"
    if simulated is not None:
        header += " fin mVpp, one run at +1 sigma |"
        rule += "---|"
    lines = [header, rule]
    for item in budget.contributions:
        line = (f"| {item.device} | {item.kind} | {item.sigma * 100:.3f} | {item.moves} | "
                f"{2e3 * abs(item.phasor):.3f} |")
        if simulated is not None:
            line += f" {2e3 * abs(simulated[item.device]):.3f} |"
        lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tuttle mismatch",
                                     description="fin residue budget of doubler_core under the kit's mismatch")
    parser.add_argument("spec", nargs="?", default=SPEC)
    parser.add_argument("--simulate", action="store_true",
                        help="compare with one run for each device at +1 sigma and with 40 drawn samples")
    parser.add_argument("--study", action="store_true", help="size and simulate the variants of the core")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--folder", default="build/mismatch")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        spec = load_spec(project_path(args.spec))
        design = size.size(spec)
        budget = core_budget(design)
        folder = project_path(args.folder)
        simulated = None
        lines = []
        if args.simulate:
            core_text = netlist.render("doubler_core", design.values, args.spec)
            simulated, second = device_runs(design, folder / "devices", core_text, budget, args.jobs)
            figures = sample_runs(design, folder / "samples", core_text, BUDGET_SAMPLES, args.jobs)
            worst = min(figures, key=lambda figure: figure[0])
            lines += [
                "",
                f"2 fin at the core outputs: {2e3 * budget.second:.1f} mVpp predicted, {2e3 * second:.1f} mVpp simulated",
                f"worst of {BUDGET_SAMPLES} from the budget: {2e3 * budget.worst:.2f} mVpp, hd1 {budget.hd1_worst_dbc:.1f} dBc",
                f"worst of {BUDGET_SAMPLES} from the runs at +1 sigma: "
                f"{2e3 * worst_of(list(simulated.values())):.2f} mVpp, "
                f"hd1 {hd1_dbc(second, worst_of(list(simulated.values()))):.1f} dBc",
                f"worst of {BUDGET_SAMPLES} drawn samples (seeds 1 to {BUDGET_SAMPLES}): {2e3 * worst[2]:.2f} mVpp, "
                f"hd1 {worst[0]:.1f} dBc",
            ]
        print("\n".join(budget_lines(budget, simulated)))
        print(f"\nrms {2e3 * budget.rms:.2f} mVpp, hd1 {budget.hd1_rms_dbc:.1f} dBc; median of the worst of "
              f"{budget.samples} samples {2e3 * budget.worst:.2f} mVpp, hd1 {budget.hd1_worst_dbc:.1f} dBc, "
              f"against {2e3 * budget.second:.1f} mVpp of 2 fin")
        if lines:
            print("\n".join(lines))
        if args.study:
            rows = [study_variant(spec, item, folder / "study", args.jobs) for item in VARIANTS]
            print("\n" + "\n".join(study_lines(rows)))
    except (SpecError, MismatchError) as error:
        print(f"tuttle mismatch: {error}", file=sys.stderr)
        return 2
    except (Refused, ModelError, ngspice.NgspiceError) as error:
        print(f"tuttle mismatch: {error}", file=sys.stderr)
        return 1
    print(f"\n{time.time() - start:.0f} s")
    return 0

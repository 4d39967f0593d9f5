import ast
import dataclasses
import functools
import math
import operator
import os
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

KIT = "ihp-sg13g2"
MODEL_FOLDER = Path(KIT, "libs.tech", "ngspice", "models")
KIT_CORNERS = ("typ", "bcs", "wcs")

HBT_CORNER_LIBRARY = "cornerHBT.lib"
RES_CORNER_LIBRARY = "cornerRES.lib"
CAP_CORNER_LIBRARY = "cornerCAP.lib"


# exact SI values
ZERO_CELSIUS = 273.15
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19

# Defaults of the r3_cmc Verilog-A code in the kit (r3_cmc.va), applied only
# where the rppd card leaves the parameter out.
R3_CMC_DEFAULTS = {
    "tnom": 27.0,
    "xl": 0.0,
    "xlw": 0.0,
    "nwxw": 0.0,
    "rcw": 0.0,
    "tc1": 0.0,
    "tc2": 0.0,
    "tc1rc": 0.0,
    "tc2rc": 0.0,
}


class KitError(ValueError):
    """A model file, section or parameter of the kit that cannot be read."""


# expressions


_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
_NUMBER = re.compile(
    r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*"
)
_IDENTIFIER = re.compile(r"(?<![\w.])([a-z_][a-z0-9_]*)")
_OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.Pow: operator.pow,
}
_SIGNS = {ast.UAdd: operator.pos, ast.USub: operator.neg}
_COMPARISONS = {
    ast.Lt: operator.lt, ast.LtE: operator.le, ast.Gt: operator.gt,
    ast.GtE: operator.ge, ast.Eq: operator.eq, ast.NotEq: operator.ne,
}
_NODES = (
    ast.Expression, ast.BinOp, ast.UnaryOp, ast.Compare, ast.Name, ast.Load,
    *_OPERATORS, *_SIGNS, *_COMPARISONS,
)


def _number(match):
    value = float(match.group(1)) * _SCALE.get(match.group(2), 1.0)
    return repr(value)


def spice_number(text):
    """The value of one SPICE number with an optional sign and scale suffix, such as -0.9u or 5meg."""
    text = text.strip().lower()
    sign = -1.0 if text.startswith("-") else 1.0
    match = _NUMBER.fullmatch(text.lstrip("+-"))
    if match is None or text[:1] in "+-" and text[1:2] in "+-":
        raise ValueError(f"{text!r} is not a number")
    return sign * float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


@functools.lru_cache(maxsize=None)
def parse_expression(text):
    """Parse a SPICE parameter expression into an ast tree.

    Numbers (with SPICE scale suffixes), parameter names, parentheses, the signs,
    + - * / ** and single comparisons are accepted. A comparison gives 1 or 0,
    as in ngspice, because the rppd subcircuit switches terms with (postsim>0).
    Names are not case sensitive.
    """
    source = text.strip().lower()
    if source.startswith(("'", "{")) and source.endswith(("'", "}")):
        source = source[1:-1]
    source = _NUMBER.sub(_number, source)
    source = _IDENTIFIER.sub(r"v_\1", source)
    try:
        tree = ast.parse(source.strip(), mode="eval")
    except SyntaxError:
        raise KitError(f"expression '{text}' cannot be parsed") from None
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant):
            allowed = isinstance(node.value, (int, float)) and not isinstance(node.value, bool)
        else:
            allowed = isinstance(node, _NODES)
        if isinstance(node, ast.Compare) and len(node.ops) != 1:
            allowed = False
        if not allowed:
            raise KitError(
                f"expression '{text}' contains {type(node).__name__}, which is not "
                "a number, a name, a comparison or one of + - * / **"
            )
    return tree


def evaluate(text, lookup):
    """Evaluate a parameter expression, with `lookup(name)` giving each name's value."""
    tree = parse_expression(text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id[2:])
        if isinstance(node, ast.UnaryOp):
            return _SIGNS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Compare):
            test = _COMPARISONS[type(node.ops[0])](walk(node.left), walk(node.comparators[0]))
            return np.where(test, 1.0, 0.0) if np.ndim(test) else float(test)
        return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise KitError(f"expression '{text}' divides by zero") from None


class Scope:
    """Parameters of one SPICE scope, evaluated on demand.

    A name is looked up in `values`, then in `expressions`, then in the parent
    scope, so an instance value overrides a subcircuit default.
    """

    def __init__(self, expressions, where, parent=None, values=None):
        self.expressions = dict(expressions)
        self.where = where
        self.parent = parent
        self.values = dict(values or {})
        self._pending = set()

    def __call__(self, name):
        if name in self.values:
            return self.values[name]
        if name in self.expressions:
            if name in self._pending:
                raise KitError(f"parameter '{name}' of {self.where} refers to itself")
            self._pending.add(name)
            try:
                value = self.evaluate(self.expressions[name], name)
            finally:
                self._pending.discard(name)
            self.values[name] = value
            return value
        if self.parent is None:
            raise KitError(f"unknown parameter '{name}' (looked up from {self.where})")
        return self.parent(name)

    def evaluate(self, text, name, where=None):
        try:
            return evaluate(text, self)
        except KitError as error:
            raise KitError(f"{where or self.where}, parameter '{name}': {error}") from None


# model files


_ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}=]+)")


def models_folder():
    """The kit's ngspice model folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's model files cannot be found")
    folder = Path(root) / MODEL_FOLDER
    if not folder.is_dir():
        raise KitError(f"model folder {folder} does not exist (from PDK_ROOT={root})")
    return folder


class Line(NamedTuple):
    number: int
    text: str


def _logical_lines(path):
    """The lines of a SPICE file, lower case, with continuations joined and comments removed."""
    try:
        raw = path.read_text(encoding="latin-1")
    except FileNotFoundError:
        raise KitError(f"model file {path} does not exist") from None
    lines = []
    for number, text in enumerate(raw.splitlines(), 1):
        text = text.split(";", 1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise KitError(f"{path}:{number}: continuation line without a line to continue")
            previous = lines[-1]
            lines[-1] = Line(previous.number, previous.text + " " + text[1:].strip())
        else:
            lines.append(Line(number, text))
    return lines


def _assignments(text, path, line):
    """Split 'name=value ...' into a dict; anything else on the line is an error."""
    values = {}
    position = 0
    for match in _ASSIGNMENT.finditer(text):
        gap = text[position:match.start()].strip()
        if gap:
            raise KitError(f"{path}:{line.number}: cannot read '{gap}' in '{line.text}'")
        values[match.group(1)] = match.group(2)
        position = match.end()
    rest = text[position:].strip()
    if rest:
        raise KitError(f"{path}:{line.number}: cannot read '{rest}' in '{line.text}'")
    return values


class Section(NamedTuple):
    params: dict
    includes: tuple
    where: str


class Model(NamedTuple):
    name: str
    kind: str
    params: dict
    where: str


class Instance(NamedTuple):
    name: str
    model: str
    params: dict


class Subcircuit(NamedTuple):
    name: str
    params: dict
    models: dict
    instances: tuple
    where: str


class ModelFile(NamedTuple):
    sections: dict
    subcircuits: dict
    models: dict


def _split_param_line(line, path):
    return _assignments(line.text.split(None, 1)[1] if " " in line.text else "", path, line)


def _read_model(line, path):
    fields = line.text.replace("(", " ( ", 1).split(None, 3)
    if len(fields) < 3:
        raise KitError(f"{path}:{line.number}: model line without a name and type: '{line.text}'")
    name, kind = fields[1], fields[2]
    text = fields[3].strip() if len(fields) > 3 else ""
    if text.startswith("("):
        if not text.endswith(")"):
            raise KitError(f"{path}:{line.number}: unbalanced parentheses in '{line.text}'")
        text = text[1:-1]
    params = _assignments(text, path, line)
    return Model(name, kind, params, f"model {name} in {path.name}")


def _read_instance(line, path):
    first = _ASSIGNMENT.search(line.text)
    start = first.start() if first else len(line.text)
    tokens = line.text[:start].split()
    if len(tokens) < 2:
        raise KitError(f"{path}:{line.number}: cannot read the device line '{line.text}'")
    return Instance(tokens[0], tokens[-1], _assignments(line.text[start:], path, line))


@functools.lru_cache(maxsize=64)
def _read_model_file(path, stamp):
    sections = {}
    subcircuits = {}
    models = {}
    section = None
    subcircuit = None
    for line in _logical_lines(path):
        keyword = line.text.split(None, 1)[0]
        if keyword == ".lib" and section is None and len(line.text.split()) == 2:
            section = {"name": line.text.split()[1], "params": {}, "includes": []}
        elif keyword == ".endl":
            if section is None:
                raise KitError(f"{path}:{line.number}: .endl without .lib")
            sections[section["name"]] = Section(
                section["params"], tuple(section["includes"]),
                f"section {section['name']} of {path.name}",
            )
            section = None
        elif keyword == ".subckt":
            fields = line.text.split()
            if subcircuit is not None or len(fields) < 2:
                raise KitError(f"{path}:{line.number}: cannot read '{line.text}'")
            subcircuit = {"name": fields[1], "params": {}, "models": {}, "instances": []}
        elif keyword == ".ends":
            if subcircuit is None:
                raise KitError(f"{path}:{line.number}: .ends without .subckt")
            subcircuits[subcircuit["name"]] = Subcircuit(
                subcircuit["name"], subcircuit["params"], subcircuit["models"],
                tuple(subcircuit["instances"]),
                f"subcircuit {subcircuit['name']} in {path.name}",
            )
            subcircuit = None
        elif keyword == ".param":
            params = _split_param_line(line, path)
            if subcircuit is not None:
                subcircuit["params"].update(params)
            elif section is not None:
                section["params"].update(params)
        elif keyword == ".include":
            if section is not None:
                section["includes"].append(line.text.split(None, 1)[1].strip("'\" "))
        elif keyword == ".model":
            model = _read_model(line, path)
            (subcircuit["models"] if subcircuit is not None else models)[model.name] = model
        elif subcircuit is not None and keyword[0] in "qrnc":
            subcircuit["instances"].append(_read_instance(line, path))
        elif section is not None and subcircuit is None and not keyword.startswith("."):
            raise KitError(f"{path}:{line.number}: cannot read '{line.text}' in section {section['name']}")
    if section is not None:
        raise KitError(f"{path}: section {section['name']} has no .endl")
    if subcircuit is not None:
        raise KitError(f"{path}: subcircuit {subcircuit['name']} has no .ends")
    return ModelFile(sections, subcircuits, models)


def read_model_file(path):
    path = Path(path)
    try:
        stat = path.stat()
    except FileNotFoundError:
        raise KitError(f"model file {path} does not exist") from None
    return _read_model_file(path, (stat.st_mtime_ns, stat.st_size))


def corner_section(folder, library, name):
    """The .param values and includes of one .LIB section of a corner library."""
    sections = read_model_file(Path(folder) / library).sections
    if name not in sections:
        raise KitError(f"section {name} not found in {Path(folder) / library}")
    return sections[name]


def find_subcircuit(folder, includes, name):
    """The subcircuit `name` and the file holding it, from a section's includes."""
    for include in includes:
        path = Path(folder) / include
        content = read_model_file(path)
        if name in content.subcircuits:
            return content.subcircuits[name], content
    raise KitError(f"subcircuit {name} not found in {', '.join(includes) or 'no included file'}")


def device(folder, library, section_name, subcircuit_name, letter, instance_values, temp_c):
    """The first device of a kit subcircuit whose name starts with `letter`.

    Returns (device line, subcircuit scope, model card). The scope holds the
    subcircuit parameters with `instance_values` set, above the corner section's
    .param values and the simulator's temper.
    """
    section = corner_section(folder, library, section_name)
    subcircuit, content = find_subcircuit(folder, section.includes, subcircuit_name)
    top = Scope({}, "the simulator", values={"temper": temp_c})
    corner = Scope(section.params, section.where, parent=top)
    inner = Scope(subcircuit.params, subcircuit.where, parent=corner, values=instance_values)
    element = next((item for item in subcircuit.instances if item.name.startswith(letter)), None)
    if element is None:
        raise KitError(f"{subcircuit.where} holds no device named {letter}...")
    model = subcircuit.models.get(element.model) or content.models.get(element.model)
    if model is None:
        raise KitError(f"model {element.model} of {subcircuit.where} not found")
    return element, inner, model


def model_value(model, scope, name, default=None):
    if name not in model.params:
        if default is not None:
            return default
        raise KitError(f"parameter '{name}' missing from {model.where}")
    return scope.evaluate(model.params[name], name, model.where)


def instance_value(element, scope, name, default=None):
    if name not in element.params:
        if default is not None:
            return default
        raise KitError(f"parameter '{name}' missing from device {element.name}")
    return scope.evaluate(element.params[name], name, f"device {element.name}")


def _check_corner(corner):
    if corner not in KIT_CORNERS:
        raise KitError(f"kit corner '{corner}' is not one of {', '.join(KIT_CORNERS)}")


# npn13G2


@dataclasses.dataclass(frozen=True)
class Hbt:
    """npn13G2 values at one corner, size and temperature.

    The temperature-dependent fields (is_a, nf, ibei_a, iben_a, ikf_a, re_ohm,
    rbx_ohm, rbi_ohm, tf_s) hold their values at temp_c. The card's values at
    its tnom are kept in the *_tnom fields.
    """

    corner: str
    nx: float
    temp_c: float
    models: str
    tnom_c: float
    is_a: float
    nf: float
    ikf_a: float
    re_ohm: float
    rbx_ohm: float
    rbi_ohm: float
    cje_f: float
    pe_v: float
    me: float
    fc: float
    cjc_f: float
    cbeo_f: float
    cbco_f: float
    cjep_f: float
    cjcp_f: float
    tf_s: float
    rth_k_per_w: float
    vef_v: float
    ver_v: float
    ibei_a: float
    nei: float
    iben_a: float
    nen: float
    vce_max_v: float
    is_tnom_a: float
    nf_tnom: float
    ibei_tnom_a: float
    iben_tnom_a: float
    ikf_tnom_a: float
    re_tnom_ohm: float
    rbx_tnom_ohm: float
    rbi_tnom_ohm: float

    def at(self, temp_c):
        """The same device at another temperature (a float or a numpy array)."""
        return _hbt(self.models, self.corner, self.nx, temp_c)


def hbt(corner="typ", nx=1, temp_c=27.0):
    """npn13G2 parameters from the kit's model card.

    Every value is evaluated from the expressions of the npn13G2 model card in
    sg13g2_hbt_mod.lib, with Nx and the corner's vbic_* factors of the hbt_<corner>
    section of cornerHBT.lib. The VBIC temperature rules of the ngspice model
    are applied from the card's tnom to temp_c plus the card's dtemp:
    is(T) = is*(rT**xis*exp(-ea*(1 - rT)/VT))**(1/nf), nf(T) = nf*(1 + tnf*dT),
    ibei(T) = ibei*(rT**xii*exp(-eaie*(1 - rT)/VT))**(1/nei), the same for iben
    with xin, eane and nen, re(T) = re*rT**xre, rbx and rbi with xrb, and
    ikf(T) = ikf*rT**xikf, with rT = T/Tnom in kelvin, dT = T - Tnom and VT at
    T. Where the card leaves out xikf, xrbx or xrbi, the ngspice defaults (0, xrb
    and xrb) apply. tf follows the card's own temper expression. The junction
    capacitances are the card's zero-bias values.
    """
    folder = str(models_folder())
    if np.ndim(temp_c) == 0:
        return _hbt_cached(folder, corner, float(nx), float(temp_c))
    return _hbt(folder, corner, float(nx), np.asarray(temp_c, dtype=float))


@functools.lru_cache(maxsize=4096)
def _hbt_cached(folder, corner, nx, temp_c):
    return _hbt(folder, corner, nx, temp_c)


def _hbt(folder, corner, nx, temp_c):
    _check_corner(corner)
    if not nx > 0:
        raise KitError(f"Nx must be positive, not {nx}")
    element, scope, model = device(
        folder, HBT_CORNER_LIBRARY, f"hbt_{corner}", "npn13g2", "q", {"nx": nx}, temp_c
    )

    def card(name, default=None):
        return model_value(model, scope, name, default)

    dtemp = instance_value(element, scope, "dtemp", 0.0)
    tnom = card("tnom")
    kelvin = temp_c + dtemp + ZERO_CELSIUS
    ratio = kelvin / (tnom + ZERO_CELSIUS)
    rise = kelvin - (tnom + ZERO_CELSIUS)
    thermal = BOLTZMANN_OVER_CHARGE * kelvin

    def saturation(current, exponent, energy, emission):
        return current * (ratio ** exponent * np.exp(-energy * (1 - ratio) / thermal)) ** (1 / emission)

    nominal = {
        "is": card("is"), "nf": card("nf"), "ibei": card("ibei"), "nei": card("nei"),
        "iben": card("iben"), "nen": card("nen"), "ikf": card("ikf"), "re": card("re"),
        "rbx": card("rbx"), "rbi": card("rbi"),
    }
    xrb = card("xrb")
    return Hbt(
        corner=corner,
        nx=nx,
        temp_c=temp_c,
        models=folder,
        tnom_c=tnom,
        is_a=saturation(nominal["is"], card("xis"), card("ea"), nominal["nf"]),
        nf=nominal["nf"] * (1 + card("tnf") * rise),
        ikf_a=nominal["ikf"] * ratio ** card("xikf", 0.0),
        re_ohm=nominal["re"] * ratio ** card("xre"),
        rbx_ohm=nominal["rbx"] * ratio ** card("xrbx", xrb),
        rbi_ohm=nominal["rbi"] * ratio ** card("xrbi", xrb),
        cje_f=card("cje"),
        pe_v=card("pe"),
        me=card("me"),
        fc=card("fc"),
        cjc_f=card("cjc"),
        cbeo_f=card("cbeo"),
        cbco_f=card("cbco"),
        cjep_f=card("cjep", 0.0),
        cjcp_f=card("cjcp", 0.0),
        tf_s=card("tf"),
        rth_k_per_w=card("rth"),
        vef_v=card("vef"),
        ver_v=card("ver"),
        ibei_a=saturation(nominal["ibei"], card("xii"), card("eaie"), nominal["nei"]),
        nei=nominal["nei"],
        iben_a=saturation(nominal["iben"], card("xin"), card("eane"), nominal["nen"]),
        nen=nominal["nen"],
        vce_max_v=card("vce_max"),
        is_tnom_a=nominal["is"],
        nf_tnom=nominal["nf"],
        ibei_tnom_a=nominal["ibei"],
        iben_tnom_a=nominal["iben"],
        ikf_tnom_a=nominal["ikf"],
        re_tnom_ohm=nominal["re"],
        rbx_tnom_ohm=nominal["rbx"],
        rbi_tnom_ohm=nominal["rbi"],
    )


# rppd


class RppdTerms(NamedTuple):
    body_ohm_per_um: float
    contact_ohm: float


@functools.lru_cache(maxsize=4096)
def _rppd_terms(folder, corner, w_um, temp_c):
    """Body resistance per um of drawn length and the end resistance of one rppd.

    The kit's r3_cmc model gives at zero bias
    R = (rsh*leff/weff*(1 + tc1*dT + tc2*dT**2)
         + (rc/c1 + rc/c2)*(1 + tc1rc*dT + tc2rc*dT**2))/m
    with leff = L + xl and weff = W + xw in um, where L, W, c1, c2, m and the
    card's rc come from the rppd subcircuit (its leff, weff and rz). The bias
    and self-heating terms of r3_cmc are left out. R is affine in the drawn
    length, so two lengths give both terms.
    """
    _check_corner(corner)
    if not w_um > 0:
        raise KitError(f"rppd width must be positive, not {w_um} um")

    def resistance(l_um):
        element, scope, model = device(
            folder, RES_CORNER_LIBRARY, f"res_{corner}", "rppd", "n",
            {"w": w_um * 1e-6, "l": l_um * 1e-6}, temp_c,
        )

        def card(name):
            return model_value(model, scope, name, R3_CMC_DEFAULTS.get(name))

        def given(name, default):
            return instance_value(element, scope, name, default)

        length = given("l", None) * 1e6
        width = given("w", None) * 1e6
        ends = [end for end in (given("c1", 1.0), given("c2", 1.0)) if end > 0]
        rise = temp_c + given("trise", 0.0) - card("tnom")
        body_tc = 1 + rise * (card("tc1") + rise * card("tc2"))
        contact_tc = 1 + rise * (card("tc1rc") + rise * card("tc2rc"))
        leff = length + 0.5 * len(ends) * (card("xl") + card("xlw") / width)
        weff = width + card("xw") + card("nwxw") / width
        body = card("rsh") * leff / weff * body_tc
        contact = sum((card("rc") + card("rcw") / width) / end for end in ends) * contact_tc
        return (body + contact) / given("m", 1.0)

    short, long = resistance(1.0), resistance(2.0)
    return RppdTerms(long - short, 2 * short - long)


def rppd_ohm(w_um, l_um, corner="typ", temp_c=27.0):
    """DC resistance of one rppd of drawn width and length in um."""
    terms = _rppd_terms(str(models_folder()), corner, float(w_um), float(temp_c))
    return terms.body_ohm_per_um * l_um + terms.contact_ohm


def rppd_length_um(r_ohm, w_um, corner="typ", temp_c=27.0):
    """Drawn length in um of an rppd of width w_um that gives r_ohm."""
    terms = _rppd_terms(str(models_folder()), corner, float(w_um), float(temp_c))
    length = (r_ohm - terms.contact_ohm) / terms.body_ohm_per_um
    if np.any(np.asarray(length) <= 0):
        raise KitError(
            f"{r_ohm} ohm is not above the {terms.contact_ohm:.2f} ohm of the rppd "
            f"heads at w = {w_um} um"
        )
    return length


# cap_cmim


class CmimTerms(NamedTuple):
    area_f_per_um2: float
    perimeter_f_per_um: float


@functools.lru_cache(maxsize=256)
def _cmim_terms(folder, corner, temp_c):
    """Area and perimeter capacitance of cap_cmim per um2 and per um.

    The subcircuit hands its plate size to a SPICE semiconductor capacitor, which
    gives C = scale*m*(cj*l*w + 2*cjsw*(l + w))*(1 + tc1*dT + tc2*dT**2) with
    l and w reduced by the card's short and narrow.
    """
    _check_corner(corner)
    element, scope, model = device(
        folder, CAP_CORNER_LIBRARY, f"cap_{corner}", "cap_cmim", "c",
        {"w": 1e-6, "l": 1e-6}, temp_c,
    )

    def card(name, default=None):
        return model_value(model, scope, name, default)

    # plate size seen by the capacitor for a 1 um by 1 um plate
    length = instance_value(element, scope, "l")
    width = instance_value(element, scope, "w")
    if not (length > 0 and width > 0):
        raise KitError("cap_cmim hands a zero plate size to its capacitor")
    if card("short", 0.0) or card("narrow", 0.0):
        raise KitError(f"{model.where} sets short or narrow, which cmim_f does not model")
    rise = temp_c - card("tnom", 27.0)
    factor = (1 + rise * (card("tc1", 0.0) + rise * card("tc2", 0.0))) * (
        instance_value(element, scope, "scale", 1.0) * instance_value(element, scope, "m", 1.0)
    )
    if not math.isclose(length, width):
        raise KitError("cap_cmim scales its plate length and width differently")
    return CmimTerms(
        card("cj") * length * width * factor, card("cjsw", 0.0) * length * factor
    )


def cmim_f(w_um, l_um, corner="typ", temp_c=27.0):
    """Capacitance of one cap_cmim of plate width and length in um."""
    terms = _cmim_terms(str(models_folder()), corner, float(temp_c))
    return terms.area_f_per_um2 * w_um * l_um + 2 * terms.perimeter_f_per_um * (w_um + l_um)


def cmim_side_um(c_f, corner="typ", temp_c=27.0):
    """Side in um of a square cap_cmim that gives c_f."""
    terms = _cmim_terms(str(models_folder()), corner, float(temp_c))
    if np.any(np.asarray(c_f) <= 0):
        raise KitError(f"a cap_cmim needs a positive capacitance, not {c_f} F")
    a, b = terms.area_f_per_um2, 4 * terms.perimeter_f_per_um
    return (-b + np.sqrt(b * b + 4 * a * c_f)) / (2 * a)

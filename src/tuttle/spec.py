import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tuttle import ngspice

ROOT = Path(__file__).resolve().parents[2]
SPEC = "specs/xband_source.toml"
DESIGN = "design/xband_source.toml"

# expected keys of a specification: type and the range that its unit allows
SPEC_KEYS = {
    "limits": (str, None),
    "source.pin_dbm": (float, (-30.0, 20.0)),
    "source.band_ghz": (list, (1.0, 20.0)),
    "source.source_ohm": (float, (10.0, 1000.0)),
    "output.pout_dbm": (float, (-40.0, 0.0)),
    "output.load_ohm": (float, (10.0, 1000.0)),
    "output.matching_loss_db": (float, (0.0, 20.0)),
    "output.below_db": (float, (0.0, 10.0)),
    "output.above_db": (float, (0.0, 10.0)),
    "lo.level_dbm": (float, (-20.0, 10.0)),
    "supply.vdd_v": (float, (1.0, 5.0)),
    "supply.tolerance": (float, (0.0, 0.2)),
    "supply.temp_c": (list, (-55.0, 150.0)),
    "bounds.idd_max_ma": (float, (1.0, 200.0)),
    "bounds.vce_max_v": (float, (0.5, 5.0)),
    "bounds.vbc_max_v": (float, (0.0, 1.0)),
    "bounds.startup_ns": (float, (1.0, 10000.0)),
    "bounds.header_drop_v": (float, (0.001, 0.5)),
    "choices.tail_current_ma": (float, (0.1, 50.0)),
    "choices.degeneration_span_v": (float, (0.01, 2.0)),
    "choices.load_pole_ghz": (float, (1.0, 200.0)),
    "choices.highpass_ghz": (float, (1.0, 200.0)),
    "choices.ring_c_ff": (float, (10.0, 10000.0)),
    "choices.follower_k": (float, (1.0, 50.0)),
}

HEADROOM_CASES = (("bcs", "ff"), ("wcs", "ss"))


class SpecError(ValueError):
    """A specification that cannot be read: missing key, wrong type or unit, garbled file."""


class Refused(Exception):
    """A specification that the sizer cannot meet, with the bound that fails."""

    def __init__(self, bound, text):
        super().__init__(f"{bound}: {text}")
        self.bound = bound


def project_path(path):
    """A path as given when absolute, otherwise taken from the project root."""
    return Path(path) if Path(path).is_absolute() else ROOT / path


# reading

def read_toml(path, missing, error=SpecError):
    """The table of a TOML file, or `error` naming the path when it is missing or garbled."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not a TOML file ({problem})") from None


def load_spec(path):
    path = Path(path)
    return check_spec(read_toml(path, "no such specification"), path)


def _keys(table, prefix=""):
    for key, value in table.items():
        if isinstance(value, dict):
            yield from _keys(value, f"{prefix}{key}.")
        else:
            yield f"{prefix}{key}"


def check_spec(raw, path="specification"):
    unknown = [key for key in _keys(raw) if key not in SPEC_KEYS]
    if unknown:
        raise SpecError(f"{path}: key {unknown[0]} is not a key of the specification")
    spec = {}
    for key, (kind, span) in SPEC_KEYS.items():
        value = raw
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise SpecError(f"{path}: key {key} is missing")
            value = value[part]
        spec[key] = _checked(value, key, kind, span, path)
    return spec


def _checked(value, key, kind, span, path):
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{path}: key {key} must be a number, not {value!r}")
        value = float(value)
        values = [value]
    elif kind is list:
        if (not isinstance(value, list) or len(value) != 2
                or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)):
            raise SpecError(f"{path}: key {key} must be a pair of numbers, not {value!r}")
        value = [float(item) for item in value]
        values = value
        if not value[0] < value[1]:
            raise SpecError(f"{path}: key {key} must rise, not {value!r}")
    else:
        if not isinstance(value, str):
            raise SpecError(f"{path}: key {key} must be text, not {value!r}")
        values = []
    for item in values:
        if not math.isfinite(item) or not span[0] <= item <= span[1]:
            unit = key.rsplit("_", 1)[-1]
            raise SpecError(
                f"{path}: key {key} = {item!r} is outside {span[0]:g} to {span[1]:g} {unit}; "
                f"check its unit"
            )
    return value


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    case: str
    vdd: float
    temp: float


def corner_of(corner, source="the limits file"):
    """The sizer's corner for a corner of the limits file, whose HBT, rppd and cmim share one model case."""
    if not corner.hbt == corner.res == corner.cap:
        raise SpecError(f"{source}: corner {corner.name} mixes the model cases {corner.hbt}, {corner.res} "
                        f"and {corner.cap} of hbt, res and cap, which the level chain takes as one")
    return Corner(corner.name, corner.process, corner.hbt, float(corner.vdd), float(corner.temp))


def spec_corners(spec):
    """The corners of the limits file, each with one model case for the HBT, rppd and cmim."""
    limits = ROOT / spec["limits"]
    try:
        table = ngspice.corners(limits)
    except ngspice.NgspiceError as error:
        raise SpecError(str(error)) from None
    return [corner_of(corner, limits) for corner in table.values()]


@dataclass(frozen=True)
class LimitRow:
    """One row of the limits file: its figure, bound and conditions."""
    name: str
    figure: str
    sense: str
    bound: float
    unit: str
    stretch: bool
    samples: int | None
    at: dict

    def met(self, value):
        """Whether `value` meets the row, written so that a value that is not a number misses it."""
        return value >= self.bound if self.sense == "min" else value <= self.bound


def limit_rows(spec):
    """The rows of the limits file of `spec` by name, in the order of the file."""
    path = ROOT / spec["limits"]
    table = read_toml(path, "no such limits file")
    rows = {}
    for entry in table.get("spec", []):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or name in rows:
            raise SpecError(f"{path}: a row without a name of its own ({entry!r})")
        senses = [sense for sense in ("min", "max") if sense in entry]
        bound = entry.get(senses[0]) if len(senses) == 1 else None
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
            raise SpecError(f"{path}: row {name} needs one numeric min or max")
        if not isinstance(entry.get("figure"), str) or not isinstance(entry.get("at", {}), dict):
            raise SpecError(f"{path}: row {name} needs a figure and a table of conditions")
        rows[name] = LimitRow(name, entry["figure"], senses[0], float(bound), str(entry.get("unit", "")),
                              bool(entry.get("stretch", False)), entry.get("samples"), dict(entry.get("at", {})))
    return rows


def limit_row(rows, name, spec):
    if name not in rows:
        raise SpecError(f"{ROOT / spec['limits']}: no {name} row, which the sizer and tuttle check need")
    return rows[name]


def headroom_corners(spec):
    vdd = spec["supply.vdd_v"]
    low, high = vdd * (1 - spec["supply.tolerance"]), vdd * (1 + spec["supply.tolerance"])
    corners = []
    for supply in (low, high):
        for temp in spec["supply.temp_c"]:
            for case, mos in HEADROOM_CASES:
                corners.append(Corner(f"{supply:.3f}V_{temp:g}C_{case}", mos, case, supply, temp))
    return corners


def typical(spec):
    return Corner("typical", "tt", "typ", spec["supply.vdd_v"], 27.0)

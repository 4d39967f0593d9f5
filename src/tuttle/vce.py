import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tuttle import kit

MODEL = "npn13g2"
PINS = ("c", "b", "e", "bn")

# the data file that a deck writes for the post step, and the deck signoff runs
DATA_FILE = "vce.raw"
RUN_DECK = "run.sp"

GROUND = {"0", "gnd"}

# Subcircuits that the kit defines (the .subckt names of the ngspice model
# libraries). An instance of any other cell missing from the netlist is an error,
# because it could hide an npn13G2.
KIT_CELLS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2_5t", "npn13g2l",
    "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos",
    "sg13_hv_svaricap", "sg13_lv_nmos", "sg13_lv_pmos",
}

INCLUDE_DEPTH = 20

TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")


class VceError(Exception):
    """A netlist or data file from which no VCE figure can be taken."""


@dataclass(frozen=True)
class Device:
    name: str
    multiplier: float
    nx: float
    collector: str
    emitter: str
    base: str = field(default="", compare=False)


@dataclass(frozen=True)
class Peak:
    device: Device
    vce: float
    time: float


@dataclass
class _Instance:
    name: str
    nodes: list
    cell: str
    params: dict


@dataclass
class _Subckt:
    name: str
    ports: list
    instances: list


# netlist text

def read_netlist(path, _depth=0, _read=None):
    """Text of a netlist file with every .include replaced by the included text.

    Relative include paths are taken from the folder of the including file. The
    .lib lines are left in place, because they select model sections of the kit.
    Returns the text and the set of files read.
    """
    path = Path(path)
    read = set() if _read is None else _read
    if _depth > INCLUDE_DEPTH:
        raise VceError(f"{path}: includes nest deeper than {INCLUDE_DEPTH} levels")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VceError(f"{path}: cannot be read ({error})") from None
    read.add(path.resolve())

    lines = []
    for line in text.splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() in (".include", ".inc") and len(words) == 2:
            name = words[1].strip().strip("'\"")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            lines.append(read_netlist(included, _depth + 1, read)[0])
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", read


def _logical_lines(text):
    """Statements of a SPICE text, continuations joined and comments dropped.

    As in ngspice, the first line is the title, unless it is a dot command.
    """
    statements = []
    physical = text.splitlines()
    if physical and not physical[0].lstrip().startswith("."):
        physical = physical[1:]
    for line in physical:
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise VceError(f"continuation line without a statement before it: {stripped!r}")
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    return statements


def _tokens(statement):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", statement))


def _split(tokens):
    words, params = [], {}
    for token in tokens:
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            words.append(token)
    return words, params


def _number(value, what):
    try:
        result = kit.spice_number(value.strip("{}'\" "))
    except ValueError:
        raise VceError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(result) or result <= 0:
        raise VceError(f"{what} is {value!r}, not a positive number")
    return result


def _parse(text):
    top, cells, globals_ = [], {}, set()
    current = None
    in_control = False
    for statement in _logical_lines(text):
        tokens = _tokens(statement)
        keyword = tokens[0].lower()
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".end":
            break
        elif keyword == ".subckt":
            if current is not None:
                raise VceError(f".subckt inside the definition of {current.name}: nested definitions are not read")
            words, _ = _split(tokens[1:])
            if not words:
                raise VceError(f"a .subckt line without a name: {statement!r}")
            name = words[0].lower()
            if name in cells:
                raise VceError(f"subcircuit {name} is defined twice")
            current = _Subckt(name, [port.lower() for port in words[1:]], [])
        elif keyword == ".ends":
            if current is None:
                raise VceError(f".ends without a .subckt: {statement!r}")
            cells[current.name] = current
            current = None
        elif keyword == ".global":
            globals_.update(node.lower() for node in tokens[1:])
        elif keyword.startswith("x"):
            words, params = _split(tokens)
            if len(words) < 2:
                raise VceError(f"instance {tokens[0]} names no subcircuit")
            instance = _Instance(words[0].lower(), [node.lower() for node in words[1:-1]], words[-1].lower(), params)
            (top if current is None else current.instances).append(instance)
    if current is not None:
        raise VceError(f"subcircuit {current.name} has no .ends")
    return top, cells, globals_


def devices(netlist_text, top=None):
    """Every npn13G2 of a netlist, named as ngspice names it after flattening.

    Without `top` the instances outside any subcircuit are the top level, as in
    a deck. With `top` the body of that subcircuit is, and its ports keep their
    own names. Each device carries the product of m along its path, its nx and
    its collector, emitter and base nets; ground is "0".
    """
    instances, cells, globals_ = _parse(netlist_text)
    if top is not None:
        if top.lower() not in cells:
            raise VceError(f"no subcircuit {top} in the netlist")
        instances = cells[top.lower()].instances

    found = []

    def expand(body, prefix, ports, multiplier, path):
        def net(node):
            if node in GROUND:
                return "0"
            if node in globals_:
                return node
            return ports.get(node, prefix + node)

        for instance in body:
            name = prefix + instance.name
            own = _number(instance.params["m"], f"m of {name}") if "m" in instance.params else 1.0
            if instance.cell == MODEL:
                if len(instance.nodes) != len(PINS):
                    raise VceError(
                        f"{name} has {len(instance.nodes)} pins, the npn13G2 of the kit has "
                        f"{len(PINS)} ({' '.join(PINS)})"
                    )
                nx = _number(instance.params["nx"], f"nx of {name}") if "nx" in instance.params else 1.0
                collector, base, emitter, _ = (net(node) for node in instance.nodes)
                found.append(Device(name, multiplier * own, nx, collector, emitter, base))
            elif instance.cell in cells:
                cell = cells[instance.cell]
                if instance.cell in path:
                    raise VceError(f"{name} instantiates {instance.cell} inside itself")
                if len(instance.nodes) != len(cell.ports):
                    raise VceError(
                        f"{name} has {len(instance.nodes)} nodes, subcircuit {cell.name} has "
                        f"{len(cell.ports)} ports"
                    )
                mapping = dict(zip(cell.ports, (net(node) for node in instance.nodes)))
                expand(cell.instances, name + ".", mapping, multiplier * own, path | {instance.cell})
            elif instance.cell not in KIT_CELLS:
                raise VceError(f"{name} instantiates {instance.cell}, which is neither in the netlist nor a cell of the kit")

    expand(instances, "", {}, 1.0, frozenset())
    if not found:
        if top is None and not instances and cells:
            raise VceError(
                f"no npn13G2 in the netlist: it instantiates nothing at the top level and "
                f"only defines {', '.join(sorted(cells))} (name the top cell)"
            )
        raise VceError("no npn13G2 in the netlist")
    return found


# data

def _header_value(fields, key, path):
    if key not in fields:
        raise VceError(f"{path}: no '{key}' line in the header")
    return fields[key]


def read_raw(path):
    """Time axis and node voltages of an ngspice raw file, binary or ascii.

    Returns the times and a dict from net name (lower case, without v()) to its
    values. The first variable must be time; only real data is read.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise VceError(f"{path}: cannot be read ({error})") from None

    # header up to the data marker
    marks = [(data.find(mark), mark) for mark in (b"Binary:\n", b"Values:\n")]
    marks = [(index, mark) for index, mark in marks if index >= 0 and (index == 0 or data[index - 1:index] == b"\n")]
    if not marks:
        raise VceError(f"{path}: no 'Binary:' or 'Values:' line, not an ngspice raw file")
    start, mark = min(marks)
    header = data[:start].decode("latin-1").splitlines()
    body = data[start + len(mark):]

    fields, names, kinds = {}, [], []
    lines = iter(header)
    for line in lines:
        key, _, value = line.partition(":")
        if key == "Variables":
            break
        fields[key] = value.strip()
    flags = _header_value(fields, "Flags", path).lower().split()
    if "real" not in flags or "complex" in flags:
        raise VceError(f"{path}: flags '{' '.join(flags)}', only real data can be read")
    try:
        count = int(_header_value(fields, "No. Variables", path))
        points = int(_header_value(fields, "No. Points", path))
    except ValueError:
        raise VceError(f"{path}: the variable or point count is not a whole number") from None
    if count < 2 or points < 1:
        raise VceError(f"{path}: {count} variables and {points} points, a run needs time, a node and one point")
    for index in range(count):
        parts = next(lines, "").split()
        if len(parts) < 3 or parts[0] != str(index):
            raise VceError(f"{path}: variable {index} is missing or garbled in the header")
        names.append(parts[1].lower())
        kinds.append(parts[2].lower())
    if names[0] != "time" or kinds[0] != "time":
        raise VceError(f"{path}: the first variable is {names[0]}, not time")

    if mark == b"Binary:\n":
        expected = count * points * 8
        if len(body) != expected:
            raise VceError(f"{path}: {len(body)} bytes of data, {count} variables at {points} points need {expected}")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = body.decode("latin-1").split()
        if len(words) != points * (count + 1):
            raise VceError(f"{path}: {len(words)} values, {count} variables at {points} points need {points * (count + 1)}")
        rows = []
        for point in range(points):
            group = words[point * (count + 1):(point + 1) * (count + 1)]
            if group[0] != str(point):
                raise VceError(f"{path}: point {point} is numbered {group[0]!r}")
            try:
                rows.append([float(word) for word in group[1:]])
            except ValueError:
                raise VceError(f"{path}: point {point} holds a value that is not a number") from None
        table = np.array(rows)

    bad = ~np.isfinite(table)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise VceError(f"{path}: {names[column]} at point {point} is {table[point, column]}")
    times = table[:, 0].copy()
    voltages = {}
    for column in range(1, count):
        if kinds[column] != "voltage":
            continue
        net = re.fullmatch(r"v\((.*)\)", names[column])
        net = net[1] if net else names[column]
        if net in voltages:
            raise VceError(f"{path}: node {net} appears twice")
        voltages[net] = table[:, column].copy()
    return times, voltages


# peaks

def device_peaks(device_list, times, voltages_by_net, terminals=("collector", "emitter")):
    """The largest VCE of each device and its time, in the order of the list.

    Of equal values the earliest time is taken. `terminals` names the two nets whose
    difference is taken, ("base", "collector") for VBC.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 1:
        raise VceError("no time points")
    if not np.all(np.isfinite(times)):
        raise VceError("a time point is not finite")
    if np.any(np.diff(times) <= 0):
        step = int(np.argmax(np.diff(times) <= 0))
        raise VceError(f"time does not increase after point {step} ({times[step]:.9g} s)")
    if not device_list:
        raise VceError("no npn13G2 to check")

    def voltage(device, role, net):
        if net == "0":
            return np.zeros_like(times)
        if net not in voltages_by_net:
            raise VceError(f"{device.name}: its {role} net {net} is not in the data")
        values = np.asarray(voltages_by_net[net], dtype=float)
        if values.shape != times.shape:
            raise VceError(f"{device.name}: net {net} has {values.size} values against {len(times)} time points")
        if not np.all(np.isfinite(values)):
            raise VceError(f"{device.name}: net {net} holds values that are not finite")
        return values

    plus, minus = terminals
    peaks = []
    for device in device_list:
        if not getattr(device, plus) or not getattr(device, minus):
            raise VceError(f"{device.name}: no {plus if not getattr(device, plus) else minus} net")
        vce = voltage(device, plus, getattr(device, plus)) - voltage(device, minus, getattr(device, minus))
        index = int(np.argmax(vce))
        peaks.append(Peak(device, float(vce[index]), float(times[index])))
    return peaks


def worst(peaks):
    """The peak with the largest VCE; of equal ones, the first in the list."""
    if not peaks:
        raise VceError("no npn13G2 to check")
    found = peaks[0]
    for peak in peaks[1:]:
        if peak.vce > found.vce:
            found = peak
    return found


def largest_vce(device_list, times, voltages_by_net):
    return worst(device_peaks(device_list, times, voltages_by_net))


def largest_vbc(device_list, times, voltages_by_net):
    """The peak with the largest forward VBC, held in the peak's vce field."""
    return worst(device_peaks(device_list, times, voltages_by_net, ("base", "collector")))


# command line

def report(peaks):
    """Lines of the device table, the largest VCE and the figure line."""
    width = max(len(peak.device.name) for peak in peaks)
    lines = [
        f"{peak.device.name:<{width}}  m {peak.device.multiplier:g}  nx {peak.device.nx:g}  "
        f"c {peak.device.collector}  e {peak.device.emitter}  vce {peak.vce:.6f} V at {peak.time:.6g} s"
        for peak in peaks
    ]
    largest = worst(peaks)
    lines.append(f"largest vce on {largest.device.name} at {largest.time:.6g} s")
    lines.append(f"vce_max_v = {largest.vce:.9g}")
    return lines, largest


def _post_inputs():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not netlist:
        raise VceError("SIGNOFF_NETLIST is not set")
    if not folder:
        raise VceError("SIGNOFF_DIR is not set")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise VceError(f"{netlist}: no such netlist")

    # The cell netlist holds only subcircuits, so the top level comes from the deck
    # that signoff ran, which includes it.
    text, read = read_netlist(Path(folder) / RUN_DECK)
    if netlist.resolve() not in read:
        raise VceError(f"{Path(folder) / RUN_DECK} does not include {netlist}")
    return text, Path(folder) / DATA_FILE


def main(argv=None):
    """Print every npn13G2 with its largest VCE, then vce_max_v = number.

    With no arguments, as a signoff post step, the netlist comes from the run's
    deck and SIGNOFF_NETLIST, and the data from vce.raw in SIGNOFF_DIR. On any
    error nothing is printed on stdout and the return value is 2. With --limit a
    VCE over the limit returns 1.
    """
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m tuttle.vce", description="largest VCE of every npn13G2")
    parser.add_argument("netlist", nargs="?")
    parser.add_argument("data", nargs="?")
    parser.add_argument("--top", help="subcircuit to take as the top level")
    parser.add_argument("--limit", type=float, help="largest allowed VCE in V")
    arguments = parser.parse_args(argv)

    try:
        if arguments.limit is not None and not math.isfinite(arguments.limit):
            raise VceError(f"the limit {arguments.limit} is not a finite number")
        if arguments.netlist is None:
            text, data = _post_inputs()
        elif arguments.data is None:
            raise VceError("give a netlist and a data file, or neither in a signoff post step")
        else:
            text, _ = read_netlist(arguments.netlist)
            data = arguments.data
        found = devices(text, arguments.top)
        times, voltages = read_raw(data)
        lines, largest = report(device_peaks(found, times, voltages))
    except VceError as error:
        print(f"tuttle.vce: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    if arguments.limit is None:
        return 0
    if largest.vce > arguments.limit:
        print(f"fail: {largest.vce:.9g} V is over the {arguments.limit:g} V limit")
        return 1
    print(f"pass: {largest.vce:.9g} V is within the {arguments.limit:g} V limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())

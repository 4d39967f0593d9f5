import math
import os
import re
import shutil
import signal
import subprocess
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tuttle.measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "xband_source.limits.toml"
KIT = "ihp-sg13g2"

# tran holds its internal step at or below `step`, so a run takes at least stop/step points
MAX_POINTS = 200000
DEFAULT_TIMEOUT_S = 600.0

# section suffixes of the kit's corner libraries
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CASES = ("typ", "bcs", "wcs")

CORNER_KEYS = ("name", "process", "res", "cap", "hbt", "vdd", "temp", "params")
REQUIRED_CORNER_KEYS = ("name", "process", "vdd", "temp", "params")

NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")
PARAMETER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
EXPRESSION_NAME = re.compile(r"[a-z][a-z0-9_]*")
OP_LINE = re.compile(r"op_([a-z0-9_]+) = (\S+)")

# ngspice exits with status 0 after a tran that stops on a too small timestep,
# and leaves the data of the part that ran, so the log decides as well.
FAILURE = re.compile(
    r"\berror\b|timestep too small|simulation\(s\) aborted|"
    r"simulation interrupted|iteration limit reached",
    re.IGNORECASE,
)


class NgspiceError(Exception):
    """A run that could not be set up or did not give a complete result."""


class SetupError(NgspiceError):
    """A corner, run or environment from which no valid deck can be written."""


class SimulationError(NgspiceError):
    """A run whose ngspice process, log or data failed."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float
    params: dict


@dataclass
class Run:
    """One transient run in its own folder.

    `body` holds the circuit and its sources, without models and without a
    .control block. `control` lines run right after tran, on the plot that
    holds every node of the transient, so a `write` there saves them all.
    `setup` lines run before tran (an alter of one device, say). With
    `mismatch` the kit's mismatch libraries draw every device at `seed`.
    """

    name: str
    folder: Path
    body: str
    corner: Corner
    stop: float | None
    step: float | None
    vectors: list
    params: dict = field(default_factory=dict)
    seed: int = 1
    start: float = 0.0
    linearize: bool = True
    control: list = field(default_factory=list)
    setup: list = field(default_factory=list)
    mismatch: bool = False


@dataclass
class Result:
    run: Run
    times: np.ndarray
    values: dict
    seconds: float

    def __getitem__(self, vector):
        return self.values[vector]


def spice_number(value):
    return f"{value:.12g}"


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SetupError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root)


def models_folder():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


def spiceinit_file():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"


def parse_corner(entry, where):
    if not isinstance(entry, dict):
        raise SetupError(f"{where}: not a table")
    label = f"{where} ({entry['name']})" if isinstance(entry.get("name"), str) else where
    for key in REQUIRED_CORNER_KEYS:
        if key not in entry:
            raise SetupError(f"{label}: no '{key}'")
    unknown = sorted(set(entry) - set(CORNER_KEYS))
    if unknown:
        raise SetupError(f"{label}: unknown key '{unknown[0]}'")

    name = entry["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise SetupError(f"{label}: name {name!r} is not a corner name")
    if entry["process"] not in PROCESSES:
        raise SetupError(f"{label}: process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
    cases = {}
    for key in ("hbt", "res", "cap"):
        cases[key] = entry.get(key, "typ")
        if cases[key] not in CASES:
            raise SetupError(f"{label}: {key} {cases[key]!r} is not one of {', '.join(CASES)}")
    if not is_number(entry["vdd"]) or entry["vdd"] <= 0:
        raise SetupError(f"{label}: vdd {entry['vdd']!r} is not a positive number")
    if not is_number(entry["temp"]):
        raise SetupError(f"{label}: temp {entry['temp']!r} is not a number")
    params = entry["params"]
    if not isinstance(params, dict):
        raise SetupError(f"{label}: params is not a table")
    check_params(params, label)

    return Corner(
        name=name,
        process=entry["process"],
        vdd=entry["vdd"],
        temp=entry["temp"],
        params=dict(params),
        **cases,
    )


def check_params(params, label):
    for key, value in params.items():
        if not PARAMETER.fullmatch(key):
            raise SetupError(f"{label}: parameter name {key!r} is not a SPICE name")
        if not is_number(value):
            raise SetupError(f"{label}: parameter {key} = {value!r} is not a number")


def corners(path=LIMITS):
    """The specification's corners by name, in the order of the file."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise SetupError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from None

    if limits.get("kit") != KIT:
        raise SetupError(f"{path}: kit {limits.get('kit')!r} is not {KIT}")
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SetupError(f"{path}: no [[corner]] tables")
    table = {}
    for index, entry in enumerate(entries):
        corner = parse_corner(entry, f"{path}: corner {index + 1}")
        if corner.name in table:
            raise SetupError(f"{path}: corner {corner.name} appears twice")
        table[corner.name] = corner
    return table


def header(corner, seed=1, params=None, mismatch=False):
    """Model, seed, temperature and parameter lines of a deck at `corner`.

    `params` adds parameters to those of the corner or replaces them. With
    `mismatch` the mismatch sections of the libraries are taken.
    """
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise SetupError(f"corner {corner.name}: seed {seed!r} is not a positive integer")
    values = {"vdd": corner.vdd, **corner.params, **(params or {})}
    check_params(values, f"corner {corner.name}")

    # cornerMOSlv and cornerDIO are left out: the hv MOS, npn13G2, rppd and
    # cap_cmim models load without them, and no cell holds an LV MOS or a diode
    models = models_folder()
    drawn = "_mismatch" if mismatch else ""
    libraries = [
        ("cornerMOShv.lib", f"mos_{corner.process}{drawn}"),
        ("cornerRES.lib", f"res_{corner.res}{drawn}"),
        ("cornerCAP.lib", f"cap_{corner.cap}{drawn}"),
        ("cornerHBT.lib", f"hbt_{corner.hbt}{drawn}"),
    ]
    lines = []
    for library, section in libraries:
        path = models / library
        if not path.is_file():
            raise SetupError(f"{path}: no such model library")
        lines.append(f".lib {path} {section}")

    lines.append(f".option seed={seed}")
    lines.append(f".temp {spice_number(corner.temp)}")
    lines += [f".param {key}={spice_number(value)}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def title(name, corner, params=None):
    vdd = (params or {}).get("vdd", corner.vdd)
    return f"* {name} at {corner.name}, {spice_number(vdd)} V, {spice_number(corner.temp)} C\n"


def check_body(body, label):
    if not isinstance(body, str):
        raise SetupError(f"{label}: the body is not text")
    for number, line in enumerate(body.splitlines(), 1):
        words = line.split()
        if words and words[0].lower() in (".control", ".endc", ".end"):
            raise SetupError(f"{label}: body line {number} holds {words[0]}; the runner writes it")


def check_run(run):
    label = f"run {run.name!r}"
    if not isinstance(run.name, str) or not NAME.fullmatch(run.name):
        raise SetupError(f"{label}: the name must be letters, digits, '_', '.' or '-'")
    check_body(run.body, label)
    check_params(run.params, label)

    for key in ("stop", "step"):
        value = getattr(run, key)
        if value is None:
            raise SetupError(f"{label}: no {key} time")
        if not is_number(value) or value <= 0:
            raise SetupError(f"{label}: {key} {value!r} is not a positive time")
    if not is_number(run.start) or run.start < 0 or run.start >= run.stop:
        raise SetupError(f"{label}: start {run.start!r} is not a time from 0 up to stop")
    points = run.stop / run.step
    if points > MAX_POINTS * (1 + 1e-9):
        raise SetupError(
            f"{label}: stop/step is {points:.6g} points, over the {MAX_POINTS} allowed"
        )

    if not run.vectors:
        raise SetupError(f"{label}: no vectors to write")
    for vector in run.vectors:
        if not isinstance(vector, str) or not vector or len(vector.split()) != 1:
            raise SetupError(f"{label}: vector {vector!r} is not one ngspice vector name")
    if len(set(run.vectors)) != len(run.vectors):
        raise SetupError(f"{label}: a vector is named twice")
    for line in run.control:
        if not isinstance(line, str) or "\n" in line or line.split()[:1] in (["quit"], [".endc"]):
            raise SetupError(f"{label}: control line {line!r} is not one plain command")
    for line in run.setup:
        if not isinstance(line, str) or "\n" in line or not line.strip():
            raise SetupError(f"{label}: setup line {line!r} is not one plain command")


def data_name(run):
    return f"{run.name}.data"


def deck(run):
    """The text of run.sp for `run`."""
    check_run(run)
    vectors = " ".join(run.vectors)
    step = spice_number(run.step)
    commands = [*run.setup, f"tran {step} {spice_number(run.stop)} {spice_number(run.start)} {step}", *run.control]
    if run.linearize:
        commands.append(f"linearize {vectors}")
    commands.append(f"wrdata {data_name(run)} {vectors}")
    return compose(run.name, run.corner, run.seed, run.params, run.body, commands, run.mismatch)


def compose(name, corner, seed, params, body, commands, mismatch=False):
    """A deck of `body` at `corner` whose control block runs `commands` on one thread, then quits."""
    lines = [".control", "set num_threads = 1", "set numdgt = 10", *commands, "quit", ".endc", ".end"]
    return (
        title(name, corner, params)
        + header(corner, seed, params, mismatch)
        + body.rstrip("\n")
        + "\n"
        + "\n".join(lines)
        + "\n"
    )


def first_failure(text):
    for line in text.splitlines():
        if FAILURE.search(line):
            return line.strip()
    return None


def launch(folder, text, outputs, timeout_s):
    """Write run.sp into `folder`, run ngspice on it and check its exit and log.

    Returns the wall seconds. Stale copies of `outputs` are removed first, so
    that a file left by an earlier run is never read as this one's.
    """
    folder = Path(folder)
    executable = shutil.which("ngspice", path=os.environ.get("PATH", ""))
    if executable is None:
        raise SimulationError(f"{folder}: ngspice is not on PATH")
    spiceinit = spiceinit_file()
    if not spiceinit.is_file():
        raise SimulationError(f"{folder}: {spiceinit} is missing")

    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.log", "run.out", *outputs):
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    environment = dict(
        os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1"
    )

    # spicelib is not used: its ngspice runner picks the executable once at
    # import, fixed paths before PATH, passes no environment and adds a raw file
    command = [executable, "-b", "run.sp", "-o", "run.log"]
    begin = time.monotonic()
    with open(folder / "run.out", "w") as console:
        try:
            process = subprocess.Popen(
                command,
                cwd=folder,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=console,
                stderr=subprocess.STDOUT,
                start_new_session=True,
            )
        except OSError as error:
            raise SimulationError(f"{folder}: ngspice cannot be started ({error.strerror})") from None
        try:
            status = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
            raise SimulationError(
                f"{folder}: ngspice ran past the {timeout_s:g} s time-out and was stopped"
            ) from None
    seconds = time.monotonic() - begin

    log = folder / "run.log"
    try:
        log_text = log.read_text(errors="replace")
    except OSError:
        log_text = None
    console_text = (folder / "run.out").read_text(errors="replace")
    offending = first_failure(log_text or "") or first_failure(console_text)
    if offending is not None:
        raise SimulationError(f"{folder}: {offending}")
    if status != 0:
        raise SimulationError(f"{folder}: ngspice exited with status {status}")
    if log_text is None:
        raise SimulationError(f"{folder}: ngspice wrote no run.log")
    return seconds


def simulate(run, timeout_s=DEFAULT_TIMEOUT_S):
    text = deck(run)
    folder = Path(run.folder)
    seconds = launch(folder, text, [data_name(run)], timeout_s)

    try:
        times, columns = read_wrdata(folder / data_name(run), run.vectors)
    except MeasureError as error:
        raise SimulationError(f"{folder}: {error}") from None
    if times[0] > run.start + run.step or times[-1] < run.stop - run.step:
        raise SimulationError(
            f"{folder}: the data cover {times[0]:.6g} s to {times[-1]:.6g} s, "
            f"not {spice_number(run.start)} s to {spice_number(run.stop)} s"
        )
    return Result(run, times, dict(zip(run.vectors, columns)), seconds)


def attempt(run, timeout_s):
    try:
        return simulate(run, timeout_s)
    except NgspiceError as error:
        return error


def default_workers():
    return len(os.sched_getaffinity(0))


def simulate_all(runs, workers=None, timeout_s=DEFAULT_TIMEOUT_S):
    """Simulate `runs` in a pool of processes, one run a process at a time.

    Returns one entry for each run, in the order of `runs`: its Result, or the
    NgspiceError that stopped it.
    """
    runs = list(runs)
    folders = [Path(run.folder).resolve() for run in runs]
    for index, folder in enumerate(folders):
        if folder in folders[:index]:
            raise SetupError(f"{folder}: two runs share this folder")
    if workers is not None and (not isinstance(workers, int) or workers < 1):
        raise SetupError(f"workers {workers!r} is not a positive integer")
    if not runs:
        return []

    count = min(workers or default_workers(), len(runs))
    with ProcessPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(attempt, run, timeout_s) for run in runs]
        results = []
        for run, future in zip(runs, futures):
            try:
                results.append(future.result())
            except BrokenProcessPool:
                results.append(
                    SimulationError(f"{run.folder}: the worker process ended without a result")
                )
    return results


def op(name, folder, body, corner, expressions, params=None, seed=1, timeout_s=DEFAULT_TIMEOUT_S, analysis="op"):
    """Operating point of `body` at `corner`, with each expression as a number.

    `expressions` maps lower-case names to ngspice expressions, such as
    {"vbe": "v(b)-v(e)"}. Another `analysis` of one point, such as "ac lin 1 6e9 6e9",
    takes the place of the operating point; its expressions must then give real numbers.
    """
    label = f"op {name!r}"
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise SetupError(f"{label}: the name must be letters, digits, '_', '.' or '-'")
    check_body(body, label)
    check_params(params or {}, label)
    if not expressions:
        raise SetupError(f"{label}: no expressions to print")
    for key, expression in expressions.items():
        if not isinstance(key, str) or not EXPRESSION_NAME.fullmatch(key):
            raise SetupError(f"{label}: {key!r} is not a lower-case vector name")
        if not isinstance(expression, str) or not expression.strip() or "\n" in expression:
            raise SetupError(f"{label}: expression {key} is not one line of text")

    # let gives each expression a prefixed name, so no node vector is overwritten
    output = f"{name}.op"
    if not isinstance(analysis, str) or not analysis.strip() or "\n" in analysis:
        raise SetupError(f"{label}: the analysis is not one line of text")
    commands = [analysis] + [f"let op_{key} = {expression}" for key, expression in expressions.items()]
    commands.append("print " + " ".join(f"op_{key}" for key in expressions) + f" > {output}")
    text = compose(name, corner, seed, params, body, commands)
    folder = Path(folder)
    launch(folder, text, [output], timeout_s)

    try:
        printed = (folder / output).read_text()
    except OSError:
        raise SimulationError(f"{folder}: ngspice wrote no {output}") from None
    values = {}
    for number, line in enumerate(printed.splitlines(), 1):
        if not line.strip():
            continue
        match = OP_LINE.fullmatch(line.strip())
        if match is None or match[1] not in expressions or match[1] in values:
            raise SimulationError(f"{folder / output}:{number}: unexpected line {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"{folder / output}:{number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{folder / output}:{number}: {match[1]} is {value}")
        values[match[1]] = value
    missing = [key for key in expressions if key not in values]
    if missing:
        raise SimulationError(f"{folder / output}: no value for {missing[0]}")
    return values

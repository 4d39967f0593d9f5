import argparse
import csv
import dataclasses
import io
import math
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from tuttle import chain, check, measure, netlist, ngspice, report, size, vce
from tuttle.spec import SPEC, SPEC_KEYS, Refused, SpecError, corner_of, load_spec, project_path

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "study"
SWEEP = "tests/cases/sweep30.csv"

# columns of a study file, with the specification key each one sets
COLUMNS = ("point", "pout_dbm", "lo_dbm", "rload_ohm", "fcenter_ghz", "vdd_v")
SPEC_COLUMNS = {"pout_dbm": "output.pout_dbm", "lo_dbm": "lo.level_dbm", "rload_ohm": "output.load_ohm"}

# the band keeps the 2 GHz width of the default specification about its centre
BAND_HALF_GHZ = 1.0

# the ATE of the study can deliver this much, so that the LO axis is reached by the drive
# that the sizer states for each point
STUDY_PIN_DBM = 10.0

# both figures within BAR_DB on BAR_SHARE of the points (24 of 30)
BAR_DB = 1.5
BAR_SHARE = 0.8

TIMEOUT_S = 600.0
TYPICAL = "tt"

DOC_START = "<!-- study table: written by tuttle study --doc, do not edit by hand -->"
DOC_END = "<!-- end of study table -->"


class StudyError(ValueError):
    """A study file that cannot be read: missing column, a value that is not a number, a repeated point."""


@dataclass(frozen=True)
class Row:
    line: int
    point: int
    pout_dbm: float
    lo_dbm: float
    rload_ohm: float
    fcenter_ghz: float
    vdd_v: float


@dataclass
class Outcome:
    row: Row
    status: str
    reason: str = ""
    predicted: dict | None = None
    simulated: dict | None = None
    size_s: float = 0.0
    sim_s: float = 0.0

    def error_db(self, key):
        if self.predicted is None or self.simulated is None:
            return None
        if key == "conversion_db":
            return self.simulated[key] - self.predicted[key]
        return 20 * math.log10(self.simulated[key] / self.predicted[key])


FIGURES = (("conversion_db", "conversion gain", "dB"), ("dut_vpp", "DUT swing", "mVpp"))


# reading a study file

def read_rows(path, base_spec=None):
    """Rows of a study file, each checked against the ranges of the base specification (the default one)."""
    if base_spec is None:
        base_spec = load_spec(ROOT / SPEC)
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: no such study file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot be read ({error})") from None

    lines = text.splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise StudyError(f"{path}: no header line")
    header_line, header_text = numbered[0]
    header = [name.strip() for name in next(csv.reader([header_text]))]
    for column in COLUMNS:
        if column not in header:
            raise StudyError(f"{path}: line {header_line} (header), column {column} is missing")
    repeated = [name for index, name in enumerate(header) if name in header[:index]]
    if repeated:
        raise StudyError(f"{path}: line {header_line} (header), column {repeated[0]} appears twice")
    if len(numbered) == 1:
        raise StudyError(f"{path}: no points after the header")

    rows = []
    seen = {}
    for number, line in numbered[1:]:
        cells = [cell.strip() for cell in next(csv.reader([line]))]
        if len(cells) != len(header):
            raise StudyError(f"{path}: line {number} has {len(cells)} fields, the header {len(header)}")
        record = dict(zip(header, cells))
        values = {}
        for column in COLUMNS:
            values[column] = number_in(record[column], path, number, column)
        point = values["point"]
        if point != int(point) or point < 0:
            raise StudyError(f"{path}: line {number}, column point: {record['point']!r} is not a point number")
        point = int(point)
        if point in seen:
            raise StudyError(f"{path}: line {number}, column point: point {point} repeats line {seen[point]}")
        seen[point] = number
        row = Row(number, point, *(values[column] for column in COLUMNS[1:]))
        check_ranges(row, path, base_spec)
        rows.append(row)
    return rows


def number_in(cell, path, line, column):
    try:
        value = float(cell)
    except ValueError:
        raise StudyError(f"{path}: line {line}, column {column}: {cell!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{path}: line {line}, column {column}: {cell!r} is not a finite number")
    return value


def check_ranges(row, path, base_spec):
    """Each value within the range that the sizer accepts for its key, the supply within that of the base."""
    spans = {column: SPEC_KEYS[key][1] for column, key in SPEC_COLUMNS.items()}
    band = SPEC_KEYS["source.band_ghz"][1]
    spans["fcenter_ghz"] = (band[0] + BAND_HALF_GHZ, band[1] - BAND_HALF_GHZ)
    vdd, tolerance = base_spec["supply.vdd_v"], base_spec["supply.tolerance"]
    spans["vdd_v"] = (round(vdd * (1 - tolerance), 9), round(vdd * (1 + tolerance), 9))
    for column, (low, high) in spans.items():
        value = getattr(row, column)
        if not low <= value <= high:
            raise StudyError(f"{path}: line {row.line} (point {row.point}), column {column}: {value:g} is "
                             f"outside {low:g} to {high:g}")


def point_spec(base_spec, row):
    """The specification of one point: the base with the point's output, LO, load and band.

    The point is sized against its own target and window, and the ATE may deliver up to
    STUDY_PIN_DBM, because the targets of the study run past the rows of the limits file
    on purpose.

    The supply of the point is where the typical corner runs. The design is sized
    for the supply range of the base specification, as every design is.
    """
    spec = dict(base_spec)
    for column, key in SPEC_COLUMNS.items():
        spec[key] = getattr(row, column)
    spec["source.band_ghz"] = [row.fcenter_ghz - BAND_HALF_GHZ, row.fcenter_ghz + BAND_HALF_GHZ]
    spec["source.pin_dbm"] = STUDY_PIN_DBM
    return spec


# one point

def typical_corner(spec, vdd):
    corners = ngspice.corners(ROOT / spec["limits"])
    if TYPICAL not in corners:
        raise ngspice.SetupError(f"{spec['limits']}: no corner named {TYPICAL}")
    return dataclasses.replace(corners[TYPICAL], vdd=vdd)


def predict(design, row, corner):
    design = chain.schematic(design)
    point = chain.currents(design, corner_of(corner))
    levels = chain.levels(design, point, row.fcenter_ghz * 1e9)
    return {
        "conversion_db": 20 * math.log10(levels.mixer / levels.if_),
        "dut_vpp": levels.dut_vpp * 1e3,
        "mixer_vpp": levels.mixer_vpp * 1e3,
        "if_vpp": 2 * levels.if_ * 1e3,
        "lo_dbm": measure.power_dbm(levels.lo, check.LO_OHM),
        "drive_dbm": design.notes["drive_dbm"],
        "pout_dbm": levels.pout_dbm,
        "idd_ma": levels.idd_ma,
    }


def render_cells(design, folder, source):
    """Write the design file of `design` and its rendered cells into `folder`, returning the cells folder."""
    folder = Path(folder)
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    design_file = folder / "design.toml"
    design_file.write_text(report.design_text(design, source))
    values = tomllib.loads(design_file.read_text())
    for cell in netlist.CELLS:
        (cells / f"{cell}.spice").write_text(netlist.render(cell, values, str(design_file)))
    return cells


def simulate_point(design, row, corner, folder):
    """Render the cells of `design` into `folder` and simulate the schematic at `corner` and the band centre."""
    folder = Path(folder)
    cells = render_cells(design, folder, f"point {row.point}")

    fin = row.fcenter_ghz * 1e9
    run = check.tran_run("tran", folder, design, check.cells_text(cells), corner, fin)
    (folder / "vce.raw").unlink(missing_ok=True)
    result = ngspice.simulate(run, TIMEOUT_S)
    figures = check.figures(result, design, fin)
    return figures, result.seconds


def evaluate(row, base_spec, folder, simulate=simulate_point):
    """Size, predict and simulate one point; a refusal or a failure is kept as the point's outcome."""
    start = time.time()
    spec = point_spec(base_spec, row)
    try:
        corner = typical_corner(spec, row.vdd_v)
        design = size.size(spec, margins=False)
        predicted = predict(design, row, corner)
    except Refused as error:
        return Outcome(row, "refused", f"refused on {error}", size_s=time.time() - start)
    except (chain.ModelError, SpecError, ngspice.NgspiceError) as error:
        return Outcome(row, "failed", f"sizing failed: {error}", size_s=time.time() - start)
    except Exception as error:
        # an unexpected error of one point is kept as its miss rather than ending the study
        return Outcome(row, "failed", f"sizing failed: {type(error).__name__}: {error}", size_s=time.time() - start)
    sized = time.time() - start
    unusable = unusable_figures(predicted)
    if unusable:
        return Outcome(row, "failed", f"sizing failed: predicted {unusable}", size_s=sized)

    try:
        simulated, seconds = simulate(design, row, corner, Path(folder) / f"point_{row.point}")
    except (ngspice.NgspiceError, measure.MeasureError, vce.VceError, OSError) as error:
        return Outcome(row, "failed", f"simulation failed: {error}", predicted, size_s=sized,
                       sim_s=time.time() - start - sized)
    except Exception as error:
        return Outcome(row, "failed", f"simulation failed: {type(error).__name__}: {error}", predicted,
                       size_s=sized, sim_s=time.time() - start - sized)
    unusable = unusable_figures(simulated)
    if unusable:
        return Outcome(row, "failed", f"simulation failed: simulated {unusable}", predicted, size_s=sized,
                       sim_s=seconds)
    outcome = Outcome(row, "", "", predicted, simulated, sized, seconds)
    wide = [label for key, label, _ in FIGURES if not abs(outcome.error_db(key)) <= BAR_DB]
    outcome.status = "miss" if wide else "pass"
    outcome.reason = f"{' and '.join(wide)} outside {BAR_DB:g} dB" if wide else ""
    return outcome


def unusable_figures(figures):
    """Text naming the first compared figure that is missing, not finite or (for the swing) not positive."""
    for key, label, _ in FIGURES:
        value = figures.get(key) if isinstance(figures, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return f"{label} {value!r} is not a finite number"
        if key == "dut_vpp" and not value > 0:
            return f"{label} {value!r} is not positive"
    return ""


# the whole study

def study(rows, base_spec, folder=FOLDER, workers=None, simulate=simulate_point, progress=None):
    """Outcomes of every row in the order of `rows`; `progress` sees each as it completes."""
    if workers is not None and (not isinstance(workers, int) or workers < 1):
        raise StudyError(f"workers {workers!r} is not a positive integer")
    count = min(workers or ngspice.default_workers(), len(rows))
    outcomes = {}
    if count <= 1:
        for row in rows:
            outcomes[row.point] = evaluate(row, base_spec, folder, simulate)
            if progress:
                progress(outcomes[row.point])
    else:
        with ProcessPoolExecutor(max_workers=count) as pool:
            futures = {pool.submit(evaluate, row, base_spec, folder, simulate): row for row in rows}
            for future in as_completed(futures):
                row = futures[future]
                try:
                    outcomes[row.point] = future.result()
                except BrokenProcessPool:
                    outcomes[row.point] = Outcome(row, "failed", "the worker process ended without a result")
                if progress:
                    progress(outcomes[row.point])
    return [outcomes[row.point] for row in rows]


@dataclass
class Counts:
    points: int
    conversion: int
    swing: int
    both: int
    needed: int

    @property
    def met(self):
        return self.both >= self.needed


def counts(outcomes):
    def within(outcome, key):
        error = outcome.error_db(key)
        return error is not None and abs(error) <= BAR_DB

    return Counts(
        points=len(outcomes),
        conversion=sum(within(outcome, "conversion_db") for outcome in outcomes),
        swing=sum(within(outcome, "dut_vpp") for outcome in outcomes),
        both=sum(outcome.status == "pass" for outcome in outcomes),
        needed=max(1, math.ceil(BAR_SHARE * len(outcomes) - 1e-9)),
    )


def largest(outcomes, key):
    """The outcome with the largest error magnitude of `key`, or None when none was simulated."""
    errors = [(abs(outcome.error_db(key)), outcome) for outcome in outcomes if outcome.error_db(key) is not None]
    if not errors:
        return None
    return max(errors, key=lambda item: item[0])[1]


# reports

def progress_line(outcome):
    row = outcome.row
    seconds = f"{outcome.size_s:.1f} s sizing, {outcome.sim_s:.1f} s ngspice"
    if outcome.simulated is None:
        return f"point {row.point}: {outcome.status}, {outcome.reason} ({seconds})"
    p, s = outcome.predicted, outcome.simulated
    return (f"point {row.point}: conversion {p['conversion_db']:.2f} / {s['conversion_db']:.2f} dB "
            f"({outcome.error_db('conversion_db'):+.2f}), swing {p['dut_vpp']:.1f} / {s['dut_vpp']:.1f} mVpp "
            f"({outcome.error_db('dut_vpp'):+.2f} dB), {outcome.status} ({seconds})")


CSV_COLUMNS = (COLUMNS + ("status", "conversion_pred_db", "conversion_sim_db", "conversion_error_db",
                          "swing_pred_mvpp", "swing_sim_mvpp", "swing_error_db",
                          "mixer_pred_mvpp", "mixer_sim_mvpp", "if_pred_mvpp", "if_sim_mvpp", "drive_dbm",
                          "lo_pred_dbm", "lo_sim_dbm", "pout_sim_dbm", "hd1_sim_dbc",
                          "idd_sim_ma", "size_s", "sim_s", "reason"))


def csv_text(outcomes):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for outcome in outcomes:
        row, p, s = outcome.row, outcome.predicted or {}, outcome.simulated or {}

        def figure(table, key, form):
            return form.format(table[key]) if key in table else ""

        def error(key):
            value = outcome.error_db(key)
            return "" if value is None else f"{value:.3f}"

        cells = [str(row.point), f"{row.pout_dbm:g}", f"{row.lo_dbm:g}", f"{row.rload_ohm:g}",
                 f"{row.fcenter_ghz:g}", f"{row.vdd_v:g}", outcome.status,
                 figure(p, "conversion_db", "{:.3f}"), figure(s, "conversion_db", "{:.3f}"), error("conversion_db"),
                 figure(p, "dut_vpp", "{:.2f}"), figure(s, "dut_vpp", "{:.2f}"), error("dut_vpp"),
                 figure(p, "mixer_vpp", "{:.2f}"), figure(s, "mixer_vpp", "{:.2f}"),
                 figure(p, "if_vpp", "{:.2f}"), figure(s, "if_vpp", "{:.2f}"), figure(p, "drive_dbm", "{:.2f}"),
                 figure(p, "lo_dbm", "{:.2f}"), figure(s, "lo_dbm", "{:.2f}"),
                 figure(s, "pout_dbm", "{:.3f}"), figure(s, "hd1_dbc", "{:.1f}"), figure(s, "idd_ma", "{:.3f}"),
                 f"{outcome.size_s:.2f}", f"{outcome.sim_s:.2f}", outcome.reason]
        writer.writerow(cells)
    return buffer.getvalue()


def table_lines(outcomes):
    header = ["point", "pout dBm", "LO dBm", "load Ω", "fc GHz", "VDD V", "conversion pred dB", "sim dB",
              "error dB", "swing pred mVpp", "sim mVpp", "error dB", "result"]
    table = []
    for outcome in outcomes:
        row, p, s = outcome.row, outcome.predicted, outcome.simulated
        cells = [str(row.point), f"{row.pout_dbm:.2f}", f"{row.lo_dbm:.2f}", f"{row.rload_ohm:.1f}",
                 f"{row.fcenter_ghz:.3f}", f"{row.vdd_v:.3f}"]
        for key, form in (("conversion_db", "{:.2f}"), ("dut_vpp", "{:.1f}")):
            cells.append(form.format(p[key]) if p else "")
            cells.append(form.format(s[key]) if s else "")
            error = outcome.error_db(key)
            cells.append("" if error is None else f"{error:+.2f}")
        cells.append(outcome.status if outcome.status in ("pass", "miss") else f"{outcome.status} (miss)")
        table.append(cells)
    return report.markdown_table(header, table).splitlines()


def summary_lines(outcomes):
    found = counts(outcomes)
    lines = [
        f"Conversion gain within {BAR_DB:g} dB: {found.conversion} of {found.points} points.",
        f"DUT swing within {BAR_DB:g} dB: {found.swing} of {found.points} points.",
        f"Both within {BAR_DB:g} dB: {found.both} of {found.points} points; the bar is {found.needed}, "
        f"so it is {'met' if found.met else 'not met'}.",
    ]
    for key, label, _ in FIGURES:
        worst = largest(outcomes, key)
        if worst is not None:
            lines.append(f"Largest {label} error: {worst.error_db(key):+.2f} dB at point {worst.row.point}.")
    lines += lo_lines(outcomes)
    misses = [outcome for outcome in outcomes if outcome.status != "pass"]
    if misses:
        lines += ["", "Misses:", ""]
        for outcome in misses:
            lines.append(f"- {miss_text(outcome)}")
    return lines


def lo_lines(outcomes):
    """The span of the simulated LO over the points, against their LO targets."""
    found = [outcome for outcome in outcomes
             if outcome.simulated is not None and isinstance(outcome.simulated.get("lo_dbm"), (int, float))]
    if not found:
        return ["No point has a simulated LO level."]
    levels = [outcome.simulated["lo_dbm"] for outcome in found]
    targets = [outcome.row.lo_dbm for outcome in found]
    offsets = [level - target for level, target in zip(levels, targets)]
    return [f"The simulated LO at the quad bases spans {min(levels):.2f} to {max(levels):.2f} dBm over "
            f"{len(found)} points whose LO targets span {min(targets):.2f} to {max(targets):.2f} dBm. It sits "
            f"{min(offsets):+.2f} to {max(offsets):+.2f} dB from the target of its point, because the target "
            f"holds at the weakest corner and fin and the study runs at tt and the band centre."]


def miss_text(outcome):
    row = outcome.row
    if outcome.simulated is None:
        return f"point {row.point}: {outcome.status}, {outcome.reason}"
    parts = []
    for key, label, unit in FIGURES:
        form = "{:.2f}" if unit == "dB" else "{:.1f}"
        parts.append(f"{label} predicted {form.format(outcome.predicted[key])} {unit}, simulated "
                     f"{form.format(outcome.simulated[key])} {unit} ({outcome.error_db(key):+.2f} dB)")
    return f"point {row.point}: " + ", ".join(parts)


def report_text(outcomes, source, command, commit, seconds, workers):
    plural = "s" if workers != 1 else ""
    lines = [DOC_START, "",
             f"Run: `{command}` at commit {commit}, {seconds:.0f} s on {workers} worker{plural}, points from {source}.",
             "",
             f"Each point is sized against its own output target and aim window, with its ATE allowed up to "
             f"{STUDY_PIN_DBM:g} dBm, and without the margins on the pout, gain and ion rows of the limits file, "
             "because the targets of the study run past those rows on purpose. Each point is driven at the level "
             "that the sizer states for its LO target.",
             ""]
    lines += table_lines(outcomes) + [""] + summary_lines(outcomes) + ["", DOC_END]
    return "\n".join(lines) + "\n"


def table_span(path):
    """The document text and the start and end of its one study table, or a StudyError."""
    path = Path(path)
    try:
        document = path.read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: no such document") from None
    start, end = document.find(DOC_START), document.find(DOC_END)
    if document.count(DOC_START) != 1 or document.count(DOC_END) != 1 or not start < end:
        raise StudyError(f"{path}: needs exactly one study table between its two markers")
    return document, start, end


def update_doc(path, text):
    document, start, end = table_span(path)
    end += len(DOC_END)
    if document[end:end + 1] == "\n":
        end += 1
    Path(path).write_text(document[:start] + text + document[end:])


# prediction errors at the corners, run by tuttle check --errors

# study points spread over the output, LO, load and band axes, run beside the default design;
# 2 and 20 stand for 7 and 22, which the sizer refuses since the core was resized for mismatch
ERROR_POINTS = (2, 3, 14, 20, 27)

# name of each error in the table, the figure it compares and its unit
ERROR_FIGURES = (("pout_db", "pout_dbm", "dB"), ("gain_db", "gain_db", "dB"), ("idd_pct", "idd_ma", "%"))


def error_designs(base, sweep=SWEEP):
    """The design of the base specification and of each error point, by label."""
    rows = {row.point: row for row in read_rows(project_path(sweep), base)}
    missing = [point for point in ERROR_POINTS if point not in rows]
    if missing:
        raise StudyError(f"{sweep}: no point {missing[0]}, which tuttle check --errors runs")
    designs = {"default": size.size(base, margins=False)}
    for point in ERROR_POINTS:
        designs[f"point {point}"] = size.size(point_spec(base, rows[point]), margins=False)
    return designs


def run_error(point, key, figure):
    simulated, predicted = point.simulated[figure], point.predicted[figure]
    if key == "idd_pct":
        return 100 * (simulated / predicted - 1)
    return simulated - predicted


def corner_errors(points_by_label):
    """The largest error magnitude of each figure at each corner, with the design and fin where it fell.

    A failed run leaves the table incomplete, so it is an error rather than a skipped point.
    """
    table = {}
    for label, points in points_by_label.items():
        for point in points:
            if point.simulated is None:
                raise StudyError(f"{label}: the run at {point.corner}, {point.fin / 1e9:g} GHz failed ({point.error})")
            entry = table.setdefault(point.corner, {})
            for key, figure, _ in ERROR_FIGURES:
                value = run_error(point, key, figure)
                if not math.isfinite(value):
                    raise StudyError(f"{label}: {key} at {point.corner}, {point.fin / 1e9:g} GHz is {value}")
                if key not in entry or abs(value) > abs(entry[key][0]):
                    entry[key] = (value, label, point.fin)
    return table


def errors_text(table, command, commit, runs):
    lines = ["# Largest prediction errors of the sizer at each corner of the limits file: simulated minus",
             "# predicted pout and gain in dB, and supply current in % of the prediction, over the default",
             f"# design and study points {', '.join(map(str, ERROR_POINTS))} at the three fins of each.",
             f"# Generated by `{command}` at commit {commit} ({runs} runs); do not edit.",
             f"points = [{', '.join(str(point) for point in ERROR_POINTS)}]"]
    for corner, entry in table.items():
        lines += ["", f"[{corner}]"]
        for key, _, _ in ERROR_FIGURES:
            value, label, fin = entry[key]
            lines.append(f'{key} = {value:.3f}  # {label}, {fin / 1e9:.3f} GHz')
    return "\n".join(lines) + "\n"


def write_errors(base, folder, workers, path, command, sweep=SWEEP):
    """Simulate the error designs at every corner and replace the table at `path` whole."""
    designs = error_designs(base, sweep)
    items = []
    for label, design in designs.items():
        place = Path(folder) / label.replace(" ", "_")
        items.append((design, render_cells(design, place, label), place))
    start = time.time()
    found = check.check_designs(items, workers)
    table = corner_errors(dict(zip(designs, found)))
    text = errors_text(table, command, check.commit(), sum(len(points) for points in found))
    temporary = Path(path).with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return text, time.time() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tuttle study", description="size, predict and simulate each point of "
                                     "a study file and compare the conversion gain and the DUT swing")
    parser.add_argument("file", nargs="?", default=SWEEP)
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--spec", default=SPEC)
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--doc", default=None, help="document whose study table is replaced by this run")
    args = parser.parse_args(argv)

    try:
        base = load_spec(project_path(args.spec))
        rows = read_rows(args.file, base)
        if args.jobs is not None and args.jobs < 1:
            raise StudyError(f"-j {args.jobs} is not a positive number of workers")
        if args.doc:
            table_span(args.doc)
    except (StudyError, SpecError) as error:
        print(f"tuttle study: {error}", file=sys.stderr)
        return 2

    workers = min(args.jobs or ngspice.default_workers(), len(rows))
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    outcomes = study(rows, base, folder, workers, progress=lambda outcome: print(progress_line(outcome), flush=True))
    seconds = time.time() - start

    stem = Path(args.file).stem
    (folder / f"{stem}.csv").write_text(csv_text(outcomes))
    command = "tuttle study " + " ".join(argv if argv is not None else sys.argv[1:])
    report = report_text(outcomes, args.file, command.strip(), check.commit(), seconds, workers)
    (folder / f"{stem}.md").write_text(report)
    print()
    print(report.replace(DOC_START + "\n", "").replace(DOC_END + "\n", ""), end="")
    if args.doc:
        try:
            update_doc(args.doc, report)
        except StudyError as error:
            print(f"tuttle study: {error}", file=sys.stderr)
            return 2
    return 0 if counts(outcomes).met else 1


if __name__ == "__main__":
    sys.exit(main())

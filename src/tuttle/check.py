import argparse
import math
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tuttle import chain, measure, netlist, ngspice, report, size, targets, vce
from tuttle.measure import POINTS_PER_PERIOD, WINDOW_PERIODS
from tuttle.spec import (DESIGN, SPEC, Refused, SpecError, limit_row, limit_rows, load_spec, project_path,
                         spec_corners)

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "check"

# a run starts from the enabled operating point, swells its drive over RAMP_PERIODS and
# settles for SETTLE_PERIODS of fin (30 ns at 5 GHz) before two coherent windows of
# measure.WINDOW_PERIODS, whose 2*fin power must agree or the run fails as unsettled
SETTLE_PERIODS = 150

# the LO level at the quad bases is taken on 100 ohm differential, as in the specification
LO_OHM = 100.0
RAMP_PERIODS = 4
TIMEOUT_S = 600.0

OUTPUTS = ("v(outp)", "v(outn)", "i(vdd)", "v(xdut.moutp)", "v(xdut.moutn)", "v(xdut.ifp)", "v(xdut.ifn)",
           "v(xdut.lop)", "v(xdut.lon)")

TESTBENCH = """\
* ATE: two antiphase 50 ohm sources whose available differential power is drive_dbm
.param fin = {fin}
.param emf = 'sqrt(8*{source_ohm}*1e-3*10**(drive_dbm/10))/2'
VDD vdd 0 {{vdd}}
VEN en 0 {{vdd}}
BSP sp 0 V = 'emf*min(1, time/({ramp}/fin))*sin(2*pi*fin*time)'
BSN sn 0 V = '-emf*min(1, time/({ramp}/fin))*sin(2*pi*fin*time)'
RSP sp inp {half_source}
RSN sn inn {half_source}

* DUT: 50 ohm from each output to VSS
RLP outp 0 {half_load}
RLN outn 0 {half_load}

XDUT vdd 0 inp inn outp outn en xband_source
"""


@dataclass
class Point:
    corner: str
    fin: float
    predicted: dict
    simulated: dict | None
    error: str | None
    seconds: float


def cells_text(cells_folder):
    return "".join((Path(cells_folder) / f"{cell}.spice").read_text() + "\n" for cell in netlist.CELLS)


def testbench(design, fin):
    spec = design.spec
    return TESTBENCH.format(
        fin=ngspice.spice_number(fin), source_ohm=spec["source.source_ohm"],
        ramp=RAMP_PERIODS, half_source=spec["source.source_ohm"] / 2, half_load=spec["output.load_ohm"] / 2,
    )


def tran_run(name, folder, design, body_cells, corner, fin):
    """One settled run of the xband_source schematic at `corner` and `fin`, writing every VCE net."""
    body = body_cells + testbench(design, fin)
    nets = sorted({net for device in vce.devices(body) for net in (device.collector, device.emitter, device.base)}
                  - {"0"})
    return ngspice.Run(
        name=name, folder=Path(folder), body=body, corner=corner,
        stop=(SETTLE_PERIODS + 2 * WINDOW_PERIODS) / fin, step=1 / fin / POINTS_PER_PERIOD, vectors=list(OUTPUTS),
        params={"drive_dbm": design.notes["drive_dbm"]},
        control=["write vce.raw " + " ".join(f"v({net})" for net in nets)],
    )


def runs(design, cells_folder, folder):
    corners = ngspice.corners(ROOT / design.spec["limits"])
    body_cells = cells_text(cells_folder)
    planned = []
    for corner in corners.values():
        for fin in chain.check_fins(design):
            name = f"{corner.name}_{fin / 1e9:g}GHz"
            planned.append(tran_run(name, Path(folder) / name, design, body_cells, corner, fin))
    return planned


def figures(result, design, fin):
    """Simulated figures of one run, from the last two windows of fin."""
    times = result.times
    output = result["v(outp)"] - result["v(outn)"]
    mixer = result["v(xdut.moutp)"] - result["v(xdut.moutn)"]
    drive = result["v(xdut.ifp)"] - result["v(xdut.ifn)"]
    lo = result["v(xdut.lop)"] - result["v(xdut.lon)"]
    settled = measure.settled_tones(times, output, fin, WINDOW_PERIODS, (1, 2, 3))
    later = slice(len(times) - WINDOW_PERIODS * POINTS_PER_PERIOD, len(times))
    second = abs(settled.tones[2])
    mixer_second = abs(measure.tone(times[later], mixer[later], fin, WINDOW_PERIODS, 2))
    if_first = abs(measure.tone(times[later], drive[later], fin, WINDOW_PERIODS, 1))
    lo_first = abs(measure.tone(times[later], lo[later], fin, WINDOW_PERIODS, 1))
    pout = measure.power_dbm(second, design.spec["output.load_ohm"])
    raw_times, voltages = vce.read_raw(Path(result.run.folder) / "vce.raw")
    body = result.run.body
    largest = vce.largest_vce(vce.devices(body), raw_times, voltages)
    forward = vce.largest_vbc(vce.devices(body), raw_times, voltages)
    return {
        "pout_dbm": pout,
        "gain_db": pout - design.notes["drive_dbm"],
        "conversion_db": 20 * math.log10(mixer_second / if_first),
        "mixer_vpp": 2 * mixer_second * 1e3,
        "dut_vpp": 2 * second * 1e3,
        "if_vpp": 2 * if_first * 1e3,
        "lo_dbm": measure.power_dbm(lo_first, LO_OHM),
        "hd1_dbc": 20 * math.log10(second / abs(settled.tones[1])),
        "hd3_dbc": 20 * math.log10(second / abs(settled.tones[3])),
        "idd_ma": measure.mean_current(times[later], result["i(vdd)"][later], fin, WINDOW_PERIODS) * 1e3,
        "vce_max_v": largest.vce,
        "vce_device": largest.device.name,
        "vbc_max_v": forward.vce,
        "vbc_device": forward.device.name,
    }


def predictions(design):
    """Predictions of the sizer for the schematic, which lacks the wiring of the layout."""
    design = chain.schematic(design)
    table = {}
    vce_by_corner = {}
    for corner in spec_corners(design.spec):
        vce_by_corner[corner.name] = max(row.vce for row in chain.headroom(design, corner))
    for row in chain.level_table(design):
        table[(row.corner, row.fin)] = {
            "pout_dbm": row.pout_dbm,
            "gain_db": row.gain_db,
            "conversion_db": 20 * math.log10(row.mixer / row.if_),
            "mixer_vpp": row.mixer_vpp * 1e3,
            "lo_dbm": measure.power_dbm(row.lo, LO_OHM),
            "idd_ma": row.idd_ma,
            "vce_max_v": vce_by_corner[row.corner],
        }
    return table


def check(design, cells_folder, folder=FOLDER, workers=None):
    return check_designs([(design, cells_folder, folder)], workers)[0]


def check_designs(items, workers=None):
    """Points of every corner and fin for each (design, cells folder, run folder), simulated together."""
    planned = []
    for index, (design, cells_folder, folder) in enumerate(items):
        planned += [(index, run) for run in runs(design, cells_folder, folder)]
    for _, run in planned:
        # the runner clears only its own outputs, so an old vce.raw must not survive a failed write
        (Path(run.folder) / "vce.raw").unlink(missing_ok=True)
    predicted = [predictions(design) for design, _, _ in items]
    results = ngspice.simulate_all([run for _, run in planned], workers, TIMEOUT_S)
    points = [[] for _ in items]
    for (index, run), result in zip(planned, results):
        points[index].append(point_of(items[index][0], predicted[index], run, result))
    return points


def point_of(design, predicted, run, result):
    corner, fin = run.corner.name, 1 / (run.step * POINTS_PER_PERIOD)
    matches = [item for item in predicted if item[0] == corner and math.isclose(item[1], fin, rel_tol=1e-9)]
    if len(matches) != 1:
        raise chain.ModelError(f"no prediction of the sizer for {corner} at {fin / 1e9:g} GHz")
    key = matches[0]
    if isinstance(result, Exception):
        return Point(corner, fin, predicted[key], None, str(result), 0.0)
    try:
        simulated = figures(result, design, fin)
    except (measure.MeasureError, vce.VceError) as error:
        return Point(corner, fin, predicted[key], None, str(error), result.seconds)
    return Point(corner, fin, predicted[key], simulated, None, result.seconds)


FIGURES = (
    ("pout_dbm", "pout dBm", "{:.2f}"),
    ("lo_dbm", "LO dBm", "{:.2f}"),
    ("conversion_db", "conversion dB", "{:.2f}"),
    ("mixer_vpp", "mixer mVpp", "{:.1f}"),
    ("idd_ma", "idd mA", "{:.3f}"),
    ("vce_max_v", "VCE max V", "{:.3f}"),
)


def table_lines(points):
    header = ["corner", "fin GHz"]
    for _, label, _ in FIGURES:
        header += [f"{label} pred", "sim"]
    header += ["hd1 dBc", "run s"]
    rows = []
    for point in points:
        cells = [point.corner, f"{point.fin / 1e9:g}"]
        for key, _, form in FIGURES:
            cells.append(form.format(point.predicted[key]))
            cells.append(form.format(point.simulated[key]) if point.simulated else "failed")
        cells.append(f"{point.simulated['hd1_dbc']:.1f}" if point.simulated else "")
        cells.append(f"{point.seconds:.1f}")
        rows.append(cells)
    return report.markdown_table(header, rows).splitlines()


def misses(points, spec):
    """Figures that miss the sizer's aim or the specification, with both values."""
    low, high = targets.window(spec["output.pout_dbm"], spec["output.below_db"], spec["output.above_db"])
    found = []
    for point in points:
        where = f"{point.corner} at {point.fin / 1e9:g} GHz"
        if point.simulated is None:
            found.append(f"{where}: the run failed ({point.error})")
            continue
        pout = point.simulated["pout_dbm"]
        if not low <= pout <= high:
            found.append(f"{where}: pout {pout:.2f} dBm is outside the aim of {low:g} to {high:g} dBm "
                         f"(predicted {point.predicted['pout_dbm']:.2f} dBm)")
        if not point.simulated["idd_ma"] <= spec["bounds.idd_max_ma"]:
            found.append(f"{where}: idd {point.simulated['idd_ma']:.2f} mA is over {spec['bounds.idd_max_ma']:g} mA")
        if not point.simulated["vce_max_v"] <= spec["bounds.vce_max_v"]:
            found.append(f"{where}: VCE {point.simulated['vce_max_v']:.3f} V on {point.simulated['vce_device']} "
                         f"is over {spec['bounds.vce_max_v']:g} V (predicted {point.predicted['vce_max_v']:.3f} V)")
        error = point.simulated["pout_dbm"] - point.predicted["pout_dbm"]
        if abs(error) > 1.5:
            found.append(f"{where}: pout predicted {point.predicted['pout_dbm']:.2f} dBm, simulated "
                         f"{pout:.2f} dBm ({error:+.2f} dB)")
    return found


# rows of the limits file that a run of this check gives, by figure
JUDGED = {"tran.pout_dbm": "pout_dbm", "tran.gain_db": "gain_db", "tran.hd1_dbc": "hd1_dbc",
          "tran.hd3_dbc": "hd3_dbc", "tran.idd_ma": "idd_ma", "tran.vce_max_v": "vce_max_v"}
NEEDED = ("pout", "gain", "hd1", "ion", "vce_on")


@dataclass
class Verdict:
    row: object
    status: str
    text: str

    @property
    def gates(self):
        """A binding row that this check simulates and does not find met."""
        return not self.row.stretch and self.status in ("fail", "not judged")


def row_fins(row):
    fins = row.at.get("fin", [])
    return [float(fin) for fin in (fins if isinstance(fins, list) else [fins])]


def judge(row, points):
    """The verdict of one row over the points at its fins, from its worst simulated value."""
    bench = row.figure.split(".")[0]
    if row.samples is not None:
        return Verdict(row, "not simulated", f"{row.samples} mismatch samples, judged by the {bench} bench")
    if row.figure not in JUDGED:
        where = "the layout of xband_source" if bench == "xband_source" else f"the {bench} bench"
        return Verdict(row, "not simulated", f"judged by {where}")
    other = sorted(set(row.at) - {"fin"})
    if other:
        return Verdict(row, "not judged", f"the check runs no condition {other[0]}")
    fins = row_fins(row)
    found = [point for point in points if not fins or any(math.isclose(point.fin, fin) for fin in fins)]
    missing = [fin for fin in fins if not any(math.isclose(point.fin, fin) for point in points)]
    if missing:
        return Verdict(row, "not judged", f"no run at {missing[0] / 1e9:g} GHz")
    if not found:
        return Verdict(row, "not judged", "no run")
    failed = [point for point in found if point.simulated is None]
    if failed:
        return Verdict(row, "not judged", f"the run at {failed[0].corner}, {failed[0].fin / 1e9:g} GHz failed")
    key = JUDGED[row.figure]
    worst = max(found, key=lambda point: badness(row, point.simulated[key]))
    value = worst.simulated[key]
    return Verdict(row, "pass" if row.met(value) else "fail",
                   f"worst {value:.4g} {row.unit} at {worst.corner}, {worst.fin / 1e9:g} GHz")


def badness(row, value):
    """How far a value sits towards missing the row; a value that is not a number is the worst."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
        return math.inf
    return -value if row.sense == "min" else value


def verdict(points, rows):
    return [judge(row, points) for row in rows.values()]


def verdict_lines(verdicts):
    width = max(len(item.row.name) for item in verdicts)
    lines = []
    for item in verdicts:
        sense = ">=" if item.row.sense == "min" else "<="
        limit = f"{sense} {item.row.bound:g} {item.row.unit}"
        status = f"{item.status} (stretch, gates nothing)" if item.row.stretch else item.status
        lines.append(f"{item.row.name:<{width}}  {limit:<12}  {item.text:<48}  {status}")
    return lines


def commit():
    """The commit of the tree that ran, marked when its sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "src", "specs", "signoff"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with uncommitted changes" if changed else head


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tuttle check", description="simulate the xband_source schematic "
                                     "at the corners of the specification against the sizer's predictions")
    parser.add_argument("--spec", default=SPEC)
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--errors", action="store_true",
                        help="simulate the default design and the error points of the study at every corner and "
                             "write the table of the largest prediction errors, from which the sizer takes its margins")
    args = parser.parse_args(argv)
    if args.errors:
        return errors_main(args, argv)

    try:
        spec = load_spec(project_path(args.spec))
        rows = limit_rows(spec)
        for name in NEEDED:
            limit_row(rows, name, spec)
        design = size.size(spec)
        if (ROOT / DESIGN).read_text() != report.design_text(design, args.spec):
            raise SpecError(f"{DESIGN} does not hold the sizing of {args.spec}; run tuttle size first")
    except (SpecError, Refused, chain.ModelError) as error:
        print(f"tuttle check: {error}", file=sys.stderr)
        return 2

    start = time.time()
    points = check(design, args.cells, args.folder, args.jobs)
    print(f"tuttle check: {len(points)} runs of the xband_source schematic, commit {commit()}, "
          f"{time.time() - start:.0f} s on {args.jobs or ngspice.default_workers()} workers")
    print()
    print("\n".join(table_lines(points)))
    found = misses(points, spec)
    print()
    print("misses of the sizer's aims, which do not set the exit status:" if found
          else "misses of the sizer's aims: none")
    for line in found:
        print(f"  {line}")

    verdicts = verdict(points, rows)
    gating = [item for item in verdicts if item.gates]
    simulated = [item for item in verdicts if item.status != "not simulated" and not item.row.stretch]
    print()
    print(f"verdict against {spec['limits']}: {len(simulated) - len(gating)} of {len(simulated)} simulated rows "
          f"met, {len(verdicts) - len(simulated)} rows judged elsewhere or stretch")
    print("\n".join(verdict_lines(verdicts)))
    return 1 if gating else 0


def errors_main(args, argv):
    # the study module imports this one, so it is imported on use
    from tuttle import study

    try:
        base = load_spec(project_path(args.spec))
        command = "tuttle check " + " ".join(argv if argv is not None else sys.argv[1:])
        text, seconds = study.write_errors(base, Path(args.folder) / "errors", args.jobs, chain.ERRORS_FILE,
                                           command.strip())
    except (SpecError, Refused, chain.ModelError, study.StudyError) as error:
        print(f"tuttle check: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    print(f"wrote {chain.ERRORS_FILE.relative_to(ROOT)} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import csv
import dataclasses
import importlib.util
import io
import math
import re
from fractions import Fraction
from pathlib import Path

import pytest

from tuttle import chain, check, measure, ngspice, size, study, vce
from tuttle.spec import Refused, load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
SAVED = ROOT / "tests" / "fixtures" / "study_two_points_80eebb9.csv"
UNPATCHED_SIZE = size.size
HEADER = "point,pout_dbm,lo_dbm,rload_ohm,fcenter_ghz,vdd_v"
POINT_7 = "7,-16.49,0.05,109.5,5.103,3.180"
LABELS = {key: label for key, label, _ in study.FIGURES}

# simulated columns of the saved run and the figure each one holds
SAVED_FIGURES = {
    "conversion_sim_db": "conversion_db",
    "swing_sim_mvpp": "dut_vpp",
    "mixer_sim_mvpp": "mixer_vpp",
    "if_sim_mvpp": "if_vpp",
    "pout_sim_dbm": "pout_dbm",
    "hd1_sim_dbc": "hd1_dbc",
    "idd_sim_ma": "idd_ma",
}


@pytest.fixture(scope="module")
def base():
    return load_spec(ROOT / "specs/xband_source.toml")


@pytest.fixture(scope="module")
def rows():
    return study.read_rows(CASES / "two_points.csv")


@pytest.fixture(scope="module")
def designs():
    return {}


# each point is sized once for the module to keep the file fast
@pytest.fixture
def sized_once(monkeypatch, designs):
    def size_once(spec, margins=True):
        key = repr((sorted(spec.items()), margins))
        if key not in designs:
            designs[key] = UNPATCHED_SIZE(spec, margins)
        return designs[key]

    monkeypatch.setattr(size, "size", size_once)


def saved_records():
    with open(SAVED, newline="") as handle:
        return {int(record["point"]): record for record in csv.DictReader(handle)}


def saved_figures():
    return {point: ({key: float(record[column]) for column, key in SAVED_FIGURES.items()}, float(record["sim_s"]))
            for point, record in saved_records().items()}


def replay(calls=None, failures=None):
    """A simulate that returns the saved figures of each point, or raises its entry in `failures`."""
    saved = saved_figures()

    def simulate(design, row, corner, folder):
        if calls is not None:
            calls.append((row.point, corner.name, corner.vdd, Path(folder)))
        if failures and row.point in failures:
            raise failures[row.point]
        figures, seconds = saved[row.point]
        return dict(figures), seconds

    return simulate


def shifted(key, shift):
    """A simulate that returns the live prediction with `key` moved by `shift` dB."""
    def simulate(design, row, corner, folder):
        figures = study.predict(design, row, corner)
        if key == "conversion_db":
            figures[key] += shift
        else:
            figures[key] *= 10 ** (shift / 20)
        return figures, 0.0

    return simulate


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def csv_records(text):
    return list(csv.DictReader(io.StringIO(text)))


def compared(point, conversion_error, swing_error):
    """An outcome whose simulated figures sit the given errors in dB from its prediction."""
    row = study.Row(point + 2, point, -20.0, -1.0, 100.0, 5.0, 3.3)
    predicted = {"conversion_db": -5.0, "dut_vpp": 100.0}
    simulated = {"conversion_db": -5.0 + conversion_error, "dut_vpp": 100.0 * 10 ** (swing_error / 20)}
    wide = max(abs(conversion_error), abs(swing_error)) > study.BAR_DB
    return study.Outcome(row, "miss" if wide else "pass", "", predicted, simulated)


def refused(point):
    row = study.Row(point + 2, point, -1.0, -1.0, 100.0, 5.0, 3.3)
    return study.Outcome(row, "refused", "refused on follower size: follower size: too large")


# saved simulation of two points

def test_saved_points_are_compared_and_counted(base, rows, sized_once, tmp_path):
    saved = saved_figures()
    calls = []
    progressed = []
    outcomes = study.study(rows, base, tmp_path, workers=1, simulate=replay(calls), progress=progressed.append)

    assert [outcome.row.point for outcome in outcomes] == [2, 20]
    assert [outcome.row.point for outcome in progressed] == [2, 20]
    assert calls == [(2, "tt", 3.206, tmp_path / "point_2"), (20, "tt", 3.43, tmp_path / "point_20")]
    for outcome in outcomes:
        figures, seconds = saved[outcome.row.point]
        assert outcome.simulated == figures
        assert outcome.sim_s == seconds
        conversion = figures["conversion_db"] - outcome.predicted["conversion_db"]
        swing = 20 * math.log10(figures["dut_vpp"] / outcome.predicted["dut_vpp"])
        assert outcome.error_db("conversion_db") == pytest.approx(conversion, abs=1e-12)
        assert outcome.error_db("dut_vpp") == pytest.approx(swing, abs=1e-12)
        assert (outcome.status, outcome.reason) == ("pass", "")

    found = study.counts(outcomes)
    assert found == study.Counts(points=2, conversion=2, swing=2, both=2, needed=2)
    assert found.met
    for key, label in LABELS.items():
        worst = max(outcomes, key=lambda outcome: abs(outcome.error_db(key)))
        assert study.largest(outcomes, key) is worst
        assert (f"Largest {label} error: {worst.error_db(key):+.2f} dB at point {worst.row.point}."
                in study.summary_lines(outcomes))


def test_saved_points_are_written_as_csv_and_table(base, rows, sized_once, tmp_path):
    outcomes = study.study(rows, base, tmp_path, workers=1, simulate=replay())
    saved = saved_records()

    # csv, read back
    text = study.csv_text(outcomes)
    assert text.splitlines()[0] == ",".join(study.CSV_COLUMNS)
    records = csv_records(text)
    assert [record["point"] for record in records] == ["2", "20"]
    kept = study.COLUMNS + ("status", "reason", "sim_s") + tuple(SAVED_FIGURES)
    for record, outcome in zip(records, outcomes):
        assert {column: record[column] for column in kept} == {column: saved[outcome.row.point][column]
                                                               for column in kept}
        assert record["conversion_error_db"] == f"{outcome.error_db('conversion_db'):.3f}"
        assert record["swing_error_db"] == f"{outcome.error_db('dut_vpp'):.3f}"
        assert float(record["conversion_error_db"]) == pytest.approx(
            float(record["conversion_sim_db"]) - float(record["conversion_pred_db"]), abs=0.0011)
        # both swings are rounded to 0.01 mVpp and the error to 0.001 dB, which at 70 mVpp and
        # more allows 0.0018 dB between the written error and one worked from the written swings
        assert float(record["swing_error_db"]) == pytest.approx(
            20 * math.log10(float(record["swing_sim_mvpp"]) / float(record["swing_pred_mvpp"])), abs=0.0018)

    # markdown table
    lines = study.table_lines(outcomes)
    assert len(lines) == 4
    for line, outcome in zip(lines[2:], outcomes):
        cells = table_cells(line)
        simulated = outcome.simulated
        assert cells[0] == str(outcome.row.point)
        assert cells[7] == f"{simulated['conversion_db']:.2f}"
        assert cells[8] == f"{outcome.error_db('conversion_db'):+.2f}"
        assert cells[10] == f"{simulated['dut_vpp']:.1f}"
        assert cells[11] == f"{outcome.error_db('dut_vpp'):+.2f}"
        assert cells[12] == "pass"

    # report
    report = study.report_text(outcomes, "tests/cases/study/two_points.csv", "tuttle study", "0000000", 20.0, 1)
    assert report.startswith(study.DOC_START + "\n")
    assert report.endswith(study.DOC_END + "\n")
    assert lines[2] in report.splitlines() and lines[3] in report.splitlines()
    assert "Both within 1.5 dB: 2 of 2 points; the bar is 2, so it is met." in report
    assert "Misses:" not in report


# the 1.5 dB bar

@pytest.mark.parametrize("key", [key for key, _, _ in study.FIGURES])
@pytest.mark.parametrize("shift, status", [(1.49, "pass"), (-1.49, "pass"), (1.51, "miss"), (-1.51, "miss")])
def test_bar_edge_of_each_figure(base, rows, sized_once, tmp_path, key, shift, status):
    [outcome] = study.study(rows[:1], base, tmp_path, workers=1, simulate=shifted(key, shift))

    assert outcome.error_db(key) == pytest.approx(shift, abs=1e-9)
    other = next(name for name in LABELS if name != key)
    assert outcome.error_db(other) == pytest.approx(0.0, abs=1e-9)
    assert outcome.status == status
    if status == "pass":
        assert outcome.reason == ""
    else:
        assert outcome.reason == f"{LABELS[key]} outside 1.5 dB"
        assert LABELS[other] not in outcome.reason
    within = int(status == "pass")
    found = study.counts([outcome])
    assert (found.conversion, found.swing) == ((within, 1) if key == "conversion_db" else (1, within))
    assert found.both == within


def test_both_figures_outside_the_bar_are_named(base, rows, sized_once, tmp_path):
    def simulate(design, row, corner, folder):
        figures = study.predict(design, row, corner)
        figures["conversion_db"] -= 1.51
        figures["dut_vpp"] *= 10 ** (1.51 / 20)
        return figures, 0.0

    [outcome] = study.study(rows[:1], base, tmp_path, workers=1, simulate=simulate)

    assert outcome.status == "miss"
    assert outcome.reason == "conversion gain and DUT swing outside 1.5 dB"
    assert study.counts([outcome]) == study.Counts(points=1, conversion=0, swing=0, both=0, needed=1)


# these values make the error exactly 1.5 dB in floating point
@pytest.mark.parametrize("simulated", [-3.5, -6.5])
def test_error_of_exactly_the_bar_is_within(monkeypatch, base, rows, sized_once, tmp_path, simulated):
    monkeypatch.setattr(study, "predict", lambda design, row, corner: {"conversion_db": -5.0, "dut_vpp": 100.0})

    def simulate(design, row, corner, folder):
        return {"conversion_db": simulated, "dut_vpp": 100.0}, 0.0

    [outcome] = study.study(rows[:1], base, tmp_path, workers=1, simulate=simulate)

    assert abs(outcome.error_db("conversion_db")) == 1.5
    assert outcome.status == "pass"
    assert study.counts([outcome]).conversion == 1


def test_simulated_figure_that_is_not_a_number_is_a_miss(base, rows, sized_once, tmp_path):
    def simulate(design, row, corner, folder):
        figures = study.predict(design, row, corner)
        figures["conversion_db"] = math.nan
        return figures, 0.0

    [outcome] = study.study(rows[:1], base, tmp_path, workers=1, simulate=simulate)

    assert outcome.status == "failed"
    assert "conversion gain nan is not a finite number" in outcome.reason
    assert study.counts([outcome]).conversion == 0


def test_simulated_swing_of_zero_is_kept_as_a_miss(base, rows, sized_once, tmp_path):
    def simulate(design, row, corner, folder):
        figures = study.predict(design, row, corner)
        if row.point == 20:
            figures["dut_vpp"] = 0.0
        return figures, 0.0

    outcomes = study.study(rows, base, tmp_path, workers=1, simulate=simulate)

    assert [outcome.row.point for outcome in outcomes] == [2, 20]
    assert outcomes[1].status in ("miss", "failed")
    assert study.counts(outcomes).both == 1


# refused points

def test_refused_point_is_kept_as_a_miss(base, sized_once, tmp_path):
    rows = study.read_rows(CASES / "refused_point.csv")
    with pytest.raises(Refused) as refusal:
        UNPATCHED_SIZE(study.point_spec(base, rows[1]))
    calls = []
    outcomes = study.study(rows, base, tmp_path, workers=1, simulate=replay(calls))

    assert [outcome.row.point for outcome in outcomes] == [2, 7]
    assert [call[0] for call in calls] == [2]
    outcome = outcomes[1]
    assert outcome.status == "refused"
    assert outcome.reason.startswith(f"refused on {refusal.value.bound}: ")
    assert outcome.predicted is None and outcome.simulated is None
    assert outcome.error_db("conversion_db") is None and outcome.error_db("dut_vpp") is None

    found = study.counts(outcomes)
    assert found == study.Counts(points=2, conversion=1, swing=1, both=1, needed=2)
    assert not found.met
    assert study.largest(outcomes, "conversion_db") is outcomes[0]
    assert table_cells(study.table_lines(outcomes)[3])[-1] == "refused (miss)"
    assert f"- point 7: refused, {outcome.reason}" in study.summary_lines(outcomes)
    record = csv_records(study.csv_text(outcomes))[1]
    assert (record["point"], record["status"], record["reason"]) == ("7", "refused", outcome.reason)
    assert record["conversion_error_db"] == record["swing_error_db"] == ""


def test_refusal_names_its_bound(monkeypatch, base, rows, tmp_path):
    def refuse(spec, margins=True):
        raise Refused("output.above_db", "strongest pout over the bound")

    monkeypatch.setattr(size, "size", refuse)
    outcomes = study.study(rows, base, tmp_path, workers=1, simulate=replay())

    assert [outcome.status for outcome in outcomes] == ["refused", "refused"]
    assert outcomes[0].reason == "refused on output.above_db: strongest pout over the bound"
    assert study.counts(outcomes) == study.Counts(points=2, conversion=0, swing=0, both=0, needed=2)


def test_supply_outside_the_specification_range_is_refused(tmp_path, base, rows):
    low = dataclasses.replace(rows[1], vdd_v=1.0)
    with pytest.raises(study.StudyError, match=r"column vdd_v: 1 is outside 3.135 to 3.465"):
        study.check_ranges(low, "low supply", base)


def test_unexpected_error_of_one_point_is_kept(monkeypatch, base, rows, sized_once, tmp_path):
    def currents(design, corner):
        raise ValueError("math domain error")

    monkeypatch.setattr(chain, "currents", currents)
    outcomes = study.study(rows, base, tmp_path, workers=1, simulate=replay())

    assert [outcome.row.point for outcome in outcomes] == [2, 20]
    assert [outcome.status for outcome in outcomes] == ["failed", "failed"]
    assert outcomes[0].reason == "sizing failed: ValueError: math domain error"
    assert study.counts(outcomes).both == 0


# failed points

@pytest.mark.parametrize("error", [
    ngspice.SimulationError("point_20: ngspice exited with status 1"),
    measure.MeasureError("the two windows differ by 0.20 dB"),
    vce.VceError("xq7: net xdut.c7 is missing from the data"),
], ids=["ngspice", "measure", "vce"])
def test_failed_simulation_is_kept_as_a_miss(base, rows, sized_once, tmp_path, error):
    outcomes = study.study(rows, base, tmp_path, workers=1, simulate=replay(failures={20: error}))

    assert [outcome.row.point for outcome in outcomes] == [2, 20]
    outcome = outcomes[1]
    assert outcome.status == "failed"
    assert outcome.reason == f"simulation failed: {error}"
    assert outcome.predicted is not None and outcome.simulated is None
    assert outcomes[0].status == "pass"

    found = study.counts(outcomes)
    assert found == study.Counts(points=2, conversion=1, swing=1, both=1, needed=2)
    assert not found.met
    assert table_cells(study.table_lines(outcomes)[3])[-1] == "failed (miss)"
    assert f"- point 20: failed, {outcome.reason}" in study.summary_lines(outcomes)
    assert [record["status"] for record in csv_records(study.csv_text(outcomes))] == ["pass", "failed"]


def test_failed_sizing_is_kept_as_a_miss(monkeypatch, base, rows, tmp_path):
    def diverge(spec, margins=True):
        raise chain.ModelError("the level solution did not converge")

    monkeypatch.setattr(size, "size", diverge)
    outcomes = study.study(rows, base, tmp_path, workers=1, simulate=replay())

    assert [(outcome.status, outcome.reason) for outcome in outcomes] == [
        ("failed", "sizing failed: the level solution did not converge")] * 2
    assert study.counts(outcomes).both == 0


def test_reason_with_quotes_and_commas_reads_back(base, rows, sized_once, tmp_path):
    error = ngspice.SimulationError('point_20: Error: vector "v(outp)" not found, run stopped')
    outcomes = study.study(rows, base, tmp_path, workers=1, simulate=replay(failures={20: error}))

    records = csv_records(study.csv_text(outcomes))

    assert records[1]["reason"] == f"simulation failed: {error}"
    assert all(None not in record for record in records)


@pytest.mark.parametrize("workers", [0, -1, 1.0, "2"])
def test_workers_must_be_a_positive_integer(base, rows, tmp_path, workers):
    with pytest.raises(study.StudyError, match="workers"):
        study.study(rows, base, tmp_path, workers=workers, simulate=replay())


def test_point_spec_sets_output_lo_load_and_band(base, rows):
    spec = study.point_spec(base, rows[0])

    assert spec["output.pout_dbm"] == -17.26
    assert spec["lo.level_dbm"] == -0.19
    assert spec["output.load_ohm"] == 114.5
    assert spec["source.band_ghz"] == pytest.approx([4.037, 6.037], abs=1e-12)
    assert spec["source.pin_dbm"] == study.STUDY_PIN_DBM
    changed = {"output.pout_dbm", "lo.level_dbm", "output.load_ohm", "source.band_ghz", "source.pin_dbm"}
    assert {key: value for key, value in spec.items() if key not in changed} == {
        key: value for key, value in base.items() if key not in changed}
    assert base["source.band_ghz"] == [4.0, 6.0]


# reading study files

def test_rows_keep_their_file_line(rows):
    assert [(row.line, row.point) for row in rows] == [(3, 2), (4, 20)]
    assert rows[0] == study.Row(3, 2, -17.26, -0.19, 114.5, 5.037, 3.206)


def bad_file(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    return path


BAD_FILES = {
    "missing column": ("point,pout_dbm,lo_dbm,rload_ohm,fcenter_ghz\n7,-16.49,0.05,109.5,5.103\n", 1, "vdd_v"),
    "repeated column": (HEADER + ",vdd_v\n" + POINT_7 + ",3.2\n", 1, "vdd_v"),
    "not a number": (HEADER + "\n7,-16.49,high,109.5,5.103,3.180\n", 2, "lo_dbm"),
    "empty value": (HEADER + "\n7,-16.49,0.05,,5.103,3.180\n", 2, "rload_ohm"),
    "nan": (HEADER + "\n7,-16.49,0.05,109.5,5.103,nan\n", 2, "vdd_v"),
    "inf": (HEADER + "\n7,-16.49,0.05,109.5,inf,3.180\n", 2, "fcenter_ghz"),
    "minus inf": (HEADER + "\n7,-inf,0.05,109.5,5.103,3.180\n", 2, "pout_dbm"),
    "point nan": (HEADER + "\nnan,-16.49,0.05,109.5,5.103,3.180\n", 2, "point"),
    "point inf": (HEADER + "\ninf,-16.49,0.05,109.5,5.103,3.180\n", 2, "point"),
    "repeated point": (HEADER + "\n" + POINT_7 + "\n" + POINT_7 + "\n", 3, "point"),
    "fractional point": (HEADER + "\n7.5,-16.49,0.05,109.5,5.103,3.180\n", 2, "point"),
    "negative point": (HEADER + "\n-7,-16.49,0.05,109.5,5.103,3.180\n", 2, "point"),
    "point not a number": (HEADER + "\nseven,-16.49,0.05,109.5,5.103,3.180\n", 2, "point"),
    "load of 5 ohm": (HEADER + "\n7,-16.49,0.05,5,5.103,3.180\n", 2, "rload_ohm"),
    "line after a comment": ("# two points\n" + HEADER + "\n" + POINT_7 + "\n8,-16.49,0.05,109.5,5.103,x\n",
                             4, "vdd_v"),
}


@pytest.mark.parametrize("text, line, column", BAD_FILES.values(), ids=BAD_FILES.keys())
def test_bad_value_names_line_and_column(tmp_path, text, line, column):
    with pytest.raises(study.StudyError) as error:
        study.read_rows(bad_file(tmp_path, text))

    assert re.search(rf"\bline {line}\b", str(error.value))
    assert re.search(rf"\bcolumn {column}\b", str(error.value))


@pytest.mark.parametrize("cell", ["nan", "NaN", "inf", "-inf", "Infinity"])
def test_value_that_is_not_finite_is_named_so(tmp_path, cell):
    with pytest.raises(study.StudyError, match=rf"\bline 2, column lo_dbm: '{cell}' is not a finite number"):
        study.read_rows(bad_file(tmp_path, f"{HEADER}\n7,-16.49,{cell},109.5,5.103,3.180\n"))


@pytest.mark.parametrize("cells", [POINT_7 + ",3.2", "7,-16.49,0.05,109.5,5.103"], ids=["seven", "five"])
def test_wrong_field_count_names_the_line(tmp_path, cells):
    with pytest.raises(study.StudyError, match=r"\bline 3 has \d fields, the header 6"):
        study.read_rows(bad_file(tmp_path, HEADER + "\n" + POINT_7 + "\n" + cells + "\n"))


# the accepted ranges, and a value just past each end
LIMITS = {
    "pout_dbm": (-40.0, 0.0),
    "lo_dbm": (-20.0, 10.0),
    "rload_ohm": (10.0, 1000.0),
    "fcenter_ghz": (2.0, 19.0),
    "vdd_v": (3.135, 3.465),
}
EDGES = [(column, value, True) for column, ends in LIMITS.items() for value in ends]
EDGES += [(column, value, False) for column, (low, high) in LIMITS.items() for value in (low - 0.01, high + 0.01)]


@pytest.mark.parametrize("column, value, accepted", EDGES)
def test_range_edges(tmp_path, column, value, accepted):
    values = dict(zip(HEADER.split(","), POINT_7.split(",")), **{column: f"{value:g}"})
    path = bad_file(tmp_path, HEADER + "\n" + ",".join(values.values()) + "\n")

    if accepted:
        [row] = study.read_rows(path)
        assert getattr(row, column) == value
    else:
        with pytest.raises(study.StudyError, match=rf"\bline 2 \(point 7\), column {column}: "):
            study.read_rows(path)


@pytest.mark.parametrize("text", ["", "\n\n", "# comments only\n"], ids=["empty", "blank", "comment"])
def test_file_without_header_is_refused(tmp_path, text):
    with pytest.raises(study.StudyError, match="no header line"):
        study.read_rows(bad_file(tmp_path, text))


def test_header_without_points_is_refused(tmp_path):
    with pytest.raises(study.StudyError, match="no points after the header"):
        study.read_rows(bad_file(tmp_path, "# none yet\n" + HEADER + "\n"))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(study.StudyError, match="no such study file"):
        study.read_rows(tmp_path / "absent.csv")


def nothing_runs(monkeypatch):
    def forbidden(*args, **kwargs):
        raise AssertionError("the study ran on a refused input")

    monkeypatch.setattr(study, "study", forbidden)
    monkeypatch.setattr(size, "size", forbidden)


@pytest.mark.parametrize("text, message", [
    (HEADER + "\n7,-16.49,high,109.5,5.103,3.180\n", "line 2, column lo_dbm"),
    (HEADER + "\n", "no points after the header"),
    (None, "no such study file"),
], ids=["not a number", "header only", "missing"])
def test_main_refuses_bad_file_and_writes_nothing(monkeypatch, capsys, tmp_path, text, message):
    nothing_runs(monkeypatch)
    path = tmp_path / "bad.csv"
    if text is not None:
        path.write_text(text)
    folder = tmp_path / "study"

    assert study.main([str(path), "--folder", str(folder), "-j", "1"]) == 2

    assert not folder.exists()
    error = capsys.readouterr().err
    assert error.startswith("tuttle study: ") and message in error


def test_main_refuses_zero_workers(monkeypatch, capsys, tmp_path):
    nothing_runs(monkeypatch)
    folder = tmp_path / "study"

    assert study.main([str(CASES / "two_points.csv"), "--folder", str(folder), "-j", "0"]) == 2

    assert not folder.exists()
    assert "-j 0" in capsys.readouterr().err


# largest error and counts

@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["first", "second"])
def test_largest_takes_the_greatest_magnitude(order):
    pair = [compared(1, 0.8, -1.2), compared(2, -1.2, 0.8)]
    outcomes = [pair[index] for index in order]

    assert study.largest(outcomes, "conversion_db") is pair[1]
    assert study.largest(outcomes, "dut_vpp") is pair[0]
    assert study.largest(outcomes + [refused(3)], "conversion_db") is pair[1]
    assert study.largest([refused(3)] + outcomes, "dut_vpp") is pair[0]


def test_largest_of_no_simulated_point_is_none():
    assert study.largest([], "conversion_db") is None
    assert study.largest([refused(1), refused(2)], "dut_vpp") is None


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)], ids=["forward", "reverse"])
def test_counts_in_either_order(order):
    group = [compared(1, 0.8, -1.2), compared(2, -1.6, 0.4), refused(3)]
    outcomes = [group[index] for index in order]

    assert study.counts(outcomes) == study.Counts(points=3, conversion=1, swing=2, both=1, needed=3)


@pytest.mark.parametrize("points, passes, needed, met", [
    (30, 24, 24, True), (30, 23, 24, False), (29, 24, 24, True), (29, 23, 24, False),
    (5, 4, 4, True), (5, 3, 4, False), (1, 1, 1, True), (1, 0, 1, False),
])
def test_bar_share(points, passes, needed, met):
    outcomes = [compared(point, 0.0, 0.0) for point in range(passes)]
    outcomes += [compared(point, 2.0, 0.0) for point in range(passes, points)]

    found = study.counts(outcomes)

    assert (found.points, found.both, found.needed, found.met) == (points, passes, needed, met)


def test_no_outcomes_do_not_meet_the_bar():
    assert not study.counts([]).met


# document table

def document(table):
    return f"# Accuracy\n\nThe study is run on 30 points.\n\n{table}\nThe misses are listed above.\n"


def test_update_doc_replaces_the_table(tmp_path):
    path = tmp_path / "accuracy.md"
    path.write_text(document(f"{study.DOC_START}\n\n| old |\n\n{study.DOC_END}\n"))
    report = f"{study.DOC_START}\n\n| new |\n\n{study.DOC_END}\n"

    study.update_doc(path, report)
    assert path.read_text() == document(report)

    study.update_doc(path, report.replace("new", "newer"))
    assert path.read_text() == document(report.replace("new", "newer"))


def test_update_doc_keeps_backslashes(tmp_path):
    path = tmp_path / "accuracy.md"
    path.write_text(f"{study.DOC_START}\n{study.DOC_END}\n")
    report = f"{study.DOC_START}\nR\\1 \\g<0>\n{study.DOC_END}\n"
    study.update_doc(path, report)
    assert path.read_text() == report


@pytest.mark.parametrize("table", [
    "| no markers |\n",
    f"{study.DOC_START}\n| no end |\n",
    f"| no start |\n{study.DOC_END}\n",
    f"{study.DOC_START}\n| one |\n{study.DOC_END}\n\n{study.DOC_START}\n| two |\n{study.DOC_END}\n",
    f"{study.DOC_END}\n| reversed |\n{study.DOC_START}\n",
    f"{study.DOC_START}\n| one |\n{study.DOC_START}\n| two |\n{study.DOC_END}\n",
    f"{study.DOC_START}\n| one |\n{study.DOC_END}\n| two |\n{study.DOC_END}\n",
], ids=["none", "start only", "end only", "twice", "reversed", "start twice", "end twice"])
def test_update_doc_needs_one_marked_table(tmp_path, table):
    path = tmp_path / "accuracy.md"
    before = document(table)
    path.write_text(before)

    with pytest.raises(study.StudyError, match="exactly one study table"):
        study.update_doc(path, f"{study.DOC_START}\n| new |\n{study.DOC_END}\n")

    assert path.read_text() == before


def test_update_doc_of_missing_document(tmp_path):
    with pytest.raises(study.StudyError, match="no such document"):
        study.update_doc(tmp_path / "absent.md", f"{study.DOC_START}\n{study.DOC_END}\n")


# committed sweep

def sweep_generator():
    path = ROOT / "tests" / "cases" / "sweep30.py"
    spec = importlib.util.spec_from_file_location("sweep30", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sweep_file_matches_its_generator():
    assert (ROOT / study.SWEEP).read_text() == sweep_generator().text()


SWEEP_RANGES = {
    "pout_dbm": ("-24", "-16"),
    "lo_dbm": ("-3", "1"),
    "rload_ohm": ("80", "120"),
    "fcenter_ghz": ("4.6", "5.2"),
    "vdd_v": ("3.135", "3.465"),
}
@pytest.mark.parametrize("column", list(SWEEP_RANGES))
def test_sweep_is_a_latin_hypercube(column):
    rows = study.read_rows(ROOT / study.SWEEP)
    low, high = (Fraction(end) for end in SWEEP_RANGES[column])
    values = [Fraction(str(getattr(row, column))) for row in rows]

    assert [row.point for row in rows] == list(range(1, 31))
    assert all(low <= value <= high for value in values)
    strata = sorted(min(math.floor((value - low) / (high - low) * 30), 29) for value in values)
    assert strata == list(range(30))


# exit status of the command, which make study passes to make test

@pytest.mark.parametrize("errors, status", [
    ([(0.1, 0.2), (-1.49, 1.49)], 0),
    ([(0.1, 0.2), (-1.51, 0.2)], 1),
    ([(0.1, 1.51), (0.1, 0.2)], 1),
], ids=["met", "conversion below the bar", "swing below the bar"])
def test_command_fails_below_the_bar(monkeypatch, tmp_path, capsys, errors, status):
    outcomes = [compared(point, *pair) for point, pair in zip((2, 20), errors)]
    monkeypatch.setattr(study, "study", lambda rows, base, folder, workers, progress=None: outcomes)
    folder = tmp_path / "study"

    assert study.main([str(CASES / "two_points.csv"), "--folder", str(folder), "-j", "1"]) == status
    assert (folder / "two_points.csv").is_file() and (folder / "two_points.md").is_file()
    text = capsys.readouterr().out
    assert ("so it is met" in text) == (status == 0)


def test_document_without_a_table_stops_the_command_before_the_study(monkeypatch, tmp_path, capsys):
    def no_study(*args, **kwargs):
        raise AssertionError("the study ran")

    monkeypatch.setattr(study, "study", no_study)
    document = tmp_path / "accuracy.md"
    document.write_text("# Accuracy\n\nNo table yet.\n")
    folder = tmp_path / "study"

    assert study.main([str(CASES / "two_points.csv"), "--folder", str(folder), "--doc", str(document)]) == 2
    assert "exactly one study table" in capsys.readouterr().err
    assert not folder.exists()
    assert document.read_text() == "# Accuracy\n\nNo table yet.\n"


# prediction errors at the corners

def error_point(corner, fin, pout, idd, predicted_pout=-20.0, predicted_idd=20.0):
    predicted = {"pout_dbm": predicted_pout, "gain_db": predicted_pout, "idd_ma": predicted_idd}
    simulated = {"pout_dbm": pout, "gain_db": pout, "idd_ma": idd}
    return check.Point(corner, fin, predicted, simulated, None, 1.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_corner_errors_keep_the_largest_magnitude_in_either_order(reverse):
    points = {
        "default": [error_point("slow_hot", 6e9, -20.7, 20.2), error_point("tt", 5e9, -20.1, 20.9)],
        "point 3": [error_point("slow_hot", 4e9, -19.5, 19.0), error_point("tt", 5e9, -20.3, 20.1)],
    }
    if reverse:
        points = {label: list(reversed(found)) for label, found in reversed(points.items())}
    table = study.corner_errors(points)
    assert table["slow_hot"]["pout_db"] == (pytest.approx(-0.7), "default", 6e9)
    assert table["slow_hot"]["idd_pct"] == (pytest.approx(-5.0), "point 3", 4e9)
    assert table["tt"]["pout_db"] == (pytest.approx(-0.3), "point 3", 5e9)
    assert table["tt"]["idd_pct"] == (pytest.approx(4.5), "default", 5e9)
    assert table["tt"]["gain_db"] == table["tt"]["pout_db"]


def test_a_failed_run_leaves_no_error_table():
    failed = check.Point("fast_cold", 4e9, {"pout_dbm": -20.0}, None, "no data", 0.0)
    with pytest.raises(study.StudyError, match="point 7: the run at fast_cold, 4 GHz failed"):
        study.corner_errors({"default": [error_point("tt", 5e9, -20.1, 20.0)], "point 7": [failed]})


def test_an_error_that_is_not_a_number_leaves_no_error_table():
    with pytest.raises(study.StudyError, match="idd_pct at tt"):
        study.corner_errors({"default": [error_point("tt", 5e9, -20.1, math.nan)]})


def test_the_error_text_reads_back_as_the_margins_of_the_sizer(base, tmp_path):
    points = {"default": [error_point(corner, 5e9, -20.25, 20.3) for corner in
                          ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")]}
    text = study.errors_text(study.corner_errors(points), "tuttle check --errors", "abc1234", 5)
    (tmp_path / "errors.toml").write_text(text)
    errors = chain.prediction_errors(base, tmp_path / "errors.toml")
    assert errors["fast_hot"] == {"pout_db": 0.25, "gain_db": 0.25, "idd_pct": 1.5}
    assert "Generated by `tuttle check --errors` at commit abc1234 (5 runs)" in text


def test_error_points_are_points_of_the_sweep(base):
    rows = {row.point for row in study.read_rows(ROOT / study.SWEEP, base)}
    assert set(study.ERROR_POINTS) <= rows and len(study.ERROR_POINTS) == 5


def test_every_error_point_is_sized(base):
    designs = study.error_designs(base)
    assert sorted(designs) == sorted(["default", *(f"point {point}" for point in study.ERROR_POINTS)])

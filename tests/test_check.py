import dataclasses
import itertools
import math
import re
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from tuttle import chain, check, measure, netlist, ngspice, report, targets
from tuttle.spec import DESIGN, SPEC, limit_rows, spec_corners

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
FINS = (4e9, 5e9, 6e9)


@pytest.fixture(scope="module")
def predicted(design):
    return check.predictions(design)


def point(pout=-18.0, idd=20.0, vce=1.2, predicted_pout=None, corner="tt", fin=5e9):
    predicted = {"pout_dbm": pout if predicted_pout is None else predicted_pout, "gain_db": pout,
                 "conversion_db": -3.0, "mixer_vpp": 200.0, "lo_dbm": -3.0, "idd_ma": idd, "vce_max_v": 1.2}
    simulated = dict(predicted, pout_dbm=pout, idd_ma=idd, vce_max_v=vce, vce_device="xdut.xcore.xq7",
                     hd1_dbc=40.0)
    return check.Point(corner, fin, predicted, simulated, None, 1.0)


# misses

@pytest.mark.parametrize("pout", [-21.0, -20.99, -18.0, -16.01, -16.0])
def test_pout_inside_the_aim_is_no_miss(spec, pout):
    assert check.misses([point(pout=pout)], spec) == []


@pytest.mark.parametrize("pout", [-21.01, -15.99])
def test_pout_outside_the_aim_is_a_miss(spec, pout):
    found = check.misses([point(pout=pout)], spec)
    assert len(found) == 1
    assert found[0].startswith("tt at 5 GHz: pout") and "outside the aim of -21 to -16 dBm" in found[0]


@pytest.mark.parametrize("vce, listed", [(1.499, False), (1.5, False), (1.501, True)])
def test_vce_over_its_limit_is_a_miss(spec, vce, listed):
    found = check.misses([point(vce=vce)], spec)
    assert bool(found) == listed
    if listed:
        assert "VCE 1.501 V on xdut.xcore.xq7 is over 1.5 V" in found[0]


@pytest.mark.parametrize("idd, listed", [(24.99, False), (25.0, False), (25.01, True)])
def test_supply_current_over_its_limit_is_a_miss(spec, idd, listed):
    found = check.misses([point(idd=idd)], spec)
    assert bool(found) == listed
    if listed:
        assert "idd 25.01 mA is over 25 mA" in found[0]


@pytest.mark.parametrize("error, listed", [(1.49, False), (-1.49, False), (1.51, True), (-1.51, True)])
def test_prediction_error_over_1_5_db_is_a_miss(spec, error, listed):
    found = check.misses([point(pout=-18.0, predicted_pout=-18.0 - error)], spec)
    assert bool(found) == listed
    if listed:
        assert f"({error:+.2f} dB)" in found[0]


def test_failed_run_is_a_miss_with_its_reason(spec):
    failed = check.Point("slow_hot", 6e9, point().predicted, None, "ngspice stopped: timestep too small", 0.0)
    assert check.misses([failed], spec) == ["slow_hot at 6 GHz: the run failed (ngspice stopped: timestep too small)"]


def test_misses_do_not_depend_on_the_order_of_points(spec):
    weak = point(pout=-21.5, corner="slow_hot", fin=6e9)
    hot = point(vce=1.6, corner="fast_cold", fin=4e9)
    forward, backward = check.misses([weak, hot], spec), check.misses([hot, weak], spec)
    assert len(forward) == 2
    assert sorted(forward) == sorted(backward)


def test_missing_figure_is_an_error(spec):
    incomplete = point()
    del incomplete.simulated["idd_ma"]
    with pytest.raises(KeyError):
        check.misses([incomplete], spec)


@pytest.mark.parametrize("figure", [
    "pout_dbm",
    "idd_ma",
    "vce_max_v",
])
def test_a_figure_that_is_not_a_number_is_a_miss(spec, figure):
    garbled = point()
    garbled.simulated[figure] = math.nan
    assert check.misses([garbled], spec)


# predictions

def test_predictions_cover_every_corner_and_fin(design, predicted):
    assert sorted(predicted) == sorted(itertools.product(CORNERS, FINS))
    for values in predicted.values():
        assert {key for key, _, _ in check.FIGURES} <= set(values)


def test_predictions_carry_the_sizer_tables(design, predicted):
    # the schematic lacks the wiring of the load nets that the sizer counts
    currents = {row["corner"]: row["total"] * 1e3 for row in chain.current_table(design)}
    for row in chain.level_table(chain.schematic(design)):
        values = predicted[(row.corner, row.fin)]
        assert values["pout_dbm"] == row.pout_dbm
        assert values["gain_db"] == row.gain_db
        assert values["conversion_db"] == pytest.approx(20 * math.log10(row.mixer / row.if_), abs=1e-9)
        assert values["idd_ma"] == pytest.approx(currents[row.corner], rel=1e-12)
    for corner in spec_corners(design.spec):
        vces = [row.vce for row in chain.headroom(design, corner)]
        for fin in FINS:
            assert predicted[(corner.name, fin)]["vce_max_v"] == max(vces)


# testbench and runs

def test_testbench_source_gives_the_available_power(design):
    text = check.testbench(design, 5e9)
    expression = re.search(r"\.param emf = '([^']*)'", text).group(1)
    per_side = eval(expression.replace("drive_dbm", "-3.0"), {"__builtins__": {}, "sqrt": math.sqrt})
    assert 2 * per_side == pytest.approx(targets.source_emf(-3.0, 100.0), rel=1e-12)
    assert "RSP sp inp 50.0" in text and "RLP outp 0 50.0" in text


def test_runs_drive_at_the_stated_ate_level(tmp_path, design):
    run = check.tran_run("tt_5GHz", tmp_path, design, check.cells_text(ROOT / "cells"),
                         ngspice.corners(ROOT / design.spec["limits"])["tt"], 5e9)
    assert run.params == {"drive_dbm": design.notes["drive_dbm"]}
    assert design.notes["drive_dbm"] < design.spec["source.pin_dbm"]


@pytest.fixture
def cells(tmp_path, design):
    values = tomllib.loads(report.design_text(design, SPEC))
    folder = tmp_path / "cells"
    folder.mkdir()
    for cell in netlist.CELLS:
        (folder / f"{cell}.spice").write_text(netlist.render(cell, values, DESIGN))
    return folder


def test_runs_are_bounded_and_apart(tmp_path, design, cells):
    planned = check.runs(design, cells, tmp_path / "runs")
    assert len(planned) == 15
    assert len({run.folder for run in planned}) == 15
    for run in planned:
        assert run.stop / run.step <= ngspice.MAX_POINTS
        assert Path(run.folder).parent == tmp_path / "runs"


def test_failed_runs_keep_their_own_predictions(monkeypatch, tmp_path, design, cells, predicted):
    def failed(runs, workers=None, timeout_s=None):
        return [ngspice.SimulationError(f"{run.name} gave no data") for run in runs]

    monkeypatch.setattr(ngspice, "simulate_all", failed)
    points = check.check(design, cells, tmp_path / "runs")
    expected = itertools.product(CORNERS, map(round, FINS))
    assert sorted((found.corner, round(found.fin)) for found in points) == sorted(expected)
    for found in points:
        assert found.simulated is None
        assert found.error == f"{found.corner}_{found.fin / 1e9:g}GHz gave no data"
        assert found.predicted == predicted[(found.corner, round(found.fin))]


def test_an_unsettled_run_is_a_failed_point(monkeypatch, tmp_path, design, cells):
    def finished(runs, workers=None, timeout_s=None):
        return [SimpleNamespace(seconds=2.0) for _ in runs]

    monkeypatch.setattr(ngspice, "simulate_all", finished)

    def unsettled(result, design, fin):
        raise measure.MeasureError("2*fin differs by 0.1 dB between windows")

    monkeypatch.setattr(check, "figures", unsettled)
    points = check.check(design, cells, tmp_path / "runs")
    assert len(points) == 15
    for found in points:
        assert found.simulated is None and "between windows" in found.error and found.seconds == 2.0
    assert len(check.misses(points, design.spec)) == 15


def test_a_run_without_a_prediction_is_an_error(monkeypatch, tmp_path, design, cells):
    def failed(runs, workers=None, timeout_s=None):
        return [ngspice.SimulationError(f"{run.name} gave no data") for run in runs]

    monkeypatch.setattr(ngspice, "simulate_all", failed)
    table = check.predictions(design)
    monkeypatch.setattr(check, "predictions", lambda design: {key: value for key, value in table.items()
                                                               if key[0] != "slow_cold"})
    with pytest.raises(chain.ModelError, match="slow_cold"):
        check.check(design, cells, tmp_path / "runs")


def test_commit_names_the_tree_and_marks_changed_sources(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "ROOT", tmp_path)
    assert check.commit() == "unknown"

    def git(*words):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@invalid", *words], cwd=tmp_path,
                       check=True, capture_output=True)

    (tmp_path / "src").mkdir()
    (tmp_path / "src" / "module.py").write_text("x = 1\n")
    git("init", "-q")
    git("add", "src")
    git("commit", "-q", "-m", "first")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True, check=True).stdout.strip()
    assert check.commit() == head

    (tmp_path / "notes.txt").write_text("outside the sources\n")
    assert check.commit() == head
    (tmp_path / "src" / "module.py").write_text("x = 2\n")
    assert check.commit() == f"{head} with uncommitted changes"


# verdict against the rows of the limits file (design review R30)

def full_point(corner="tt", fin=5e9, **simulated):
    figures = {"pout_dbm": -18.0, "gain_db": -18.0, "conversion_db": -3.0, "mixer_vpp": 200.0, "dut_vpp": 80.0,
               "if_vpp": 300.0, "lo_dbm": -3.0, "hd1_dbc": 60.0, "hd3_dbc": 40.0, "idd_ma": 20.0, "vce_max_v": 1.2,
               "vce_device": "xdut.xcore.xq7"}
    return check.Point(corner, fin, dict(figures), {**figures, **simulated}, None, 1.0)


def every_point(**simulated):
    return [full_point(corner, fin, **simulated) for corner in CORNERS for fin in FINS]


@pytest.fixture(scope="module")
def rows(spec):
    return limit_rows(spec)


@pytest.mark.parametrize("idd, status", [(24.99, 0), (25.01, 1)])
def test_check_exits_on_a_simulated_row_that_is_missed(monkeypatch, capsys, rows, idd, status):
    monkeypatch.setattr(check, "check", lambda *args, **kwargs: every_point(idd_ma=idd))
    assert check.main([]) == status
    lines = capsys.readouterr().out.splitlines()
    last = lines[-len(rows):]
    assert [line.split()[0] for line in last] == list(rows)
    ion = last[list(rows).index("ion")]
    assert ion.split()[-1] == ("pass" if status == 0 else "fail")
    assert f"worst {idd:g} mA at tt, 4 GHz" in ion


def test_aim_misses_do_not_set_the_exit_status(monkeypatch, capsys):
    monkeypatch.setattr(check, "check", lambda *args, **kwargs: every_point(pout_dbm=-21.5))
    assert check.main([]) == 0
    text = capsys.readouterr().out
    assert "misses of the sizer's aims, which do not set the exit status:" in text
    assert "verdict against signoff/xband_source.limits.toml: 5 of 5 simulated rows met" in text


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_verdict_takes_the_weakest_corner_in_either_order(rows, order):
    points = [full_point("slow_hot", 6e9, pout_dbm=-21.9), full_point("fast_cold", 6e9, pout_dbm=-22.1)]
    for fin in (4e9, 5e9):
        points.append(full_point("tt", fin))
    ordered = [points[order[0]], points[order[1]]] + points[2:]
    result = check.judge(rows["pout"], ordered)
    assert (result.status, result.text) == ("fail", "worst -22.1 dBm at fast_cold, 6 GHz")
    points[1].simulated["pout_dbm"] = -21.95
    ordered = [points[order[0]], points[order[1]]] + points[2:]
    result = check.judge(rows["pout"], ordered)
    assert (result.status, result.text) == ("pass", "worst -21.95 dBm at fast_cold, 6 GHz")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_verdict_takes_the_largest_current_in_either_order(rows, order):
    points = every_point()
    points[3].simulated["idd_ma"], points[13].simulated["idd_ma"] = 24.5, 24.7
    if order == (1, 0):
        points.reverse()
    result = check.judge(rows["ion"], points)
    assert (result.status, result.text) == ("pass", "worst 24.7 mA at fast_cold, 5 GHz")


def test_a_value_that_is_not_a_number_fails_its_row(rows):
    points = every_point()
    points[7].simulated["hd1_dbc"] = math.nan
    result = check.judge(rows["hd1"], points)
    assert result.status == "fail" and "at slow_cold, 5 GHz" in result.text


def test_a_failed_run_leaves_its_rows_not_judged(rows):
    points = every_point()
    points[4] = check.Point("slow_hot", 5e9, points[4].predicted, None, "no data", 0.0)
    items = check.verdict(points, rows)
    judged = {item.row.name: item for item in items}
    assert judged["pout"].status == "not judged" and "slow_hot, 5 GHz failed" in judged["pout"].text
    assert judged["pout"].gates and not judged["hd3"].gates


def test_a_row_without_any_run_is_not_judged(rows):
    result = check.judge(rows["ion"], [])
    assert (result.status, result.text, result.gates) == ("not judged", "no run at 4 GHz", True)
    unconditioned = dataclasses.replace(rows["ion"], at={})
    assert check.judge(unconditioned, []).text == "no run"


def test_a_row_at_a_fin_without_a_run_is_not_judged(rows):
    points = [point for point in every_point() if point.fin != 6e9]
    result = check.judge(rows["vce_on"], points)
    assert (result.status, result.text) == ("not judged", "no run at 6 GHz")


def test_rows_that_the_check_does_not_simulate_name_their_bench(rows):
    items = {item.row.name: item for item in check.verdict(every_point(), rows)}
    assert items["s11"].text == "judged by the sp bench" and not items["s11"].gates
    assert items["t_on"].text == "judged by the startup bench"
    assert items["ioff"].text == "judged by the ioff bench"
    assert items["hd1_mc"].text == "40 mismatch samples, judged by the tran bench"
    assert items["area"].text == "judged by the layout of xband_source"
    assert items["hd3"].status == "pass" and items["hd3"].row.stretch
    assert [name for name, item in items.items() if item.status in ("pass", "fail")] == [
        "pout", "gain", "hd1", "ion", "vce_on", "hd3"]


def test_a_stretch_row_that_is_missed_does_not_gate(rows):
    items = {item.row.name: item for item in check.verdict(every_point(hd3_dbc=25.0), rows)}
    assert items["hd3"].status == "fail" and not items["hd3"].gates


@pytest.mark.parametrize("name", check.NEEDED)
def test_a_limits_file_without_a_needed_row_is_an_error(monkeypatch, tmp_path, capsys, name):
    text = (ROOT / "signoff" / "xband_source.limits.toml").read_text()
    (tmp_path / "limits.toml").write_text(text.replace(f'name = "{name}"\n', f'name = "{name}_old"\n', 1))
    spec_text = (ROOT / SPEC).read_text().replace('limits = "signoff/xband_source.limits.toml"',
                                                  f'limits = "{tmp_path / "limits.toml"}"')
    (tmp_path / "spec.toml").write_text(spec_text)
    monkeypatch.setattr(check, "check", lambda *args, **kwargs: pytest.fail("the check ran"))
    assert check.main(["--spec", str(tmp_path / "spec.toml")]) == 2
    assert f"no {name} row, which the sizer and tuttle check need" in capsys.readouterr().err

import math
import os
import re
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from tuttle import ngspice
from tuttle.ngspice import MAX_POINTS, Run, SetupError, SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ngspice"
LIMITS_TEXT = ngspice.LIMITS.read_text()

# corner table of the plan: MOS section, RES/CAP/HBT section, VDD, temperature
CORNER_TABLE = {
    "tt": ("tt", "typ", 3.3, 27),
    "slow_hot": ("ss", "wcs", 3.135, 85),
    "slow_cold": ("ss", "wcs", 3.135, 0),
    "fast_hot": ("ff", "bcs", 3.465, 85),
    "fast_cold": ("ff", "bcs", 3.465, 0),
}


def body(case):
    return (CASES / f"{case}.spice").read_text()


def models():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def tt():
    return ngspice.corners()["tt"]


def rc_run(folder, **changes):
    run = Run(
        name="rc_lowpass",
        folder=Path(folder),
        body=body("rc_lowpass"),
        corner=tt(),
        stop=2e-9,
        step=1e-12,
        vectors=["v(out)"],
    )
    return replace(run, **changes)


def limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def write_rows(path, times, values):
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(times, values)))


def staged_outputs(tmp_path, times=None, log="Circuit: * rc_lowpass\nngspice-45 done\n"):
    stage = tmp_path / "stage"
    stage.mkdir()
    if log is not None:
        (stage / "run.log").write_text(log)
    if times is not None:
        write_rows(stage / "rc_lowpass.data", times, np.zeros(len(times)))
    return stage


# corners

def test_specification_corners_match_the_corner_table():
    table = ngspice.corners()
    assert list(table) == list(CORNER_TABLE)
    for name, (process, case, vdd, temp) in CORNER_TABLE.items():
        corner = table[name]
        assert (corner.process, corner.res, corner.cap, corner.hbt) == (process, case, case, case)
        assert (corner.vdd, corner.temp, corner.params) == (vdd, temp, {"pin_dbm": 0.0})


@pytest.mark.parametrize("name", list(CORNER_TABLE))
def test_header_names_the_four_libraries_and_the_corner_values(name):
    process, case, vdd, temp = CORNER_TABLE[name]
    lines = ngspice.header(ngspice.corners()[name]).splitlines()

    assert [line for line in lines if line.startswith(".lib")] == [
        f".lib {models() / 'cornerMOShv.lib'} mos_{process}",
        f".lib {models() / 'cornerRES.lib'} res_{case}",
        f".lib {models() / 'cornerCAP.lib'} cap_{case}",
        f".lib {models() / 'cornerHBT.lib'} hbt_{case}",
    ]
    assert ".option seed=1" in lines
    assert f".temp {temp}" in lines
    assert f".param vdd={vdd}" in lines
    assert ".param pin_dbm=0" in lines


def test_header_takes_the_seed_and_extra_parameters():
    lines = ngspice.header(tt(), seed=7, params={"pin_dbm": -10, "fin": 5e9}).splitlines()
    assert ".option seed=7" in lines
    assert [line for line in lines if line.startswith(".param")] == [
        ".param vdd=3.3",
        ".param pin_dbm=-10",
        ".param fin=5000000000",
    ]


def test_header_keeps_each_library_on_its_own_case():
    corner = ngspice.Corner("mixed", "sf", hbt="bcs", res="wcs", cap="typ", vdd=3.3, temp=27, params={})
    sections = [line.split()[-1] for line in ngspice.header(corner).splitlines() if line.startswith(".lib")]
    assert sections == ["mos_sf", "res_wcs", "cap_typ", "hbt_bcs"]


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "1"])
def test_header_refuses_a_seed_that_is_not_a_positive_integer(seed):
    with pytest.raises(SetupError, match="seed"):
        ngspice.header(tt(), seed=seed)


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp", "params"])
def test_missing_corner_key_is_an_error_that_names_it(tmp_path, key):
    start = LIMITS_TEXT.index('name = "slow_hot"')
    end = LIMITS_TEXT.index("[[corner]]", start)
    block = LIMITS_TEXT[start:end]
    kept = "\n".join(line for line in block.splitlines() if not line.startswith(f"{key} ="))
    path = limits_file(tmp_path, LIMITS_TEXT[:start] + kept + "\n\n" + LIMITS_TEXT[end:])
    with pytest.raises(SetupError, match=f"corner 2.*no '{key}'"):
        ngspice.corners(path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('hbt = "wcs"', 'hbt_case = "wcs"', "unknown key 'hbt_case'"),
        ('process = "ss"', 'process = "tf"', "process 'tf'"),
        ('hbt = "wcs"', 'hbt = "nom"', "hbt 'nom'"),
        ("vdd = 3.135", 'vdd = "3.135"', "vdd '3.135'"),
        ("vdd = 3.135", "vdd = -3.135", "vdd -3.135"),
        ("temp = 85", 'temp = "hot"', "temp 'hot'"),
        ("params = {pin_dbm = 0.0}", 'params = {pin_dbm = "0"}', "pin_dbm = '0'"),
        ('name = "slow_hot"', 'name = "tt"', "tt appears twice"),
        ('name = "slow_hot"', 'name = "slow hot"', "not a corner name"),
    ],
)
def test_garbled_corner_is_an_error(tmp_path, old, new, message):
    assert old in LIMITS_TEXT
    path = limits_file(tmp_path, LIMITS_TEXT.replace(old, new, 1))
    with pytest.raises(SetupError, match=re.escape(message)):
        ngspice.corners(path)


@pytest.mark.parametrize("old, new", [('kit = "ihp-sg13g2"', 'kit = "nokit"'), ('kit = "ihp-sg13g2"\n', "")])
def test_limits_of_another_kit_are_an_error(tmp_path, old, new):
    path = limits_file(tmp_path, LIMITS_TEXT.replace(old, new, 1))
    with pytest.raises(SetupError, match="kit .* is not ihp-sg13g2"):
        ngspice.corners(path)


def test_limits_without_corners_or_readable_text_are_errors(tmp_path):
    with pytest.raises(SetupError, match="no \\[\\[corner\\]\\]"):
        ngspice.corners(limits_file(tmp_path, 'kit = "ihp-sg13g2"\n'))
    with pytest.raises(SetupError, match="limits.toml"):
        ngspice.corners(limits_file(tmp_path, "[[corner]\nname = 1\n"))
    with pytest.raises(SetupError, match="cannot be read"):
        ngspice.corners(tmp_path / "absent.toml")


# kit location

@pytest.mark.parametrize("value", [None, ""])
def test_unset_pdk_root_is_an_error(tmp_path, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(SetupError, match="PDK_ROOT is not set"):
        ngspice.header(tt())
    with pytest.raises(SetupError, match="PDK_ROOT is not set"):
        ngspice.simulate(rc_run(tmp_path / "rc"))
    assert not (tmp_path / "rc").exists()


def test_pdk_root_without_the_kit_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SetupError, match="cornerMOShv.lib: no such model library"):
        ngspice.header(tt())


# run limits and deck

def test_run_at_max_points_is_written():
    # 2e-7 s / 1e-12 s is 200000 points, the limit itself
    assert MAX_POINTS == 200000
    text = ngspice.deck(rc_run("unused", stop=2e-7, step=1e-12))
    assert "tran 1e-12 2e-07 0 1e-12" in text.splitlines()


def test_run_over_max_points_is_refused():
    run = rc_run("unused", stop=(MAX_POINTS + 1) * 1e-12, step=1e-12)
    with pytest.raises(SetupError, match="run 'rc_lowpass'.*200001 points, over the 200000"):
        ngspice.deck(run)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"stop": None}, "no stop time"),
        ({"step": None}, "no step time"),
        ({"step": 0.0}, "step 0.0 is not a positive time"),
        ({"stop": -1e-9}, "stop -1e-09 is not a positive time"),
        ({"stop": math.nan}, "stop nan"),
        ({"start": 2e-9}, "start 2e-09"),
        ({"start": -1e-12}, "start -1e-12"),
        ({"vectors": []}, "no vectors"),
        ({"vectors": ["v(out)", "v(out)"]}, "named twice"),
        ({"vectors": ["v(out) v(in)"]}, "not one ngspice vector"),
        ({"name": "rc lowpass"}, "the name must be"),
        ({"body": body("rc_lowpass") + ".control\nrun\n.endc\n"}, "body line 4 holds .control"),
        ({"body": body("rc_lowpass") + ".end\n"}, "body line 4 holds .end"),
        ({"params": {"fin": "5e9"}}, "fin = '5e9' is not a number"),
        ({"control": ["quit"]}, "not one plain command"),
        ({"setup": ["alter r1 1k\ntran 1n 2n"]}, "setup line"),
        ({"setup": [" "]}, "setup line"),
    ],
)
def test_run_without_a_valid_setting_is_refused(changes, message):
    with pytest.raises(SetupError, match=re.escape(message)):
        ngspice.deck(rc_run("unused", **changes))


def test_deck_holds_title_header_body_and_control_block():
    run = rc_run("unused", start=1e-9, control=["write rc.raw all"], params={"fin": 5e9}, seed=3)
    lines = ngspice.deck(run).splitlines()

    assert lines[0] == "* rc_lowpass at tt, 3.3 V, 27 C"
    assert lines[1:10] == ngspice.header(tt(), seed=3, params={"fin": 5e9}).splitlines()
    assert lines[10:13] == body("rc_lowpass").splitlines()
    assert lines[13:] == [
        ".control",
        "set num_threads = 1",
        "set numdgt = 10",
        "tran 1e-12 2e-09 1e-09 1e-12",
        "write rc.raw all",
        "linearize v(out)",
        "wrdata rc_lowpass.data v(out)",
        "quit",
        ".endc",
        ".end",
    ]
    unlinearized = ngspice.deck(replace(run, linearize=False)).splitlines()
    assert not any(line.startswith("linearize") for line in unlinearized)


# ngspice runs

def test_rc_lowpass_reaches_one_minus_one_over_e_at_tau(tmp_path, monkeypatch):
    # R = 1 kOhm, C = 1 pF, so tau = 1 ns and v(out) = 1 - 1/e = 0.63212 V there;
    # the 1 ps edge delays the rise by 0.5 ps, which lowers it by 0.03 %
    monkeypatch.setenv("PDK", "nokit")
    result = ngspice.simulate(rc_run(tmp_path / "rc"))

    assert result.times[0] == 0 and result.times[-1] == pytest.approx(2e-9)
    assert len(result.times) == 2001
    at_tau = np.interp(1e-9, result.times, result["v(out)"])
    assert at_tau == pytest.approx(1 - 1 / math.e, rel=5e-3)
    assert 0 < result.seconds < 5

    kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert (tmp_path / "rc" / ".spiceinit").read_bytes() == kit_init.read_bytes()
    assert (tmp_path / "rc" / "run.sp").read_text() == ngspice.deck(result.run)


def test_unknown_model_raises_with_the_log_line(tmp_path):
    run = rc_run(tmp_path / "bad", body=body("unknown_model"), vectors=["v(in)"])
    with pytest.raises(SimulationError) as caught:
        ngspice.simulate(run)
    assert str(caught.value).startswith(f"{tmp_path / 'bad'}: Error: unknown subckt")
    assert "npn13g3" in str(caught.value)


def test_timestep_abort_is_a_failure_despite_its_data(tmp_path):
    # the cubic sink stiffens the node at the 0.5 ns edge and tran stops there,
    # with exit status 0 and the rows up to the edge written
    run = rc_run(tmp_path / "abort", body=body("timestep_abort"))
    with pytest.raises(SimulationError, match="Timestep too small"):
        ngspice.simulate(run)
    assert (tmp_path / "abort" / "rc_lowpass.data").stat().st_size > 0


@pytest.fixture(scope="module")
def kit_points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_devices")
    expressions = {"mid": "v(mid)", "vbe": "v(base)", "drain": "v(drain)"}
    return {
        name: ngspice.op("kit_devices", folder / name, body("kit_devices"), corner, expressions)
        for name, corner in ngspice.corners().items()
    }


@pytest.mark.parametrize("name", list(CORNER_TABLE))
def test_every_corner_loads_the_five_device_types(kit_points, name):
    # two equal rppd halve VDD; a diode-connected npn13G2 at 100 uA sits near 0.8 V
    vdd = CORNER_TABLE[name][2]
    point = kit_points[name]
    assert point["mid"] == pytest.approx(vdd / 2, rel=1e-3)
    assert 0.6 < point["vbe"] < 1.0
    assert 0 < point["drain"] < vdd


def test_corner_temperature_reaches_the_models(kit_points):
    # VBE at constant current falls by roughly 1 to 2 mV/K, and 50 mV is asserted
    # over the 85 K between the cold and the hot corner
    for process in ("slow", "fast"):
        assert kit_points[f"{process}_cold"]["vbe"] - kit_points[f"{process}_hot"]["vbe"] > 0.05


def test_op_prints_named_expressions(tmp_path):
    # 3 V across 2 kOhm over 1 kOhm gives 1 V and a 2 V drop
    divider = "V1 in 0 3\nR1 in mid 2k\nR2 mid 0 1k\n"
    values = ngspice.op("divider", tmp_path / "op", divider, tt(), {"mid": "v(mid)", "drop": "v(in)-v(mid)"})
    assert values == pytest.approx({"mid": 1.0, "drop": 2.0}, rel=1e-9)


@pytest.mark.parametrize(
    "expressions, message",
    [({}, "no expressions"), ({"Mid": "v(mid)"}, "not a lower-case"), ({"mid": ""}, "not one line")],
)
def test_op_refuses_bad_expressions(tmp_path, expressions, message):
    with pytest.raises(SetupError, match=message):
        ngspice.op("divider", tmp_path / "op", "R1 in 0 1k\n", tt(), expressions)


def test_op_of_a_missing_node_raises(tmp_path):
    with pytest.raises(SimulationError, match=re.escape('Error: RHS "v(mid)" invalid')):
        ngspice.op("divider", tmp_path / "op", "V1 in 0 3\nR1 in 0 1k\n", tt(), {"mid": "v(mid)"})


@pytest.mark.parametrize("order", ["good first", "failed first"])
def test_simulate_all_returns_each_run_in_order(tmp_path, order):
    # the good run steps 100000 points and the failed one stops at parsing, so
    # with the good run first they end in the other order
    good = rc_run(tmp_path / "good", stop=1e-7, step=1e-12)
    failed = rc_run(tmp_path / "failed", body=body("unknown_model"), vectors=["v(in)"])
    runs = [good, failed] if order == "good first" else [failed, good]

    results = ngspice.simulate_all(runs, workers=2)

    assert len(results) == 2
    outcome = results[runs.index(good)]
    error = results[runs.index(failed)]
    assert isinstance(outcome, ngspice.Result) and outcome.run.folder == good.folder
    assert len(outcome.times) == 100001
    assert isinstance(error, SimulationError) and str(error).startswith(f"{failed.folder}: ")
    assert "unknown subckt" in str(error)


def test_simulate_all_returns_a_refused_run_as_its_error(tmp_path):
    over = rc_run(tmp_path / "over", stop=1e-6, step=1e-12)
    results = ngspice.simulate_all([over], workers=1)
    assert len(results) == 1 and isinstance(results[0], SetupError)


def test_simulate_all_refuses_a_shared_folder_or_no_workers(tmp_path):
    with pytest.raises(SetupError, match="two runs share"):
        ngspice.simulate_all([rc_run(tmp_path / "a"), rc_run(tmp_path / "a")])
    with pytest.raises(SetupError, match="workers 0"):
        ngspice.simulate_all([rc_run(tmp_path / "a")], workers=0)
    assert ngspice.simulate_all([]) == []


def test_simulate_all_runs_two_workers_side_by_side(tmp_path, monkeypatch):
    stage = staged_outputs(tmp_path, times=np.arange(21) * 1e-10)
    fake_ngspice(tmp_path, monkeypatch, f"cp {stage}/* .\necho $PPID > worker\nsleep 0.5\n")
    runs = [rc_run(tmp_path / name, stop=2e-9, step=1e-10) for name in ("a", "b")]

    results = ngspice.simulate_all(runs, workers=2)

    assert all(isinstance(result, ngspice.Result) for result in results)
    workers = {(tmp_path / name / "worker").read_text() for name in ("a", "b")}
    assert len(workers) == 2


def test_simulate_all_returns_a_lost_worker_as_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "kill -9 $PPID\n")
    results = ngspice.simulate_all([rc_run(tmp_path / "rc")], workers=1)
    assert len(results) == 1 and isinstance(results[0], SimulationError)
    assert "worker process ended" in str(results[0])


# faults of the ngspice process

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.simulate(rc_run(tmp_path / "rc"))
    assert isinstance(ngspice.simulate_all([rc_run(tmp_path / "rc")], workers=1)[0], SimulationError)


def test_time_out_is_a_failure_without_a_result(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 30\n")
    begin = time.monotonic()
    with pytest.raises(SimulationError, match="time-out"):
        ngspice.simulate(rc_run(tmp_path / "rc"), timeout_s=0.5)
    assert time.monotonic() - begin < 5


def test_fake_run_gets_the_kit_environment(tmp_path, monkeypatch):
    stage = staged_outputs(tmp_path, times=np.arange(21) * 1e-10)
    fake_ngspice(tmp_path, monkeypatch, f'cp {stage}/* .\nenv > environment\necho "$@" > arguments\n')
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")

    result = ngspice.simulate(rc_run(tmp_path / "rc"))

    environment = (tmp_path / "rc" / "environment").read_text().splitlines()
    assert "PDK=ihp-sg13g2" in environment
    assert "OMP_NUM_THREADS=1" in environment
    assert f"PDK_ROOT={os.environ['PDK_ROOT']}" in environment
    assert (tmp_path / "rc" / "arguments").read_text() == "-b run.sp -o run.log\n"
    assert len(result.times) == 21


@pytest.mark.parametrize(
    "status, log, times, message",
    [
        (3, "ngspice-45 done\n", np.arange(21) * 1e-10, "exited with status 3"),
        (0, "doAnalyses: TRAN:  Timestep too small\n", np.arange(21) * 1e-10, "Timestep too small"),
        (0, "Error: no such vector v(out)\n", np.arange(21) * 1e-10, "Error: no such vector"),
        (0, None, np.arange(21) * 1e-10, "no run.log"),
        (0, "ngspice-45 done\n", None, "no such data file"),
        (0, "ngspice-45 done\n", np.array([]), "no data rows"),
        # data may end one step short of stop or begin one step after start
        (0, "ngspice-45 done\n", np.append(np.arange(19) * 1e-10, 1.89e-9), "0 s to 1.89e-09 s"),
        (0, "ngspice-45 done\n", np.append(1.01e-10, np.arange(2, 21) * 1e-10), "1.01e-10 s to 2e-09 s"),
    ],
)
def test_fake_run_faults_are_failures(tmp_path, monkeypatch, status, log, times, message):
    stage = staged_outputs(tmp_path, times=times, log=log)
    fake_ngspice(tmp_path, monkeypatch, f"cp {stage}/* . 2>/dev/null\nexit {status}\n")
    run = rc_run(tmp_path / "rc", stop=2e-9, step=1e-10)
    with pytest.raises(SimulationError, match=re.escape(message)):
        ngspice.simulate(run)


@pytest.mark.parametrize("times", [np.arange(20) * 1e-10, np.arange(1, 21) * 1e-10])
def test_fake_run_one_step_from_either_end_passes(tmp_path, monkeypatch, times):
    stage = staged_outputs(tmp_path, times=times)
    fake_ngspice(tmp_path, monkeypatch, f"cp {stage}/* .\n")
    result = ngspice.simulate(rc_run(tmp_path / "rc", stop=2e-9, step=1e-10))
    assert len(result.times) == 20


def test_fake_run_error_on_the_console_fails(tmp_path, monkeypatch):
    stage = staged_outputs(tmp_path, times=np.arange(21) * 1e-10)
    fake_ngspice(tmp_path, monkeypatch, f"cp {stage}/* .\necho 'Error: cannot open run.sp' >&2\n")
    with pytest.raises(SimulationError, match="Error: cannot open run.sp"):
        ngspice.simulate(rc_run(tmp_path / "rc", stop=2e-9, step=1e-10))


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: xq1 in in 0 0 npn13g3",
        'doAnalyses: TRAN:  Timestep too small; time = 5e-10, timestep = 1.5732e-24: trouble with node "out"',
        "tran simulation(s) aborted",
        "    Simulation interrupted due to error!",
        "doAnalyses: iteration limit reached",
    ],
)
def test_each_failure_message_is_found(line):
    assert ngspice.first_failure(f"Circuit: * deck\n{line}\nngspice-45 done\n") == line.strip()


@pytest.mark.parametrize("flip", [False, True])
def test_first_failure_is_the_earlier_line(flip):
    lines = ["Error: unknown subckt: xq1", "tran simulation(s) aborted"]
    lines = lines[::-1] if flip else lines
    assert ngspice.first_failure("\n".join(["Circuit: * deck", *lines, "ngspice-45 done"])) == lines[0]


def test_warnings_of_a_settled_run_are_not_failures():
    # lines of the core_tran run log at tt, which ran to its end
    log = """
The temperature limiting function received NaN.
Please check your power dissipation and improve your heat sink Rth!
OSDI(debug) n.xdut.x6.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
No. of Data Rows : 3329
ngspice-45 done
"""
    assert ngspice.first_failure(log) is None


def test_garbled_data_file_fails(tmp_path, monkeypatch):
    stage = staged_outputs(tmp_path)
    (stage / "rc_lowpass.data").write_text(" 0.0 1.0\n 1e-10 nonsense\n")
    fake_ngspice(tmp_path, monkeypatch, f"cp {stage}/* .\n")
    with pytest.raises(SimulationError, match="not a row of numbers"):
        ngspice.simulate(rc_run(tmp_path / "rc", stop=1e-10, step=1e-10))


def test_stale_data_is_not_read_as_a_new_result(tmp_path, monkeypatch):
    folder = tmp_path / "rc"
    folder.mkdir()
    write_rows(folder / "rc_lowpass.data", np.arange(21) * 1e-10, np.zeros(21))
    stage = staged_outputs(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, f"cp {stage}/* .\n")
    with pytest.raises(SimulationError, match="no such data file"):
        ngspice.simulate(rc_run(folder, stop=2e-9, step=1e-10))


@pytest.mark.parametrize(
    "printed, message",
    [
        ("op_mid = 1.0\nop_mid = 1.0\n", "unexpected line"),
        ("op_mid = 1.0\nop_other = 2.0\n", "unexpected line"),
        ("op_mid = 1.0\n", "no value for drop"),
        ("op_mid = 1.0\nop_drop = nan\n", "drop is nan"),
        ("op_mid = 1.0\nop_drop = 2,0\n", "'2,0' is not a number"),
    ],
)
def test_fake_op_with_a_garbled_print_fails(tmp_path, monkeypatch, printed, message):
    stage = staged_outputs(tmp_path)
    (stage / "divider.op").write_text(printed)
    fake_ngspice(tmp_path, monkeypatch, f"cp {stage}/* .\n")
    with pytest.raises(SimulationError, match=re.escape(message)):
        ngspice.op("divider", tmp_path / "op", "R1 in 0 1k\n", tt(), {"mid": "v(mid)", "drop": "v(in)"})


def test_setup_lines_run_before_tran_and_mismatch_takes_the_drawn_libraries():
    run = rc_run("unused", setup=["alter @r1[resistance] = 2k"], mismatch=True)
    lines = ngspice.deck(run).splitlines()
    assert lines[lines.index("set numdgt = 10") + 1:][:2] == ["alter @r1[resistance] = 2k", "tran 1e-12 2e-09 0 1e-12"]
    libraries = [line.split()[-1] for line in lines if line.startswith(".lib ")]
    assert libraries == ["mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"]
    plain = [line.split()[-1] for line in ngspice.deck(rc_run("unused")).splitlines() if line.startswith(".lib ")]
    assert plain == ["mos_tt", "res_typ", "cap_typ", "hbt_typ"]

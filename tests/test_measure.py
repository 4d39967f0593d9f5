import math
import re
from pathlib import Path

import numpy as np
import pytest

from tuttle import measure
from tuttle.measure import (
    FIN,
    POINTS_PER_PERIOD,
    WINDOW_PERIODS,
    MeasureError,
    last_windows,
    measure_core_tran,
    power_dbm,
    power_w,
    tone,
)

ROOT = Path(__file__).resolve().parents[1]
TT_RUN = ROOT / "tests" / "fixtures" / "core_tran_tt_bf4ad54"
SETTLE_PERIODS = 20
COMMON_MODE = 3.16


def run_times(periods=SETTLE_PERIODS + 2 * WINDOW_PERIODS, fin=FIN):
    return np.arange(periods * POINTS_PER_PERIOD + 1) / (POINTS_PER_PERIOD * fin)


def cosine(times, amplitude, harmonic, degrees=0.0):
    return amplitude * np.cos(2 * np.pi * harmonic * FIN * times + np.radians(degrees))


def split(differential):
    return COMMON_MODE + differential / 2, COMMON_MODE - differential / 2


def doubler_output(times, second=0.1, first=0.01):
    return cosine(times, second, 2, -90) + cosine(times, first, 1, -90)


def figures_of(times, differential, supply=None, fin=FIN):
    supply = np.full_like(times, -4e-3) if supply is None else supply
    return measure_core_tran(times, *split(differential), supply, fin=fin)


def write_wrdata(path, times, *vectors):
    with open(path, "w") as handle:
        for row in zip(times, *vectors):
            fields = []
            for value in row[1:]:
                fields += [f"{row[0]: .10e}", f"{value: .10e}"]
            handle.write(" ".join(fields) + " \n")


def write_run(folder, times=None, differential=None, supply=None):
    times = run_times() if times is None else times
    differential = doubler_output(times) if differential is None else differential
    supply = np.full_like(times, -4e-3) if supply is None else supply
    path = Path(folder) / measure.CORE_TRAN_DATA
    write_wrdata(path, times, *split(differential), supply)
    return path


def run_main(monkeypatch, capsys, folder, argv=("core_tran",)):
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main(list(argv))
    return status, capsys.readouterr()


# coherent bin

def test_tone_gives_amplitude_and_phase():
    times = run_times(WINDOW_PERIODS)[:-1] + 7e-9
    values = 0.3 + cosine(times, 0.1, 2, 30) + cosine(times, 0.02, 3, -45)
    assert tone(times, values, FIN, WINDOW_PERIODS, 2) == pytest.approx(0.1 * np.exp(1j * np.radians(30)), abs=1e-12)
    assert tone(times, values, FIN, WINDOW_PERIODS, 3) == pytest.approx(0.02 * np.exp(-1j * np.radians(45)), abs=1e-12)
    assert tone(times, values, FIN, WINDOW_PERIODS, 1) == pytest.approx(0, abs=1e-12)
    assert tone(times, values, FIN, WINDOW_PERIODS, 0) == pytest.approx(0.3, abs=1e-12)


def test_tone_rejects_a_window_of_partial_periods():
    times = run_times(WINDOW_PERIODS)[:-1]
    with pytest.raises(MeasureError, match="periods of fin"):
        tone(times[:-10], np.zeros(len(times) - 10), FIN, WINDOW_PERIODS, 2)
    with pytest.raises(MeasureError, match="periods of fin"):
        tone(times, np.zeros(len(times)), FIN, WINDOW_PERIODS - 1, 2)


def test_tone_rejects_a_non_uniform_grid():
    times = run_times(WINDOW_PERIODS)[:-1].copy()
    times[100] += 0.1 * (times[1] - times[0])
    with pytest.raises(MeasureError, match="not uniform"):
        tone(times, np.zeros(len(times)), FIN, WINDOW_PERIODS, 2)


def test_tone_rejects_a_harmonic_above_half_the_sample_rate():
    times = run_times(WINDOW_PERIODS)[:-1]
    with pytest.raises(MeasureError, match="half the sample rate"):
        tone(times, np.zeros(len(times)), FIN, WINDOW_PERIODS, POINTS_PER_PERIOD // 2)


def test_tone_measures_the_highest_harmonic_below_half_the_sample_rate():
    times = run_times(WINDOW_PERIODS)[:-1]
    top = POINTS_PER_PERIOD // 2 - 1
    values = cosine(times, 0.05, top, 60) + cosine(times, 0.02, top - 1, -20)
    assert tone(times, values, FIN, WINDOW_PERIODS, top) == pytest.approx(0.05 * np.exp(1j * np.radians(60)), abs=1e-12)
    assert tone(times, values, FIN, WINDOW_PERIODS, top - 1) == pytest.approx(
        0.02 * np.exp(-1j * np.radians(20)), abs=1e-12
    )


@pytest.mark.parametrize("harmonic", [2.5, -1])
def test_tone_rejects_a_harmonic_that_is_not_a_whole_multiple(harmonic):
    times = run_times(WINDOW_PERIODS)[:-1]
    with pytest.raises(MeasureError, match="not a whole number"):
        tone(times, np.zeros(len(times)), FIN, WINDOW_PERIODS, harmonic)


@pytest.mark.parametrize("extra", [1, -1])
def test_tone_rejects_values_and_times_of_unequal_length(extra):
    times = run_times(WINDOW_PERIODS)[:-1]
    values = cosine(run_times(WINDOW_PERIODS + 1), 0.1, 2)[: len(times) + extra]
    with pytest.raises(MeasureError, match="values against"):
        tone(times, values, FIN, WINDOW_PERIODS, 2)


@pytest.mark.parametrize("deviation", [0.8e-3, -0.8e-3, 1.2e-3, -1.2e-3])
def test_grid_tolerance_edges(deviation):
    ideal = run_times(WINDOW_PERIODS)[:-1]
    times = ideal.copy()
    times[100] += deviation * (ideal[1] - ideal[0])
    values = cosine(ideal, 0.1, 2)
    if abs(deviation) < 1e-3:
        assert tone(times, values, FIN, WINDOW_PERIODS, 2) == pytest.approx(0.1, abs=1e-12)
    else:
        with pytest.raises(MeasureError, match="not uniform"):
            tone(times, values, FIN, WINDOW_PERIODS, 2)


@pytest.mark.parametrize("first, second", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_grid_error_names_the_worst_step(first, second):
    times = run_times(WINDOW_PERIODS)[:-1].copy()
    step = times[1] - times[0]
    times[100] += first * step
    times[500] += second * step
    worst = 99 if first > second else 499
    with pytest.raises(MeasureError, match=f"after t = {times[worst]:.9g} s "):
        tone(times, np.zeros(len(times)), FIN, WINDOW_PERIODS, 2)


@pytest.mark.parametrize("error", [0.5e-6, -0.5e-6, 2e-6, -2e-6])
def test_period_tolerance_edges(error):
    times = run_times(WINDOW_PERIODS)[:-1]
    values = cosine(times, 0.1, 2)
    fin = FIN * (1 + error)
    if abs(error) < 1e-6:
        assert abs(tone(times, values, fin, WINDOW_PERIODS, 2)) == pytest.approx(0.1, rel=1e-4)
        figures = figures_of(run_times(), doubler_output(run_times()), fin=fin)
        assert figures["swing_mvpp"] == pytest.approx(200, rel=1e-4)
    else:
        with pytest.raises(MeasureError, match="periods of fin"):
            tone(times, values, fin, WINDOW_PERIODS, 2)
        with pytest.raises(MeasureError, match="not 1/64 of the period"):
            figures_of(run_times(), doubler_output(run_times()), fin=fin)


def test_power_at_one_hand_calculated_point():
    # 0.1414 V peak: 0.01999396 V^2 / (2 * 100 ohm) = 99.9698 uW
    # 10 log10(0.0999698 mW / 1 mW) = -10 + 10 log10(0.999698) = -10 - 0.00131 = -10.00131 dBm
    assert power_w(0.1414) == pytest.approx(99.9698e-6, rel=1e-6)
    assert power_dbm(0.1414) == pytest.approx(-10.00131, abs=1e-5)

    times = run_times(WINDOW_PERIODS)[:-1]
    amplitude = tone(times, cosine(times, 0.1414, 2), FIN, WINDOW_PERIODS, 2)
    assert power_dbm(amplitude) == pytest.approx(-10.00131, abs=1e-5)


# figures

def test_swing_and_hd1_of_a_known_output():
    figures = figures_of(run_times(), doubler_output(run_times(), second=0.1, first=0.01))
    assert figures["swing_mvpp"] == pytest.approx(200, abs=1e-6)
    assert figures["hd1_dbc"] == pytest.approx(20, abs=1e-6)
    assert figures["window_db"] == pytest.approx(0, abs=1e-9)


def test_hd1_turns_negative_when_the_tones_are_exchanged():
    figures = figures_of(run_times(), doubler_output(run_times(), second=0.01, first=0.1))
    assert figures["swing_mvpp"] == pytest.approx(20, abs=1e-6)
    assert figures["hd1_dbc"] == pytest.approx(-20, abs=1e-6)


def test_supply_current_is_positive_when_drawn():
    times = run_times()
    supply = -4e-3 + cosine(times, 0.5e-3, 2) + cosine(times, 0.1e-3, 1)
    assert figures_of(times, doubler_output(times), supply)["idd_ma"] == pytest.approx(4, abs=1e-9)


def test_figures_come_from_the_last_window():
    times = run_times()
    earlier, later = last_windows(len(times), WINDOW_PERIODS)
    differential = doubler_output(times, second=0.5, first=0.5)
    differential[later] = doubler_output(times[later], second=0.1, first=0.01)
    with pytest.raises(MeasureError, match="not settled"):
        figures_of(times, differential)

    differential = doubler_output(times)
    differential[: earlier.start] = 0
    assert figures_of(times, differential)["swing_mvpp"] == pytest.approx(200, abs=1e-6)


@pytest.mark.parametrize("step_db, swing, hd1", [(0.04, 200.92316, 20.07), (-0.04, 199.08108, 19.99)])
def test_figures_come_from_the_later_of_two_windows_within_the_limit(step_db, swing, hd1):
    # 2*fin of the later window moved by step_db and its fin by -0.03 dB:
    # 200 mVpp * 10**(+-0.04/20) = 200.92316 or 199.08108 mVpp, hd1 = 20 dBc + step_db + 0.03 dB
    times = run_times()
    _, later = last_windows(len(times), WINDOW_PERIODS)
    differential = doubler_output(times)
    differential[later] = doubler_output(
        times[later], second=0.1 * 10 ** (step_db / 20), first=0.01 * 10 ** (-0.03 / 20)
    )
    supply = np.full_like(times, -4e-3)
    supply[later] = -4.1e-3

    figures = figures_of(times, differential, supply)
    assert figures["window_db"] == pytest.approx(step_db, abs=1e-9)
    assert figures["swing_mvpp"] == pytest.approx(swing, abs=1e-4)
    assert figures["hd1_dbc"] == pytest.approx(hd1, abs=1e-6)
    assert figures["idd_ma"] == pytest.approx(4.1, abs=1e-9)


@pytest.mark.parametrize("vector", [0, 1, 2])
@pytest.mark.parametrize("extra", [1, -1])
def test_vectors_of_another_length_than_time_fail(vector, extra):
    times = run_times()
    vectors = [*split(doubler_output(times)), np.full_like(times, -4e-3)]
    vectors[vector] = np.append(vectors[vector], 0.0) if extra > 0 else vectors[vector][:-1]
    expected = f"{len(times) + extra} values of {measure.CORE_TRAN_VECTORS[vector]} against {len(times)} time points"
    with pytest.raises(MeasureError, match=re.escape(expected)):
        measure_core_tran(times, *vectors)


# dead output

@pytest.mark.parametrize("amplitude", [1.02e-3, 0.98e-3])
def test_dead_output_floor_edges(amplitude):
    times = run_times()
    differential = doubler_output(times, second=amplitude, first=amplitude / 10)
    if amplitude > 1e-3:
        figures = figures_of(times, differential)
        assert figures["swing_mvpp"] == pytest.approx(2e3 * amplitude, abs=1e-9)
        assert figures["hd1_dbc"] == pytest.approx(20, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="output is dead"):
            figures_of(times, differential)


@pytest.mark.parametrize("level", [0.0, 1e-9, 2e-6])
def test_a_dead_output_is_named_dead(level):
    # a dead output in a simulation is numerical noise rather than zero
    times = run_times()
    differential = level * np.random.default_rng(5).standard_normal(len(times))
    with pytest.raises(MeasureError, match="output is dead"):
        figures_of(times, differential)


def test_an_output_that_dies_in_the_later_window_is_named_dead():
    times = run_times()
    _, later = last_windows(len(times), WINDOW_PERIODS)
    differential = doubler_output(times)
    differential[later] = 1e-6 * cosine(times[later], 1, 2)
    with pytest.raises(MeasureError, match="output is dead"):
        figures_of(times, differential)


@pytest.mark.parametrize(
    "early, late, message", [(0.999e-3, 1.001e-3, "not settled"), (1.001e-3, 0.999e-3, "output is dead")]
)
def test_windows_on_either_side_of_the_dead_floor_fail(early, late, message):
    # 20 log10(1.001 / 0.999) = 0.017 dB, inside the window limit
    times = run_times()
    _, later = last_windows(len(times), WINDOW_PERIODS)
    differential = doubler_output(times, second=early, first=early / 10)
    differential[later] = doubler_output(times[later], second=late, first=late / 10)
    with pytest.raises(MeasureError, match=message):
        figures_of(times, differential)


def test_an_output_that_starts_in_the_later_window_has_not_settled():
    times = run_times()
    _, later = last_windows(len(times), WINDOW_PERIODS)
    differential = 1e-6 * cosine(times, 1, 2)
    differential[later] = doubler_output(times[later])
    with pytest.raises(MeasureError, match="not settled"):
        figures_of(times, differential)


# settling check

def test_a_decaying_transient_fails_the_window_check():
    times = run_times()
    transient = np.exp(-times / 2e-9) * cosine(times, 0.1, 2, -90)
    earlier, later = last_windows(len(times), WINDOW_PERIODS)
    differential = doubler_output(times) + transient
    early = abs(tone(times[earlier], differential[earlier], FIN, WINDOW_PERIODS, 2))
    late = abs(tone(times[later], differential[later], FIN, WINDOW_PERIODS, 2))
    assert abs(20 * math.log10(late / early)) > 0.05
    with pytest.raises(MeasureError, match="not settled"):
        figures_of(times, differential)


@pytest.mark.parametrize("step_db", [0.049, -0.049, 0.051, -0.051])
def test_window_limit_edges(step_db):
    times = run_times()
    _, later = last_windows(len(times), WINDOW_PERIODS)
    differential = doubler_output(times)
    differential[later] *= 10 ** (step_db / 20)
    if abs(step_db) < 0.05:
        assert figures_of(times, differential)["window_db"] == pytest.approx(step_db, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            figures_of(times, differential)


@pytest.mark.xfail(
    strict=True,
    reason="the settling check reads the 2*fin bin only, so a fin tone that is still "
    "decaying passes and hd1_dbc is read unsettled (core_tran with its drive started at "
    "the sine crest gave a fin bin falling 2.4 dB a window while 2*fin agreed to 0.0013 dB)",
)
def test_a_decaying_fin_tone_fails_the_window_check():
    times = run_times()
    differential = cosine(times, 0.14, 2) + 0.02 * np.exp(-times / 11.5e-9) * np.cos(2 * np.pi * FIN * times)
    with pytest.raises(MeasureError):
        figures_of(times, differential)


# grid against the bench

def test_a_grid_at_another_fin_fails():
    times = run_times(fin=4e9)
    with pytest.raises(MeasureError, match="period"):
        measure_core_tran(times, *split(cosine(times, 0.1, 2)), np.full_like(times, -4e-3))


def test_exactly_two_windows_of_rows_pass():
    times = run_times(2 * WINDOW_PERIODS)[1:]
    assert len(times) == 2 * WINDOW_PERIODS * POINTS_PER_PERIOD
    assert figures_of(times, doubler_output(times))["swing_mvpp"] == pytest.approx(200, abs=1e-6)


def test_nan_in_the_arrays_fails():
    times = run_times()
    differential = doubler_output(times)
    differential[-5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        figures_of(times, differential)


def test_constants_match_the_deck():
    deck = (ROOT / "benches" / "core_tran.sp").read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", deck, flags=re.MULTILINE))
    assert float(params["fin"]) == FIN
    assert int(params["window_periods"]) == WINDOW_PERIODS
    assert int(params["points_per_period"]) == POINTS_PER_PERIOD


# command line

def test_cli_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status == 0
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert set(figures) == {"swing_mvpp", "hd1_dbc", "idd_ma", "window_db"}
    assert float(figures["swing_mvpp"]) == pytest.approx(200, abs=1e-3)
    assert float(figures["hd1_dbc"]) == pytest.approx(20, abs=1e-3)
    assert float(figures["idd_ma"]) == pytest.approx(4, abs=1e-6)


def test_cli_repeats_the_figures_of_a_real_ngspice_run(monkeypatch, capsys):
    status, output = run_main(monkeypatch, capsys, TT_RUN)
    assert status == 0
    assert output.err == ""
    assert output.out == (TT_RUN / "post.txt").read_text()

    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(figures["swing_mvpp"]) == pytest.approx(274.672, abs=1e-3)
    assert float(figures["hd1_dbc"]) == pytest.approx(59.392, abs=1e-3)
    assert float(figures["idd_ma"]) == pytest.approx(3.96428, abs=1e-5)
    assert float(figures["window_db"]) == pytest.approx(0.000139654, abs=1e-9)


def test_the_real_run_has_eleven_digit_fields_on_a_uniform_grid():
    lines = (TT_RUN / measure.CORE_TRAN_DATA).read_text().splitlines()
    assert len(lines) == (SETTLE_PERIODS + 2 * WINDOW_PERIODS) * POINTS_PER_PERIOD + 1
    for line in lines:
        assert all(re.fullmatch(r"-?\d\.\d{10}e[+-]\d\d", field) for field in line.split()), line

    times, _ = measure.read_wrdata(TT_RUN / measure.CORE_TRAN_DATA, measure.CORE_TRAN_VECTORS)
    step = measure.uniform_step(times)
    assert step == pytest.approx(3.125e-12, rel=1e-9)
    assert np.abs(np.diff(times) - step).max() < 1e-6 * step


def edit_rows(path, change):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


def edit_fields(path, index, change):
    def apply(lines):
        fields = lines[index].split()
        change(fields)
        lines[index] = " ".join(fields) + "\n"
        return lines

    edit_rows(path, apply)


def later_time(fields, columns):
    for column in columns:
        fields[column] = f"{float(fields[column]) + 1e-12:.10e}"


FAILURES = {
    "missing file": (lambda path: path.unlink(), "no such data file"),
    "garbled line": (
        lambda path: edit_fields(path, 1500, lambda fields: fields.__setitem__(5, "-4.0e-03x")),
        ":1501: not a row of numbers",
    ),
    "binary file": (lambda path: path.write_bytes(b"\x00\xff\xfe" * 100), "cannot be read"),
    "empty file": (lambda path: path.write_text(""), "no data rows"),
    "too few rows": (
        lambda path: edit_rows(path, lambda lines: lines[-(2 * WINDOW_PERIODS * POINTS_PER_PERIOD - 1):]),
        "2047 rows",
    ),
    "nan value": (
        lambda path: edit_fields(path, 2000, lambda fields: fields.__setitem__(3, "nan")),
        ":2001: column 4 is nan",
    ),
    "inf value": (
        lambda path: edit_fields(path, 2000, lambda fields: fields.__setitem__(3, "inf")),
        ":2001: column 4 is inf",
    ),
    "second time column disagrees": (
        lambda path: edit_fields(path, 3000, lambda fields: later_time(fields, [2])),
        "time column 3 differs",
    ),
    "third time column disagrees": (
        lambda path: edit_fields(path, 3000, lambda fields: later_time(fields, [4])),
        "time column 5 differs",
    ),
    "non-uniform grid": (
        lambda path: edit_fields(path, 3000, lambda fields: later_time(fields, [0, 2, 4])),
        "not uniform",
    ),
    "wrong column count": (
        lambda path: edit_fields(path, 10, lambda fields: fields.pop()),
        ":11: 5 columns, expected 6",
    ),
}


@pytest.mark.parametrize("fault", FAILURES)
def test_cli_fails_on_a_bad_data_file(fault, tmp_path, monkeypatch, capsys):
    damage, message = FAILURES[fault]
    damage(write_run(tmp_path))
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "=" not in output.out
    assert message in output.err


def test_cli_fails_on_an_unsettled_run(tmp_path, monkeypatch, capsys):
    times = run_times()
    write_run(tmp_path, times, doubler_output(times) * (1 + np.exp(-times / 2e-9)))
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "=" not in output.out
    assert "not settled" in output.err


def test_cli_fails_on_a_dead_output(tmp_path, monkeypatch, capsys):
    times = run_times()
    write_run(tmp_path, times, 1e-7 * np.random.default_rng(7).standard_normal(len(times)))
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert output.out == ""
    assert "output is dead" in output.err


def test_cli_fails_without_signoff_dir(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.chdir(tmp_path)
    status, output = run_main(monkeypatch, capsys, None)
    assert status != 0
    assert "=" not in output.out
    assert "SIGNOFF_DIR" in output.err


@pytest.mark.parametrize("argv", [(), ("tran",), ("core_tran", "extra")])
def test_cli_fails_on_a_wrong_bench_name(argv, tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    status, output = run_main(monkeypatch, capsys, tmp_path, argv)
    assert status != 0
    assert "=" not in output.out

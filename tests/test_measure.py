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
    envelope,
    harmonic_dbm,
    last_windows,
    mean_current,
    measure_core_tran,
    power_dbm,
    power_w,
    settled_tones,
    settling_time,
    t_on,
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


def grid(periods, fin, points=POINTS_PER_PERIOD):
    return np.arange(periods * points + 1) / (points * fin)


def wave(times, amplitude, frequency, degrees=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * times + np.radians(degrees))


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


def test_a_decaying_fin_tone_fails_the_window_check():
    # core_tran with its drive started at the sine crest gave a fin bin falling 2.4 dB a
    # window while 2*fin agreed to 0.0013 dB
    times = run_times()
    differential = cosine(times, 0.14, 2) + 0.02 * np.exp(-times / 11.5e-9) * np.cos(2 * np.pi * FIN * times)
    with pytest.raises(MeasureError, match="fin tone moved"):
        figures_of(times, differential)


@pytest.mark.parametrize("dbc, settled", [(49.9, False), (50.1, True)])
def test_the_fin_tone_may_move_up_to_its_limit(dbc, settled):
    # a fin tone that steps between the windows by dbc below the 2*fin tone
    times = run_times()
    _, later = last_windows(len(times), WINDOW_PERIODS)
    step = np.zeros_like(times)
    step[later] = 0.14 * 10 ** (-dbc / 20)
    differential = cosine(times, 0.14, 2) + (0.01 + step) * np.cos(2 * np.pi * FIN * times)
    if settled:
        assert figures_of(times, differential)["hd1_dbc"] > 0
    else:
        with pytest.raises(MeasureError, match="fin tone moved"):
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


# harmonic power and supply current

@pytest.mark.parametrize("fin", [4e9, 5e9, 6e9])
def test_a_known_sine_gives_its_power(fin):
    # 0.2 V peak into 100 ohm: 0.04 V^2 / 200 ohm = 0.2 mW = 10 log10(0.2) = -6.98970 dBm
    times = grid(WINDOW_PERIODS, fin)[:-1]
    values = wave(times, 0.2, 2 * fin, 40)
    assert harmonic_dbm(times, values, fin, WINDOW_PERIODS, 2) == pytest.approx(-6.98970, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.02, 0.2), (0.2, 0.02)])
def test_fin_and_twice_fin_are_not_swapped(first, second):
    # 0.2 V gives -6.98970 dBm and 0.02 V gives 20 dB less, -26.98970 dBm
    level = {0.2: -6.98970, 0.02: -26.98970}
    times = grid(WINDOW_PERIODS, 6e9)[:-1]
    values = wave(times, first, 6e9, -90) + wave(times, second, 12e9, 15)
    assert harmonic_dbm(times, values, 6e9, WINDOW_PERIODS, 1) == pytest.approx(level[first], abs=1e-5)
    assert harmonic_dbm(times, values, 6e9, WINDOW_PERIODS, 2) == pytest.approx(level[second], abs=1e-5)


def test_harmonic_power_follows_the_load():
    # 0.2 V peak into 50 ohm: 0.04 / 100 = 0.4 mW = -3.97940 dBm
    times = grid(WINDOW_PERIODS, 5e9)[:-1]
    values = wave(times, 0.2, 10e9)
    assert harmonic_dbm(times, values, 5e9, WINDOW_PERIODS, 2, load=50.0) == pytest.approx(-3.97940, abs=1e-5)


@pytest.mark.parametrize("load", [0.0, -100.0, math.nan, math.inf])
def test_harmonic_power_rejects_a_bad_load(load):
    times = grid(WINDOW_PERIODS, 5e9)[:-1]
    with pytest.raises(MeasureError, match="load"):
        harmonic_dbm(times, wave(times, 0.2, 10e9), 5e9, WINDOW_PERIODS, 2, load=load)


def test_harmonic_power_of_no_tone_fails():
    times = grid(WINDOW_PERIODS, 5e9)[:-1]
    with pytest.raises(MeasureError, match="no power at harmonic 2"):
        harmonic_dbm(times, np.zeros(len(times)), 5e9, WINDOW_PERIODS, 2)


def test_harmonic_power_of_partial_periods_fails():
    times = grid(WINDOW_PERIODS, 5e9)
    with pytest.raises(MeasureError, match="periods of fin"):
        harmonic_dbm(times, wave(times, 0.2, 10e9), 5e9, WINDOW_PERIODS, 2)


@pytest.mark.parametrize("fin", [4e9, 6e9])
def test_mean_current_is_the_drawn_current(fin):
    # ngspice reports -4 mA through a supply that delivers 4 mA
    times = grid(WINDOW_PERIODS, fin)[:-1]
    current = -4e-3 + wave(times, 0.5e-3, 2 * fin, 30) + wave(times, 0.1e-3, fin)
    assert mean_current(times, current, fin, WINDOW_PERIODS) == pytest.approx(4e-3, abs=1e-15)


def test_mean_current_is_negative_when_the_supply_is_charged():
    times = grid(WINDOW_PERIODS, 5e9)[:-1]
    assert mean_current(times, np.full_like(times, 3e-3), 5e9, WINDOW_PERIODS) == pytest.approx(-3e-3, abs=1e-15)


@pytest.mark.parametrize(
    "fault, message",
    [("partial", "periods of fin"), ("nan", "not finite"), ("short", "values against"), ("fin", "fin")],
)
def test_mean_current_fails_on_bad_input(fault, message):
    times = grid(WINDOW_PERIODS, 5e9)[:-1]
    current = np.full_like(times, -4e-3)
    fin = 5e9
    if fault == "partial":
        times, current = times[:-3], current[:-3]
    elif fault == "nan":
        current[7] = np.nan
    elif fault == "short":
        current = current[:-1]
    else:
        fin = 0.0
    with pytest.raises(MeasureError, match=message):
        mean_current(times, current, fin, WINDOW_PERIODS)


# settled tones

@pytest.mark.parametrize("fin", [4e9, 5e9, 6e9])
def test_settled_tones_come_from_the_later_window(fin):
    # 0.1 V of 2*fin in the earlier window and 0.1 * 10**(0.03/20) = 0.100346 V in the later one
    times = grid(SETTLE_PERIODS + 2 * WINDOW_PERIODS, fin)
    _, later = last_windows(len(times), WINDOW_PERIODS)
    values = wave(times, 0.1, 2 * fin) + wave(times, 0.01, fin, 20)
    values[later] *= 10 ** (0.03 / 20)
    settled = settled_tones(times, values, fin, WINDOW_PERIODS, (1, 2, 3))
    assert settled.window_db == pytest.approx(0.03, abs=1e-9)
    assert settled.tones[2] == pytest.approx(0.100346, abs=1e-6)
    assert settled.tones[1] == pytest.approx(0.0100346 * np.exp(1j * np.radians(20)), abs=1e-7)
    assert settled.tones[3] == pytest.approx(0, abs=1e-12)


def test_settled_tones_take_the_points_per_period_from_the_data():
    times = grid(SETTLE_PERIODS + 2 * WINDOW_PERIODS, 4e9, points=50)
    values = wave(times, 0.1, 8e9) + wave(times, 0.02, 4e9)
    settled = settled_tones(times, values, 4e9, WINDOW_PERIODS, (1, 2))
    assert abs(settled.tones[1]) == pytest.approx(0.02, abs=1e-12)
    assert abs(settled.tones[2]) == pytest.approx(0.1, abs=1e-12)


def test_settled_tones_fail_on_a_step_that_does_not_divide_the_period():
    # 64 points a period of 5 GHz are 53.33 points a period of 6 GHz
    times = run_times()
    with pytest.raises(MeasureError, match="does not divide the period"):
        settled_tones(times, wave(times, 0.1, 12e9), 6e9, WINDOW_PERIODS, (2,))


def test_a_growing_output_that_has_not_settled_fails():
    # 0.1 V (1 - exp(-t / 5 ns)) of 2*fin: the windows from 4.0 to 7.2 ns and from
    # 7.2 to 10.4 ns average 0.0668 and 0.0825 V, 1.83 dB apart
    times = grid(SETTLE_PERIODS + 2 * WINDOW_PERIODS, 5e9)
    values = (1 - np.exp(-times / 5e-9)) * wave(times, 0.1, 10e9)
    with pytest.raises(MeasureError, match="not settled"):
        settled_tones(times, values, 5e9, WINDOW_PERIODS, (1, 2))


@pytest.mark.parametrize("step_db", [0.049, -0.049, 0.051, -0.051])
def test_settled_window_limit_edges(step_db):
    times = grid(SETTLE_PERIODS + 2 * WINDOW_PERIODS, 6e9)
    _, later = last_windows(len(times), WINDOW_PERIODS)
    values = wave(times, 0.1, 12e9)
    values[later] *= 10 ** (step_db / 20)
    if abs(step_db) < 0.05:
        assert settled_tones(times, values, 6e9, WINDOW_PERIODS, (2,)).window_db == pytest.approx(step_db, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            settled_tones(times, values, 6e9, WINDOW_PERIODS, (2,))


def test_settled_window_limit_is_a_parameter():
    times = grid(SETTLE_PERIODS + 2 * WINDOW_PERIODS, 5e9)
    _, later = last_windows(len(times), WINDOW_PERIODS)
    values = wave(times, 0.1, 10e9)
    values[later] *= 10 ** (0.02 / 20)
    assert settled_tones(times, values, 5e9, WINDOW_PERIODS, (2,)).window_db == pytest.approx(0.02, abs=1e-9)
    with pytest.raises(MeasureError, match="over the 0.01 dB limit"):
        settled_tones(times, values, 5e9, WINDOW_PERIODS, (2,), limit_db=0.01)


@pytest.mark.parametrize("early, late, message", [(0.5, 0.98e-3, "output is dead"), (0.98e-3, 0.5, "not settled")])
def test_settled_tones_keep_the_dead_output_floor(early, late, message):
    times = grid(SETTLE_PERIODS + 2 * WINDOW_PERIODS, 4e9)
    _, later = last_windows(len(times), WINDOW_PERIODS)
    values = wave(times, early, 8e9)
    values[later] = wave(times[later], late, 8e9)
    with pytest.raises(MeasureError, match=message):
        settled_tones(times, values, 4e9, WINDOW_PERIODS, (2,))


@pytest.mark.parametrize(
    "fault, message",
    [
        ("short", "two windows of 16 periods at 64 points"),
        ("nan", "not finite"),
        ("harmonic", "not a whole number"),
        ("fin", "fin"),
        ("grid", "not uniform"),
    ],
)
def test_settled_tones_fail_on_bad_input(fault, message):
    times = grid(SETTLE_PERIODS + 2 * WINDOW_PERIODS, 5e9)
    values = wave(times, 0.1, 10e9)
    fin, harmonics = 5e9, (1, 2)
    if fault == "short":
        times, values = times[-2047:], values[-2047:]
    elif fault == "nan":
        values[-3] = np.nan
    elif fault == "harmonic":
        harmonics = (1.5,)
    elif fault == "fin":
        fin = -5e9
    else:
        times = times.copy()
        times[2000] += 0.01 * (times[1] - times[0])
    with pytest.raises(MeasureError, match=message):
        settled_tones(times, values, fin, WINDOW_PERIODS, harmonics)


# startup envelope

def test_envelope_rejects_a_residual_fundamental_of_20_dbc():
    # a window of one fin period holds whole periods of fin and of 2*fin, so the
    # fin tone falls outside the bin of 2*fin
    times = grid(200, 5e9)
    values = 0.3 + wave(times, 0.1, 10e9) + wave(times, 0.01, 5e9, -90)
    window_times, amplitudes = envelope(times, values, 5e9)
    levels = 20 * np.log10(amplitudes)
    assert len(amplitudes) == 200
    # the centre of 64 samples 3.125 ps apart is 31.5 steps after the first
    assert window_times[:2] == pytest.approx([98.4375e-12, 298.4375e-12], abs=1e-18)
    assert levels.max() - levels.min() < 0.01
    assert amplitudes == pytest.approx(0.1, abs=1e-12)


def test_envelope_in_windows_of_one_period_of_twice_fin_ripples():
    # a window of half a fin period leaks fin into the 2*fin bin with a sign that
    # alternates from one window to the next. By the integral the leak is
    # 4 * 0.01 V / (3 pi) = 4.244 mV in phase with 0.1 V of 2*fin, a ripple of
    # 20 log10(104.244 / 95.756) = 0.738 dB; the 32 samples give 0.7395 dB
    times = grid(200, 5e9)
    values = 0.3 + wave(times, 0.1, 10e9) + wave(times, 0.01, 5e9, -90)
    _, amplitudes = envelope(times, values, 10e9, harmonic=1)
    levels = 20 * np.log10(amplitudes)
    assert levels.max() - levels.min() == pytest.approx(0.7395, abs=1e-3)
    assert levels.max() - levels.min() > 0.1


def test_envelope_reads_the_harmonic_asked_for():
    times = grid(20, 6e9)
    values = wave(times, 0.02, 6e9) + wave(times, 0.2, 12e9)
    assert envelope(times, values, 6e9, harmonic=2)[1] == pytest.approx(0.2, abs=1e-12)
    assert envelope(times, values, 6e9, harmonic=1)[1] == pytest.approx(0.02, abs=1e-12)


@pytest.mark.parametrize(
    "fault, message",
    [("short", "one period"), ("nan", "not finite"), ("grid", "does not divide the period"), ("length", "values against")],
)
def test_envelope_fails_on_bad_input(fault, message):
    times = grid(20, 5e9)
    values = wave(times, 0.1, 10e9)
    fin = 5e9
    if fault == "short":
        times, values = times[:63], values[:63]
    elif fault == "nan":
        values[100] = np.nan
    elif fault == "grid":
        fin = 6e9
    else:
        values = values[:-1]
    with pytest.raises(MeasureError, match=message):
        envelope(times, values, fin)


# settling time

def test_a_rising_exponential_settles_at_the_lower_edge():
    # 20 log10(1 - exp(-t / tau)) = -1 dB at t = -tau ln(1 - 10**(-1/20)) = 2.218712 tau,
    # 22.18712 ns for tau = 10 ns. The level at t = 0 is -inf dB. A straight line
    # between points h = 0.1 ns apart misses the crossing by up to h^2 L'' / (8 L'),
    # which is 0.13 ps here.
    times = np.arange(1001) * 0.1e-9
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(1 - np.exp(-times / 10e-9))
    assert settling_time(times, levels, 0.0, 1.0) == pytest.approx(22.18712e-9, abs=2e-13)


def test_a_falling_exponential_settles_at_the_upper_edge():
    # 20 log10(1 + exp(-t / tau)) = +1 dB at t = -tau ln(10**(1/20) - 1) = 2.103583 tau
    times = np.arange(1001) * 0.1e-9
    levels = 20 * np.log10(1 + np.exp(-times / 10e-9))
    assert settling_time(times, levels, 0.0, 1.0) == pytest.approx(21.03583e-9, abs=2e-13)


@pytest.mark.parametrize("late, early", [(-1.5, 1.5), (1.5, -1.5)])
def test_settling_time_takes_the_last_exit_from_either_side(late, early):
    # the last level outside is at t = 4; the crossing is a third of the way to t = 5
    times = np.arange(8.0)
    levels = np.array([-9.0, early, 0.0, 0.2, late, 0.0, 0.1, 0.0])
    assert settling_time(times, levels, 0.0, 1.0) == pytest.approx(4 + 0.5 / 1.5)


@pytest.mark.parametrize("excursion", [0.99, -0.99, 1.01, -1.01])
def test_settling_band_edges(excursion):
    times = np.arange(6.0)
    levels = np.array([-20.0, 0.0, 0.0, excursion, 0.0, 0.0])
    expected = 1 - 1 / 20 if abs(excursion) < 1 else 3 + 0.01 / 1.01
    assert settling_time(times, levels, 0.0, 1.0) == pytest.approx(expected)


def test_levels_inside_the_band_from_the_start_settle_at_the_first_point():
    assert settling_time(np.arange(3.0), np.array([0.5, 0.0, -0.5]), 0.0, 1.0) == 0.0


@pytest.mark.parametrize(
    "times, levels, final, tolerance, message",
    [
        ([0, 1, 2], [-5, 0, 3], 0.0, 1.0, "does not settle"),
        ([0, 1, 2], [-5, 0], 0.0, 1.0, "levels against"),
        ([0, 1, 2], [-5, math.nan, 0], 0.0, 1.0, "finite levels"),
        ([0, 1, 2], [-5, math.inf, 0], 0.0, 1.0, "finite levels"),
        ([0, 2, 1], [-5, 0, 0], 0.0, 1.0, "does not increase"),
        ([], [], 0.0, 1.0, "no levels"),
        ([0, 1, 2], [-5, 0, 0], math.nan, 1.0, "final level"),
        ([0, 1, 2], [-5, 0, 0], 0.0, 0.0, "tolerance"),
        ([0, 1, 2], [-5, 0, 0], 0.0, -1.0, "tolerance"),
    ],
)
def test_settling_time_fails_on_bad_input(times, levels, final, tolerance, message):
    with pytest.raises(MeasureError, match=message):
        settling_time(np.array(times, dtype=float), np.array(levels, dtype=float), final, tolerance)


# turn-on time

STARTUP_FIN = 5e9
STARTUP_PERIODS = 750
EN_TIME = 20e-9
STOP_TIME = 150e-9
# 0.04 V into 100 ohm is 8 uW, -20.969 dBm
STARTUP_AMPLITUDE = 0.04
STARTUP_TAU = 5e-9

# -1 dB of the final level at 2.218712 * 5 ns = 11.0936 ns after EN. A window of one
# period T reads a moving envelope A with an image of 2*fin of relative size
# A' T / (4 pi A), which at the crossing is 0.0034 dB, or 16 ps on a slope of
# 0.21 dB/ns.
T_ON_NS = 11.0936
T_ON_TOLERANCE = 0.016


def startup_run(amplitude=STARTUP_AMPLITUDE, fin=STARTUP_FIN):
    times = grid(STARTUP_PERIODS, fin)
    growth = np.where(times > EN_TIME, 1 - np.exp(-(times - EN_TIME) / STARTUP_TAU), 0.0)
    # a residual fundamental 20 dB under the output
    values = growth * (wave(times, amplitude, 2 * fin, 30) + wave(times, amplitude / 10, fin, -60))
    return times, values


def scale_windows(values, first, last, db):
    # window k covers samples 64 k to 64 k + 63
    values = values.copy()
    values[first * POINTS_PER_PERIOD : last * POINTS_PER_PERIOD] *= 10 ** (db / 20)
    return values


def test_t_on_of_a_known_exponential_start():
    times, values = startup_run()
    result = t_on(times, values, STARTUP_FIN, EN_TIME, STOP_TIME)
    assert result.t_on_ns == pytest.approx(T_ON_NS, abs=T_ON_TOLERANCE)
    assert result.final_dbm == pytest.approx(-20.9691, abs=1e-4)
    assert result.reason is None


@pytest.mark.parametrize("fin", [4e9, 6e9])
def test_t_on_at_4_and_6_ghz(fin):
    times, values = startup_run(fin=fin)
    result = t_on(times, values, fin, EN_TIME, STARTUP_PERIODS / fin)
    assert result.t_on_ns == pytest.approx(T_ON_NS, abs=T_ON_TOLERANCE)


@pytest.mark.parametrize("db, expected", [(-0.99, T_ON_NS), (0.99, T_ON_NS), (-1.01, 49.9), (1.01, 49.9)])
def test_t_on_band_edges(db, expected):
    # Windows 300 to 349 (60 to 70 ns) are moved by db, where the growth is 0.003 dB
    # short of its end. Past the band the last exit lies about 0.01 / 1.01 of the
    # 200 ps from the centre of window 349 (69.8984 ns) to the next, 49.90 ns after EN.
    times, values = startup_run()
    values = scale_windows(values, 300, 350, db)
    assert t_on(times, values, STARTUP_FIN, EN_TIME, STOP_TIME).t_on_ns == pytest.approx(expected, abs=T_ON_TOLERANCE)


@pytest.mark.parametrize("db", [0.099, -0.099, 0.101, -0.101])
def test_final_flatness_edges(db):
    # The last 50 ns are windows 500 to 749, and the second half is moved by db. The
    # final level moves by 10 log10((1 + 10**(db/10)) / 2), so the -1 dB edge sits
    # at -1 + shift dB of the growth, at -tau ln(1 - 10**((shift - 1)/20)).
    times, values = startup_run()
    values = scale_windows(values, 625, 750, db)
    if abs(db) < 0.1:
        shift = 10 * math.log10((1 + 10 ** (db / 10)) / 2)
        result = t_on(times, values, STARTUP_FIN, EN_TIME, STOP_TIME)
        assert result.final_dbm == pytest.approx(-20.9691 + shift, abs=1e-4)
        expected = -5 * math.log(1 - 10 ** ((shift - 1) / 20))
        assert result.t_on_ns == pytest.approx(expected, abs=T_ON_TOLERANCE)
    else:
        with pytest.raises(MeasureError, match="not flat"):
            t_on(times, values, STARTUP_FIN, EN_TIME, STOP_TIME)


def test_a_final_level_still_rising_fails():
    times, values = startup_run()
    ramp = 1 + 0.05 * np.clip((times - 100e-9) / 50e-9, 0, 1)
    with pytest.raises(MeasureError, match="not flat"):
        t_on(times, values * ramp, STARTUP_FIN, EN_TIME, STOP_TIME)


@pytest.mark.parametrize("level", [0.0, 1e-6])
def test_a_dead_output_reports_the_stop_time(level):
    times = grid(STARTUP_PERIODS, STARTUP_FIN)
    values = level * np.random.default_rng(11).standard_normal(len(times))
    result = t_on(times, values, STARTUP_FIN, EN_TIME, STOP_TIME)
    assert result.t_on_ns == pytest.approx(130.0, abs=1e-9)
    assert "below the -22 dBm floor" in result.reason


@pytest.mark.parametrize("db", [0.01, -0.01])
def test_output_floor_edges(db):
    # -22 dBm into 100 ohm is 35.5234 mV peak
    times, values = startup_run(amplitude=0.0355234 * 10 ** (db / 20))
    result = t_on(times, values, STARTUP_FIN, EN_TIME, STOP_TIME)
    assert result.final_dbm == pytest.approx(-22 + db, abs=1e-4)
    if db > 0:
        assert result.t_on_ns == pytest.approx(T_ON_NS, abs=T_ON_TOLERANCE)
        assert result.reason is None
    else:
        assert result.t_on_ns == pytest.approx(130.0, abs=1e-9)
        assert "never became valid" in result.reason


def test_an_output_at_its_final_level_before_en_fails():
    times = grid(STARTUP_PERIODS, STARTUP_FIN)
    values = wave(times, STARTUP_AMPLITUDE, 2 * STARTUP_FIN)
    with pytest.raises(MeasureError, match="before EN"):
        t_on(times, values, STARTUP_FIN, EN_TIME, STOP_TIME)


@pytest.mark.parametrize(
    "fault, message",
    [
        ("stop in ns", "stop time"),
        ("enable before the data", "EN at -1e-09 s is not between"),
        ("enable in the final windows", "EN at 1.2e-07 s is not between"),
        ("short run", "50 ns"),
        ("nan", "not finite"),
        ("fin", "fin"),
        ("garbled grid", "not uniform"),
    ],
)
def test_t_on_fails_on_bad_input(fault, message):
    times, values = startup_run()
    fin, enable, stop = STARTUP_FIN, EN_TIME, STOP_TIME
    if fault == "stop in ns":
        stop = 150.0
    elif fault == "enable before the data":
        enable = -1e-9
    elif fault == "enable in the final windows":
        enable = 120e-9
    elif fault == "short run":
        # 240 windows, 48 ns
        times = times[: 240 * POINTS_PER_PERIOD + 1]
        values, stop, enable = values[: len(times)], times[-1], 0.0
    elif fault == "nan":
        values[5000] = np.nan
    elif fault == "fin":
        fin = math.nan
    else:
        times = times.copy()
        times[9000] += 0.01 * (times[1] - times[0])
    with pytest.raises(MeasureError, match=message):
        t_on(times, values, fin, enable, stop)


GARBLED_LIMITS = [
    (limit, value)
    for limit in ("limit_db", "pout_floor_dbm", "final_ns", "flat_db", "band_db")
    for value in (math.nan, math.inf, -0.1)
    if (limit, value) != ("pout_floor_dbm", -0.1)
]


@pytest.mark.parametrize("limit, value", GARBLED_LIMITS)
def test_a_garbled_limit_fails(limit, value):
    times, values = startup_run()
    with pytest.raises(MeasureError, match="not a usable limit"):
        if limit == "limit_db":
            settled_tones(times, values, STARTUP_FIN, WINDOW_PERIODS, (2,), limit_db=value)
        else:
            t_on(times, values, STARTUP_FIN, EN_TIME, STOP_TIME, **{limit: value})

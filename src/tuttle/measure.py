import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# must equal the .param lines of benches/core_tran.sp
FIN = 5e9
WINDOW_PERIODS = 16
POINTS_PER_PERIOD = 64

LOAD_OHMS = 100.0
WINDOW_LIMIT_DB = 0.05
# the fin tone may move between the two windows by at most this far below the 2*fin tone,
# which moves an hd1 of 26 dBc by 0.6 dB at most
FIN_SETTLING_DBC = 50.0

POUT_FLOOR_DBM = -22.0
FINAL_NS = 50.0
FLAT_DB = 0.1
BAND_DB = 1.0

# A dead output in a simulation is numerical noise, which reached 0.7 uV in the
# bins off the fin harmonics of the settled tt run. Against 1 mV of 2*fin that
# moves the window comparison by up to 0.012 dB, a quarter of its limit.
DEAD_AMPLITUDE = 1e-3

CORE_TRAN_DATA = "core_tran.data"
CORE_TRAN_VECTORS = ("v(outp)", "v(outn)", "i(vcc)")

# wrdata writes eleven significant digits under numdgt = 10, so a time of 10 ns is
# known to 1e-18 s, 3.2e-7 of the 3.125 ps step. Without linearize the steps of
# the tt run depart from their mean by up to 0.99 of it.
GRID_TOLERANCE = 1e-3
PERIOD_TOLERANCE = 1e-6


class MeasureError(Exception):
    """A data file or window from which no valid figure can be taken."""


def read_wrdata(path, vectors):
    """Read an ngspice wrdata file that has a time column before every vector.

    Returns the time axis and a list with one array per vector. The time columns
    must agree, and every value must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    width = 2 * len(vectors)

    rows = []
    lines = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != width:
                    raise MeasureError(
                        f"{path}:{number}: {len(fields)} columns, expected {width} "
                        f"(a time column before each of {', '.join(vectors)})"
                    )
                try:
                    rows.append([float(field) for field in fields])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a row of numbers") from None
                lines.append(number)
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    table = np.array(rows)
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path}:{lines[row]}: column {column + 1} is {table[row, column]}")

    times = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], times):
            raise MeasureError(f"{path}: time column {column + 1} differs from column 1")
    return times, [table[:, column] for column in range(1, width, 2)]


def uniform_step(times):
    """Return the step of a uniform time grid, or raise if the grid is not uniform."""
    times = np.asarray(times, dtype=float)
    if len(times) < 2:
        raise MeasureError(f"{len(times)} time points, a grid needs two or more")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if not step > 0:
        raise MeasureError("time does not increase")
    deviation = np.abs(np.diff(times) - step)
    worst = int(np.argmax(deviation))
    if deviation[worst] > GRID_TOLERANCE * step:
        raise MeasureError(
            f"time grid is not uniform: the step after t = {times[worst]:.9g} s "
            f"is {times[worst + 1] - times[worst]:.6g} s against a mean of {step:.6g} s"
        )
    return step


def tone(times, values, fin, periods, harmonic):
    """Complex amplitude of a harmonic of fin in a window of exactly `periods` periods.

    The window is taken as one period of a periodic signal, so no window function
    is applied and harmonic k falls in DFT bin k * periods. For values equal to
    A cos(2 pi k fin t + phi), with t the absolute time of the samples, the
    result is A exp(j phi). Harmonic 0 gives the mean.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape:
        raise MeasureError(f"{len(values)} values against {len(times)} time points")
    if harmonic != int(harmonic) or harmonic < 0:
        raise MeasureError(f"harmonic {harmonic} is not a whole number of fin")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the window holds values that are not finite")

    check_frequency(fin)
    count = len(times)
    step = uniform_step(times)
    held = count * step * fin
    if not math.isclose(held, periods, rel_tol=PERIOD_TOLERANCE):
        raise MeasureError(f"the window holds {held:.9g} periods of fin, not {periods}")
    if 2 * harmonic * periods >= count:
        raise MeasureError(f"harmonic {harmonic} is above half the sample rate")

    grid = times[0] + step * np.arange(count)
    amplitude = values @ np.exp(-2j * np.pi * harmonic * fin * grid) / count
    return amplitude if harmonic == 0 else 2 * amplitude


def check_frequency(fin):
    if not (math.isfinite(fin) and fin > 0):
        raise MeasureError(f"fin = {fin} is not a positive frequency")


def check_load(load):
    if not (math.isfinite(load) and load > 0):
        raise MeasureError(f"load of {load} ohm is not a positive resistance")


def check_limit(name, value, least=None):
    if not math.isfinite(value) or (least is not None and not value > least):
        raise MeasureError(f"{name} of {value} is not a usable limit")


def power_w(amplitude, load=LOAD_OHMS):
    """Power of a differential sine of peak `amplitude` into `load`."""
    return abs(amplitude) ** 2 / (2 * load)


def power_dbm(amplitude, load=LOAD_OHMS):
    return 10 * math.log10(power_w(amplitude, load) / 1e-3)


def harmonic_dbm(times, values, fin, periods, harmonic, load=LOAD_OHMS):
    """Power of a harmonic of fin in a differential signal into `load`.

    The window must hold exactly `periods` periods of fin, as for tone.
    """
    check_load(load)
    amplitude = tone(times, values, fin, periods, harmonic)
    if amplitude == 0:
        raise MeasureError(f"no power at harmonic {harmonic} of fin")
    return power_dbm(amplitude, load)


def mean_current(times, current, fin, periods):
    """Mean current drawn from a supply over a window of exactly `periods` periods.

    ngspice reports the current of a voltage source as the current into its
    positive terminal, so the current of a supply that delivers power reads
    negative. The result is the negative of the mean of `current` and is
    positive when the circuit draws current.
    """
    return float(-tone(times, current, fin, periods, 0).real)


def points_per_period(times, fin):
    """Samples in one period of fin on the uniform grid of `times`."""
    check_frequency(fin)
    step = uniform_step(times)
    points = 1 / (step * fin)
    count = round(points)
    if count < 1 or not math.isclose(points, count, rel_tol=PERIOD_TOLERANCE):
        raise MeasureError(
            f"time step {step:.6g} s does not divide the period {1 / fin:.6g} s of fin = {fin:g} Hz"
        )
    return count


def last_windows(count, periods, points=POINTS_PER_PERIOD):
    """Slices of the last two windows of `periods` periods in `count` samples."""
    length = periods * points
    if count < 2 * length:
        raise MeasureError(
            f"{count} rows, two windows of {periods} periods at {points} points "
            f"a period need {2 * length}"
        )
    return slice(count - 2 * length, count - length), slice(count - length, count)


@dataclass(frozen=True)
class SettledTones:
    tones: dict
    window_db: float


def settled_tones(times, values, fin, periods, harmonics, limit_db=WINDOW_LIMIT_DB):
    """Tones of the last of two consecutive windows of `periods` periods.

    `tones` maps each harmonic asked for to its complex amplitude in the later
    window. The earlier window is measured only to check that the 2*fin power
    has settled to within `limit_db`, and that the fin tone has moved by no more than
    FIN_SETTLING_DBC below the 2*fin tone, so that hd1 is read settled. A 2*fin
    amplitude under DEAD_AMPLITUDE in the later window is a dead output, and in the
    earlier one a run that has not settled. The points a period are taken from the time grid.
    """
    check_limit("window limit", limit_db, least=0)
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape:
        raise MeasureError(f"{len(values)} values against {len(times)} time points")
    points = points_per_period(times, fin)
    earlier, later = last_windows(len(times), periods, points)

    early_second = tone(times[earlier], values[earlier], fin, periods, 2)
    late_second = tone(times[later], values[later], fin, periods, 2)
    tones = {harmonic: tone(times[later], values[later], fin, periods, harmonic) for harmonic in harmonics}
    if abs(late_second) < DEAD_AMPLITUDE:
        raise MeasureError(
            f"the output is dead: 2*fin amplitude of the last window is {abs(late_second):.3g} V, "
            f"under the {DEAD_AMPLITUDE:g} V floor"
        )
    if abs(early_second) < DEAD_AMPLITUDE:
        raise MeasureError(
            f"2*fin amplitude of the window before the last is {abs(early_second):.3g} V, "
            f"under the {DEAD_AMPLITUDE:g} V floor; the run has not settled"
        )

    window_db = 10 * math.log10(power_w(late_second) / power_w(early_second))
    if abs(window_db) > limit_db:
        raise MeasureError(
            f"2*fin power of the last window differs from the one before by "
            f"{window_db:+.4f} dB, over the {limit_db:g} dB limit; the run has not settled"
        )
    early_first = tone(times[earlier], values[earlier], fin, periods, 1)
    moved = abs(tone(times[later], values[later], fin, periods, 1) - early_first)
    if moved > abs(late_second) * 10 ** (-FIN_SETTLING_DBC / 20):
        raise MeasureError(
            f"the fin tone moved by {20 * math.log10(abs(late_second) / moved):.1f} dBc between the last two "
            f"windows, more than the {FIN_SETTLING_DBC:g} dBc limit allows; the run has not settled"
        )
    return SettledTones(tones, window_db)


def measure_core_tran(times, outp, outn, supply, fin=FIN, periods=WINDOW_PERIODS):
    """Figures of core_tran from the last two windows of the run (see settled_tones)."""
    times = np.asarray(times, dtype=float)
    outp, outn, supply = (np.asarray(vector, dtype=float) for vector in (outp, outn, supply))
    for name, vector in zip(CORE_TRAN_VECTORS, (outp, outn, supply)):
        if vector.shape != times.shape:
            raise MeasureError(f"{len(vector)} values of {name} against {len(times)} time points")

    # grid against the bench period
    step = uniform_step(times)
    if not math.isclose(step * POINTS_PER_PERIOD * fin, 1, rel_tol=PERIOD_TOLERANCE):
        raise MeasureError(
            f"time step {step:.6g} s is not 1/{POINTS_PER_PERIOD} of the period "
            f"{1 / fin:.6g} s at fin = {fin:g} Hz"
        )

    settled = settled_tones(times, outp - outn, fin, periods, (1, 2))
    first, second = settled.tones[1], settled.tones[2]
    if abs(first) == 0:
        raise MeasureError("no fin tone at the output to compare with")

    _, later = last_windows(len(times), periods)
    return {
        "swing_mvpp": float(2 * abs(second) * 1e3),
        "hd1_dbc": 20 * math.log10(abs(second) / abs(first)),
        "idd_ma": mean_current(times[later], supply[later], fin, periods) * 1e3,
        "window_db": settled.window_db,
    }


def envelope(times, values, fin, harmonic=2):
    """Amplitude of a harmonic of fin in consecutive windows of one fin period.

    A window of one period holds whole periods of DC and of every harmonic of
    fin, so only the harmonic asked for falls in its bin. The windows start at
    the first sample, and samples after the last whole window are not read.
    Returns the centre time of each window and the amplitude in it.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape:
        raise MeasureError(f"{len(values)} values against {len(times)} time points")
    points = points_per_period(times, fin)
    count = len(times) // points
    if count < 1:
        raise MeasureError(f"{len(times)} samples do not fill one period of fin ({points} points)")

    amplitudes = np.array(
        [
            abs(tone(times[start : start + points], values[start : start + points], fin, 1, harmonic))
            for start in range(0, count * points, points)
        ]
    )
    step = uniform_step(times)
    centres = times[0] + (np.arange(count) * points + (points - 1) / 2) * step
    return centres, amplitudes


def settling_time(times, levels, final, tolerance):
    """Time at which `levels` last enter the band `final` +- `tolerance`.

    The crossing is interpolated linearly between the last level outside the
    band and the next one. A level of -inf (a window without the tone) has no
    slope, so the crossing is then taken at the next point. Levels inside the
    band from the first point settle at the first time.
    """
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if levels.shape != times.shape:
        raise MeasureError(f"{len(levels)} levels against {len(times)} time points")
    if len(times) == 0:
        raise MeasureError("no levels to settle")
    if not np.all(np.diff(times) > 0):
        raise MeasureError("time does not increase")
    bad = np.isnan(levels) | (levels == np.inf)
    if bad.any():
        index = int(np.argmax(bad))
        raise MeasureError(f"level {index} is {levels[index]}; only finite levels and -inf are read")
    if not math.isfinite(final):
        raise MeasureError(f"final level {final} is not finite")
    check_limit("tolerance", tolerance, least=0)

    outside = np.flatnonzero(np.abs(levels - final) > tolerance)
    if len(outside) == 0:
        return float(times[0])
    last = int(outside[-1])
    if last == len(levels) - 1:
        raise MeasureError(
            f"the level does not settle: the last one is {levels[-1]:.4g} against {final:.4g} +- {tolerance:g}"
        )
    if not math.isfinite(levels[last]):
        return float(times[last + 1])
    edge = final + tolerance if levels[last] > final else final - tolerance
    fraction = (edge - levels[last]) / (levels[last + 1] - levels[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


@dataclass(frozen=True)
class Startup:
    t_on_ns: float
    final_dbm: float
    reason: str | None = None


def t_on(
    times,
    values,
    fin,
    t_enable,
    stop_time,
    pout_floor_dbm=POUT_FLOOR_DBM,
    final_ns=FINAL_NS,
    flat_db=FLAT_DB,
    band_db=BAND_DB,
    load=LOAD_OHMS,
):
    """Turn-on time of the 2*fin output after EN rises at `t_enable`.

    The final level is the mean power of the envelope windows in the last
    `final_ns`, whose levels must lie within `flat_db` of each other. t_on runs
    from `t_enable` to the last exit of the envelope from `band_db` around the
    final level. A final level under `pout_floor_dbm` is an output that never
    became valid, and t_on is then the stop time less `t_enable`, with the
    reason in the result. Times are in seconds.
    """
    check_limit("pout floor", pout_floor_dbm)
    check_limit("final span", final_ns, least=0)
    check_limit("flatness limit", flat_db, least=0)
    check_limit("band", band_db, least=0)
    check_load(load)
    times = np.asarray(times, dtype=float)
    centres, amplitudes = envelope(times, values, fin)

    # run limits
    step = uniform_step(times)
    if not abs(stop_time - times[-1]) <= step / 2:
        raise MeasureError(f"stop time {stop_time:.6g} s is not the end of the data at {times[-1]:.6g} s")
    final_count = math.floor(final_ns * 1e-9 * fin + 1e-6)
    if final_count < 1:
        raise MeasureError(f"a final span of {final_ns:g} ns holds no whole period of fin")
    if final_count > len(amplitudes):
        raise MeasureError(
            f"the run holds {len(amplitudes)} periods of fin ({len(amplitudes) / fin * 1e9:.4g} ns), "
            f"the final level needs {final_count} ({final_ns:g} ns)"
        )
    final_start = centres[-final_count] - 0.5 / fin
    if not times[0] <= t_enable < final_start:
        raise MeasureError(
            f"EN at {t_enable:.6g} s is not between the start of the data at {times[0]:.6g} s "
            f"and the final windows from {final_start:.6g} s"
        )

    # final level
    powers = amplitudes**2 / (2 * load)
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(powers / 1e-3)
    final_power = float(np.mean(powers[-final_count:]))
    final_dbm = 10 * math.log10(final_power / 1e-3) if final_power > 0 else -math.inf
    if final_dbm < pout_floor_dbm:
        return Startup(
            (stop_time - t_enable) * 1e9,
            final_dbm,
            f"the final level of {final_dbm:.2f} dBm is below the {pout_floor_dbm:g} dBm floor, "
            f"so the output never became valid",
        )
    spread = levels[-final_count:].max() - levels[-final_count:].min()
    if not spread <= flat_db:
        raise MeasureError(
            f"the last {final_ns:g} ns of the envelope are not flat: the windows span {spread:.4f} dB, "
            f"over the {flat_db:g} dB limit"
        )

    settled = settling_time(centres, levels, final_dbm, band_db)
    if settled <= t_enable:
        raise MeasureError(
            f"the envelope is within {band_db:g} dB of its final level from {settled:.6g} s, before EN rises"
        )
    return Startup((settled - t_enable) * 1e9, final_dbm)


def core_tran(folder):
    times, (outp, outn, supply) = read_wrdata(Path(folder) / CORE_TRAN_DATA, CORE_TRAN_VECTORS)
    return measure_core_tran(times, outp, outn, supply)


BENCHES = {"core_tran": core_tran}


def main(argv=None):
    """Print the figures of one bench as name = number lines.

    The data file is read from the folder in SIGNOFF_DIR. On any error nothing is
    printed on stdout and the return value is 1.
    """
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 or argv[0] not in BENCHES:
            raise MeasureError(f"usage: python -m tuttle.measure {{{','.join(BENCHES)}}}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"tuttle.measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

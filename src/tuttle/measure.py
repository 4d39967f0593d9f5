import math
import os
import sys
from pathlib import Path

import numpy as np

# must equal the .param lines of benches/core_tran.sp
FIN = 5e9
WINDOW_PERIODS = 16
POINTS_PER_PERIOD = 64

LOAD_OHMS = 100.0
WINDOW_LIMIT_DB = 0.05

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


def power_w(amplitude, load=LOAD_OHMS):
    """Power of a differential sine of peak `amplitude` into `load`."""
    return abs(amplitude) ** 2 / (2 * load)


def power_dbm(amplitude, load=LOAD_OHMS):
    return 10 * math.log10(power_w(amplitude, load) / 1e-3)


def last_windows(count, periods, points=POINTS_PER_PERIOD):
    """Slices of the last two windows of `periods` periods in `count` samples."""
    length = periods * points
    if count < 2 * length:
        raise MeasureError(
            f"{count} rows, two windows of {periods} periods at {points} points "
            f"a period need {2 * length}"
        )
    return slice(count - 2 * length, count - length), slice(count - length, count)


def measure_core_tran(times, outp, outn, supply, fin=FIN, periods=WINDOW_PERIODS):
    """Figures of core_tran from the last two windows of the run.

    The later window gives the figures. The earlier one is measured only to
    check that the 2*fin power has settled to within WINDOW_LIMIT_DB. A 2*fin
    amplitude under DEAD_AMPLITUDE in the later window is a dead output.
    """
    times = np.asarray(times, dtype=float)
    outp, outn, supply = (np.asarray(vector, dtype=float) for vector in (outp, outn, supply))
    for name, vector in zip(CORE_TRAN_VECTORS, (outp, outn, supply)):
        if vector.shape != times.shape:
            raise MeasureError(f"{len(vector)} values of {name} against {len(times)} time points")
    differential = outp - outn

    # grid against the bench period
    step = uniform_step(times)
    if not math.isclose(step * POINTS_PER_PERIOD * fin, 1, rel_tol=PERIOD_TOLERANCE):
        raise MeasureError(
            f"time step {step:.6g} s is not 1/{POINTS_PER_PERIOD} of the period "
            f"{1 / fin:.6g} s at fin = {fin:g} Hz"
        )
    earlier, later = last_windows(len(times), periods)

    # tones of the differential output
    early_second = tone(times[earlier], differential[earlier], fin, periods, 2)
    late_first = tone(times[later], differential[later], fin, periods, 1)
    late_second = tone(times[later], differential[later], fin, periods, 2)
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
    if abs(late_first) == 0:
        raise MeasureError("no fin tone at the output to compare with")

    # settling check
    window_db = 10 * math.log10(power_w(late_second) / power_w(early_second))
    if abs(window_db) > WINDOW_LIMIT_DB:
        raise MeasureError(
            f"2*fin power of the last window differs from the one before by "
            f"{window_db:+.4f} dB, over the {WINDOW_LIMIT_DB} dB limit; the run has not settled"
        )

    supply_mean = tone(times[later], supply[later], fin, periods, 0).real
    return {
        "swing_mvpp": float(2 * abs(late_second) * 1e3),
        "hd1_dbc": 20 * math.log10(abs(late_second) / abs(late_first)),
        "idd_ma": float(-supply_mean * 1e3),
        "window_db": window_db,
    }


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

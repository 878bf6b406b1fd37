import cmath
import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# FILES
def figures(text, names):
    """The named 'name = number' prints of an ngspice log; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is not finite")
            if match.group(1) in found and found[match.group(1)] != value:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))
    return found


def table(path, columns):
    """Rows of a wrdata file with a header line, each with the scale and the given number of columns."""
    rows = []
    with open(path) as file:
        lines = file.read().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not numbers") from None
        if len(values) != columns + 1 or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: expected {columns + 1} finite values, found {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return rows


def complex_table(path, columns):
    """Rows of an ac wrdata file: frequency and one complex value for each column."""
    rows = table(path, 2 * columns)
    return [(row[0], [complex(row[1 + 2 * index], row[2 + 2 * index]) for index in range(columns)]) for row in rows]


# STAGES
def lag(response):
    return -cmath.phase(response if response.real > 0 else -response)


def pole_tau(frequency, responses):
    """1/(2 pi f) at the frequency where the phase lag reaches 45 degrees, interpolated in log f.

    A slow pole-zero pair from the bias makes the phase at the lowest frequencies useless for a
    first moment, and this point lies above it."""
    points = [(math.log(f), lag(response)) for f, response in zip(frequency, responses)]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if y1 < math.pi / 4 <= y2:
            return 1.0 / (2.0 * math.pi * math.exp(x1 + (x2 - x1) * (math.pi / 4 - y1) / (y2 - y1)))
    raise ValueError("the phase lag never reaches 45 degrees in the ac sweep")


def stage_gains(ac_rows):
    """Gain and time constant of each node over the one before it, the first over the input."""
    frequency = [row[0] for row in ac_rows]
    columns = len(ac_rows[0][1])
    result = []
    for index in range(columns):
        relative = [values[index] / (values[index - 1] if index else 1.0) for _, values in ac_rows]
        result.append((abs(relative[0]), pole_tau(frequency, relative)))
    return result


def integrator_rate(ac_rows, index, below):
    """Largest 2 pi f |gain| of a node over the node before it, below a frequency (1/s).

    The decision node integrates the load nodes' current above its own pole, and a slow pole-zero
    pair of the cascode bias can bend its DC gain, so its rate is read there and not as A / tau."""
    rates = [2.0 * math.pi * frequency * abs(values[index] / values[index - 1])
             for frequency, values in ac_rows if frequency < below]
    if len(rates) < 2:
        raise ValueError(f"ac sweep has too few points below {below:g} Hz")
    return max(rates)


def swings(dc_rows, index):
    """Mean of the output's magnitudes at the two ends of a sweep that saturates it."""
    return 0.5 * (abs(dc_rows[0][1 + index]) + abs(dc_rows[-1][1 + index]))


# DIVIDER
def edge_frequency(stages):
    """A decade below the first stage's pole, where the core's input load is still the slow one."""
    return 1.0 / (2.0 * math.pi * stages[0][1]) / 10.0


def edge_ratio(ac_rows, frequency):
    for point, values in ac_rows:
        if point >= frequency:
            return abs(values[0])
    raise ValueError(f"ac sweep ends below {frequency:g} Hz")


def string_tau(ac_rows, ratio, edge):
    """Time constant of the string: the ratio's real part lies halfway to the edge ratio at 1/(2 pi tau)."""
    middle = 0.5 * (ratio + edge)
    points = [(math.log(frequency), values[0].real) for frequency, values in ac_rows]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if (y1 - middle) * (y2 - middle) <= 0 and y1 != y2:
            return 1.0 / (2.0 * math.pi * math.exp(x1 + (x2 - x1) * (middle - y1) / (y2 - y1)))
    raise ValueError("the divider's ratio never passes halfway to its edge ratio")


# STEP
def cross_time(rows, column, level, falling):
    for previous, row in zip(rows, rows[1:]):
        before, after = previous[1 + column], row[1 + column]
        if (before > level >= after) if falling else (before < level <= after):
            return previous[0] + (level - before) * (row[0] - previous[0]) / (after - before)
    raise ValueError(f"column {column} never crosses {level:g} V {'falling' if falling else 'rising'}")


def output_lag(rows, decision_level, half):
    """Time from the decision node falling through its DC trip level to reset rising through half."""
    return cross_time(rows, 1, half, falling=False) - cross_time(rows, 0, decision_level, falling=True)


# NOISE
def spectrum(path, frequency=None):
    rows = table(path, 1)
    grid = tuple(row[0] for row in rows)
    if frequency is not None and grid != tuple(frequency):
        raise ValueError(f"{path}: frequency points differ from the other noise runs")
    return grid, tuple(row[1] ** 2 for row in rows)

"""Figures that the sizing scripts and the bench post scripts compute from simulated numbers."""

import math


class MeasureError(ValueError):
    pass


def _numbers(values, least=2, name="values"):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: {error}") from None
    if len(numbers) < least:
        raise MeasureError(f"{name}: need {least} or more, got {len(numbers)}")
    if not all(math.isfinite(value) for value in numbers):
        raise MeasureError(f"{name}: not a finite number")
    return numbers


def _pairs(x, y):
    x, y = _numbers(x, name="x"), _numbers(y, name="y")
    if len(x) != len(y):
        raise MeasureError(f"x and y differ in length ({len(x)}, {len(y)})")
    if max(x) == min(x):
        raise MeasureError("x spans nothing")
    return x, y


def tagged_rows(text, tag, fields):
    """Numbers of the lines 'tag v1 v2 ...'; a short, unreadable or non-finite line is an error, as is none."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise MeasureError(f"garbled line: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"garbled line: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"not a number in: {line!r}")
        found.append(values)
    if not found:
        raise MeasureError(f"no '{tag}' lines")
    return found


def line_fit(x, y):
    """Least-squares slope and intercept."""
    x, y = _pairs(x, y)
    count = len(x)
    mean_x, mean_y = sum(x) / count, sum(y) / count
    slope = (sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
             / sum((a - mean_x) ** 2 for a in x))
    return slope, mean_y - slope * mean_x


def inl_percent(x, y):
    """Worst distance from the best-fit line, referred to x, as a percentage of the x span."""
    x, y = _pairs(x, y)
    slope, intercept = line_fit(x, y)
    if slope == 0:
        raise MeasureError("the response is flat")
    worst = max(abs(b - (slope * a + intercept)) for a, b in zip(x, y))
    return 100 * worst / abs(slope) / (max(x) - min(x))


def two_point_error(x, y):
    """Worst error referred to x after a gain and offset taken from the lowest and highest x."""
    x, y = _pairs(x, y)
    low, high = x.index(min(x)), x.index(max(x))
    gain = (y[high] - y[low]) / (x[high] - x[low])
    if gain == 0:
        raise MeasureError("the response is flat")
    return max(abs(x[low] + (b - y[low]) / gain - a) for a, b in zip(x, y))


def integrate(x, y):
    """Running trapezoid integral of y over x, starting at zero."""
    x, y = _pairs(x, y)
    total, out = 0.0, [0.0]
    for index in range(1, len(x)):
        total += 0.5 * (y[index] + y[index - 1]) * (x[index] - x[index - 1])
        out.append(total)
    return out


def sigma(values):
    """Sample standard deviation."""
    values = _numbers(values)
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def table(text):
    """Columns of a table whose first line names them, as ngspice's wrdata writes it with wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("table: a header and two rows or more are needed")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"table: repeated column in {names}")
    columns = {name: [] for name in names}
    for words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"table: garbled row {' '.join(words)!r}")
        for name, word in zip(names, words):
            columns[name].append(word)
    return {name: _numbers(values, name=name) for name, values in columns.items()}


def value_at(x, y, at):
    """y linearly interpolated at x = at, for x rising."""
    x, y = _pairs(x, y)
    if any(b < a for a, b in zip(x, x[1:])):
        raise MeasureError("x goes back")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:g} lies outside {x[0]:g} to {x[-1]:g}")
    for index in range(1, len(x)):
        if x[index] >= at:
            left, right = x[index - 1], x[index]
            if right == left:
                return y[index]
            return y[index - 1] + (y[index] - y[index - 1]) * (at - left) / (right - left)


def falling_start(x, y, fraction=0.99):
    """First x where y, having reached its peak, falls through fraction of that peak."""
    x, y = _pairs(x, y)
    level = fraction * max(y)
    if max(y) <= 0:
        raise MeasureError("the control never rises above zero")
    high = next(index for index, value in enumerate(y) if value >= level)
    for index in range(high + 1, len(y)):
        if y[index] < level:
            step = (level - y[index - 1]) / (y[index] - y[index - 1])
            return x[index - 1] + step * (x[index] - x[index - 1])
    raise MeasureError("the control never falls")

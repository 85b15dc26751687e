"""Waveform measurements of the model bench"""
import math
import pathlib


# A wake-up must end this long before the final value is taken
SETTLED_SPAN = 50e-6


class MeasureError(Exception):
    pass


def read_waveforms(path, columns, minimum_rows=2):
    # Read a table with a header line of names and one row of numbers a line
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < minimum_rows + 1:
        raise MeasureError(f"{path}: fewer than {minimum_rows} rows")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in header}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number}: {len(words)} fields, expected {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: not finite")
        for name, value in zip(header, values):
            table[name].append(value)
    axis = table[header[0]]
    if any(later < earlier for earlier, later in zip(axis, axis[1:])):
        raise MeasureError(f"{path}: {header[0]} runs backwards")
    return table


def value_at(times, values, at):
    # Interpolate linearly, never past the ends
    if not times or at < times[0] or at > times[-1]:
        raise MeasureError(f"time {at:g} is outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossing(times, values, level, after, direction):
    # First time after a given time at which the signal passes a level
    # direction is +1 for rising, -1 for falling, 0 for either.
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        rising = before < 0 <= now
        falling = before > 0 >= now
        if (direction >= 0 and rising) or (direction <= 0 and falling):
            if now == before:
                return times[index]
            share = -before / (now - before)
            start = max(times[index - 1], after)
            return start + share * (times[index] - start)
    raise MeasureError(f"no {'rising' if direction > 0 else 'falling' if direction < 0 else ''} crossing of {level:g} after {after:g}")


def average(times, values, start, stop):
    # Mean over a window by the trapezoid rule
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} is outside the run")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def time_constant(times, values, start, final):
    # Time from start to 63.2% of the way from the start value to the final value
    initial = value_at(times, values, start)
    if initial == final:
        raise MeasureError("no step to time")
    level = final + (initial - final) * math.exp(-1.0)
    direction = 1 if final > initial else -1
    return crossing(times, values, level, start, direction) - start


def decay_time_constant(times, values, start, stop, final):
    # Time constant of an exponential approach to a known final value, from two points
    first = value_at(times, values, start) - final
    second = value_at(times, values, stop) - final
    if first == 0 or second / first <= 0 or abs(second) >= abs(first):
        raise MeasureError("no decay toward the final value between the two points")
    return (stop - start) / math.log(first / second)


def exponential_tail(times, values, start, stop, final, origin):
    # Time constant of an exponential tail and its amplitude taken back to an earlier time
    # Returns the time constant and the departure from the final value at origin.
    tau = decay_time_constant(times, values, start, stop, final)
    return tau, (value_at(times, values, start) - final) * math.exp((start - origin) / tau)


def slew_rate(times, values, after, low, high):
    # Slope between two levels, with the sign of the edge
    # low and high are the levels in the order that the edge passes them.
    direction = 1 if high > low else -1
    first = crossing(times, values, low, after, direction)
    second = crossing(times, values, high, first, direction)
    if second <= first:
        raise MeasureError("edge with no duration")
    return (high - low) / (second - first)


def peak_deviation(times, values, start, stop, reference):
    # Signed largest departure from a reference within a window
    best = 0.0
    for time, value in zip(times, values):
        if start <= time <= stop and abs(value - reference) > abs(best):
            best = value - reference
    return best


def band_edge(times, values, level, direction):
    # Frequency at which a falling or rising magnitude passes a level
    return crossing(times, values, level, times[0], direction)


def wakeup_time(times, values, enable_time, final_time, band):
    # Time from enable until the output stays within the band of its final value
    # Returns the time and the number of band-edge crossings after enable.
    if band <= 0:
        raise MeasureError("band must be positive")
    final = value_at(times, values, final_time)
    inside_before = abs(value_at(times, values, enable_time) - final) < band
    if inside_before:
        raise MeasureError("output is inside the band at enable")
    window = [(time, value - final) for time, value in zip(times, values) if enable_time < time <= final_time]
    start_error = value_at(times, values, enable_time) - final
    entered, crossings = last_entry(window, enable_time, start_error, inside_before, band, final_time)
    return entered - enable_time, crossings


def last_entry(window, start_time, start_error, inside, band, final_time):
    # Last entry into the band over (time, error) rows after the start, and the band-edge crossings
    entered = None
    crossings = 0
    previous_time, previous_error = start_time, start_error
    for time, error in window:
        if time <= start_time:
            continue
        now_inside = abs(error) < band
        if now_inside != inside:
            crossings += 1
            if now_inside:
                # Interpolate the entry on the edge that was crossed
                edge = band if previous_error > 0 else -band
                share = (edge - previous_error) / (error - previous_error) if error != previous_error else 1.0
                entered = previous_time + share * (time - previous_time)
            else:
                entered = None
            inside = now_inside
        previous_time, previous_error = time, error
    if entered is None or entered > final_time - SETTLED_SPAN:
        raise MeasureError(f"output does not stay within {band:g} of its final value "
                           f"for the last {SETTLED_SPAN * 1e6:g} us")
    return entered, crossings


def release_settling_time(times, values, settle, settle_level, final_time, band):
    # Time from the fall of settle until the output stays within the band of its final value
    # The output is already inside the band before the release and leaves it
    # on the kick, so the crossings are counted from the peak of the kick.
    # Returns the time and the number of band-edge crossings after that peak.
    if band <= 0:
        raise MeasureError("band must be positive")
    if len(settle) != len(times):
        raise MeasureError("settle and the output have different lengths")
    try:
        release = crossing(times, settle, settle_level, times[0], -1)
    except MeasureError:
        raise MeasureError("settle does not fall") from None
    try:
        again = crossing(times, settle, settle_level, release, 1)
    except MeasureError:
        again = None
    if again is not None and again < final_time:
        raise MeasureError(f"settle rises again at {again:g} after its fall")
    final = value_at(times, values, final_time)

    # Peak of the kick after the release
    window = [(time, value - final) for time, value in zip(times, values) if release <= time <= final_time]
    if not window:
        raise MeasureError("no samples between the release and the final time")
    peak_time, peak_error = max(window, key=lambda row: abs(row[1]))
    if abs(peak_error) < band:
        raise MeasureError("output does not leave the band after the release")

    # Crossings of the band edge after the peak, with the last entry interpolated
    entered, crossings = last_entry(window, peak_time, peak_error, False, band, final_time)
    return entered - release, crossings


def worst_error_pct(pairs):
    # Worst relative error of a model time over the offsets
    # pairs maps each offset to its model and transistor times.
    if not pairs:
        raise MeasureError("no times to compare")
    errors = {}
    for label, (model, transistor) in pairs.items():
        if transistor <= 0:
            raise MeasureError(f"transistor time at {label} is not positive")
        errors[label] = 100 * abs(model - transistor) / transistor
    return max(errors.values()), errors


def sine_amplitude(times, values, frequency, start, stop):
    # Least-squares amplitude of a sine at a known frequency, with offset and drift
    rows = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(rows) < 8:
        raise MeasureError("too few points for a sine fit")
    omega = 2 * math.pi * frequency
    basis = [[1.0, time - start, math.sin(omega * time), math.cos(omega * time)] for time, _ in rows]
    size = 4
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, (_, value) in zip(basis, rows)) for i in range(size)]

    # Solve the normal equations by Gaussian elimination with pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(normal[row][column]))
        if abs(normal[pivot][column]) < 1e-30:
            raise MeasureError("sine fit is singular")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        right[column], right[pivot] = right[pivot], right[column]
        for row in range(column + 1, size):
            factor = normal[row][column] / normal[column][column]
            for index in range(column, size):
                normal[row][index] -= factor * normal[column][index]
            right[row] -= factor * right[column]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(normal[row][index] * solution[index] for index in range(row + 1, size))
        solution[row] = (right[row] - known) / normal[row][row]
    return math.hypot(solution[2], solution[3])


def largest_difference_pct(defaults, values):
    # Largest relative difference of extracted parameters from their defaults
    # Each is 100 |value - default| / max(|value|, |default|), so a parameter
    # that is zero on one side reads 100% and one that is zero on both 0%.
    # Returns the difference and the name of its parameter.
    if not defaults:
        raise MeasureError("no defaults to compare")
    missing = sorted(set(defaults) ^ set(values))
    if missing:
        raise MeasureError(f"parameters given on one side only: {', '.join(missing)}")
    worst_name, worst = None, -1.0
    for name in defaults:
        default, value = defaults[name], values[name]
        if not (math.isfinite(default) and math.isfinite(value)):
            raise MeasureError(f"{name} is not finite")
        scale = max(abs(default), abs(value))
        difference = 0.0 if scale == 0 else 100 * abs(value - default) / scale
        if difference > worst:
            worst_name, worst = name, difference
    return worst, worst_name

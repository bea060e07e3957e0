import numpy


class MeasureError(Exception):
    pass


def crossing(time, value, level, after, rising):
    """First time after `after` at which value crosses level in the given direction, by linear interpolation."""
    above = value > level if rising else value < level
    start = numpy.searchsorted(time, after, side="right")
    for index in range(max(start, 1), len(time)):
        if above[index] and not above[index - 1]:
            share = (level - value[index - 1]) / (value[index] - value[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    direction = "rises through" if rising else "falls through"
    raise MeasureError(f"the waveform never {direction} {level:.4f} V after {after * 1e12:.1f} ps")


def settled(time, value, at):
    """Value at time `at`, by linear interpolation."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e12:.1f} ps lies outside the run")
    return float(numpy.interp(at, time, value))


def edge(time, stimulus, response, start, stimulus_levels, response_levels, stimulus_rising, response_rising,
         thresholds):
    """Delay and transition of one output edge. Levels are (low, high), thresholds (input, output, lower, upper) in
    percent of each waveform's own levels."""
    input_pct, output_pct, lower_pct, upper_pct = thresholds

    def level(levels, pct):
        low, high = levels
        if high - low <= 0:
            raise MeasureError(f"the levels {low:.4f} V and {high:.4f} V have no swing")
        return low + (high - low) * pct / 100

    begin = crossing(time, stimulus, level(stimulus_levels, input_pct), start, stimulus_rising)
    middle = crossing(time, response, level(response_levels, output_pct), start, response_rising)
    first, second = (lower_pct, upper_pct) if response_rising else (upper_pct, lower_pct)
    early = crossing(time, response, level(response_levels, first), start, response_rising)
    late = crossing(time, response, level(response_levels, second), start, response_rising)
    return middle - begin, late - early


def charge(time, current, start, middle, stop):
    """Charge drawn between start and stop, less the current that flows before the edge (up to middle) and after it
    (from middle on), each read at the window's ends."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError("the charge window holds fewer than two samples")
    before, after = numpy.interp(start, time, current), numpy.interp(stop, time, current)
    baseline = numpy.where(time[inside] < middle, before, after)
    return float(numpy.trapezoid(current[inside] - baseline, time[inside]))

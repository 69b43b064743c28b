"""Endpoint-line linearity of a count transfer curve."""

import math


class MeasurementError(ValueError):
    """The input cannot give a figure."""


def endpoint_errors(inputs, counts):
    """Signed error of each count from the straight line through the lowest and highest input."""
    if len(inputs) != len(counts):
        raise MeasurementError(f"{len(inputs)} inputs but {len(counts)} counts")
    if len(inputs) < 3:
        raise MeasurementError("an endpoint line needs at least three points")
    points = sorted(zip(inputs, counts))
    for current, count in points:
        if not (math.isfinite(current) and math.isfinite(count)):
            raise MeasurementError(f"point ({current}, {count}) is not finite")
    if len({current for current, _ in points}) != len(points):
        raise MeasurementError("two points share one input")

    (low, count_low), (high, count_high) = points[0], points[-1]
    slope = (count_high - count_low) / (high - low)
    errors = {current: count - (count_low + slope * (current - low)) for current, count in points}
    return [errors[current] for current in inputs]


def endpoint_offset(inputs, counts):
    """Count at zero input on the straight line through the lowest and highest input."""
    endpoint_errors(inputs, counts)
    (low, count_low), (high, count_high) = min(zip(inputs, counts)), max(zip(inputs, counts))
    return count_low - low * (count_high - count_low) / (high - low)


def endpoint_inl(inputs, counts):
    """Largest count error from the endpoint line, in counts."""
    return max(abs(error) for error in endpoint_errors(inputs, counts))


def fill_percent(count, frame_clocks):
    """Share of the counted decisions (all periods but the reset period) that fired."""
    if frame_clocks < 2:
        raise MeasurementError(f"a frame of {frame_clocks} clocks counts nothing")
    if not 0 <= count <= frame_clocks - 1:
        raise MeasurementError(f"count {count} is outside 0 to {frame_clocks - 1}")
    return 100.0 * count / (frame_clocks - 1)

# Hold bench measurements

import math


class MeasureError(ValueError):
    """Bench output that cannot be read or measured."""


def osc_points(text):
    """Rows 'osc_point VCTRL FREQ' from a bench log, sorted by VCTRL; FREQ 0 means no oscillation."""
    points = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "osc_point":
            continue
        if len(fields) != 3:
            raise MeasureError(f"line {number}: osc_point needs VCTRL and a frequency")
        try:
            vctrl, freq = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"line {number}: osc_point holds a non-number") from None
        if not (math.isfinite(vctrl) and math.isfinite(freq)) or freq < 0:
            raise MeasureError(f"line {number}: osc_point holds a bad value")
        points[vctrl] = freq
    if len(points) < 2:
        raise MeasureError("fewer than two osc_point rows")
    return sorted(points.items())


def ring_frequencies(text, count):
    """Rows 'ring_freq_N = FREQ' of a ring deck's runs 0 to count - 1, in run order; FREQ 0 means too slow."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].startswith("ring_freq_"):
            continue
        index = fields[0][len("ring_freq_"):]
        if len(fields) != 3 or fields[1] != "=" or not index.isdigit():
            raise MeasureError(f"line {number}: expected ring_freq_N = FREQ: {line!r}")
        try:
            freq = float(fields[2])
        except ValueError:
            raise MeasureError(f"line {number}: ring_freq holds a non-number") from None
        if not math.isfinite(freq) or freq < 0:
            raise MeasureError(f"line {number}: ring_freq holds a bad value")
        if int(index) in found:
            raise MeasureError(f"line {number}: run {index} printed twice")
        found[int(index)] = freq
    missing = [index for index in range(count) if index not in found]
    if missing or len(found) != count:
        raise MeasureError(f"ring runs {missing or sorted(found)} are missing or unexpected")
    return [found[index] for index in range(count)]


def first_below(trials, f_max):
    """The lowest code that runs under f_max next to a code that runs at f_max or above.

    trials maps codes to frequencies; code 0 counts on its own when it runs under f_max.
    None when no measured pair brackets f_max.
    """
    if 0 in trials and 0 < trials[0] < f_max:
        return 0
    for code in sorted(trials):
        if code > 0 and 0 < trials[code] < f_max and trials.get(code - 1, 0) >= f_max:
            return code
    return None


def next_trial(trials, f_max, top):
    """The code to run next towards the first band under f_max, or None.

    Between the slowest code at f_max or above and the next code under it, 1/f is taken as
    linear in the code; with no code under f_max it steps up by one.
    """
    fast = [code for code, freq in trials.items() if freq >= f_max]
    if not fast:
        return None
    low = max(fast)
    slow = [code for code, freq in trials.items() if 0 < freq < f_max and code > low]
    if not slow:
        step = low + 1
    else:
        high = min(slow)
        span = high - low
        if span <= 1:
            return None
        share = (1 / f_max - 1 / trials[low]) / (1 / trials[high] - 1 / trials[low])
        step = low + max(1, min(span - 1, math.ceil(share * span)))
    if step > top or step in trials:
        return None
    return step


def band_trials(text):
    """Rows 'band_trial CODE FREQ' from a bench log, in the order run; FREQ 0 means too slow to time."""
    trials = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "band_trial":
            continue
        if len(fields) != 3:
            raise MeasureError(f"line {number}: band_trial needs a code and a frequency")
        try:
            code, freq = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"line {number}: band_trial holds a non-number") from None
        if not (math.isfinite(freq) and freq >= 0 and code == int(code) and code >= 0):
            raise MeasureError(f"line {number}: band_trial holds a bad value")
        trials.append((int(code), freq))
    if not trials:
        raise MeasureError("no band_trial rows")
    return trials


def lock_point(points, v_top, f_min):
    """The highest-gain VCTRL at or below v_top where the ring still reaches f_min.

    The relative gain |d ln f / dV| is taken over each pair of neighbouring points; in the pair
    with the highest gain, the lock point is the highest VCTRL that still gives f_min or more,
    found by log-linear interpolation where the pair crosses f_min. Returns (vctrl, gain).
    """
    best = None
    inside = [(v, f) for v, f in points if v <= v_top + 1e-9]
    for (v1, f1), (v2, f2) in zip(inside, inside[1:]):
        if f1 < f_min or f2 <= 0:
            continue
        gain = abs(math.log(f2 / f1)) / (v2 - v1)
        if f2 >= f_min:
            vctrl = v2
        else:
            vctrl = v1 + (v2 - v1) * math.log(f_min / f1) / math.log(f2 / f1)
        # prefer the higher VCTRL on a tie, the point nearer the top of the window
        if best is None or gain > best[1] * (1 + 1e-9) or (gain >= best[1] * (1 - 1e-9) and vctrl > best[0]):
            best = (vctrl, gain)
    if best is None:
        raise MeasureError(f"no pair of points at or above {f_min / 1e6:.0f} MHz below {v_top:.3f} V")
    return best


def wake_error_pct(f_wake, f_locked):
    for name, value in (("wake", f_wake), ("locked", f_locked)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"no {name} frequency ({value})")
    return abs(f_wake / f_locked - 1) * 100

# PLL bench measurements

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """Bench output that cannot be read or measured."""


class PhaseError(NamedTuple):
    mean_abs_ps: float
    mean_signed_ps: float


class Spur(NamedTuple):
    ref_dbc: float
    second_dbc: float


def _vector_key(name):
    key = "".join(name.split()).lower()
    if key.endswith("#branch"):
        key = f"i({key[:-len('#branch')]})"
    return key


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _edges(edges, label):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{label} must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{label} holds a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{label} must be strictly increasing")
    return edges


def _inside(edges, t_start, t_end):
    if not t_end > t_start:
        raise MeasureError(f"empty window {t_start:.6e} to {t_end:.6e} s")
    return edges[(edges >= t_start) & (edges <= t_end)]


def _find_bad_row(path, rows, width):
    for number, row in enumerate(rows, start=2):
        fields = row.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where the header has {width}")
        for text in fields:
            if not (_is_number(text) and math.isfinite(float(text))):
                raise MeasureError(f"{path}:{number}: not a finite number: {text!r}")
    raise MeasureError(f"{path}: data rows do not parse as a table")


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by "time" and by each name as given.
    Names match without regard to case or spaces, and i(x) matches x#branch.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # Check the header
    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: no vector-name header (set wr_vecnames before wrdata)")
    if header[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    keys = [_vector_key(name) for name in header]
    if "time" in keys[1:]:
        raise MeasureError(f"{path}: one time column per vector (set wr_singlescale before wrdata)")
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}: a vector name repeats in the header")

    # Convert to numbers
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    try:
        data = np.loadtxt(rows, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape != (len(rows), len(header)) or not np.all(np.isfinite(data)):
        _find_bad_row(path, rows, len(header))

    # Check the time axis
    time = data[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        index = steps[0]
        raise MeasureError(
            f"{path}:{index + 3}: time {time[index + 1]:.8e} does not follow {time[index]:.8e}")

    # Pick the named vectors
    result = {"time": time}
    for name in names:
        key = _vector_key(name)
        if key not in keys:
            raise MeasureError(f"{path}: no vector {name!r} (header: {' '.join(header)})")
        result[name] = data[:, keys.index(key)]
    return result


def crossings(t, v, level, edge="rise", hysteresis=0.0):
    """Linearly interpolated times at which v crosses level on a rising or falling edge.

    With hysteresis h an edge counts only once v has gone from below level - h/2
    to above level + h/2 (for a rise), and its time is the last crossing of
    level before that.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("t and v must be 1-D arrays of one length, at least two points")
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, not {hysteresis}")
    if edge == "fall":
        v, level = -v, -level
    elif edge != "rise":
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Mark the samples outside the band
    state = np.zeros(v.size, dtype=np.int8)
    state[v > level + hysteresis / 2] = 1
    state[v < level - hysteresis / 2] = -1
    known = np.flatnonzero(state)
    changes = np.flatnonzero((state[known[:-1]] == -1) & (state[known[1:]] == 1))
    triggers = known[changes + 1]

    # Take the last level crossing before each trigger
    upward = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    before = upward[np.searchsorted(upward, triggers) - 1]
    fraction = (level - v[before]) / (v[before + 1] - v[before])
    return t[before] + fraction * (t[before + 1] - t[before])


def ramp_crossings(t, ramp):
    """Linearly interpolated times at which a rising phase ramp, in cycles, passes each whole number.

    The ramp must rise throughout, as the phase of a running oscillator does.
    """
    t = np.asarray(t, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    if t.ndim != 1 or t.shape != ramp.shape or t.size < 2:
        raise MeasureError("t and ramp must be 1-D arrays of one length, at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(ramp))):
        raise MeasureError("t or ramp holds a value that is not finite")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(ramp) <= 0):
        raise MeasureError("the phase ramp does not rise throughout")
    whole = np.arange(math.floor(ramp[0]) + 1, math.ceil(ramp[-1]))
    return np.interp(whole, ramp, t)


def phase_error_ps(ref_edges, fb_edges, t_start, t_end, ref_period=None):
    """Offset from each REF rising edge in the window to the nearest FB rising edge.

    Returns the mean |offset| and the signed mean in ps, positive when FB lags
    REF. The reference period, which bounds the offset at half of it, defaults
    to the median spacing of ref_edges.
    """
    ref = _edges(ref_edges, "ref_edges")
    fb = _edges(fb_edges, "fb_edges")
    if ref_period is None:
        if ref.size < 2:
            raise MeasureError("two REF edges or ref_period are needed to bound the offset")
        ref_period = float(np.median(np.diff(ref)))
    window = _inside(ref, t_start, t_end)
    if window.size == 0:
        raise MeasureError(f"no REF edge between {t_start:.6e} and {t_end:.6e} s")
    if fb.size == 0:
        raise MeasureError("no FB edge")

    # Pair each REF edge with the nearest FB edge
    index = np.searchsorted(fb, window)
    earlier = fb[np.maximum(index - 1, 0)] - window
    later = fb[np.minimum(index, fb.size - 1)] - window
    offset = np.where(np.abs(later) < np.abs(earlier), later, earlier)

    # Check the partners
    stray = np.flatnonzero(np.abs(offset) > ref_period / 2)
    if stray.size:
        raise MeasureError(
            f"REF edge at {window[stray[0]]:.6e} s has no FB edge within half a reference period")
    return PhaseError(float(np.mean(np.abs(offset))) * 1e12, float(np.mean(offset)) * 1e12)


def freq_error_pct(fb_edges, ref_period, t_start, t_end):
    """FB frequency error against the reference over the window, in percent.

    Positive when FB runs fast. The mean FB period is the span of the FB edges
    in the window over the number of periods between them.
    """
    window = _inside(_edges(fb_edges, "fb_edges"), t_start, t_end)
    if window.size < 2:
        raise MeasureError(f"fewer than two FB edges between {t_start:.6e} and {t_end:.6e} s")
    period = (window[-1] - window[0]) / (window.size - 1)
    return 100.0 * (ref_period / period - 1.0)


def _sideband_dbc(beta):
    # Single-sideband level of narrowband PM, J1(beta) = beta / 2 for small beta
    return 20.0 * math.log10(beta / 2) if beta > 0 else -math.inf


def spur_dbc(edges, f_ref, t_start, t_end, tolerance=0.01):
    """Reference spurs of the output clock from the time-interval error of its edges.

    Returns the sideband levels in dBc at f_ref and at 2 f_ref. The window must
    hold a whole number of reference periods, within tolerance (in periods).
    """
    edges = _edges(edges, "edges")
    periods = (t_end - t_start) * f_ref
    if periods < 1 - tolerance or abs(periods - round(periods)) > tolerance:
        raise MeasureError(f"window holds {periods:.4f} reference periods, not a whole number")
    window = _inside(edges, t_start, t_end)
    if window.size < 8:
        raise MeasureError(f"only {window.size} edges between {t_start:.6e} and {t_end:.6e} s")

    # Fit the edge line, a slow drift and both tones together
    # A line fitted alone takes up part of a tone that is odd about the window
    # centre, which reads 0.4 dB low over four reference periods. The square and
    # cube terms take up a loop that is still pulling its frequency in, which
    # would otherwise leak into the tone at f_ref.
    index = np.arange(window.size) - (window.size - 1) / 2
    scaled = index / max(index[-1], 1.0)
    phase = 2 * math.pi * f_ref * (window - t_start)
    basis = np.column_stack([
        np.ones(window.size), index, scaled ** 2, scaled ** 3,
        np.cos(phase), np.sin(phase), np.cos(2 * phase), np.sin(2 * phase)])
    coefficients = np.linalg.lstsq(basis, window - window[0], rcond=None)[0]
    period = coefficients[1]

    # Check that the edges fill the window
    if window[0] - t_start > 2 * period or t_end - window[-1] > 2 * period:
        raise MeasureError(f"edges do not fill the window {t_start:.6e} to {t_end:.6e} s")

    # Convert TIE amplitudes to sidebands
    tie_ref = math.hypot(coefficients[4], coefficients[5])
    tie_second = math.hypot(coefficients[6], coefficients[7])
    f_out = 1.0 / period
    return Spur(_sideband_dbc(2 * math.pi * f_out * tie_ref),
                _sideband_dbc(2 * math.pi * f_out * tie_second))


def power_mw(t, i, vdd, t_start, t_end):
    """Mean power delivered by a supply over the window, in mW.

    i is the source current as ngspice reports it, negative when the source
    delivers power. The integral is trapezoidal over the actual time points,
    with the current interpolated at the window ends.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise MeasureError("t and i must be 1-D arrays of one length, at least two points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t must be strictly increasing")
    if not (t[0] <= t_start < t_end <= t[-1]):
        raise MeasureError(
            f"window {t_start:.6e} to {t_end:.6e} s is empty or outside {t[0]:.6e} to {t[-1]:.6e} s")

    # Integrate the current over the window
    inner = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inner], [t_end]))
    currents = np.concatenate(([np.interp(t_start, t, i)], i[inner], [np.interp(t_end, t, i)]))
    charge = float(np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2))

    # Reject a supply that absorbs power
    power = -vdd * charge / (t_end - t_start) * 1e3
    if power <= 0:
        raise MeasureError(f"supply absorbs {-power:.6g} mW, so the source or its current sign is wrong")
    return power


def drift_current(fb_edges, windows, n_div, kvco_hz_per_v, c1_f):
    """Current into C1 in each window from the drift of the FB period, in A.

    With the pumps off VCTRL moves at I / C1 and the output frequency at
    KVCO I / C1. KVCO is df_out/dVCTRL in Hz/V, negative for this ring, and I
    is positive into C1.
    """
    fb = _edges(fb_edges, "fb_edges")
    if n_div <= 0 or kvco_hz_per_v == 0 or c1_f <= 0:
        raise ValueError("n_div and c1_f must be positive and kvco_hz_per_v nonzero")
    if len(windows) == 0:
        raise MeasureError("no window")

    currents = []
    for t_start, t_end in windows:
        window = _inside(fb, t_start, t_end)
        if window.size < 4:
            raise MeasureError(f"fewer than four FB edges between {t_start:.6e} and {t_end:.6e} s")

        # Fit the period against time
        periods = np.diff(window)
        times = (window[1:] + window[:-1]) / 2
        times = times - times.mean()
        slope = float(np.sum(times * (periods - periods.mean())) / np.sum(times * times))
        period = float(periods.mean())

        # Convert to the current into C1
        df_dt = -n_div / period**2 * slope
        currents.append(c1_f * df_dt / kvco_hz_per_v)
    return np.array(currents)


def pump_points(text):
    """Rows 'pump_point VCTRL I_UP I_DN [I_UP I_DN ...]' from a bench log."""
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "pump_point":
            continue
        if len(fields) < 4 or len(fields) % 2 != 0:
            raise MeasureError(f"line {number}: pump_point needs VCTRL and pairs of currents")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"line {number}: pump_point holds a non-number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number}: pump_point holds a non-finite value")
        points.append((values[0], values[1:]))
    if not points:
        raise MeasureError("no pump_point rows")
    return points


def pump_mismatch_pct(points):
    """Worst |I_up - I_dn| over the mean, in percent, over every point and pump."""
    worst = 0.0
    for vctrl, currents in points:
        for up, down in zip(currents[0::2], currents[1::2]):
            # the up switch sinks from the bench source and the down switch sources into it
            if not (up < 0 < down):
                raise MeasureError(f"pump currents at {vctrl} V have the wrong signs: {up:.3e}, {down:.3e}")
            mean = (abs(up) + abs(down)) / 2
            worst = max(worst, abs(abs(up) - abs(down)) / mean * 100)
    return worst


def edge_offsets_ps(ref_edges, fb_edges, t_start, t_end, ref_period):
    """Signed offset of the nearest FB edge from each REF edge in the window, in ps.

    Positive when FB lags REF; one value a REF edge, in time order.
    """
    ref = _inside(_edges(ref_edges, "ref_edges"), t_start, t_end)
    return np.array([phase_error_ps([r], fb_edges, r - ref_period / 2, r + ref_period / 2,
                                    ref_period).mean_signed_ps for r in ref])


def divider_counts(clk_edges, fb_edges, t_start, t_end):
    """Number of CLKOUT rising edges in each FB period that lies inside the window.

    An FB period runs from one FB rising edge (open) to the next (closed).
    """
    clk = _edges(clk_edges, "clk_edges")
    fb = _inside(_edges(fb_edges, "fb_edges"), t_start, t_end)
    if fb.size < 2:
        raise MeasureError(f"fewer than two FB edges between {t_start:.6e} and {t_end:.6e} s")
    return [int(np.count_nonzero((clk > a) & (clk <= b))) for a, b in zip(fb[:-1], fb[1:])]


def walk_ps(offsets, cycles=3):
    """Mean cycle-to-cycle change of FB against REF over the first and the last cycles.

    Returns (start, end) in the units of offsets; positive when FB drifts later.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or not np.all(np.isfinite(offsets)):
        raise MeasureError("offsets must be a 1-D array of finite values")
    if offsets.size < 2 * cycles + 1:
        raise MeasureError(f"{offsets.size} offsets: at least {2 * cycles + 1} are needed")
    steps = np.diff(offsets)
    return float(np.mean(steps[:cycles])), float(np.mean(steps[-cycles:]))


def corrects(start_walk, end_walk, settled=5.0):
    """True when the loop corrects: both walks are within settled, or the walk has
    at least halved in size. A walk that grows or turns into a larger one fails."""
    if abs(start_walk) < settled and abs(end_walk) < settled:
        return True
    return abs(end_walk) < 0.5 * abs(start_walk)


def start_delay(fb_edges, clk_edges, t_release, n_div, t_clock_from):
    """Delay of the first FB edge after the releasing REF edge, less N VCO periods.

    The VCO period is the mean CLKOUT period from t_clock_from on. Returns
    (delay in s, CLKOUT frequency in Hz).
    """
    fb = _edges(fb_edges, "fb_edges")
    clk = _edges(clk_edges, "clk_edges")
    fb = fb[fb > t_release]
    clk = clk[clk > t_clock_from]
    if fb.size == 0:
        raise MeasureError(f"no FB edge after {t_release:.6e} s")
    if clk.size < 10:
        raise MeasureError(f"{clk.size} CLKOUT edges after {t_clock_from:.6e} s: at least 10 are needed")
    freq = (clk.size - 1) / (clk[-1] - clk[0])
    return float(fb[0] - t_release - n_div / freq), float(freq)

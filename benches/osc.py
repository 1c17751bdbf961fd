#!/usr/bin/env python3
# Oscillator bench

import itertools
import math
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oscmeasure as om  # noqa: E402
from spicerun import ROOT, BenchError, corner, finish, preamble, start_ngspice  # noqa: E402


def ring_band_bits():
    # the band port width is read from the ring, so the bench follows the bank in analog/
    text = (ROOT / "analog" / "ring.spice").read_text()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1].lower() == "ring":
            return sum(1 for port in fields[2:] if re.fullmatch(r"B\d+", port, re.IGNORECASE))
    raise BenchError("analog/ring.spice has no ring subcircuit")


BAND_BITS = ring_band_bits()
CODES = 1 << BAND_BITS
# VCTRL_MIN and VCTRL_MAX: inside the pumps' compliance and over 10% of VDD from either rail
CONTROL_WINDOW = (0.45, 0.85)
F_REF = 50e6
DIVIDERS = range(8, 17, 2)
TEMPERATURES = (-40.0, 105.0)
T_START = 40e-9
# VBP follows a high VCTRL slowly, so those runs start with twice the settling time
SLOW_FROM = 0.8
# VBP follows VCTRL through the bias decoupling with a time constant of tens of ns
T_VSTEP = 60e-9
SETTLE_PERIODS = 2
PERIODS = 4
STEPS_PER_CYCLE = 50
SETTLE_TOLERANCE = 0.005
EDGE = 0.1e-9
SPAN_RATIO = 2.0
# dwell for a ring this much slower than its estimate
DWELL_MARGIN = 0.85
SEARCH_SPREAD = (0.95, 1.0, 1.05)
KR_STEP = 0.02
MIN_SWING = 0.1
VCTRL_REACH = (0.25, 1.0)
VCTRL_STRIDE = 0.05
PROCESSES = 3
MAX_STEPS = 10000
CALLS = itertools.count(1)


def band_bits(band, vdd):
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(BAND_BITS)]


# Stepped oscillator decks

def schedule(points):
    """Segment times for [(band, vctrl, f_low, stretch)] run in order in one transient.

    The first point waits out the start-up, a VCTRL step waits T_VSTEP, and a code
    step waits SETTLE_PERIODS, each times stretch. Returns [(t_begin, t_measure, t_end)] and the stop time.
    """
    segments = []
    now = 0.0
    previous = None
    for band, vctrl, f_low, stretch in points:
        if previous is None:
            settle = T_START * (2 if vctrl != "vpre" and vctrl >= SLOW_FROM else 1)
        elif previous[1] != vctrl:
            settle = T_VSTEP + SETTLE_PERIODS / f_low
        else:
            # a jump over several bits moves several plates and their keepers' charge at once
            settle = SETTLE_PERIODS * max(1, bin(previous[0] ^ band).count("1")) / f_low
            # at the top of the window the bias current is low, and VBP takes longer to recover
            # from the keepers' charge when a plate switches
            if vctrl != "vpre" and vctrl >= SLOW_FROM:
                settle *= 4
        measure_time = now + settle * stretch
        end = measure_time + (PERIODS + 1.5) / f_low
        segments.append((now, measure_time, end))
        now = end
        previous = (band, vctrl)
    return segments, now


def pwl(times, levels):
    # hold each level to the next change, then move within EDGE
    values = [f"0 {levels[0]:.4f}"]
    for t_change, before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            values.append(f"{t_change:.5e} {before:.4f} {t_change + EDGE:.5e} {after:.4f}")
    return "pwl(" + " ".join(values) + ")"


def stepped_deck(env, points, temp, max_step):
    # points: [(band, vctrl or "vpre", f_low)], run in order after one start-up
    vdd = env["vdd"]
    segments, t_stop = schedule(points)
    begins = [segment[0] for segment in segments]
    lines = [preamble("oscillator bench stepped sweep", env, top=False, temp=temp)]
    select = [1.0 if vctrl == "vpre" else 0.0 for _, vctrl, _, _ in points]
    setting = [0.0 if vctrl == "vpre" else float(vctrl) for _, vctrl, _, _ in points]
    lines += [
        "VDDA vdda 0 {vdd}",
        "* VCTRL from a set level or from the bias's own VPRE",
        f"VCSEL vcsel 0 {pwl(begins, select)}",
        f"VCSET vcset 0 {pwl(begins, setting)}",
        "BCSRC vcsrc 0 v = v(vcsel) * v(vpre) + (1 - v(vcsel)) * v(vcset)",
        "RCTRL vcsrc vctrl 2k",
        "VPD pd 0 0",
        "VRUNSRC runsrc 0 pwl(0 0 1n 0 1.1n {vdd})",
        "RRUN runsrc run 500",
        "VDIVM0 divm0 0 0",
        "VDIVM1 divm1 0 0",
        "VDIVM2 divm2 0 {vdd}",
        "VCLKEN clk_en 0 {vdd}",
    ]
    for bit in range(BAND_BITS):
        levels = [band_bits(band, vdd)[bit] for band, _, _, _ in points]
        lines += [f"VB{bit} bandsrc{bit} 0 {pwl(begins, levels)}", f"RB{bit} bandsrc{bit} band{bit} 1k"]
    bands = " ".join(f"band{bit}" for bit in range(BAND_BITS))
    lines += [
        "XBIAS vctrl vx vcb vbn vbp vpre pd divm0 divm1 divm2 s4 s5 s6 s7 vdda 0 bias",
        f"XRING vbn vbp run {bands} outp outn vdda 0 ring",
        "XBUFO outp outn clk_en pd clkout vdda 0 outbuf",
        "XBUFD outp outn vdda pd ckdiv vdda 0 outbuf",
        "XDIV2 ckdiv run ckhalf ckhalfb vdda 0 div2",
        "* the counter's clock input and the CLKOUT load",
        "CHALF ckhalf 0 10f",
        "CLOAD clkout 0 200f",
        ".control",
        "set num_threads=1",
        f"tran {max_step / 2:.3e} {t_stop:.5e} 0 {max_step:.3e}",
        "let diff = v(outp) - v(outn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt diff v(outp) v(vpre)",
        'echo "stepped run done"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", segments


def read_wave(path):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 100:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected 4")
    return data


def read_segments(data, points, segments, f_high):
    """One result a point: a frequency, or "dead", "short", "moving" or "coarse"."""
    times = data[:, 0]
    crossings = om.rising_crossings(times, data[:, 1])
    results = []
    for (band, vctrl, _, _), (_, t_measure, t_end) in zip(points, segments):
        inside = (times >= t_measure) & (times <= t_end)
        swing = np.ptp(data[inside, 2]) if inside.any() else 0.0
        if swing < MIN_SWING:
            print(f"osc: band {band} at VCTRL {vctrl}: the ring's swing fell to {swing * 1e3:.0f} mV", flush=True)
            results.append("dead")
            continue
        window = crossings[(crossings >= t_measure) & (crossings <= t_end)]
        try:
            freq, _ = om.settled_frequency(window, t_measure, SETTLE_TOLERANCE)
        except om.MeasureError as error:
            if "still moving" in str(error):
                print(f"osc: band {band} at VCTRL {vctrl}: {error}", flush=True)
                results.append("moving")
            else:
                results.append("short")
            continue
        if om.steps_per_cycle(times, window[0], window[-1], freq) < 0.95 * STEPS_PER_CYCLE and freq > f_high:
            results.append(("coarse", freq))
            continue
        results.append(freq)
    vpre = float(data[-1, 3])
    return vpre, results


def chunks(ordered, estimate):
    # one run for each VCTRL and each SPAN_RATIO of frequency below the fastest point, in the
    # order given, because a fresh start-up settles the bias in less time than a VCTRL step
    parts = {}
    for vctrl in dict.fromkeys(item[2] for item in ordered):
        group = [item for item in ordered if item[2] == vctrl]
        top = max(estimate(item) for item in group)
        for item in group:
            share = math.floor(math.log(top / estimate(item)) / math.log(SPAN_RATIO) + 1e-9)
            parts.setdefault((vctrl, share), []).append(item)
    return list(parts.values())


def run_jobs(env, jobs, folder):
    # jobs: {tag: (temp, points, max_step)}, at most PROCESSES ngspice runs at once
    # start the runs with the most time steps first
    queue = sorted(jobs.items(), key=lambda job: -schedule(job[1][1])[1] / job[1][2])
    running = {}
    results = {}
    while queue or running:
        while queue and len(running) < PROCESSES:
            tag, (temp, points, max_step) = queue.pop(0)
            deck, segments = stepped_deck(env, points, temp, max_step)
            path = Path(folder) / tag
            running[tag] = (path, segments, start_ngspice(deck, path))
        for tag in list(running):
            path, segments, process = running[tag]
            if process.poll() is None:
                continue
            del running[tag]
            finish(process, path)
            temp, points, max_step = jobs[tag]
            f_high = 1 / (STEPS_PER_CYCLE * max_step)
            results[tag] = read_segments(read_wave(path / "wave.txt"), points, segments, f_high)
        time.sleep(0.5)
    return results


def measure(env, requests, folder, estimate, optional=False):
    """Frequencies at [(temp, band, vctrl)], stepped through in few long transients.

    Each temperature's points run in Gray order of the code within each VCTRL, split
    where the frequency spread would waste time steps, after one start-up a run.
    estimate(temp, band, vctrl) sets the dwell and the time step. A point with too
    few periods or too coarse a step runs again with a new estimate, one still moving
    with a longer settling. A stopped ring fails the bench unless optional is set,
    and is then returned as None. Returns ({request: frequency}, {temp: vpre}).
    """
    found = {}
    vpres = {}
    call = next(CALLS)
    dwell = {request: 1.0 for request in requests}
    settle = {request: 1.0 for request in requests}
    seen = {}
    pending = list(dict.fromkeys(requests))
    round_number = 0
    while pending:
        round_number += 1
        if round_number > 4:
            if not optional:
                raise BenchError(f"no settled frequency for {pending}")
            found.update({request: None for request in pending})
            break
        jobs = {}
        owners = {}
        guess = lambda request: seen.get(request) or estimate(*request)
        for temp in sorted({request[0] for request in pending}):
            mine = [request for request in pending if request[0] == temp]
            voltages = sorted({request[2] for request in mine}, key=lambda v: -1.0 if v == "vpre" else v)
            ordered = []
            for index, vctrl in enumerate(voltages):
                codes = om.gray_order([band for _, band, v in mine if v == vctrl])
                ordered += [(temp, band, vctrl) for band in (codes if index % 2 == 0 else codes[::-1])]
            for part in chunks(ordered, guess):
                f_top = max(guess(request) for request in part)
                max_step = 1 / (STEPS_PER_CYCLE * 1.15 * f_top)
                points = [(band, vctrl, DWELL_MARGIN * guess(request) / dwell[request], settle[request])
                          for request in part for _, band, vctrl in [request]]
                # split a long run so that the runs side by side end together
                pieces = max(1, math.ceil(schedule(points)[1] / max_step / MAX_STEPS))
                size = math.ceil(len(points) / pieces)
                for start in range(0, len(points), size):
                    tag = f"m{call}_r{round_number}_t{temp:g}_{len(jobs)}"
                    jobs[tag] = (temp, points[start:start + size], max_step)
                    owners[tag] = part[start:start + size]
        results = run_jobs(env, jobs, folder)
        pending = []
        for tag, part in owners.items():
            vpre, freqs = results[tag]
            vpres[part[0][0]] = vpre
            for request, result in zip(part, freqs):
                if result == "dead":
                    if not optional:
                        raise BenchError(f"the ring stops at {request}")
                    found[request] = None
                elif result == "short":
                    dwell[request] *= 2.5
                    pending.append(request)
                elif result == "moving":
                    settle[request] *= 2
                    pending.append(request)
                elif isinstance(result, tuple):
                    seen[request] = result[1]
                    pending.append(request)
                else:
                    found[request] = result
    return found, vpres


def tuning_curves(env, bands, voltages, temp=None, folder=None, estimate=None):
    """Frequency of each band at each VCTRL ("vpre" for the preset) at the corner.

    Runs in env["dir"]/folder, models read once a process. Returns
    {"vpre": volts, "freq": {(band, vctrl): hertz}}.
    """
    temp = env["temp"] if temp is None else temp
    folder = env["dir"] / (folder or "curves")
    guess = estimate or Estimate()
    found, vpres = measure(env, [(temp, band, vctrl) for band in bands for vctrl in voltages],
                           folder, guess)
    return {"vpre": vpres[temp], "freq": {(band, vctrl): found[(temp, band, vctrl)]
                                          for band in bands for vctrl in voltages}}


# Estimates for run lengths

class Estimate:
    """Rough frequencies from the points measured so far.

    Along VCTRL a band's log frequency is read linearly through its measured
    points, and across the bank 1/f is taken as linear in the code.
    """

    def __init__(self):
        self.known = {}
        self.vpres = {}

    def add(self, found):
        self.known.update({key: freq for key, freq in found.items() if freq})

    def __call__(self, temp, band, vctrl):
        if (temp, band, vctrl) in self.known:
            return self.known[(temp, band, vctrl)]
        if vctrl != "vpre":
            for same_temp in (True, False):
                curve = sorted((v, f) for (t, b, v), f in self.known.items()
                               if b == band and v != "vpre" and (t == temp or not same_temp))
                volts = sorted({v for v, _ in curve})
                if len(volts) >= 2:
                    return self._along(curve, vctrl)
        if vctrl == "vpre" and (temp, 0, "vpre") in self.known:
            # the shape across the bank from the corner's curves, scaled by the fastest band
            for reference, vpre in self.vpres.items():
                curve = self._curve(reference, band)
                fast = self._curve(reference, 0)
                if len(curve) >= 2 and len(fast) >= 2:
                    ratio = self.known[(temp, 0, "vpre")] / self._along(fast, vpre)
                    return self._along(curve, vpre) * ratio
        for key in ((temp, vctrl), (None, vctrl), (temp, "vpre"), (None, "vpre")):
            ends = self._ends(*key)
            if ends:
                fast, slow = ends
                scale = 1.0 if key[1] == vctrl else 1.5
                period = 1 / fast + band / (CODES - 1) * (1 / slow - 1 / fast)
                return scale / period
        level = 0.65 if vctrl == "vpre" else float(vctrl)
        return 1.8e9 * (1 - 1.4 * (level - 0.45)) / (1 + 0.1 * band)

    def _curve(self, temp, band):
        return sorted((v, f) for (t, b, v), f in self.known.items() if t == temp and b == band and v != "vpre")

    @staticmethod
    def _along(curve, vctrl):
        low = min(curve)
        high = max(curve)
        below = [point for point in curve if point[0] <= vctrl]
        above = [point for point in curve if point[0] > vctrl]
        if below and above:
            low, high = below[-1], above[0]
        elif below and len(below) > 1:
            low, high = below[-2], below[-1]
        elif above and len(above) > 1:
            low, high = above[0], above[1]
        if high[0] == low[0]:
            return low[1]
        slope = math.log(high[1] / low[1]) / (high[0] - low[0])
        return low[1] * math.exp(slope * (vctrl - low[0]))

    def _ends(self, temp, vctrl):
        fast = [f for (t, b, v), f in self.known.items() if b == 0 and v == vctrl and temp in (None, t)]
        slow = [f for (t, b, v), f in self.known.items() if b == CODES - 1 and v == vctrl and temp in (None, t)]
        return (max(fast), min(slow)) if fast and slow else None


# Bench

def searches(vpre_freqs, temp):
    # the band that the logic would keep for every N, from the VPRE frequencies measured
    chosen = {}
    for n_div in DIVIDERS:
        state, code = om.search(vpre_freqs, n_div * F_REF, BAND_BITS)
        if state != "kept":
            return None
        chosen[n_div] = code
    return chosen


def main():
    env = corner()
    started = time.time()
    vdd = env["vdd"]
    v_min, v_max = CONTROL_WINDOW
    if not (v_min >= 0.1 * vdd and v_max <= 0.9 * vdd):
        raise BenchError(f"control window {v_min} to {v_max} V is within 10% of a rail at {vdd} V")
    temp0 = env["temp"]
    estimate = Estimate()
    every = {}
    vpres = {}

    def run(requests, optional=False):
        found_now, vpres_now = measure(env, requests, env["dir"] / "osc", estimate, optional)
        every.update(found_now)
        vpres.update(vpres_now)
        estimate.add(found_now)
        return found_now

    def elapsed():
        return f"{time.time() - started:.0f} s"

    print(f"osc: corner {env['name']}, control window {v_min} to {v_max} V", flush=True)

    # every band at the window's ends, and the fastest band at VPRE
    temps = sorted({temp0, *TEMPERATURES})
    spans = [(temp0, band, vctrl) for vctrl in (v_min, v_max) for band in range(CODES)]
    found = run(spans + [(temp, 0, "vpre") for temp in temps])
    vpre = vpres[temp0]
    estimate.vpres = {temp0: vpre}
    print(f"osc: spans of {CODES} bands done after {elapsed()}", flush=True)

    at_min = [found[(temp0, band, v_min)] for band in range(CODES)]
    at_max = [found[(temp0, band, v_max)] for band in range(CODES)]
    for band in range(CODES):
        if not at_min[band] > at_max[band]:
            raise BenchError(f"band {band} does not slow as VCTRL rises: {at_min[band] / 1e6:.1f} "
                             f"against {at_max[band] / 1e6:.1f} MHz")
    faster = []
    for label, freqs in ((v_min, at_min), (v_max, at_max)):
        for band in om.codes_not_slower(freqs):
            faster.append(band)
            print(f"osc: code {band} runs at or above code {band - 1} at VCTRL {label} V: "
                  f"{freqs[band] / 1e6:.2f} against {freqs[band - 1] / 1e6:.2f} MHz", flush=True)
    overlap, overlap_band = om.overlap_pct(list(zip(at_max, at_min)))
    step, step_band, step_curve = om.worst_step_pct([at_min, at_max])
    print(f"osc: largest step {step:.2f}% from code {step_band} at VCTRL {CONTROL_WINDOW[step_curve]} V", flush=True)

    # the band searches at VPRE at the corner and at both temperature extremes, first on the
    # codes that the estimates and a spread around them would visit, then on any code missed
    requests = []
    for temp in temps:
        for spread in SEARCH_SPREAD:
            guessed = {band: spread * estimate(temp, band, "vpre") for band in range(CODES)}
            requests += [(temp, band, "vpre") for band in om.visited(guessed, [n * F_REF for n in DIVIDERS], BAND_BITS)]
    known = {temp: {} for temp in temps}
    for attempt in range(BAND_BITS + 2):
        run([request for request in dict.fromkeys(requests) if request not in every])
        for (temp, band, vctrl), freq in every.items():
            if vctrl == "vpre" and temp in known:
                known[temp][band] = freq
        requests = []
        for temp in temps:
            for n_div in DIVIDERS:
                state, code = om.search(known[temp], n_div * F_REF, BAND_BITS)
                if state == "need":
                    requests.append((temp, code, "vpre"))
        if not requests:
            break
    chosen = {}
    for temp in temps:
        chosen[temp] = searches(known[temp], temp)
        if chosen[temp] is None:
            raise BenchError(f"the band search at {temp:g} C keeps no band")
        print(f"osc: VPRE {vpres[temp]:.4f} V at {temp:g} C, bands kept "
              + ", ".join(f"N {n_div}: {band}" for n_div, band in chosen[temp].items()), flush=True)
    print(f"osc: band searches done after {elapsed()}, {sum(len(codes) for codes in known.values())} "
          f"codes measured at VPRE", flush=True)

    # the bands kept at one extreme on a VCTRL grid at the other, near the VCTRL that their
    # VPRE frequency and the corner's slope predict, and the gain points at the corner
    cases = [(n_div, temp_from, temp_to, chosen[temp_from][n_div])
             for temp_from, temp_to in zip(TEMPERATURES, TEMPERATURES[::-1]) for n_div in DIVIDERS]
    steps = round((VCTRL_REACH[1] - VCTRL_REACH[0]) / VCTRL_STRIDE)
    grid = [round(VCTRL_REACH[0] + index * VCTRL_STRIDE, 4) for index in range(steps + 1)]

    def curve_of(temp_to, band):
        points = [(vctrl, every[(temp_to, band, vctrl)]) for vctrl in grid if every.get((temp_to, band, vctrl))]
        if every.get((temp_to, band, "vpre")):
            points.append((vpres[temp_to], every[(temp_to, band, "vpre")]))
        return sorted(dict(points).items())

    wanted = [(temp_to, band, "vpre") for _, _, temp_to, band in cases]
    for n_div, _, temp_to, band in cases:
        slope = math.log(at_min[band] / at_max[band]) / (v_max - v_min)
        at_vpre = every.get((temp_to, band, "vpre")) or estimate(temp_to, band, "vpre")
        guess = vpres[temp_to] + math.log(at_vpre / (n_div * F_REF)) / slope
        guess = min(max(guess, VCTRL_REACH[0]), VCTRL_REACH[1])
        wanted += [(temp_to, band, vctrl) for vctrl in grid if abs(vctrl - guess) <= 2 * VCTRL_STRIDE]
    wanted += [(temp0, band, round(vpre + sign * KR_STEP, 4))
               for band in sorted(set(chosen[temp0].values())) for sign in (-1, 1)]
    run([request for request in dict.fromkeys(wanted) if request not in every], optional=True)

    # reach further along the grid where a case is not bracketed yet and the ring still runs
    wanted = []
    for n_div, _, temp_to, band in cases:
        curve = curve_of(temp_to, band)
        if len(curve) > 1 and om.vctrl_for(curve, n_div * F_REF) is not None:
            continue
        upward = curve[-1][1] > n_div * F_REF
        tried = [vctrl for vctrl in grid if (temp_to, band, vctrl) in every]
        edge = max(tried) if upward else min(tried)
        if every[(temp_to, band, edge)] is None:
            continue
        further = [vctrl for vctrl in grid if (vctrl > edge if upward else vctrl < edge)]
        wanted += [(temp_to, band, vctrl) for vctrl in (further[:3] if upward else further[-3:])]
    if wanted:
        run(list(dict.fromkeys(wanted)), optional=True)
    print(f"osc: VCTRL grids done after {elapsed()}", flush=True)

    margins = []
    unreached = 0
    for n_div, temp_from, temp_to, band in cases:
        target = n_div * F_REF
        curve = curve_of(temp_to, band)
        vctrl = om.vctrl_for(curve, target) if len(curve) > 1 else None
        if vctrl is None:
            unreached += 1
            furthest, freq = curve[-1] if curve[-1][1] > target else curve[0]
            print(f"osc: N = {n_div}, band {band} chosen at {temp_from:g} C does not reach "
                  f"{target / 1e6:.0f} MHz at {temp_to:g} C anywhere the ring runs; at VCTRL {furthest:.3f} V, "
                  f"the furthest it runs, {om.rail_margin_pct(furthest, vdd):.2f}% from the rail, it runs at "
                  f"{freq / 1e6:.1f} MHz, so the case counts as no margin", flush=True)
            margins.append(0.0)
        else:
            margin = om.rail_margin_pct(vctrl, vdd)
            print(f"osc: N = {n_div}, band {band} chosen at {temp_from:g} C reaches {target / 1e6:.0f} MHz "
                  f"at {temp_to:g} C at VCTRL {vctrl:.3f} V, {margin:.2f}% from the rail", flush=True)
            margins.append(margin)

    # figures
    print(f"f_low_mhz = {min(at_max) / 1e6:.2f}")
    print(f"f_high_mhz = {max(at_min) / 1e6:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"vctrl_margin_pct = {min(margins):.2f}")
    print(f"unreached_cases = {unreached}")
    print(f"top_margin_pct = {(every[(temp0, 0, 'vpre')] / 800e6 - 1) * 100:.2f}")
    print(f"overlap_band = {overlap_band}")
    print(f"largest_step_pct = {step:.2f}")
    print(f"largest_step_band = {step_band}")
    print(f"codes_not_slower = {len(faster)}")
    print(f"vpre_v = {vpre:.4f}")
    print(f"vctrl_min_v = {v_min}")
    print(f"vctrl_max_v = {v_max}")
    print(f"f_fast_vpre_mhz = {every[(temp0, 0, 'vpre')] / 1e6:.2f}")
    for n_div in DIVIDERS:
        band = chosen[temp0][n_div]
        low = every.get((temp0, band, round(vpre - KR_STEP, 4)))
        high = every.get((temp0, band, round(vpre + KR_STEP, 4)))
        if not (low and high):
            raise BenchError(f"no gain points for band {band} around VPRE")
        print(f"band_n{n_div} = {band}")
        print(f"kr_n{n_div}_per_v = {om.relative_gain(vpre - KR_STEP, low, vpre + KR_STEP, high):.3f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")

    # keep the sweep for the plots and the model fit
    record = {
        "corner": env["name"], "vdd": vdd, "temp": temp0, "window": list(CONTROL_WINDOW), "vpre": vpres,
        "points": [[t, band, vctrl, freq] for (t, band, vctrl), freq in sorted(
            every.items(), key=lambda item: (item[0][0], item[0][1], str(item[0][2]))) if freq],
    }
    (env["dir"] / "sweep.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, om.MeasureError, FileNotFoundError) as error:
        print(f"osc: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

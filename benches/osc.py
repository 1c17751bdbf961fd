#!/usr/bin/env python3
# Oscillator bench

import itertools
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oscmeasure as om  # noqa: E402
from spicerun import BenchError, corner, finish, preamble, start_ngspice  # noqa: E402

BAND_BITS = 6
CODES = 1 << BAND_BITS
# VCTRL_MIN and VCTRL_MAX: inside the pumps' compliance and over 10% of VDD from either rail
CONTROL_WINDOW = (0.45, 0.85)
F_REF = 50e6
DIVIDERS = range(8, 17, 2)
TEMPERATURES = (-40.0, 105.0)
T_SETTLE = 40e-9
# VBP follows a high VCTRL slowly, so those runs start with twice the settling time
SLOW_FROM = 0.8
PERIODS = 6
STEPS_PER_CYCLE = 30
SETTLE_TOLERANCE = 0.005
KR_STEP = 0.02
PLOT_BANDS = (0, 63)
PLOT_VOLTAGES = (0.35, 0.55, 0.75)
MIN_SWING = 0.1
VCTRL_REACH = (0.25, 1.0)
PROCESSES = 2
CALLS = itertools.count(1)


def band_bits(band, vdd):
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(BAND_BITS)]


# Oscillator decks

def sweep_deck(env, points, temp):
    # points: [(band, vctrl or "vpre", f_low, f_high, settle)], f_low and f_high bounding the
    # frequency expected, for the run length and the time step
    vdd = env["vdd"]
    lines = [preamble("oscillator bench sweep", env, top=False, temp=temp)]
    lines += [
        "VDDA vdda 0 {vdd}",
        "VCSRC vcsrc 0 0.7",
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
        lines += [f"VB{bit} bandsrc{bit} 0 0", f"RB{bit} bandsrc{bit} band{bit} 1k"]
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
        "op",
        "let vpre_op = v(vpre)",
        'echo "vpre = $&vpre_op"',
        "* keep VPRE in a variable, since every run's vectors are destroyed",
        'set vpre_value = "$&vpre_op"',
    ]
    for index, (band, vctrl, f_low, f_high, settle) in enumerate(points):
        t_stop = settle + (PERIODS + 1.5) / f_low
        max_step = 1 / (STEPS_PER_CYCLE * f_high)
        for bit, level in enumerate(band_bits(band, vdd)):
            lines.append(f"alter vb{bit} dc = {level}")
        lines.append("alter vcsrc dc = $vpre_value" if vctrl == "vpre" else f"alter vcsrc dc = {vctrl:.4f}")
        lines.append(f"tran {max_step / 2:.3e} {t_stop:.4e} 0 {max_step:.3e}")
        names = []
        for rise in range(1, PERIODS + 2):
            name = f"p{index}r{rise}"
            lines.append(f"meas tran {name} when v(outp)=v(outn) rise={rise} td={settle:.3e}")
            names.append(f"$&{name}")
        lines.append(f"meas tran p{index}swing pp v(outp) from={settle:.3e} to={t_stop:.4e}")
        names.append(f"$&p{index}swing")
        # a failed meas prints nothing in its place, so the line has too few fields
        lines.append(f'echo "point {index} {band} {vctrl} ' + " ".join(names) + '"')
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text, points):
    vpre = None
    crossings = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "vpre" and fields[1] == "=":
            vpre = float(fields[2])
        if len(fields) == 4 + PERIODS + 2 and fields[0] == "point":
            try:
                crossings[int(fields[1])] = [float(value) for value in fields[4:]]
            except ValueError:
                continue
    if vpre is None:
        raise BenchError("the sweep printed no VPRE")
    results = {}
    for index, (band, vctrl, _, _, settle) in enumerate(points):
        if index not in crossings:
            results[index] = "short"
            continue
        *times, swing = crossings[index]
        if swing < MIN_SWING:
            print(f"osc: band {band} at VCTRL {vctrl}: the ring's swing fell to {swing * 1e3:.0f} mV", flush=True)
            results[index] = "dead"
            continue
        try:
            freq, _ = om.settled_frequency(times, settle, SETTLE_TOLERANCE)
        except om.MeasureError as error:
            if "still moving" not in str(error):
                raise BenchError(f"band {band} at VCTRL {vctrl}: {error}") from error
            print(f"osc: band {band} at VCTRL {vctrl}: {error}", flush=True)
            results[index] = "moving"
            continue
        results[index] = freq
    return vpre, results


def run_sweeps(env, batches, folder):
    # batches: {tag: (temp, points)}, each one ngspice process, all side by side
    started = {}
    for tag, (temp, points) in batches.items():
        path = Path(folder) / tag
        started[tag] = (path, start_ngspice(sweep_deck(env, points, temp), path))
    results = {}
    for tag, (path, process) in started.items():
        results[tag] = read_points(finish(process, path), batches[tag][1])
    return results


def measure(env, requests, folder, estimate, optional=False):
    """Frequencies at [(temp, band, vctrl)], in up to PROCESSES ngspice runs a round.

    estimate(temp, band, vctrl) gives a rough frequency for the run length and time
    step. A point that gives too few periods is run again three times longer, and one
    whose period is still moving is run again with twice the settling time. A point
    where the ring stops, or that never settles, fails the bench unless optional is set,
    and is then returned as None.
    Returns ({(temp, band, vctrl): frequency}, {temp: vpre}).
    """
    found = {}
    vpres = {}
    call = next(CALLS)
    pending = [(request, (1.0, 2 * T_SETTLE if request[2] != "vpre" and request[2] >= SLOW_FROM else T_SETTLE))
               for request in requests]
    round_number = 0
    while pending:
        round_number += 1
        if round_number > 4:
            if not optional:
                raise BenchError(f"no settled frequency for {[request for request, _ in pending]}")
            found.update({request: None for request, _ in pending})
            break
        temps = sorted({request[0] for request, _ in pending})
        shares = max(1, PROCESSES // len(temps))
        batches = {}
        for temp in temps:
            mine = [(request, stretch) for request, stretch in pending if request[0] == temp]
            for part in range(shares):
                chunk = mine[part::shares]
                if not chunk:
                    continue
                points = []
                for (temp_, band, vctrl), (stretch, settle) in chunk:
                    guess = estimate(temp_, band, vctrl)
                    points.append((band, vctrl, 0.8 * guess / stretch, 1.15 * guess, settle))
                batches[f"m{call}_r{round_number}_t{temp:g}_{part}"] = (temp, chunk, points)
        results = run_sweeps(env, {tag: (temp, points) for tag, (temp, _, points) in batches.items()}, folder)
        pending = []
        for tag, (temp, chunk, points) in batches.items():
            vpre, freqs = results[tag]
            vpres[temp] = vpre
            for index, (request, (stretch, settle)) in enumerate(chunk):
                if freqs[index] == "dead":
                    if not optional:
                        raise BenchError(f"the ring stops at {request}")
                    found[request] = None
                elif freqs[index] == "short":
                    pending.append((request, (stretch * 3, settle)))
                elif freqs[index] == "moving":
                    pending.append((request, (stretch, settle * 2)))
                else:
                    found[request] = freqs[index]
    return found, vpres


def tuning_curves(env, bands, voltages, temp=None, folder=None, estimate=None):
    """Frequency of each band at each VCTRL ("vpre" for the preset) at the corner.

    Runs in env["dir"]/folder, models read once a process. Returns
    {"vpre": volts, "freq": {(band, vctrl): hertz}}.
    """
    temp = env["temp"] if temp is None else temp
    folder = env["dir"] / (folder or "curves")
    guess = estimate or (lambda temp_, band, vctrl: 3e9 / (1 + 0.05 * band))
    found, vpres = measure(env, [(temp, band, vctrl) for band in bands for vctrl in voltages],
                           folder, guess)
    return {"vpre": vpres[temp], "freq": {(band, vctrl): found[(temp, band, vctrl)]
                                          for band in bands for vctrl in voltages}}


# Estimates for run lengths

class Estimate:
    """1/f taken as linear in the band code between measured codes 0 and 63."""

    def __init__(self):
        self.known = {}

    def add(self, found):
        self.known.update(found)

    def __call__(self, temp, band, vctrl):
        if (temp, band, vctrl) in self.known:
            return self.known[(temp, band, vctrl)]
        for key in ((temp, vctrl), (None, vctrl), (temp, "vpre"), (None, "vpre")):
            ends = self._ends(*key)
            if ends:
                fast, slow = ends
                scale = 1.0 if key[1] == vctrl else 1.5
                period = 1 / fast + band / (CODES - 1) * (1 / slow - 1 / fast)
                return scale / period
        return 2e9 / (1 + 0.06 * band)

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

    def run(requests, optional=False):
        found_now, vpres_now = measure(env, requests, env["dir"] / "osc", estimate, optional)
        every.update(found_now)
        estimate.add({key: freq for key, freq in found_now.items() if freq})
        return found_now, vpres_now

    print(f"osc: corner {env['name']}, control window {v_min} to {v_max} V", flush=True)

    # probe the ends of the bank for run lengths
    probe = [(temp0, band, vctrl) for band in (0, CODES - 1) for vctrl in (v_min, "vpre", v_max)]
    found, vpres = run(probe)
    print(f"osc: probe done after {time.time() - started:.0f} s", flush=True)

    # every band at the window's ends and at VPRE, a denser grid on a few bands
    sweep = [(temp0, band, vctrl) for band in range(CODES) for vctrl in ("vpre", v_min, v_max)]
    sweep += [(temp0, band, vctrl) for band in PLOT_BANDS for vctrl in PLOT_VOLTAGES]
    more, _ = run([request for request in sweep if request not in found])
    found.update(more)
    vpre = vpres[temp0]
    print(f"osc: sweep of {len(sweep)} points done after {time.time() - started:.0f} s", flush=True)

    # range, steps and overlap at the corner
    at_vpre = [found[(temp0, band, "vpre")] for band in range(CODES)]
    at_min = [found[(temp0, band, v_min)] for band in range(CODES)]
    at_max = [found[(temp0, band, v_max)] for band in range(CODES)]
    for band in range(CODES):
        if not at_min[band] > at_vpre[band] > at_max[band]:
            raise BenchError(f"band {band} does not slow as VCTRL rises: {at_min[band] / 1e6:.1f}, "
                             f"{at_vpre[band] / 1e6:.1f}, {at_max[band] / 1e6:.1f} MHz")
    overlap, overlap_band = om.overlap_pct(list(zip(at_max, at_min)))
    step, step_band = om.largest_step_pct(at_vpre)

    # band choice at either temperature extreme, and the VCTRL it needs at the other
    chosen = {}
    known = {temp0: {band: at_vpre[band] for band in range(CODES)}}
    for temp in TEMPERATURES:
        known.setdefault(temp, {})
    while True:
        needed = []
        for temp in TEMPERATURES:
            for n_div in DIVIDERS:
                state, code = om.search(known[temp], n_div * F_REF, BAND_BITS)
                if state == "need" and (temp, code, "vpre") not in needed:
                    needed.append((temp, code, "vpre"))
        if not needed:
            break
        more, more_vpres = run(needed)
        vpres.update(more_vpres)
        for (temp, code, _), freq in more.items():
            known[temp][code] = freq
    for temp in TEMPERATURES:
        chosen[temp] = searches(known[temp], temp)
    print(f"osc: band searches done after {time.time() - started:.0f} s", flush=True)

    margins = {}
    curves = {}
    for temp in TEMPERATURES:
        for (t, band, vctrl), freq in found.items():
            if t == temp:
                curves.setdefault((temp, band), {})[vctrl] = freq
        for band, freq in known[temp].items():
            curves.setdefault((temp, band), {})["vpre"] = freq
    cases = []
    for temp_from, temp_to in zip(TEMPERATURES, TEMPERATURES[::-1]):
        for n_div in DIVIDERS:
            cases.append((n_div, temp_from, temp_to, chosen[temp_from][n_div]))
    limits = list(VCTRL_REACH)
    dead = set()
    for attempt in range(4):
        needed = []
        for n_div, _, temp_to, band in cases:
            points = curves.setdefault((temp_to, band), {})
            numeric = {v: f for v, f in points.items() if v != "vpre"}
            if "vpre" in points and temp_to in vpres:
                numeric[vpres[temp_to]] = points["vpre"]
            target = n_div * F_REF
            if attempt == 0:
                wanted = [v_min, v_max]
            else:
                found_v = om.vctrl_for(list(numeric.items()), target) if len(numeric) > 1 else None
                if found_v is None:
                    wanted = limits if attempt == 1 else []
                else:
                    wanted = [round(found_v, 4)]
            for vctrl in wanted:
                if vctrl not in numeric and (temp_to, band, vctrl) not in needed and (temp_to, band, vctrl) not in dead:
                    needed.append((temp_to, band, vctrl))
        if not needed:
            break
        more, more_vpres = run(needed, optional=True)
        vpres.update(more_vpres)
        for (temp, band, vctrl), freq in more.items():
            if freq:
                curves.setdefault((temp, band), {})[vctrl] = freq
            else:
                dead.add((temp, band, vctrl))
    for n_div, temp_from, temp_to, band in cases:
        points = {v: f for v, f in curves[(temp_to, band)].items() if v != "vpre"}
        if "vpre" in curves[(temp_to, band)]:
            points[vpres[temp_to]] = curves[(temp_to, band)]["vpre"]
        vctrl = om.vctrl_for(list(points.items()), n_div * F_REF)
        if vctrl is None:
            print(f"osc: N = {n_div}, band {band} chosen at {temp_from:g} C does not reach "
                  f"{n_div * F_REF / 1e6:.0f} MHz at {temp_to:g} C within {limits[0]:.3f} to "
                  f"{limits[1]:.3f} V", flush=True)
            margin = 0.0
        else:
            margin = om.rail_margin_pct(vctrl, vdd)
            print(f"osc: N = {n_div}, band {band} chosen at {temp_from:g} C reaches "
                  f"{n_div * F_REF / 1e6:.0f} MHz at {temp_to:g} C at VCTRL {vctrl:.3f} V", flush=True)
        margins[(n_div, temp_from)] = margin
    print(f"osc: temperature cases done after {time.time() - started:.0f} s", flush=True)

    # relative gain at VPRE of the bands kept at the corner
    kept = searches(known[temp0], temp0)
    gain_points = [(temp0, band, round(vpre + sign * KR_STEP, 4))
                   for band in sorted(set(kept.values())) for sign in (-1, 1)]
    more, _ = run(gain_points)
    found.update(more)

    # figures
    print(f"f_low_mhz = {min(at_max) / 1e6:.2f}")
    print(f"f_high_mhz = {max(at_min) / 1e6:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"vctrl_margin_pct = {min(margins.values()):.2f}")
    print(f"top_margin_pct = {(max(at_vpre) / 800e6 - 1) * 100:.2f}")
    print(f"overlap_band = {overlap_band}")
    print(f"largest_step_pct = {step:.2f}")
    print(f"largest_step_band = {step_band}")
    print(f"vpre_v = {vpre:.4f}")
    print(f"vctrl_min_v = {v_min}")
    print(f"vctrl_max_v = {v_max}")
    print(f"f_fast_vpre_mhz = {max(at_vpre) / 1e6:.2f}")
    print(f"f_slow_vpre_mhz = {min(at_vpre) / 1e6:.2f}")
    for n_div in DIVIDERS:
        band = kept[n_div]
        low = found[(temp0, band, round(vpre - KR_STEP, 4))]
        high = found[(temp0, band, round(vpre + KR_STEP, 4))]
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

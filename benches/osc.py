#!/usr/bin/env python3
# Oscillator bench

import json
import math
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oscmeasure as om  # noqa: E402
from spicerun import ROOT, BenchError, corner, preamble  # noqa: E402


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
# VCTRL_MIN and VCTRL_MAX, over 10% of VDD from either rail. Both pumps hold their current
# and their up/down difference from 0.3 to 1.3 V (design notes, "Control window against the
# pumps' compliance"), so the ring and its bias set the ends. At 0.9 V the ring's swing fell
# to 74 mV in code 12 at tt_025C_1v80. VBP falls behind VCTRL below 0.35 V at ff_n40C_1v89
# (0.45 V at ss_105C_1v71, where no lock point lies that low).
CONTROL_WINDOW = (0.35, 0.85)
F_REF = 50e6
DIVIDERS = range(8, 17, 2)
TEMPERATURES = (-40.0, 105.0)
PROCESSES = 3
STEPS_PER_CYCLE = 50
# VBP follows VCTRL through the bias decoupling, and more slowly at a high VCTRL; the settling
# check covers what is left
T_START = 12e-9
T_START_HIGH = 25e-9
HIGH_VCTRL = 0.8
# a code step waits this many periods for each plate that moves
CODE_WAIT = 0.5
TIMED_PERIODS = 3
SLIDE_PERIODS = 2
# Points that set a figure by their own frequency settle to TIGHT_TOLERANCE, the rest, which
# only need to fall within a band or bracket a crossing, to SETTLE_TOLERANCE.
SETTLE_TOLERANCE = 0.005
TIGHT_TOLERANCE = 0.0005
# the band spans need only hold the overlap, which has a wide margin
SPAN_TOLERANCE = 0.01
MAX_WINDOWS = 40
MIN_SWING = 0.1
# Time step from this much above the point's expected frequency. A run restarts when the
# next point is faster than its time step allows, or this much slower, because a start
# costs fewer steps than timing a slow ring at a fast ring's step.
STEP_MARGIN = 1.1
RETUNE_SHARE = 0.7
# the time step is chosen for the fastest of the next points, which in Gray order share
# their upper bits and lie within about 1.4:1
LOOKAHEAD = 8
# The off plates' keepers carry a drift of about 0.7% with a time constant near 40 ns
# (code 0 at VPRE, ss_105C_1v71), which a few periods cannot see, so the top margin point
# compares windows DRIFT_GAP apart.
DRIFT_GAP = 20e-9
DRIFT_TOLERANCE = 0.0003
MAX_GAPS = 20
GRID_STEP = 0.05
GRID_REACH = (0.2, 1.1)
MAX_LEVELS = 6
KR_GUESS = 1.5
T_STOP = 1e-3
EDGE = 0.1e-9


def band_bits(band, vdd):
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(BAND_BITS)]


# Bench deck

def bench_deck(env):
    lines = [preamble("oscillator bench", env, top=False)]
    lines += [
        "VDDA vdda 0 {vdd}",
        "* VCTRL from a set level or from the bias generator's own VPRE",
        "VCSEL vcsel 0 0",
        "VCSET vcset 0 0.6",
        "BCSRC vcsrc 0 v = v(vcsel) * v(vpre) + (1 - v(vcsel)) * v(vcset)",
        "RCTRL vcsrc vctrl 2k",
        "VPD pd 0 0",
        f"VRUNSRC runsrc 0 pwl(0 0 1n 0 {1e-9 + EDGE:.3e} {{vdd}})",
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
        "save v(outp) v(outn) v(vpre) v(vbp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def point_commands(band, vctrl, vdd):
    # source settings for one point; vctrl is a level or "vpre"
    commands = [f"alter vb{bit} dc={level}" for bit, level in enumerate(band_bits(band, vdd))]
    if vctrl == "vpre":
        commands.append("alter vcsel dc=1")
    else:
        commands += ["alter vcsel dc=0", f"alter vcset dc={float(vctrl):.4f}"]
    return commands


def read_segment(path, count):
    """Columns time, diff, v(outp) and v(vpre) of the first count rows of one stretch of the run.

    wrdata pads sliced vectors to the length of their plot's scale, so the rows past
    count are left out.
    """
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    wanted = ["segtime", "segdiff", "segoutp", "segvpre"]
    if any(name not in names for name in wanted) or data.shape[1] != len(names) or not 2 <= count <= data.shape[0]:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {names}, expected {count} of {wanted}")
    columns = [data[:count, names.index(name)] for name in wanted]
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise BenchError(f"{path} holds a value that is not a number")
    return columns


# Ngspice session

ERRORS = ("error", "timestep too small", "aborted", "singular matrix", "cannot")


class Session:
    """One ngspice process driven through a pipe, so the models are read once.

    A run is one transient that pauses at each breakpoint, so the ring keeps
    running while the band code is stepped.
    """

    def __init__(self, env, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(bench_deck(env))
        self.vdd = env["vdd"]
        self.log = open(self.folder / "session.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.count = 0
        self.now = 0.0
        self.top = None
        self.steps = 0
        self.command(["source run.sp"])

    def command(self, commands):
        self.count += 1
        marker = f"osc_done_{self.count}"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise BenchError(f"ngspice in {self.folder} ended: " + " | ".join(line.strip() for line in lines[-8:]))
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        for line in lines:
            text = line.lower()
            if any(word in text for word in ERRORS) and "warning" not in text:
                raise BenchError(f"ngspice in {self.folder}: {line.strip()}")
        return lines

    def start(self, temp, band, vctrl, top):
        """A new transient at temp, from the operating point with the ring held."""
        max_step = 1 / (STEPS_PER_CYCLE * top)
        self.top = top
        wait = T_START_HIGH if vctrl != "vpre" and float(vctrl) >= HIGH_VCTRL else T_START
        self.command(["destroy all", f"option temp={temp:g}"] + point_commands(band, vctrl, self.vdd)
                     + ["delete all", f"stop when time > {wait:.5e}",
                        f"tran {max_step / 2:.4e} {T_STOP:.1e} 0 {max_step:.4e}"])
        self.now = wait
        self.length()

    def change(self, band, vctrl):
        self.command(point_commands(band, vctrl, self.vdd))

    def length(self):
        lines = self.command(["let osclength = length(time)", "print osclength", "print time[osclength - 1]"])
        values = [float(line.split("=")[1]) for line in lines if "=" in line and line.strip().startswith(("osclength", "time"))]
        if len(values) != 2:
            raise BenchError(f"ngspice in {self.folder} gave no run length")
        self.steps, self.now = int(values[0]), values[1]
        return self.steps

    def advance(self, t_end):
        """Run on to t_end and return the stretch from the last point before."""
        first = self.steps - 1
        self.command(["delete all", f"stop when time > {t_end:.6e}", "resume"])
        last = self.length() - 1
        self.command([
            f"let segtime = time[{first},{last}]",
            f"let segdiff = v(outp)[{first},{last}] - v(outn)[{first},{last}]",
            f"let segoutp = v(outp)[{first},{last}]",
            f"let segvpre = v(vpre)[{first},{last}]",
            "set wr_vecnames",
            "wrdata segment.txt segtime segdiff segoutp segvpre"])
        return read_segment(self.folder / "segment.txt", last - first + 1)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


# Settled frequency of one point

def settle(session, wait, f_guess, tolerance=SETTLE_TOLERANCE):
    """Run on until the ring's period has settled, and return (frequency, VPRE).

    After wait, TIMED_PERIODS periods are timed and their first and last halves
    compared, then the timing slides on by SLIDE_PERIODS until they agree within
    tolerance. Returns ("dead", swing) when the ring stops, ("coarse", frequency)
    when the time step is too long for it, and ("moving", frequency) when it does
    not settle within MAX_WINDOWS slides.
    """
    if wait > 0:
        session.advance(session.now + wait)
    crossings = np.array([])
    freq = f_guess
    span = TIMED_PERIODS + 0.5
    for session.windows in range(1, MAX_WINDOWS + 1):
        times, diff, outp, vpre = session.advance(session.now + span / freq)
        span = SLIDE_PERIODS
        swing = float(np.ptp(outp))
        if swing < MIN_SWING:
            return "dead", swing
        found = om.rising_crossings(times, diff)
        crossings = np.concatenate([crossings, found[found > crossings[-1]] if crossings.size else found])
        if crossings.size < 2:
            freq /= 2
            span = TIMED_PERIODS + 0.5
            continue
        recent = crossings[-(TIMED_PERIODS + 1):]
        freq = (recent.size - 1) / (recent[-1] - recent[0])
        if recent.size < TIMED_PERIODS + 1:
            span = TIMED_PERIODS + 1 - recent.size + 0.5
            continue
        if om.steps_per_cycle(times, times[0], times[-1], freq) < 0.95 * STEPS_PER_CYCLE:
            return "coarse", freq
        try:
            value, _ = om.settled_frequency(recent, recent[0], tolerance, TIMED_PERIODS)
        except om.MeasureError as error:
            if "still moving" not in str(error):
                raise
            continue
        return value, float(vpre[-1])
    return "moving", freq


def settle_slow(session, f_guess):
    """Frequency once windows DRIFT_GAP apart agree within DRIFT_TOLERANCE, and VPRE."""
    previous = None
    for _ in range(MAX_GAPS):
        result, detail = settle(session, 0.0, f_guess, TIGHT_TOLERANCE)
        if isinstance(result, str):
            return result, detail
        if previous is not None and abs(result - previous) <= DRIFT_TOLERANCE * result:
            return result, detail
        previous = f_guess = result
        session.advance(session.now + DRIFT_GAP)
    return "moving", previous


# Runs

class Bench:
    """Points measured so far, and the runs that measure more."""

    def __init__(self, env):
        self.env = env
        self.found = {}
        self.vpre = {}
        self.lock = threading.Lock()

    def guess(self, temp, band, vctrl):
        # 1/f linear in the code at one VCTRL, from the nearest measured codes
        with self.lock:
            known = dict(self.found)
        same = sorted((b, f) for (t, b, v), f in known.items() if t == temp and v == vctrl and f)
        if (temp, band, vctrl) in known and known[(temp, band, vctrl)]:
            return known[(temp, band, vctrl)]
        if len(same) >= 2:
            below = [point for point in same if point[0] < band][-2:]
            above = [point for point in same if point[0] > band][:2]
            pair = (below[-1:] + above[:1]) if below and above else (below or above)
            if len(pair) == 2 and pair[0][0] != pair[1][0]:
                (b0, f0), (b1, f1) = pair
                period = 1 / f0 + (band - b0) * (1 / f1 - 1 / f0) / (b1 - b0)
                if period > 0:
                    return 1 / period
        if same:
            b0, f0 = min(same, key=lambda point: abs(point[0] - band))
            return f0 * (1 + 0.03 * b0) / (1 + 0.03 * band)
        level = 0.65 if vctrl == "vpre" else float(vctrl)
        return 2.3e9 * math.exp(-2.0 * (level - 0.45)) / (1 + 0.03 * band)

    def record(self, temp, band, vctrl, freq):
        with self.lock:
            self.found[(temp, band, vctrl)] = freq

    def run(self, session, temp, vctrl, bands, optional=False, choose=None, tight=(), slow=(),
            tolerance=SETTLE_TOLERANCE):
        """Measure bands at one temp and VCTRL in one transient, in the order given.

        choose, when given, is called after each point with the results so far and
        returns the next band or None, for the band search. A stopped ring fails the
        bench unless optional is set, and is then recorded as None. Bands in tight
        settle to TIGHT_TOLERANCE, bands in slow wait out the keepers' drift too, and the
        rest settle to tolerance.
        """
        queue = list(bands)
        started = False
        previous = None
        results = {}
        restarts = 0
        while True:
            if not queue and choose:
                following = choose(results)
                if following is not None:
                    queue.append(following)
            if not queue:
                break
            band = queue[0]
            if band in results:
                queue.pop(0)
                continue
            f_guess = self.guess(temp, band, vctrl)
            steps_before = session.steps
            ahead = max(self.guess(temp, other, vctrl) for other in queue[:LOOKAHEAD])
            if (not started or STEP_MARGIN * f_guess > session.top
                    or STEP_MARGIN * ahead < RETUNE_SHARE * session.top):
                session.start(temp, band, vctrl, STEP_MARGIN * ahead)
                started = True
                wait = 0.0
                steps_before = 0
            else:
                session.change(band, vctrl)
                moved = bin(previous ^ band).count("1")
                wait = CODE_WAIT * max(1, moved) / f_guess
            share = TIGHT_TOLERANCE if band in tight else tolerance
            if band in slow:
                if wait > 0:
                    session.advance(session.now + wait)
                result, detail = settle_slow(session, f_guess)
            else:
                result, detail = settle(session, wait, f_guess, share)
            if result == "coarse":
                restarts += 1
                if restarts > 4:
                    raise BenchError(f"band {band} at VCTRL {vctrl} and {temp:g} C stays too fast for its time step")
                self.record(temp, band, vctrl, detail)
                started = False
                continue
            if result == "dead":
                print(f"osc: band {band} at VCTRL {vctrl} and {temp:g} C: the ring's swing fell to "
                      f"{detail * 1e3:.0f} mV", flush=True)
                if not optional:
                    raise BenchError(f"the ring stops in band {band} at VCTRL {vctrl} and {temp:g} C")
                results[band] = None
                with self.lock:
                    self.found[(temp, band, vctrl)] = None
                queue.pop(0)
                started = False
                continue
            if result == "moving":
                raise BenchError(f"band {band} at VCTRL {vctrl} and {temp:g} C still moves after "
                                 f"{MAX_WINDOWS} windows")
            results[band] = result
            self.record(temp, band, vctrl, result)
            session.log.write(f"osc_point {temp:g} {band} {vctrl} {result:.6e} windows {session.windows} "
                              f"steps {session.steps - steps_before} at {session.now:.4e}\n")
            if vctrl == "vpre":
                with self.lock:
                    self.vpre[temp] = detail
            previous = band
            queue.pop(0)
        return results


def search_order(bench, session, temp):
    """The band search at VPRE for every N, replayed on measured codes as the logic runs it."""
    targets = [n_div * F_REF for n_div in DIVIDERS]

    def choose(results):
        measured = {band: freq for band, freq in results.items() if freq}
        for target in targets:
            state, code = om.search(measured, target, BAND_BITS)
            if state == "need":
                return code
        return None

    results = bench.run(session, temp, "vpre", [], choose=choose)
    measured = {band: freq for band, freq in results.items() if freq}
    kept = {}
    for n_div in DIVIDERS:
        state, code = om.search(measured, n_div * F_REF, BAND_BITS)
        if state != "kept":
            raise BenchError(f"the band search at {temp:g} C keeps no band for N = {n_div}")
        kept[n_div] = code
    return kept


def crossing_levels(bench, session, temp, cases):
    """VCTRL at temp for each (N, band) case, on a grid stepped towards its frequency.

    Each band is first measured at VPRE, then at grid levels chosen from the
    curve so far, until every case is bracketed or its ring stops.
    """
    bands = sorted({band for _, band in cases})
    bench.run(session, temp, "vpre", bands)
    vpre = bench.vpre[temp]
    dead = set()
    for _ in range(MAX_LEVELS):
        wanted = {}
        for n_div, band in cases:
            curve = curve_of(bench, temp, band)
            target = n_div * F_REF
            if len(curve) > 1 and om.vctrl_for(curve, target) is not None:
                continue
            level = next_level(curve, target, vpre)
            if level is None or (band, level) in dead:
                continue
            wanted.setdefault(level, set()).add(band)
        if not wanted:
            break
        level = max(wanted, key=lambda key: (len(wanted[key]), -abs(key - vpre)))
        results = bench.run(session, temp, level, om.gray_order(bands), optional=True)
        dead.update((band, level) for band, freq in results.items() if freq is None)


def curve_of(bench, temp, band):
    with bench.lock:
        points = {v: f for (t, b, v), f in bench.found.items() if t == temp and b == band and v != "vpre" and f}
        vpre = bench.vpre.get(temp)
        if vpre is not None and bench.found.get((temp, band, "vpre")):
            points.setdefault(round(vpre, 4), bench.found[(temp, band, "vpre")])
    return sorted(points.items())


def next_level(curve, target, vpre):
    """Grid level beyond the predicted crossing, on the side not yet measured."""
    if not curve:
        return None
    if len(curve) >= 2:
        (v0, f0), (v1, f1) = min(((a, b) for a, b in zip(curve, curve[1:])),
                                 key=lambda pair: abs(math.log(pair[0][1] / target)) + abs(math.log(pair[1][1] / target)))
        slope = -math.log(f1 / f0) / (v1 - v0) if v1 != v0 and f1 != f0 else KR_GUESS
        slope = slope if slope > 0.2 else KR_GUESS
    else:
        slope = KR_GUESS
    nearest_v, nearest_f = min(curve, key=lambda point: abs(math.log(point[1] / target)))
    predicted = nearest_v + math.log(nearest_f / target) / slope
    if nearest_f > target:
        level = math.ceil((max(predicted, curve[-1][0]) + 0.01) / GRID_STEP) * GRID_STEP
        if curve[-1][1] <= target:
            return None
    else:
        level = math.floor((min(predicted, curve[0][0]) - 0.01) / GRID_STEP) * GRID_STEP
        if curve[0][1] >= target:
            return None
    level = round(level, 4)
    if not GRID_REACH[0] <= level <= GRID_REACH[1]:
        return None
    return level


# Workers

def run_tasks(env, tasks, folder):
    """Run tasks [(name, needs, action)] on PROCESSES sessions, each when its needs are done."""
    done = set()
    failed = []
    pending = list(tasks)
    lock = threading.Condition()

    def worker(index):
        session = None
        try:
            session = Session(env, Path(folder) / f"session{index}")
            while True:
                with lock:
                    while True:
                        if failed:
                            return
                        ready = [task for task in pending if set(task[1]) <= done]
                        if ready or not pending:
                            break
                        lock.wait()
                    if not pending:
                        return
                    task = ready[0]
                    pending.remove(task)
                started = time.time()
                task[2](session)
                print(f"osc: {task[0]} done in {time.time() - started:.0f} s", flush=True)
                with lock:
                    done.add(task[0])
                    lock.notify_all()
        except Exception as error:  # noqa: BLE001
            with lock:
                failed.append(error)
                lock.notify_all()
        finally:
            if session is not None:
                session.close()

    threads = [threading.Thread(target=worker, args=(index,)) for index in range(PROCESSES)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failed:
        raise failed[0]
    if pending:
        raise BenchError("tasks left undone: " + ", ".join(task[0] for task in pending))


# Bench

def spans_order(half):
    codes = om.gray_order(range(CODES))
    size = CODES // 2
    return codes[:size] if half == 0 else codes[size:]


def main():
    env = corner()
    started = time.time()
    vdd = env["vdd"]
    v_min, v_max = CONTROL_WINDOW
    if not (v_min >= 0.1 * vdd and v_max <= 0.9 * vdd):
        raise BenchError(f"control window {v_min} to {v_max} V is within 10% of a rail at {vdd} V")
    temp0 = env["temp"]
    low, high = TEMPERATURES
    bench = Bench(env)
    kept = {}
    print(f"osc: corner {env['name']}, control window {v_min} to {v_max} V, {CODES} bands", flush=True)

    def spans(vctrl, half):
        slow = (CODES - 1,) if vctrl == v_max else ()
        return lambda session: bench.run(session, temp0, vctrl, spans_order(half), slow=slow,
                                         tolerance=SPAN_TOLERANCE)

    def search(temp):
        def action(session):
            kept[temp] = search_order(bench, session, temp)
            print(f"osc: VPRE {bench.vpre[temp]:.4f} V at {temp:g} C, bands kept "
                  + ", ".join(f"N {n_div}: {band}" for n_div, band in kept[temp].items()), flush=True)
        return action

    def crossings(temp_from, temp_to):
        def action(session):
            cases = [(n_div, kept[temp_from][n_div]) for n_div in DIVIDERS]
            crossing_levels(bench, session, temp_to, cases)
        return action

    tasks = [
        ("search_low", [], search(low)),
        ("search_high", [], search(high)),
        ("spans_min_fast", [], spans(v_min, 0)),
        ("spans_max_fast", [], spans(v_max, 0)),
        ("spans_min_slow", [], spans(v_min, 1)),
        ("spans_max_slow", [], spans(v_max, 1)),
        ("cross_high", ["search_low", "search_high"], crossings(low, high)),
        ("cross_low", ["search_low", "search_high"], crossings(high, low)),
    ]
    tasks.insert(2, ("top", [], lambda session: bench.run(session, temp0, "vpre", [0], slow=(0,))))
    run_tasks(env, tasks, env["dir"] / "osc")
    print(f"osc: all points measured after {time.time() - started:.0f} s", flush=True)
    return report(env, bench, kept, started)


def report(env, bench, kept, started):
    vdd = env["vdd"]
    temp0 = env["temp"]
    v_min, v_max = CONTROL_WINDOW
    found = bench.found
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

    # temperature cases, a crossing outside the control window counted as no margin
    margins = []
    outside = 0
    low, high = TEMPERATURES
    for temp_from, temp_to in ((low, high), (high, low)):
        for n_div in DIVIDERS:
            band = kept[temp_from][n_div]
            target = n_div * F_REF
            curve = curve_of(bench, temp_to, band)
            vctrl = om.vctrl_for(curve, target) if len(curve) > 1 else None
            if vctrl is None:
                outside += 1
                far = curve[-1] if curve and curve[-1][1] > target else (curve[0] if curve else (float("nan"), float("nan")))
                print(f"osc: N = {n_div}, band {band} kept at {temp_from:g} C does not reach {target / 1e6:.0f} MHz "
                      f"at {temp_to:g} C anywhere the ring runs (at VCTRL {far[0]:.3f} V it runs at "
                      f"{far[1] / 1e6:.1f} MHz), so the case counts as no margin", flush=True)
                margins.append(0.0)
                continue
            margin = om.rail_margin_pct(vctrl, vdd)
            inside = v_min <= vctrl <= v_max
            print(f"osc: N = {n_div}, band {band} kept at {temp_from:g} C reaches {target / 1e6:.0f} MHz at "
                  f"{temp_to:g} C at VCTRL {vctrl:.3f} V, {margin:.2f}% from the rail"
                  + ("" if inside else ", outside the control window, so the case counts as no margin"), flush=True)
            if not inside:
                outside += 1
            margins.append(margin if inside else 0.0)

    top = found[(temp0, 0, "vpre")]
    print(f"f_low_mhz = {min(at_max) / 1e6:.2f}")
    print(f"f_high_mhz = {max(at_min) / 1e6:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"vctrl_margin_pct = {min(margins):.2f}")
    print(f"cases_outside_window = {outside}")
    print(f"top_margin_pct = {(top / 800e6 - 1) * 100:.2f}")
    print(f"f_fast_vpre_mhz = {top / 1e6:.2f}")
    print(f"overlap_band = {overlap_band}")
    print(f"largest_step_pct = {step:.2f}")
    print(f"largest_step_band = {step_band}")
    print(f"largest_step_vctrl_v = {CONTROL_WINDOW[step_curve]}")
    print(f"codes_not_slower = {len(faster)}")
    print(f"vpre_v = {bench.vpre[temp0]:.4f}")
    print(f"vpre_cold_v = {bench.vpre[low]:.4f}")
    print(f"vpre_hot_v = {bench.vpre[high]:.4f}")
    for label, temp in (("cold", low), ("hot", high)):
        for n_div in DIVIDERS:
            print(f"band_{label}_n{n_div} = {kept[temp][n_div]}")
    print(f"vctrl_min_v = {v_min}")
    print(f"vctrl_max_v = {v_max}")
    print(f"points = {sum(1 for freq in found.values() if freq)}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")

    # keep the sweep for the plots
    record = {
        "corner": env["name"], "vdd": vdd, "temp": temp0, "window": list(CONTROL_WINDOW),
        "vpre": {str(temp): value for temp, value in bench.vpre.items()},
        "kept": {str(temp): {str(n_div): band for n_div, band in bands.items()} for temp, bands in kept.items()},
        "points": [[t, band, vctrl, freq] for (t, band, vctrl), freq in sorted(
            found.items(), key=lambda item: (item[0][0], item[0][1], str(item[0][2]))) if freq],
    }
    (env["dir"] / "sweep.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, om.MeasureError, FileNotFoundError) as error:
        print(f"osc: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

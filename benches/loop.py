#!/usr/bin/env python3
# Transistor loop bench

import re
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import agreement  # noqa: E402
import fit  # noqa: E402
import oscmeasure as om  # noqa: E402
import pllmeasure as pm  # noqa: E402
from spicerun import (ROOT, BenchError, corner, finish, preamble, printed,  # noqa: E402
                      run_ngspice, start_ngspice)

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 16
F_TARGET = N_DIV * F_REF
PHASE_STEP = 2e-9
T_RELEASE = 50e-9
SETTLE_CYCLES = 75
LOCK_CYCLES = 10
LOCK_OFFSET = 100e-12
LEAK_WINDOW = 1.5e-6
LEAK_INJECT = 50e-9
MAX_STEP = 1 / F_TARGET / 50
# the doubled ring pulls its bias once it runs, so it is timed after the bias has settled
OSC_SETTLE = 40e-9
OSC_PERIODS = 5
FREQ_TOLERANCE = 1e-3
# Transistor run: the ring runs with the pumps off until the band bank's off plates have
# settled from its start (they take about 150 ns at ss_105C_1v71), then VCTRL is moved onto
# the settled frequency and REF is placed on the FB edges that follow.
PRE_ROLL = 150e-9
FIX_TIME = 2e-9
FIX_SETTLE = 60e-9
COUNT_SPAN = 30e-9
COUNT_PERIODS = 16
EDGE = 100e-12


def ring_band_bits(text):
    # the band port width is read from the ring, so the bench follows the bank in analog/
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1].lower() == "ring":
            bits = sum(1 for port in fields[2:] if re.fullmatch(r"B\d+", port, re.IGNORECASE))
            if bits == 0:
                raise BenchError("the ring subcircuit has no band ports")
            return bits
    raise BenchError("no ring subcircuit found")


BAND_BITS = ring_band_bits((ROOT / "analog" / "ring.spice").read_text())
BAND_NODES = " ".join(f"band{bit}" for bit in range(BAND_BITS))


def band_bits(band, vdd, bits=None):
    bits = BAND_BITS if bits is None else bits
    if not 0 <= band < 1 << bits:
        raise BenchError(f"band {band} is outside {bits} bits")
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(bits)]


# Oscillator runs

def osc_deck(env, band, vctrl, f_min, vbp_force=None, vbn_force=None):
    # vctrl is a voltage, or "vpre" to follow the bias generator's VPRE as the band search does
    vdd = env["vdd"]
    bits = band_bits(band, vdd)
    t_stop = OSC_SETTLE + (OSC_PERIODS + 1) / f_min
    lines = [preamble("loop bench oscillator run", env)]
    lines += [
        "VDDA vdda 0 {vdd}",
        "EVCTRL vctrl 0 vpre 0 1" if vctrl == "vpre" else f"VCTRL vctrl 0 {vctrl}",
        "VPD pd 0 0",
        "VRUN run 0 pwl(0 0 1n 0 1.1n {vdd})",
        "VDIVM0 divm0 0 0",
        "VDIVM1 divm1 0 0",
        f"VDIVM2 divm2 0 {vdd}",
    ]
    lines += [f"VB{bit} band{bit} 0 {bits[bit]}" for bit in range(BAND_BITS)]
    if vbp_force is None:
        lines.append("XBIAS vctrl vx vcb vbn vbp vpre pd divm0 divm1 divm2 s4 s5 s6 s7 vdda 0 bias")
    else:
        # the ring's bias forced, the bias generator's own outputs left on their nodes
        lines.append("XBIAS vctrl vx vcb vbnb vbpb vpre pd divm0 divm1 divm2 s4 s5 s6 s7 vdda 0 bias")
        lines.append(f"VBNF vbn 0 {vbn_force}")
        lines.append(f"VBPF vbp 0 {vbp_force}")
    lines += [
        f"XRING vbn vbp run {BAND_NODES} outp outn vdda 0 ring",
        "XBUFO outp outn vdda pd clkout vdda 0 outbuf",
        "XBUFD outp outn vdda pd ckdiv vdda 0 outbuf",
        "XDIV2 ckdiv run ckhalf ckhalfb vdda 0 div2",
        "CLOAD clkout 0 200f",
        "CHALF ckhalf 0 10f",
        ".control",
        "set num_threads=1",
        "op",
        "print v(vpre) v(vctrl) v(vbn) v(vbp)",
        f"tran 10p {t_stop:.4e} 0 {MAX_STEP:.4g}",
        f"meas tran t1 when v(outp)=v(outn) rise=1 td={OSC_SETTLE:.4g}",
        f"meas tran t2 when v(outp)=v(outn) rise={OSC_PERIODS + 1} td={OSC_SETTLE:.4g}",
        f"meas tran vbn_run avg v(vbn) from={OSC_SETTLE:.4g} to={t_stop:.4e}",
        f"meas tran vbp_run avg v(vbp) from={OSC_SETTLE:.4g} to={t_stop:.4e}",
        "echo \"vbn_run = $&vbn_run\"",
        "echo \"vbp_run = $&vbp_run\"",
        "if t2 > t1",
        f"  let freq = {OSC_PERIODS}/(t2-t1)",
        "else",
        "  let freq = 0",
        "end",
        "echo \"freq = $&freq\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def osc_values(text, tag):
    # VBN and VBP are averages over the timed periods, since the running ring pulls them
    # away from the operating point with the ring stopped
    names = ("v(vpre)", "v(vctrl)", "vbn_run", "vbp_run", "freq")
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
            try:
                values.setdefault(fields[0], float(fields[2]))
            except ValueError:
                raise BenchError(f"oscillator run {tag} printed {line.strip()!r}") from None
    missing = set(names) - set(values)
    if missing:
        raise BenchError(f"oscillator run {tag} printed no {', '.join(sorted(missing))}")
    values["v(vbn)"] = values.pop("vbn_run")
    values["v(vbp)"] = values.pop("vbp_run")
    return values


def osc_runs(env, runs, slow_ok=False):
    # runs: {tag: (band, vctrl, f_min, vbp_force, vbn_force)}, started side by side
    started = {}
    for tag, (band, vctrl, f_min, vbp_force, vbn_force) in runs.items():
        folder = env["dir"] / "loop" / f"osc_{tag}"
        started[tag] = (folder, start_ngspice(osc_deck(env, band, vctrl, f_min, vbp_force, vbn_force), folder))
    results = {}
    for tag, (folder, process) in started.items():
        values = osc_values(finish(process, folder), tag)
        if values["freq"] <= 0:
            # fewer periods than counted in the run counts as below any band's target
            if not slow_ok:
                raise BenchError(f"oscillator run {tag} gave no frequency")
            print(f"loop: band {runs[tag][0]} at {values['v(vctrl)']:.3f} V runs below "
                  f"{runs[tag][2] / 1e6:.0f} MHz", flush=True)
        results[tag] = values
    return results


def osc_run(env, tag, band, vctrl, f_min=0.6 * F_TARGET, vbp_force=None, vbn_force=None, slow_ok=False):
    return osc_runs(env, {tag: (band, vctrl, f_min, vbp_force, vbn_force)}, slow_ok)[tag]


def find_lock_point(env):
    # choose the band as the logic does: successive approximation with VCTRL at VPRE,
    # the final code counted too, and the measured band nearest the target kept
    search = {}
    while True:
        state, band = om.search({code: run["freq"] for code, run in search.items()}, F_TARGET, BAND_BITS)
        if state == "kept":
            break
        search[band] = osc_run(env, f"search_{band}", band, "vpre", f_min=0.4 * F_TARGET, slow_ok=True)
        freq = search[band]["freq"]
        if freq > 0:
            print(f"loop: band {band} at VPRE runs at {freq / 1e6:.1f} MHz", flush=True)
    vpre = search[band]["v(vpre)"]
    print(f"loop: VPRE {vpre:.3f} V", flush=True)
    print(f"loop: band {band} kept, {search[band]['freq'] / 1e6:.1f} MHz at VPRE", flush=True)
    if search[band]["freq"] <= 0:
        raise BenchError(f"band {band} does not oscillate at VPRE")

    # find the control voltage for the target by secant steps from VPRE
    low = search[band]
    high = osc_run(env, "secant_high", band, vpre + 0.05)
    v_low, f_low, v_high, f_high = vpre, low["freq"], vpre + 0.05, high["freq"]
    slope_bn = (high["v(vbn)"] - low["v(vbn)"]) / (v_high - v_low)
    slope_bp = (high["v(vbp)"] - low["v(vbp)"]) / (v_high - v_low)
    result = high
    for step in range(4):
        if abs(f_high / F_TARGET - 1) < FREQ_TOLERANCE:
            break
        slope = (f_high - f_low) / (v_high - v_low)
        vctrl = v_high + (F_TARGET - f_high) / slope
        vctrl = min(max(vctrl, 0.1), env["vdd"] - 0.1)
        result = osc_run(env, f"secant_{step}", band, vctrl)
        v_low, f_low, v_high, f_high = v_high, f_high, vctrl, result["freq"]
        print(f"loop: VCTRL {vctrl:.4f} V gives {f_high / 1e6:.2f} MHz", flush=True)
    if abs(f_high / F_TARGET - 1) >= FREQ_TOLERANCE:
        raise BenchError(f"no VCTRL found for {F_TARGET / 1e6:.0f} MHz: best {f_high / 1e6:.2f} MHz")
    kvco = (f_high - f_low) / (v_high - v_low)
    vctrl = v_high

    # gains of VBN and VBP apart, each moved from the forced bias point with the other held
    vbn0, vbp0 = result["v(vbn)"], result["v(vbp)"]
    gains = osc_runs(env, {
        "forced": (band, vctrl, 0.6 * F_TARGET, vbp0, vbn0),
        "vbp_step": (band, vctrl, 0.6 * F_TARGET, vbp0 + 0.02, vbn0),
        "vbn_step": (band, vctrl, 0.6 * F_TARGET, vbp0, vbn0 + 0.01),
    })
    f_forced = gains["forced"]["freq"]
    kvbp = (gains["vbp_step"]["freq"] - f_forced) / 0.02
    kvbn = (gains["vbn_step"]["freq"] - f_forced) / 0.01

    # scale both so that the bias path reproduces the measured static gain
    k_model = kvbn * slope_bn + kvbp * slope_bp
    scale = kvco / k_model
    if not 0.5 < scale < 2:
        raise BenchError(f"the VBN and VBP gains give {k_model / 1e6:.0f} MHz/V against KVCO {kvco / 1e6:.0f}")
    kvbn, kvbp = kvbn * scale, kvbp * scale
    print(f"loop: KVCO {kvco / 1e6:.0f} MHz/V, VBN gain {kvbn / 1e6:.0f} MHz/V, "
          f"VBP gain {kvbp / 1e6:.0f} MHz/V after scaling by {scale:.3f}", flush=True)
    return {"band": band, "vctrl": vctrl, "vpre": vpre, "kvco": kvco, "kvbp": kvbp, "kvbn": kvbn,
            "vbp0": vbp0, "vbn0": vbn0, "f0": f_high}


def c1_value(env):
    deck = "\n".join([
        preamble("loop bench C1 run", env),
        "VDDA vdda 0 {vdd}",
        "VHOLD hold 0 {vdd}",
        "VPRESET preset 0 0",
        "VPRE vpre 0 0.7",
        "IC1 0 vctrl pwl(0 0 10n 0 10.1n 1u 110.1n 1u 110.2n 0)",
        "XHOLD pumpi vctrl vpre hold preset vdda 0 hold",
        ".ic v(vctrl)=0.6",
        ".control",
        "set num_threads=1",
        "tran 1n 130n",
        "meas tran v1 find v(vctrl) at=5n",
        "meas tran v2 find v(vctrl) at=125n",
        "let c1 = 1e-6*100.05e-9/(v2-v1)",
        "echo \"c1 = $&c1\"",
        ".endc",
        ".end",
    ])
    text = run_ngspice(deck + "\n", env["dir"] / "loop" / "c1")
    value = printed(text, "c1")
    if not 20e-12 < value < 500e-12:
        raise BenchError(f"C1 measured as {value:.3e} F")
    return value


# Closed-loop runs

def reference_edges(t_stop, shift, t_hold=None):
    # two edges clock START in low, the next releases it, and the later ones move by shift
    edges = []
    k = -2
    while True:
        t = T_RELEASE + k * T_REF + (shift if k >= 1 else 0.0)
        if t > t_stop or (t_hold is not None and t > t_hold):
            return edges
        edges.append(t)
        k += 1


def pulse_pwl(rises, width, t_stop, vdd, edge=100e-12):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + width, vdd), (rise + width + edge, 0.0)]
    points.append((t_stop, 0.0))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def step_pwl(steps, t_stop, edge=100e-12):
    points = [(0.0, steps[0][1])]
    for t, v in steps[1:]:
        points += [(t, points[-1][1]), (t + edge, v)]
    points.append((t_stop, points[-1][1]))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


# controls held in lock: hold closed, preset off, powered up, CLKOUT on, M = 8
CONTROLS = [
    "VHOLD hold 0 0",
    "VPRESET preset 0 0",
    "VPD pd 0 0",
    "VCLKEN clk_en 0 {vdd}",
    "VWCLR wide_clr 0 0",
    "VDIVM0 divm0 0 0",
    "VDIVM1 divm1 0 0",
    "VDIVM2 divm2 0 {vdd}",
]


def loop_sources(env, lock, t_stop, t_pump_off, shift, t_hold=None, t_inject=None):
    vdd = env["vdd"]
    bits = band_bits(lock["band"], vdd)
    rises = reference_edges(t_stop, shift, t_hold)
    pump_on = T_RELEASE + T_REF / 2
    lines = [
        "VDDA vdda 0 {vdd}",
        f"VREF refsrc 0 pwl({pulse_pwl(rises, T_REF / 2, t_stop, vdd)})",
        "RREF refsrc ref 200",
        f"VSTART startsrc 0 pwl({step_pwl([(0, 0), (T_RELEASE - T_REF / 4, vdd)], t_stop)})",
        "RSTART startsrc start 500",
        f"VPUMP pumpsrc 0 pwl({step_pwl([(0, 0), (pump_on, vdd), (t_pump_off, 0)], t_stop)})"
        if t_pump_off is not None else "VPUMP pumpsrc 0 0",
        "RPUMP pumpsrc pump_en 500",
    ] + CONTROLS
    lines += [f"VB{bit} band{bit} 0 {bits[bit]}" for bit in range(BAND_BITS)]
    if t_inject is not None:
        lines.append(f"IINJ 0 vctrl pwl(0 0 {t_inject:.6e} 0 {t_inject + 1e-9:.6e} {LEAK_INJECT:.4g})")
    return lines


def buffer_state(vdd):
    # Both output buffers start enabled, as in lock: their EN retiming flip-flops hold a 1.
    # Left to the operating point they power up either way, and one that powers up
    # disabled swallows the ring's first pulses.
    nodes = []
    for buffer in ("xbufo", "xbufd"):
        for node, high in (("f1m", True), ("f1mb", False), ("f1s", False), ("en1", True),
                           ("f2m", True), ("f2mb", False), ("f2s", False), ("en2", True)):
            nodes.append(f"v(xpll.{buffer}.{node})={vdd if high else 0}")
    return "\n".join(".ic " + node for node in nodes)


def transistor_times():
    # the pauses of the transistor run, from the release
    settled = T_RELEASE + PRE_ROLL
    fixed = settled + FIX_TIME
    placed = fixed + FIX_SETTLE
    # the last REF edge comes at most a period and a half after the last pause
    latest_end = placed + 1e-9 + T_REF + (LOCK_CYCLES + 0.25) * T_REF + 10e-9
    return settled, fixed, placed, latest_end


def transistor_deck(env, lock, c1):
    # REF releases START as in the other runs, then stays low until the last pause sets TON.
    # PUMP_EN rises at TON, REF runs from half a period later and PUMP_EN falls after
    # LOCK_CYCLES edges, so the window is the same as with fixed sources.
    vdd = env["vdd"]
    bits = band_bits(lock["band"], vdd)
    settled, fixed, placed, latest_end = transistor_times()
    release = [T_RELEASE + k * T_REF for k in (-2, -1, 0)]
    phase = f"(time - v(ton) - {T_REF / 2:.6e}) / {T_REF:.6e}"
    fraction = f"({phase} - floor({phase}))"
    rise = EDGE / T_REF
    pump_off = (LOCK_CYCLES + 0.25) * T_REF
    lines = [preamble("loop bench transistor run", env)]
    lines += [
        "VDDA vdda 0 {vdd}",
        f"VREFA refa 0 pwl({pulse_pwl(release, T_REF / 2, latest_end, vdd)})",
        "VTON ton 0 1",
        f"BREF refsrc refa v = {vdd} * u({phase}) * min(1, max(0, min({fraction} / {rise:.6g}, "
        f"(0.5 + {rise:.6g} - {fraction}) / {rise:.6g})))",
        "RREF refsrc ref 200",
        f"VSTART startsrc 0 pwl({step_pwl([(0, 0), (T_RELEASE - T_REF / 4, vdd)], latest_end)})",
        "RSTART startsrc start 500",
        f"BPUMP pumpsrc 0 v = {vdd} * min(1, max(0, (time - v(ton)) / {EDGE:.4g}))"
        f" * min(1, max(0, (v(ton) + {pump_off:.6e} - time) / {EDGE:.4g}))",
        "RPUMP pumpsrc pump_en 500",
    ] + CONTROLS + ["IFIX 0 vctrl 0"]
    lines += [f"VB{bit} band{bit} 0 {bits[bit]}" for bit in range(BAND_BITS)]
    level = vdd / 2
    count = COUNT_PERIODS

    def frequency(name, at):
        return [
            f"meas tran {name}_a when v(clkout)={level:.4g} rise=1 td={at - COUNT_SPAN:.6e}",
            f"meas tran {name}_b when v(clkout)={level:.4g} rise={count + 1} td={at - COUNT_SPAN:.6e}",
            f"let {name} = {count} / ({name}_b - {name}_a)",
            f"print {name}",
        ]

    lines += [
        f"XPLL vdda 0 ref clkout fb wide wide_clr {BAND_NODES} divm0 divm1 divm2",
        "+ pump_en hold preset pd start clk_en vctrl pll",
        "CLOAD clkout 0 200f",
        "CFB fb 0 20f",
        f".ic v(vctrl)={lock['vctrl']:.5f}",
        buffer_state(vdd),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(ref) v(fb) v(clkout) v(vctrl) v(xpll.vbp) i(vdda)",
        f"stop when time > {settled:.6e}",
        f"tran 20p {latest_end:.6e} 0 {MAX_STEP:.4g}",
        "* move VCTRL onto the target by the settled frequency's error over KVCO",
        *frequency("f_preroll", settled),
        f"let vctrl_step = ({F_TARGET:.6e} - f_preroll) / ({lock['kvco']:.6e})",
        "print vctrl_step",
        f"let i_fix = {c1:.6e} * vctrl_step / {FIX_TIME:.6e}",
        "alter ifix dc = i_fix",
        "delete all",
        f"stop when time > {fixed:.6e}",
        "resume",
        "alter ifix dc = 0",
        "delete all",
        f"stop when time > {placed:.6e}",
        "resume",
        "* place REF on the FB edges that follow, FB lagging by LOCK_OFFSET",
        *frequency("f_fixed", placed),
        f"meas tran fb_last when v(fb)={level:.4g} rise=last",
        "print fb_last",
        f"let cycles = ceil(({placed + T_REF / 2 + 1e-9:.6e} - fb_last) * f_fixed / {N_DIV})",
        f"let ref_first = fb_last + cycles * {N_DIV} / f_fixed - {LOCK_OFFSET:.6e}",
        "print ref_first",
        f"let ton_at = ref_first - {T_REF / 2:.6e}",
        f"let end_at = ton_at + {pump_off + 5e-9:.6e}",
        "alter vton dc = ton_at",
        "delete all",
        "stop when time > $&end_at",
        "resume",
        "rusage totiter",
        "wrdata loop_t.txt v(ref) v(fb) v(clkout) v(vctrl) v(xpll.vbp) i(vdda)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_start(text):
    # the pauses' readings, checked before the waveforms are read
    try:
        values = {name: printed(text, name) for name in ("f_preroll", "vctrl_step", "f_fixed", "fb_last", "ref_first")}
    except ValueError as error:
        raise BenchError(f"the transistor run printed an unreadable value: {error}") from None
    for name in ("f_preroll", "f_fixed"):
        if not 0.8 * F_TARGET < values[name] < 1.2 * F_TARGET:
            raise BenchError(f"the transistor run read {name} = {values[name] / 1e6:.2f} MHz")
    settled, fixed, placed, latest_end = transistor_times()
    if not placed - 1.5 * T_REF < values["fb_last"] <= placed:
        raise BenchError(f"the last FB edge before the placing pause came at {values['fb_last'] * 1e9:.3f} ns")
    if not placed < values["ref_first"] - T_REF / 2 < placed + T_REF + 2e-9:
        raise BenchError(f"the first REF edge was placed at {values['ref_first'] * 1e9:.3f} ns")
    values["pump_off"] = values["ref_first"] + (LOCK_CYCLES - 0.25) * T_REF
    return values


def behavioural_deck(env, lock, t_stop, t_pump_off, t_inject):
    # REF stops once the pumps are off, so the leak windows take long steps
    # ring, buffers and dividers as a phase integrator fitted to the oscillator runs
    vdd = env["vdd"]
    lines = [preamble("loop bench run with the oscillator and dividers behavioural", env)]
    lines += loop_sources(env, lock, t_stop, t_pump_off, -PHASE_STEP, t_pump_off, t_inject)
    lines += [
        "XPFD ref fb pump_en wide_clr up upb dn dnb wide vdda 0 pfd",
        "XPI up upb dn dnb pumpi vcb vcb pd vdda vdda vdda vdda 0 0 0 0 vdda 0 pump",
        "XPP up upb dn dnb vx vx vcb pd vdda vdda vdda vdda s4 s5 s6 s7 vdda 0 pump",
        "XHOLD pumpi vctrl vpre hold preset vdda 0 hold",
        "XBIAS vctrl vx vcb vbn vbp vpre pd divm0 divm1 divm2 s4 s5 s6 s7 vdda 0 bias",
        "* gate load of the ring's loads and tails",
        "CRINGVBP vbp 0 0.1p",
        "CRINGVBN vbn 0 0.1p",
        "VRUNREF runsrc 0 pwl(0 0 {0:.6e} 0 {1:.6e} 1)".format(T_RELEASE, T_RELEASE + 1e-12),
        f"BFREQ 0 phase i = v(runsrc) * ({lock['f0']:.8e} + {lock['kvbn']:.8e}*(v(vbn)-{lock['vbn0']:.6f})"
        f" + {lock['kvbp']:.8e}*(v(vbp)-{lock['vbp0']:.6f})) / {N_DIV}",
        "CPHASE phase 0 1",
        "RPHASE phase 0 1e15",
        f"BFB fbsrc 0 v = {vdd}/2*(1+tanh(40*sin(2*pi*v(phase))))",
        "RFB fbsrc fb 200",
        "CFB fb 0 20f",
        f".ic v(vctrl)={lock['vctrl']:.5f} v(phase)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(ref) v(fb) v(vctrl) v(vbp)",
        f"tran 100p {t_stop:.6e} 0 100p",
        "rusage totiter",
        "wrdata loop_b.txt v(ref) v(fb) v(vctrl) v(vbp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lock_figures(env, folder, t_pump_off):
    # lock, spur and power from the ten cycles before PUMP_EN falls
    data = pm.read_wrdata(folder / "loop_t.txt", ["v(ref)", "v(fb)", "v(clkout)", "i(vdda)"])
    vdd = env["vdd"]
    t = data["time"]
    ref_edges = pm.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb_edges = pm.crossings(t, data["v(fb)"], vdd / 2, "rise")
    clk_edges = pm.crossings(t, data["v(clkout)"], vdd / 2, "rise")
    last_ref = ref_edges[ref_edges < t_pump_off][-1]
    window = (last_ref - 10 * T_REF + T_REF / 2, last_ref + T_REF / 2)
    phase = pm.phase_error_ps(ref_edges, fb_edges, *window, ref_period=T_REF)
    freq = pm.freq_error_pct(fb_edges, T_REF, *window)
    spur = pm.spur_dbc(clk_edges, F_REF, window[0], window[0] + 10 * T_REF)
    power = pm.power_mw(t, data["i(vdda)"], vdd, *window)
    counts = pm.divider_counts(clk_edges, fb_edges, *window)
    offsets = pm.edge_offsets_ps(ref_edges, fb_edges, *window, T_REF)
    return {"window": window, "phase": phase, "freq": freq, "spur": spur, "power": power,
            "counts": counts, "offsets": offsets}


def main():
    env = corner()
    started = time.time()
    print(f"loop: corner {env['name']}", flush=True)
    lock = find_lock_point(env)
    c1 = c1_value(env)
    print(f"loop: C1 {c1 * 1e12:.2f} pF", flush=True)

    # settling run with the oscillator and dividers behavioural, then the leak windows,
    # beside the transistor run
    t_settle_off = T_RELEASE + (SETTLE_CYCLES + 0.75) * T_REF
    t_inject = t_settle_off + LEAK_WINDOW
    t_stop_b = t_inject + LEAK_WINDOW
    folder_b = env["dir"] / "loop" / "behavioural"
    run_b = start_ngspice(behavioural_deck(env, lock, t_stop_b, t_settle_off, t_inject), folder_b)
    folder_t = env["dir"] / "loop" / "transistor"
    run_t = start_ngspice(transistor_deck(env, lock, c1), folder_t)

    # fit the loop model at the corner beside the runs, one ngspice run at a time
    fitted = {}

    def fit_model():
        try:
            fitted["params"] = fit.run_fit(env, env["dir"] / "loop" / "model_fit")[0]
        except Exception as error:  # reported with the agreement below
            fitted["error"] = error

    fit.SLOTS = 1
    fit_thread = threading.Thread(target=fit_model)
    fit_thread.start()

    start = transistor_start(finish(run_t, folder_t))
    print(f"loop: transistor run done after {time.time() - started:.0f} s", flush=True)
    print(f"loop: after the pre-roll the ring ran at {start['f_preroll'] / 1e6:.3f} MHz, "
          f"VCTRL moved by {start['vctrl_step'] * 1e3:.2f} mV, then {start['f_fixed'] / 1e6:.3f} MHz", flush=True)
    t_lock_off = start["pump_off"]
    finish(run_b, folder_b)
    print(f"loop: behavioural run done after {time.time() - started:.0f} s", flush=True)

    vdd = env["vdd"]

    # transistor run: the count, the sign of the correction, spur and power
    figures = lock_figures(env, folder_t, t_lock_off)
    window = figures["window"]
    offsets = figures["offsets"]
    print("loop: transistor run, FB against REF over the window: "
          + " ".join(f"{value:.0f}" for value in offsets) + " ps", flush=True)
    print(f"loop: VCO periods per FB period: {[int(count) for count in figures['counts']]}", flush=True)
    if any(count != N_DIV for count in figures["counts"]):
        raise BenchError(f"the divider counted {figures['counts']}, not {N_DIV}")
    # the correction must drive the cycle-to-cycle walk of FB towards zero
    start_walk, end_walk = pm.walk_ps(offsets)
    if not pm.corrects(start_walk, end_walk):
        raise BenchError(f"the transistor loop did not correct: FB walked {start_walk:.1f} ps a cycle, "
                         f"then {end_walk:.1f} ps")
    print(f"transistor_window_start_us = {window[0] * 1e6:.4f}")
    print(f"transistor_window_end_us = {window[1] * 1e6:.4f}")
    print(f"transistor_phase_error_ps = {figures['phase'].mean_abs_ps:.2f}")
    print(f"transistor_start_walk_ps = {start_walk:.2f}")
    print(f"transistor_end_walk_ps = {end_walk:.2f}")
    print(f"spur_dbc = {figures['spur'].ref_dbc:.2f}")
    print(f"power_mw = {figures['power']:.3f}")

    # model from the transistor run's start, against its first ten cycles
    # A failure here leaves model_error_pct unprinted, so that row fails on its own and the
    # lock, spur and power figures above still stand.
    fit_thread.join()
    try:
        if "error" in fitted:
            raise fitted["error"]
        data_t = pm.read_wrdata(folder_t / "loop_t.txt", ["v(ref)", "v(fb)"])
        ref_t = pm.crossings(data_t["time"], data_t["v(ref)"], vdd / 2, "rise")
        fb_t = pm.crossings(data_t["time"], data_t["v(fb)"], vdd / 2, "rise")
        result = agreement.transistor_start_error(fitted["params"], lock["band"], ref_t, fb_t,
                                                  start["ref_first"] - T_REF, env["dir"] / "loop" / "agreement",
                                                  n_div=N_DIV)
        print(f"model_error_pct = {result['error_pct']:.2f}")
    except Exception as error:
        print(f"loop: model agreement not measured: {type(error).__name__}: {error}", file=sys.stderr, flush=True)

    # settling run: lock over its last ten cycles before PUMP_EN falls
    data_b = pm.read_wrdata(folder_b / "loop_b.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    ref_b = pm.crossings(data_b["time"], data_b["v(ref)"], vdd / 2, "rise")
    fb_b = pm.crossings(data_b["time"], data_b["v(fb)"], vdd / 2, "rise")
    last_ref = ref_b[ref_b < t_settle_off][-1]
    settle_window = (last_ref - 10 * T_REF + T_REF / 2, last_ref + T_REF / 2)
    settle_phase = pm.phase_error_ps(ref_b, fb_b, *settle_window, ref_period=T_REF)
    settle_freq = pm.freq_error_pct(fb_b, T_REF, *settle_window)
    print(f"window_start_us = {settle_window[0] * 1e6:.4f}")
    print(f"window_end_us = {settle_window[1] * 1e6:.4f}")
    print(f"phase_error_ps = {settle_phase.mean_abs_ps:.2f}")
    print(f"phase_error_signed_ps = {settle_phase.mean_signed_ps:.2f}")
    print(f"freq_error_pct = {abs(settle_freq):.5f}")

    # leak drift, pumps off, then 50 nA more into C1
    margin = 0.1e-6
    windows = [(t_settle_off + margin, t_inject), (t_inject + margin, t_stop_b)]
    currents = pm.drift_current(fb_b, windows, N_DIV, lock["kvco"], c1)
    found = currents[1] - currents[0]
    print(f"leak_off_na = {currents[0] * 1e9:.3f}")
    print(f"leak_injected_na = {found * 1e9:.3f}")
    print(f"leak_drift_error_pct = {abs(found / LEAK_INJECT - 1) * 100:.2f}")
    print(f"kvco_mhz_per_v = {lock['kvco'] / 1e6:.1f}")
    print(f"band = {lock['band']}")
    print(f"vpre_v = {lock['vpre']:.4f}")
    print(f"preroll_freq_mhz = {start['f_preroll'] / 1e6:.3f}")
    print(f"start_freq_mhz = {start['f_fixed'] / 1e6:.3f}")
    print(f"vctrl_step_mv = {start['vctrl_step'] * 1e3:.3f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, pm.MeasureError, FileNotFoundError) as error:
        print(f"loop: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# Spur prediction against the transistor loop

import importlib.util
import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import fitmeasure as fm  # noqa: E402
import paramset  # noqa: E402
import pllmeasure as pm  # noqa: E402
from spicerun import BenchError, corner, finish, printed, run_ngspice, start_ngspice  # noqa: E402

# the loop model is also named loop, so the bench is loaded under a name of its own
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

# Enough leakage that its spur stands well above the pumps' mismatch spur (about -50 dBc)
INJECT = 1e-6
# M of the loop at N = 16
SEGMENTS = loop.N_DIV // 2
# register resolutions (the controller's register map)
KR_UNIT = 1 / 1024
GAIN_UNIT = 1.0
CURRENT_UNIT = 10e-12


def _positive(value, name):
    if value is None or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name} is {value!r}, not a positive number")
    return value


def register_value(value, unit, name):
    # the value rounded to the register's unit, which must not round to zero
    steps = round(_positive(abs(value), name) / unit)
    if steps < 1:
        raise BenchError(f"{name} of {value:.4g} is below the register's unit")
    return steps * unit


def lock_kr(kvco, f_out):
    # Kr = -(1/f) df/dV at the lock, so positive for a ring that slows as VCTRL rises
    kr = -kvco / _positive(f_out, "the output frequency")
    return _positive(kr, "Kr at the lock")


def predicted_spur_dbc(n_div, kr, gain, current):
    # the leakage monitor's formula, 20 log10(N Kr G |I|)
    _positive(n_div, "N")
    _positive(kr, "Kr")
    _positive(gain, "the ripple gain")
    if current is None or not math.isfinite(current) or current == 0:
        raise BenchError(f"the leakage current is {current!r}")
    return 20 * math.log10(n_div * kr * gain * abs(current))


def static_offset(current, i_int, t_ref):
    # FB lags REF by the pulse width whose integral pump charge cancels the leakage each cycle
    return _positive(current, "the injected current") * _positive(t_ref, "the reference period") \
        / _positive(i_int, "the integral pump current")


def vctrl_shift(current, i_int, i_prop, resistor):
    # The proportional pump's mean current out of VX lowers VX below VCB by (Ip/Ii) I R, so VCTRL
    # starts that much higher to keep the ring on the target.
    return _positive(current, "the injected current") * _positive(i_prop, "the proportional pump current") \
        / _positive(i_int, "the integral pump current") * _positive(resistor, "the loop resistor")


def spur_error_db(predicted, measured):
    for value, name in ((predicted, "the predicted spur"), (measured, "the measured spur")):
        if value is None or not math.isfinite(value):
            raise BenchError(f"{name} is {value!r}")
    return abs(predicted - measured)


def main():
    env = corner()
    started = time.time()
    vdd = env["vdd"]
    folder = env["dir"] / "spur_match"
    print(f"spur_match: corner {env['name']}, {INJECT * 1e9:.0f} nA into C1", flush=True)

    # lock point beside the fit's block runs (pumps, R, C2 and C1)
    top = fit.Top()
    sweep_band = 1 << max(len(top.bands) - 3, 0)
    runs = []
    try:
        blocks_folder = folder / "blocks"
        runs.append(start_ngspice(fit.blocks_deck(env, top), blocks_folder))
        lock = loop.find_lock_point(env)
        finish(runs[0], blocks_folder)
        blocks = fit.analyse_blocks((blocks_folder / "values.txt").read_text(), blocks_folder, vdd)
        i_int = blocks[f"int_{SEGMENTS}"]
        i_prop = blocks[f"prop_{SEGMENTS}"]
        resistor = blocks[f"r_{SEGMENTS}"]
        c1 = blocks["c1"]
        print(f"spur_match: lock point and block runs done after {time.time() - started:.0f} s", flush=True)

        # transistor run started at the leak's static phase offset, beside the fit's ring and sweep runs
        offset = static_offset(INJECT, i_int, loop.T_REF)
        shift = vctrl_shift(INJECT, i_int, i_prop, resistor)
        print(f"spur_match: integral pump {i_int * 1e6:.2f} uA, proportional {i_prop * 1e6:.2f} uA, "
              f"R {resistor / 1e3:.3f} kohm, C1 {c1 * 1e12:.2f} pF", flush=True)
        print(f"spur_match: FB starts {offset * 1e12:.0f} ps late, VCTRL {shift * 1e3:.2f} mV high", flush=True)
        transistor_folder = folder / "transistor"
        deck = loop.transistor_deck(env, lock, c1, offset=offset, inject=INJECT, vctrl_shift=shift)
        runs.append(start_ngspice(deck, transistor_folder))
        ring_text, codes = fit.ring_deck(env, top, sweep_band)
        sweep_text, _ = fit.sweep_deck(env, top, sweep_band)
        ring_folder, sweep_folder = folder / "ring", folder / "sweep"
        run_ngspice(ring_text, ring_folder)
        run_ngspice(sweep_text, sweep_folder)
        print(f"spur_match: fit runs done after {time.time() - started:.0f} s", flush=True)
        vpre = printed((ring_folder / "values.txt").read_text(), "vpre")
        ring = fit.analyse_ring(ring_folder, codes, sweep_band)
        pfd = fit.analyse_pfd(blocks_folder, vdd)
        sweep = fit.analyse_sweep(sweep_folder, vpre)
        params, _ = fit.fit_params(ring, pfd, sweep, blocks, vpre, sweep_band)
        start = loop.transistor_start(finish(runs[1], transistor_folder))
        print(f"spur_match: transistor run done after {time.time() - started:.0f} s", flush=True)
    finally:
        for process in runs:
            if process.poll() is None:
                process.kill()
                process.wait()

    # reference spur over the ten cycles before PUMP_EN falls
    figures = loop.lock_figures(env, transistor_folder, start["pump_off"])
    print("spur_match: FB against REF over the window: "
          + " ".join(f"{value:.0f}" for value in figures["offsets"]) + " ps", flush=True)
    if any(count != loop.N_DIV for count in figures["counts"]):
        raise BenchError(f"the divider counted {figures['counts']}, not {loop.N_DIV}")
    measured = figures["spur"].ref_dbc

    # the monitor's prediction on register values
    kr = register_value(lock_kr(lock["kvco"], lock["f0"]), KR_UNIT, "Kr")
    gain = register_value(params["ripple_gain"], GAIN_UNIT, "the ripple gain")
    current = register_value(INJECT, CURRENT_UNIT, "the leakage current")
    predicted = predicted_spur_dbc(loop.N_DIV, kr, gain, current)
    print(f"kr_per_v = {kr:.4f}")
    print(f"ripple_gain_ohm = {gain:.0f}")
    print(f"kvco_mhz_per_v = {lock['kvco'] / 1e6:.1f}")
    print(f"band = {lock['band']}")
    print(f"static_offset_ps = {offset * 1e12:.1f}")
    print(f"mean_offset_ps = {figures['phase'].mean_signed_ps:.1f}")
    print(f"inject_na = {INJECT * 1e9:.1f}")
    print(f"spur_loop_dbc = {measured:.2f}")
    print(f"spur_predicted_dbc = {predicted:.2f}")
    print(f"error_db = {spur_error_db(predicted, measured):.2f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, pm.MeasureError, fm.FitError, paramset.ParamError, FileNotFoundError) as error:
        print(f"spur_match: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

# Model against the transistor loop run

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import paramset  # noqa: E402
import svsim  # noqa: E402

CYCLES = 10
START_PASSES = 3


class AgreementError(ValueError):
    pass


def edge_errors(ref_edges, fb_edges, t_start, t_end):
    # REF minus the nearest FB edge, at each REF edge in the window
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size == 0:
        raise AgreementError("no FB edges")
    errors = []
    for ref in ref_edges[(ref_edges >= t_start) & (ref_edges <= t_end)]:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - ref))]
        errors.append(ref - nearest)
    if len(errors) < 10:
        raise AgreementError(f"{len(errors)} REF edges in the window, at least 10 are needed")
    return np.array(errors)


def error_pct(measured, model):
    # largest difference as a share of the first, the initial phase error
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    count = min(measured.size, model.size)
    if count < 10:
        raise AgreementError("fewer than 10 cycles to compare")
    if abs(measured[0]) < 1e-12:
        raise AgreementError("the run starts with no phase error")
    return float(np.max(np.abs(measured[:count] - model[:count])) / abs(measured[0]) * 100)


def first_cycles(ref_edges, fb_edges, t_release, f_ref, cycles=CYCLES):
    # the phase error at each of the first REF edges after the one that releases the ring
    period = 1 / f_ref
    ref_edges = np.asarray(ref_edges, dtype=float)
    after = ref_edges[ref_edges > t_release + 0.5 * period]
    if after.size < cycles:
        raise AgreementError(f"{after.size} REF edges after the release, {cycles} are needed")
    if np.any(np.abs(np.diff(after[:cycles]) - period) > 0.01 * period):
        raise AgreementError("the REF edges after the release are not one reference period apart")
    return edge_errors(after[:cycles], fb_edges, after[0], after[cycles - 1])


def model_start(params_path, band, m, vctrl, first_error, cycles, folder):
    # The model runs from the same band and VCTRL, released on a REF edge; its later REF edges
    # move until its first comparison sees the transistors' first error, so that only the
    # walk from there on is compared. The first FB edge barely moves with the step, so a few
    # secant passes settle it.
    program = svsim.compile_bench([svsim.MODELS / "step_bench.sv"], folder, top="step_bench")
    steps, firsts = [], []
    step = 0.0
    for _ in range(START_PASSES):
        text = svsim.run(program, params_path, [f"band={band}", f"divm={m - 4}", f"vctrl={vctrl:.6f}",
                                                 f"step_ns={step * 1e9:.6f}", "settle=0", f"cycles={cycles}"])
        errors = svsim.edge_rows(text, cycles)
        steps.append(step)
        firsts.append(errors[0])
        if abs(errors[0] - first_error) < 1e-13:
            break
        if len(steps) < 2 or firsts[-1] == firsts[-2]:
            step = step + first_error - errors[0]
        else:
            slope = (firsts[-1] - firsts[-2]) / (steps[-1] - steps[-2])
            step = step + (first_error - errors[0]) / slope
    return np.array(errors), step


def transistor_start_error(params, band, ref_edges, fb_edges, t_release, folder, n_div=16, cycles=CYCLES,
                           vctrl=None):
    """Model agreement with a transistor loop run started in lock with a phase error.

    ref_edges and fb_edges are the run's rising edges (s), t_release the REF edge that released
    the ring and band its band. The model starts in the same band at the VCTRL where it runs at
    N fREF, as the run was started, unless vctrl is given, and from the run's first phase error.
    Returns the largest difference of the phase error over the first cycles as a share of that
    first error, with both sequences.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    measured = first_cycles(ref_edges, fb_edges, t_release, params["f_ref"], cycles)
    if abs(measured[0]) < 1e-12:
        raise AgreementError("the transistor run starts with no phase error")
    if vctrl is None:
        try:
            vctrl = paramset.control_for(params, band, n_div * params["f_ref"])
        except paramset.ParamError as error:
            raise AgreementError(f"the model cannot start in lock: {error}") from None
    path = folder / "params.txt"
    paramset.write_text(path, params, "the loop model's parameters for the agreement run")
    model, step = model_start(path, band, n_div // 2, vctrl, measured[0], cycles, folder)
    error = error_pct(measured, model)
    print(f"model agreement: band {band}, model VCTRL {vctrl:.4f} V; transistors from {measured[0] * 1e12:.1f} ps, "
          f"model from {model[0] * 1e12:.1f} ps with its REF moved {step * 1e12:.1f} ps, over {cycles} cycles",
          flush=True)
    print("model agreement: transistors " + " ".join(f"{value * 1e12:.1f}" for value in measured) + " ps", flush=True)
    print("model agreement: model       " + " ".join(f"{value * 1e12:.1f}" for value in model) + " ps", flush=True)
    return {"error_pct": error, "measured": measured, "model": model, "step": step}

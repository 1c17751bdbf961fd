# Model against the loop bench's settling run

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import paramset  # noqa: E402
import svsim  # noqa: E402

WINDOW = 3e-6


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


def model_response(params, band, vctrl, step, n_div, cycles, folder):
    # the SystemVerilog model started as the settling run is: band and VCTRL set, the ring
    # released on a REF edge, every later REF edge moved by step; FB starts with no divider delay
    # because the settling run's FB is a phase integrator
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = dict(params, fb_delay=0.0)
    path = folder / "params_start.txt"
    paramset.write_text(path, start, "the corner's set with no start delay, for the settling run's start")
    result = svsim.step_response(path, folder, band, n_div // 2, vctrl, step, 0, cycles)
    return np.array(result["errors"])


def loop_bench_error(env, band, vctrl, step, ref_edges, fb_edges, t_release, t_pumps_off, folder, n_div=16,
                     params=None):
    # fit the corner's parameters unless given, run the model from the settling run's start, and
    # compare the phase errors at the REF edges after the release, over at most WINDOW while the pumps run
    if params is None:
        params, _ = fit.run_fit(env, Path(folder) / "fit")
    half = 0.5 / params["f_ref"]
    measured = edge_errors(ref_edges, fb_edges, t_release + half, min(t_pumps_off, t_release + half + WINDOW))
    model = model_response(params, band, vctrl, step, n_div, measured.size, Path(folder) / "step")
    print(f"model agreement: settling run from {measured[0] * 1e9:.3f} ns and model from {model[0] * 1e9:.3f} ns, "
          f"{measured.size} cycles", flush=True)
    return error_pct(measured, model)

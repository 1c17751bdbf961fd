# Model agreement measurement

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import agreement  # noqa: E402


def test_edge_errors_sign_and_nearest():
    print("REF 2 ns before FB reads -2 ns; FB 1 ns before REF reads +1 ns")
    ref = np.arange(20) * 20e-9
    late_fb = ref + 2e-9
    assert agreement.edge_errors(ref, late_fb, 0, 1e-6) == pytest.approx(np.full(20, -2e-9))
    early_fb = ref - 1e-9
    assert agreement.edge_errors(ref, early_fb, 0, 1e-6) == pytest.approx(np.full(20, 1e-9))


def test_edge_errors_window_and_missing_input():
    print("only REF edges inside the window count; no FB edges fails")
    ref = np.arange(40) * 20e-9
    assert agreement.edge_errors(ref, ref, 100e-9, 500e-9).size == 21
    with pytest.raises(agreement.AgreementError):
        agreement.edge_errors(ref, [], 0, 1e-6)
    with pytest.raises(agreement.AgreementError):
        agreement.edge_errors(ref, ref, 0, 100e-9)


def test_error_pct_largest_difference_either_order():
    print("the largest difference as a share of the initial error, whichever form is larger")
    measured = 2e-9 * 0.8 ** np.arange(20)
    model = measured.copy()
    model[5] += 0.3e-9
    assert agreement.error_pct(measured, model) == pytest.approx(15.0)
    model[5] -= 0.6e-9
    assert agreement.error_pct(measured, model) == pytest.approx(15.0)
    assert agreement.error_pct(-measured, -model) == pytest.approx(15.0)


def test_error_pct_needs_a_start():
    print("no initial error or too few cycles fails")
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(np.zeros(20), np.zeros(20))
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(np.ones(5), np.ones(5))


CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    # the model's own response from a 0.3 ns start, laid out as a run's REF and FB edges
    import paramset
    import svsim
    params = paramset.read_text(CASES / "params_simple.txt")
    lock = paramset.lock_point(params, 16)
    folder = tmp_path_factory.mktemp("model_run")
    program = svsim.compile_bench([svsim.MODELS / "step_bench.sv"], folder, top="step_bench")
    text = svsim.run(program, CASES / "params_simple.txt", [f"band={lock['band']}", "divm=4",
                                                             f"vctrl={lock['vctrl']:.6f}", "step_ns=0.3",
                                                             "settle=0", "cycles=12"])
    errors = np.array(svsim.edge_rows(text, 12))
    period = 1 / params["f_ref"]
    release = 100e-9
    ref = release + period * np.arange(0, 13)
    fb = ref[1:] - errors
    return {"params": params, "lock": lock, "errors": errors, "ref": ref, "fb": fb, "release": release}


def test_model_against_itself(model_run, tmp_path):
    print("the model's own walk from its lock as the transistor run agrees within 0.5% of its first error")
    run = model_run
    assert abs(run["errors"][0]) > 50e-12
    result = agreement.transistor_start_error(run["params"], run["lock"]["band"], run["ref"], run["fb"],
                                              run["release"], tmp_path)
    assert result["error_pct"] < 0.5
    assert result["measured"].size == 10
    assert result["model"][0] == pytest.approx(run["errors"][0], abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_walk_departure_either_sign(model_run, tmp_path, sign):
    print("an FB edge moved by 30% of the first error at the sixth cycle reads 30%")
    run = model_run
    fb = run["fb"].copy()
    fb[5] += sign * 0.3 * abs(run["errors"][0])
    result = agreement.transistor_start_error(run["params"], run["lock"]["band"], run["ref"], fb,
                                              run["release"], tmp_path)
    assert result["error_pct"] == pytest.approx(30, abs=0.6)


def test_start_off_lock_reads_the_walk(model_run, tmp_path):
    print("the model started 20 mV off its lock walks away from the locked run by more than 20%")
    run = model_run
    result = agreement.transistor_start_error(run["params"], run["lock"]["band"], run["ref"], run["fb"],
                                              run["release"], tmp_path, vctrl=run["lock"]["vctrl"] + 0.02)
    assert result["error_pct"] > 20


def test_start_inputs_that_fail(model_run, tmp_path):
    print("too few REF edges, REF edges off the period or no FB edges fail")
    run = model_run
    args = (run["params"], run["lock"]["band"])
    with pytest.raises(agreement.AgreementError):
        agreement.transistor_start_error(*args, run["ref"][:8], run["fb"], run["release"], tmp_path)
    ref = run["ref"].copy()
    ref[4] += 2e-9
    with pytest.raises(agreement.AgreementError):
        agreement.transistor_start_error(*args, ref, run["fb"], run["release"], tmp_path)
    with pytest.raises(agreement.AgreementError):
        agreement.transistor_start_error(*args, run["ref"], [], run["release"], tmp_path)

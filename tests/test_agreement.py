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

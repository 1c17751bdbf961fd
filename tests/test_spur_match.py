# Spur match bench tests

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from spicerun import BenchError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("spur_match", ROOT / "benches" / "spur_match.py")
spur = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spur)


def test_prediction_known_answer():
    print("spur_match: N Kr G I of 0.1 gives -20 dBc")
    assert spur.predicted_spur_dbc(16, 1.25, 5000, 1e-6) == pytest.approx(-20.0, abs=1e-9)
    assert spur.predicted_spur_dbc(16, 1.25, 500, 1e-6) == pytest.approx(-40.0, abs=1e-9)


def test_prediction_doubles_with_the_current():
    print("spur_match: twice the current is 6.02 dB more, either sign")
    low = spur.predicted_spur_dbc(16, 1.7, 3200, 1e-6)
    high = spur.predicted_spur_dbc(16, 1.7, 3200, 2e-6)
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert spur.predicted_spur_dbc(16, 1.7, 3200, -2e-6) == pytest.approx(high)
    assert spur.predicted_spur_dbc(16, 1.7, 6400, 1e-6) == pytest.approx(high)


def test_prediction_missing_input_fails():
    print("spur_match: a zero, missing or not-a-number input fails")
    for args in [(16, 1.7, 3200, 0.0), (16, 0.0, 3200, 1e-6), (16, 1.7, None, 1e-6),
                 (16, float("nan"), 3200, 1e-6), (0, 1.7, 3200, 1e-6), (16, 1.7, 3200, None)]:
        with pytest.raises(BenchError):
            spur.predicted_spur_dbc(*args)


def test_kr_from_the_lock():
    print("spur_match: Kr is -KVCO over fOUT, positive for a ring that slows as VCTRL rises")
    assert spur.lock_kr(-1.0e9, 800e6) == pytest.approx(1.25)
    with pytest.raises(BenchError):
        spur.lock_kr(1.0e9, 800e6)
    with pytest.raises(BenchError):
        spur.lock_kr(-1.0e9, 0.0)


def test_register_rounding():
    print("spur_match: values rounded to the register's unit, never to zero")
    assert spur.register_value(1.7681, 1 / 1024, "Kr") == pytest.approx(1811 / 1024)
    assert spur.register_value(3244.7, 1.0, "G") == pytest.approx(3245.0)
    assert spur.register_value(-1e-6, 10e-12, "I") == pytest.approx(1e-6)
    with pytest.raises(BenchError):
        spur.register_value(3e-12, 10e-12, "I")
    with pytest.raises(BenchError):
        spur.register_value(float("nan"), 1.0, "G")


def test_start_of_the_run():
    print("spur_match: static offset and VCTRL shift scale with the current and the pumps")
    assert spur.static_offset(1e-6, 12.5e-6, 20e-9) == pytest.approx(1.6e-9)
    assert spur.static_offset(2e-6, 12.5e-6, 20e-9) == pytest.approx(3.2e-9)
    assert spur.static_offset(1e-6, 25e-6, 20e-9) == pytest.approx(0.8e-9)
    assert spur.vctrl_shift(1e-6, 12.5e-6, 25e-6, 6.4e3) == pytest.approx(12.8e-3)
    assert spur.vctrl_shift(1e-6, 25e-6, 12.5e-6, 6.4e3) == pytest.approx(3.2e-3)
    with pytest.raises(BenchError):
        spur.static_offset(1e-6, 0.0, 20e-9)
    with pytest.raises(BenchError):
        spur.vctrl_shift(1e-6, 12.5e-6, None, 6.4e3)


def test_error_is_absolute():
    print("spur_match: the error is predicted minus measured, either way round")
    assert spur.spur_error_db(-20.0, -22.5) == pytest.approx(2.5)
    assert spur.spur_error_db(-22.5, -20.0) == pytest.approx(2.5)
    with pytest.raises(BenchError):
        spur.spur_error_db(float("nan"), -20.0)
    with pytest.raises(BenchError):
        spur.spur_error_db(-20.0, None)


def test_transistor_deck_injects_and_offsets():
    print("spur_match: the transistor deck injects into VCTRL from TON and places FB late by the offset")
    env = {"header": "header.spice", "netlist": "cells.spice", "dir": Path("."), "temp": 25.0, "vdd": 1.8,
           "name": "tt_025C_1v80"}
    lock = {"band": 13, "vctrl": 0.7, "kvco": -0.9e9}
    plain = spur.loop.transistor_deck(env, lock, 76e-12)
    leaky = spur.loop.transistor_deck(env, lock, 76e-12, offset=1.6e-9, inject=1e-6, vctrl_shift=12.8e-3)
    assert "BINJ" not in plain
    assert "BINJ 0 vctrl i = 1.000000e-06" in leaky
    assert "- 1.600000e-09" in leaky and "- 1.000000e-10" in plain
    assert "+ 1.280000e-02" in leaky

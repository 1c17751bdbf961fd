# Pump mismatch measurement

import pytest

import pllmeasure as pm


def log(*rows):
    return "\n".join(["ngspice chatter", *rows, "more chatter"])


def test_known_mismatch():
    print("10 uA against 9 uA is 10.53% of the mean")
    points = pm.pump_points(log("pump_point 0.6 -10e-6 9e-6"))
    assert pm.pump_mismatch_pct(points) == pytest.approx(100 / 9.5, rel=1e-6)


def test_worst_in_both_orders():
    print("the worst point wins wherever it stands")
    rows = ["pump_point 0.5 -10e-6 10e-6 -20e-6 20e-6", "pump_point 0.8 -10e-6 8e-6 -20e-6 20e-6"]
    forward = pm.pump_mismatch_pct(pm.pump_points(log(*rows)))
    backward = pm.pump_mismatch_pct(pm.pump_points(log(*reversed(rows))))
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(2 / 9 * 100, rel=1e-6)


def test_worst_pump_in_both_orders():
    print("the second pump's mismatch is found as well as the first's")
    first = pm.pump_mismatch_pct(pm.pump_points(log("pump_point 0.6 -10e-6 10e-6 -20e-6 16e-6")))
    second = pm.pump_mismatch_pct(pm.pump_points(log("pump_point 0.6 -20e-6 16e-6 -10e-6 10e-6")))
    assert first == pytest.approx(second) == pytest.approx(4 / 18 * 100, rel=1e-6)


def test_swapped_sign_fails():
    print("a pump whose up switch sources is refused")
    with pytest.raises(pm.MeasureError):
        pm.pump_mismatch_pct(pm.pump_points(log("pump_point 0.6 10e-6 -10e-6")))


@pytest.mark.parametrize("text", [
    "no rows here",
    "pump_point 0.6 -10e-6",
    "pump_point 0.6 -10e-6 abc",
    "pump_point 0.6 -10e-6 nan",
])
def test_garbled_log_fails(text):
    print(f"refused: {text!r}")
    with pytest.raises(pm.MeasureError):
        pm.pump_points(log(text))

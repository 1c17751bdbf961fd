# Oscillator bench log reading tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc  # noqa: E402
from spicerun import BenchError  # noqa: E402

POINTS = [(0, "vpre", 1e9, 2e9, 40e-9), (63, 0.85, 2e8, 4e8, 40e-9), (5, 0.45, 1e9, 2e9, 40e-9)]


def line(index, band, vctrl, period, swing, start=40.1e-9):
    times = " ".join(f"{start + k * period:.6e}" for k in range(osc.PERIODS + 1))
    return f"point {index} {band} {vctrl} {times} {swing}"


def test_read_points_of_a_known_log():
    print("read points: 1 GHz, 250 MHz and a stopped ring")
    text = "\n".join([
        "vpre = 0.6812",
        line(0, 0, "vpre", 1e-9, 0.4),
        line(1, 63, 0.85, 4e-9, 0.3),
        line(2, 5, 0.45, 1e-9, 0.02),
    ])
    vpre, results = osc.read_points(text, POINTS)
    assert vpre == pytest.approx(0.6812)
    assert results[0] == pytest.approx(1e9)
    assert results[1] == pytest.approx(250e6)
    assert results[2] == "dead"


def test_read_points_marks_a_short_run():
    print("read points: a failed measure leaves too few fields")
    text = "\n".join(["vpre = 0.68", line(0, 0, "vpre", 1e-9, 0.4), "point 1 63 0.85 4.1e-08 4.5e-08 ",
                      line(2, 5, 0.45, 1e-9, 0.4)])
    _, results = osc.read_points(text, POINTS)
    assert results[1] == "short"


def test_read_points_needs_vpre():
    print("read points: a log with no VPRE fails")
    with pytest.raises(BenchError):
        osc.read_points(line(0, 0, "vpre", 1e-9, 0.4), POINTS)


def test_sweep_deck_names_every_band_bit():
    print("sweep deck: six band sources and the ring's instance")
    env = {"header": "h.sp", "netlist": "n.sp", "temp": 25.0, "vdd": 1.8}
    deck = osc.sweep_deck(env, POINTS[:1], 25.0)
    assert "XRING vbn vbp run band0 band1 band2 band3 band4 band5 outp outn vdda 0 ring" in deck
    assert deck.count("alter vb") == osc.BAND_BITS

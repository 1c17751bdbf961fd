# Oscillator bench deck and wave reading tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc  # noqa: E402
from spicerun import BenchError  # noqa: E402

ENV = {"header": "h.sp", "netlist": "n.sp", "temp": 25.0, "vdd": 1.8}


def synthetic_wave(points, segments, freqs, swings, step=10e-12):
    # a sine of each point's frequency, with phase carried across the steps
    times = np.arange(0, segments[-1][2], step)
    phase = np.zeros_like(times)
    swing = np.zeros_like(times)
    for (begin, _, end), freq, level in zip(segments, freqs, swings):
        inside = (times >= begin) & (times < end)
        start = phase[inside.argmax() - 1] if inside.argmax() else 0.0
        phase[inside] = start + 2 * np.pi * freq * (times[inside] - begin)
        swing[inside] = level
    diff = swing * np.sin(phase - 0.5)
    return np.column_stack([times, diff, 0.9 + diff / 2, np.full_like(times, 0.68)])


def test_schedule_known_times():
    print("schedule: start-up, then two periods after a code step")
    points = [(0, 0.45, 1e9, 1.0), (1, 0.45, 1e9, 1.0), (1, 0.85, 5e8, 1.0)]
    segments, t_stop = osc.schedule(points)
    first_end = osc.T_START + (osc.PERIODS + 1.5) / 1e9
    assert segments[0] == pytest.approx((0.0, osc.T_START, first_end))
    assert segments[1][1] == pytest.approx(first_end + osc.SETTLE_PERIODS / 1e9)
    assert segments[2][1] - segments[2][0] == pytest.approx(osc.T_VSTEP + osc.SETTLE_PERIODS / 5e8)
    assert t_stop == pytest.approx(segments[2][2])


def test_schedule_stretches_a_slow_start():
    print("schedule: a high VCTRL and a stretch lengthen the start-up")
    segments, _ = osc.schedule([(0, 0.85, 1e9, 2.0)])
    assert segments[0][1] == pytest.approx(4 * osc.T_START)


def test_pwl_holds_each_level_to_its_change():
    print("pwl: a level changes only where it differs")
    text = osc.pwl([0.0, 10e-9, 20e-9], [0.0, 0.0, 1.8])
    assert text == "pwl(0 0.0000 2.00000e-08 0.0000 2.01000e-08 1.8000)"


@pytest.mark.xfail(osc.BAND_BITS != 6, reason="written for the six-bit bank, which is not in analog/ring.spice; listed on signoff/pending", strict=True)
def test_stepped_deck_has_every_band_bit_and_the_wave():
    print("stepped deck: six band sources, the ring's instance and the wave file")
    points = [(0, "vpre", 1e9, 1.0), (1, "vpre", 1e9, 1.0)]
    deck, segments = osc.stepped_deck(ENV, points, 25.0, 10e-12)
    assert "XRING vbn vbp run band0 band1 band2 band3 band4 band5 outp outn vdda 0 ring" in deck
    assert sum(line.startswith("VB") for line in deck.splitlines()) == osc.BAND_BITS
    assert "VB0 bandsrc0 0 pwl(0 0.0000 " in deck
    assert "VCSEL vcsel 0 pwl(0 1.0000)" in deck
    assert f"tran 5.000e-12 {segments[-1][2]:.5e} 0 1.000e-11" in deck
    assert "wrdata wave.txt diff v(outp) v(vpre)" in deck
    assert "set num_threads=1" in deck


def test_read_segments_of_a_known_wave():
    print("read segments: 1 GHz, 250 MHz and a stopped ring")
    points = [(0, 0.45, 0.8e9, 1.0), (1, 0.45, 0.2e9, 1.0), (2, 0.45, 0.8e9, 1.0)]
    segments, _ = osc.schedule(points)
    data = synthetic_wave(points, segments, [1e9, 250e6, 1e9], [0.4, 0.4, 0.02])
    vpre, results = osc.read_segments(data, points, segments, 3e9)
    assert vpre == pytest.approx(0.68)
    assert results[0] == pytest.approx(1e9, rel=1e-4)
    assert results[1] == pytest.approx(250e6, rel=1e-4)
    assert results[2] == "dead"


def test_read_segments_marks_short_and_coarse_points():
    print("read segments: too few periods, and a ring faster than the time step allows")
    points = [(0, 0.45, 1e9, 1.0), (1, 0.45, 1e9, 1.0)]
    segments, _ = osc.schedule(points)
    data = synthetic_wave(points, segments, [1e9, 0.3e9], [0.4, 0.4], step=25e-12)
    _, results = osc.read_segments(data, points, segments, 0.8e9)
    assert results[0][0] == "coarse"
    assert results[0][1] == pytest.approx(1e9, rel=1e-3)
    assert results[1] == "short"


def test_read_wave_rejects_garbled_files(tmp_path):
    print("read wave: a missing file, a short file and a garbled line fail")
    with pytest.raises(BenchError):
        osc.read_wave(tmp_path / "none.txt")
    short = tmp_path / "short.txt"
    short.write_text("time diff v(outp) v(vpre)\n0 0 0 0\n")
    with pytest.raises(BenchError):
        osc.read_wave(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time diff v(outp) v(vpre)\n" + "0 1 2 3\n" * 150 + "0 1 x 3\n")
    with pytest.raises(BenchError):
        osc.read_wave(garbled)


def test_chunks_split_at_vctrl_and_spread():
    print("chunks: a new run at each VCTRL and past the frequency spread")
    freqs = {(25.0, 0, 0.45): 2e9, (25.0, 1, 0.45): 1.5e9, (25.0, 2, 0.45): 0.7e9, (25.0, 2, 0.85): 0.6e9}
    parts = osc.chunks(list(freqs), freqs.get)
    assert parts == [[(25.0, 0, 0.45), (25.0, 1, 0.45)], [(25.0, 2, 0.45)], [(25.0, 2, 0.85)]]


@pytest.mark.xfail(osc.BAND_BITS != 6, reason="written for the six-bit bank, which is not in analog/ring.spice; listed on signoff/pending", strict=True)
def test_estimate_reads_along_vctrl():
    print("estimate: log frequency linear in VCTRL, and 1/f linear in the code")
    estimate = osc.Estimate()
    estimate.add({(25.0, 5, 0.45): 1e9, (25.0, 5, 0.85): 0.25e9})
    assert estimate(25.0, 5, 0.65) == pytest.approx(0.5e9)
    assert estimate(25.0, 5, 1.05) == pytest.approx(0.125e9)
    estimate.add({(25.0, 0, "vpre"): 1e9, (25.0, 63, "vpre"): 0.2e9})
    assert estimate(25.0, 63, "vpre") == pytest.approx(0.2e9)
    assert 1 / estimate(25.0, 21, "vpre") == pytest.approx(1e-9 + (5e-9 - 1e-9) / 3)


def test_schedule_waits_longer_after_a_jump_over_several_bits():
    print("schedule: codes 1 to 6 move three plates and wait three times as long")
    segments, _ = osc.schedule([(1, 0.45, 1e9, 1.0), (6, 0.45, 1e9, 1.0)])
    assert segments[1][1] - segments[1][0] == pytest.approx(3 * osc.SETTLE_PERIODS / 1e9)


@pytest.mark.xfail(osc.BAND_BITS != 6, reason="written for the six-bit bank, which is not in analog/ring.spice; listed on signoff/pending", strict=True)
def test_main_flow_on_a_model_ring(tmp_path, monkeypatch, capsys):
    print("main: the whole bench on a model ring that stops above 0.9 V")
    vpres = {-40.0: 0.51, 25.0: 0.6, 105.0: 0.69}

    def model(temp, band, vctrl):
        volts = vpres[temp] if vctrl == "vpre" else vctrl
        if volts > 0.9:
            return None
        return 2.2e9 * np.exp(-2.5 * (volts - 0.45)) * (1 - 0.0012 * (temp - 25)) / (1 + 0.1 * band)

    def fake_measure(env, requests, folder, estimate, optional=False):
        found = {request: model(*request) for request in requests}
        if not optional and None in found.values():
            raise BenchError("the ring stops")
        return found, {request[0]: vpres[request[0]] for request in requests}

    monkeypatch.setattr(osc, "measure", fake_measure)
    monkeypatch.setattr(osc, "corner", lambda: {"header": "h", "netlist": "n", "dir": tmp_path,
                                                "temp": 105.0, "vdd": 1.71, "name": "model"})
    assert osc.main() == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("osc"))
    assert float(figures["f_low_mhz"]) == pytest.approx(model(105.0, 63, 0.85) / 1e6, rel=1e-3)
    assert float(figures["top_margin_pct"]) == pytest.approx((model(105.0, 0, "vpre") / 800e6 - 1) * 100, abs=0.01)
    assert "vctrl_margin_pct" in figures and "kr_n16_per_v" in figures
    assert (tmp_path / "sweep.json").is_file()

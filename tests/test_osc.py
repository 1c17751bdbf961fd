# Oscillator bench deck, settling and flow tests

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc  # noqa: E402
from spicerun import BenchError  # noqa: E402

ENV = {"header": "h.sp", "netlist": "n.sp", "temp": 25.0, "vdd": 1.8}


class WaveSession:
    """A ring of a set frequency law f(t), sampled at a fixed step, in place of ngspice."""

    def __init__(self, law, step=20e-12, swing=0.4):
        self.law = law
        self.step = step
        self.swing = swing
        self.now = 0.0
        self.phase = 0.0
        self.steps = 1
        self.windows = 0

    def advance(self, t_end):
        times = np.arange(self.now, t_end + self.step, self.step)
        freqs = np.array([self.law(t) for t in times])
        phase = self.phase + np.concatenate([[0.0], np.cumsum(2 * np.pi * freqs[:-1] * self.step)])
        self.phase = phase[-1]
        self.now = times[-1]
        self.steps += times.size - 1
        diff = self.swing * np.sin(phase - 0.3)
        return times, diff, 0.9 + diff / 2, np.full_like(times, 0.68)


def test_bench_deck_has_every_band_bit():
    print("bench deck: six band sources, the ring's instance and one thread")
    deck = osc.bench_deck(ENV)
    assert osc.BAND_BITS == 6
    assert "XRING vbn vbp run band0 band1 band2 band3 band4 band5 outp outn vdda 0 ring" in deck
    assert sum(line.startswith("VB") for line in deck.splitlines()) == osc.BAND_BITS
    assert "set num_threads=1" in deck
    assert "CLOAD clkout 0 200f" in deck and "XDIV2 ckdiv run" in deck


def test_point_commands_set_the_code_and_vctrl():
    print("point commands: code 37 sets bits 0, 2 and 5; VPRE or a level selects VCTRL")
    commands = osc.point_commands(37, 0.6, 1.8)
    assert commands[:6] == ["alter vb0 dc=1.8", "alter vb1 dc=0.0", "alter vb2 dc=1.8",
                            "alter vb3 dc=0.0", "alter vb4 dc=0.0", "alter vb5 dc=1.8"]
    assert commands[6:] == ["alter vcsel dc=0", "alter vcset dc=0.6000"]
    assert osc.point_commands(0, "vpre", 1.8)[-1] == "alter vcsel dc=1"


def write_segment(path, rows):
    header = " time segtime time segdiff time segoutp time segvpre\n"
    lines = [" ".join(f"{index * 1e-12:.6e} {value:.6e}" for value in row) for index, row in enumerate(rows)]
    path.write_text(header + "\n".join(lines) + "\n")


def test_read_segment_takes_the_count_given(tmp_path):
    print("read segment: four rows kept of six, by the header's names")
    path = tmp_path / "segment.txt"
    write_segment(path, [(1e-9 + index * 1e-11, 0.1 * index, 0.9, 0.68) for index in range(6)])
    times, diff, outp, vpre = osc.read_segment(path, 4)
    assert times.tolist() == pytest.approx([1e-9, 1.01e-9, 1.02e-9, 1.03e-9])
    assert diff.tolist() == pytest.approx([0.0, 0.1, 0.2, 0.3])
    assert vpre[0] == pytest.approx(0.68)


def test_read_segment_rejects_garbled_files(tmp_path):
    print("read segment: a missing file, too few rows, a wrong header and a garbled line fail")
    with pytest.raises(BenchError):
        osc.read_segment(tmp_path / "none.txt", 4)
    path = tmp_path / "segment.txt"
    write_segment(path, [(1e-9, 0.0, 0.9, 0.68), (2e-9, 0.1, 0.9, 0.68)])
    with pytest.raises(BenchError):
        osc.read_segment(path, 3)
    path.write_text(" time segtime time other\n0 1 0 2\n0 2 0 3\n")
    with pytest.raises(BenchError):
        osc.read_segment(path, 2)
    write_segment(path, [(1e-9, 0.0, 0.9, 0.68), (2e-9, 0.1, 0.9, 0.68)])
    path.write_text(path.read_text() + "0 3e-9 0 x 0 0.9 0 0.68\n")
    with pytest.raises(BenchError):
        osc.read_segment(path, 3)


def test_settle_reads_a_steady_ring():
    print("settle: a steady 1 GHz ring reads 1 GHz and VPRE")
    session = WaveSession(lambda t: 1e9)
    freq, vpre = osc.settle(session, 2e-9, 0.8e9)
    assert freq == pytest.approx(1e9, rel=2e-4)
    assert vpre == pytest.approx(0.68)


def test_settle_waits_out_a_slowing_ring():
    print("settle: a ring slowing from 1.2 to 0.6 GHz with a 5 ns time constant reads 0.6 GHz")
    session = WaveSession(lambda t: 0.6e9 * (1 + math.exp(-t / 5e-9)), step=15e-12)
    freq, _ = osc.settle(session, 0.0, 1.2e9, osc.TIGHT_TOLERANCE)
    assert freq == pytest.approx(0.6e9, rel=2e-3)
    assert session.now > 25e-9


def test_settle_slow_waits_out_the_keepers_drift():
    print("settle slow: a 0.7% drift with a 40 ns time constant, read within 0.1% of its end")
    session = WaveSession(lambda t: 1e9 * (1 + 0.007 * math.exp(-t / 40e-9)), step=18e-12)
    freq, _ = osc.settle_slow(session, 1e9)
    assert freq == pytest.approx(1e9, rel=1e-3)
    assert session.now > 100e-9
    print("settle: the same ring read without the slow check is 0.3% or more high")
    fast, _ = osc.settle(WaveSession(lambda t: 1e9 * (1 + 0.007 * math.exp(-t / 40e-9)), step=18e-12),
                         0.0, 1e9, osc.TIGHT_TOLERANCE)
    assert fast > 1.003e9


def test_settle_reports_a_stopped_ring_and_a_coarse_step():
    print("settle: a 50 mV swing is a stopped ring, and 20 points a period are too coarse")
    assert osc.settle(WaveSession(lambda t: 1e9, swing=0.05), 1e-9, 1e9)[0] == "dead"
    result, freq = osc.settle(WaveSession(lambda t: 2.5e9), 1e-9, 2.5e9)
    assert result == "coarse"
    assert freq == pytest.approx(2.5e9, rel=1e-3)


def test_settle_gives_up_on_a_ring_that_keeps_moving():
    print("settle: a ring whose frequency ramps for ever is reported as moving")
    result, _ = osc.settle(WaveSession(lambda t: 0.5e9 * (1 + t / 200e-9), step=10e-12), 0.0, 0.5e9)
    assert result == "moving"


def test_next_level_steps_past_the_predicted_crossing():
    print("next level: beyond the crossing on the unmeasured side, in either direction")
    curve = [(0.6, 900e6), (0.7, 780e6)]
    # log slope 1.43 /V, so 700 MHz is predicted near 0.776 V
    assert osc.next_level(curve, 700e6, 0.6) == pytest.approx(0.8)
    assert osc.next_level(curve, 1000e6, 0.6) == pytest.approx(0.5)
    assert osc.next_level(curve, 800e6, 0.6) is None or osc.next_level(curve, 800e6, 0.6) in (0.5, 0.8)
    assert osc.next_level([(1.05, 900e6)], 400e6, 1.05) is None


def model_ring(vpres, stop=0.95):
    def law(temp, band, vctrl):
        volts = vpres[temp] if vctrl == "vpre" else vctrl
        if volts > stop:
            return None
        return 2.6e9 * np.exp(-1.8 * (volts - 0.45)) * (1 - 0.002 * (temp - 25)) / (1 + 0.05 * band)
    return law


def test_main_flow_on_a_model_ring(tmp_path, monkeypatch, capsys):
    print("main: the whole bench on a model ring that stops above 0.95 V")
    vpres = {-40.0: 0.51, 25.0: 0.6, 105.0: 0.69}
    law = model_ring(vpres)

    class ModelSession:
        def __init__(self, env, folder):
            self.top = None
            self.steps = 0
            self.now = 0.0
            self.windows = 1
            self.point = None
            self.log = open(Path(folder).parent / f"{Path(folder).name}.log", "w")

        def start(self, temp, band, vctrl, top):
            self.top = top
            self.point = (temp, band, vctrl)

        def change(self, band, vctrl):
            self.point = (self.point[0], band, vctrl)

        def advance(self, t_end):
            self.now = t_end

        def close(self):
            self.log.close()

    def fake_settle(session, wait, f_guess, tolerance=osc.SETTLE_TOLERANCE):
        freq = law(*session.point)
        if freq is None:
            return "dead", 0.02
        if freq > session.top:
            return "coarse", freq
        return freq, vpres[session.point[0]]

    (tmp_path / "osc").mkdir()
    monkeypatch.setattr(osc, "Session", ModelSession)
    monkeypatch.setattr(osc, "settle", fake_settle)
    monkeypatch.setattr(osc, "settle_slow", lambda session, f_guess: fake_settle(session, 0.0, f_guess))
    monkeypatch.setattr(osc, "corner", lambda: {"header": "h", "netlist": "n", "dir": tmp_path,
                                                "temp": 105.0, "vdd": 1.71, "name": "model"})
    assert osc.main() == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("osc"))
    assert float(figures["f_low_mhz"]) == pytest.approx(law(105.0, 63, osc.CONTROL_WINDOW[1]) / 1e6, rel=1e-3)
    assert float(figures["f_high_mhz"]) == pytest.approx(law(105.0, 0, osc.CONTROL_WINDOW[0]) / 1e6, rel=1e-3)
    assert float(figures["top_margin_pct"]) == pytest.approx((law(105.0, 0, "vpre") / 800e6 - 1) * 100, abs=0.01)
    # the model shifts every band by the same share, so each crossing can be worked out
    margins = []
    for temp_from, temp_to in ((-40.0, 105.0), (105.0, -40.0)):
        for n_div in osc.DIVIDERS:
            band = int(figures[f"band_{'cold' if temp_from < 0 else 'hot'}_n{n_div}"])
            base = law(temp_to, band, 0.45)
            vctrl = 0.45 + math.log(base / (n_div * 50e6)) / 1.8
            inside = osc.CONTROL_WINDOW[0] <= vctrl <= osc.CONTROL_WINDOW[1]
            margins.append(min(vctrl, 1.71 - vctrl) / 1.71 * 100 if inside else 0.0)
    assert float(figures["vctrl_margin_pct"]) == pytest.approx(min(margins), abs=0.3)
    record = json.loads((tmp_path / "sweep.json").read_text())
    assert len([point for point in record["points"] if point[0] == 105.0 and point[2] == osc.CONTROL_WINDOW[0]]) == 64

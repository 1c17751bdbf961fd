# Loop bench deck tests

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from spicerun import BenchError  # noqa: E402

# the loop model is also named loop, so the bench is loaded under a name of its own
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

ENV = {"header": "header.spice", "netlist": "cells.spice", "dir": Path("."), "temp": 25.0,
       "vdd": 1.8, "name": "tt_025C_1v80"}
LOCK = {"band": 37, "vctrl": 0.7, "vpre": 0.68, "kvco": -1.2e9, "kvbp": -1e9, "kvbn": 2e9,
        "vbp0": 0.7, "vbn0": 0.6, "f0": 800e6}


def band_sources(deck):
    found = {}
    for line in deck.splitlines():
        match = re.fullmatch(r"VB(\d+) band\d+ 0 (\S+)", line)
        if match:
            found[int(match.group(1))] = float(match.group(2))
    return found


def test_band_bits_read_from_the_ring():
    print("loop: band port width of the ring")
    six = ".subckt ring VBN VBP RUN B0 B1 B2 B3 B4 B5 OUTP OUTN VDD VSS\n.ends ring\n"
    four = ".subckt ring_bank NODE B0 B1 B2 B3 B4 B5 B0B\n.subckt ring VBN VBP RUN B0 B1 B2 B3 OUTP OUTN VDD VSS\n"
    assert loop.ring_band_bits(six) == 6
    assert loop.ring_band_bits(four) == 4
    assert loop.BAND_BITS == loop.ring_band_bits((ROOT / "analog" / "ring.spice").read_text())


def test_band_bits_fail_without_a_ring():
    print("loop: a netlist without the ring or its band ports fails")
    with pytest.raises(BenchError):
        loop.ring_band_bits(".subckt ring_stage INP INN OUTP OUTN VBN VBP VDD VSS\n")
    with pytest.raises(BenchError):
        loop.ring_band_bits(".subckt ring VBN VBP RUN OUTP OUTN VDD VSS\n")
    with pytest.raises(BenchError):
        loop.ring_band_bits("")


def test_band_code_to_levels():
    print("loop: band code to bit levels, least significant first")
    assert loop.band_bits(37, 1.8, 6) == [1.8, 0.0, 1.8, 0.0, 0.0, 1.8]
    assert loop.band_bits(1, 1.8, 6) != loop.band_bits(32, 1.8, 6)
    with pytest.raises(BenchError):
        loop.band_bits(64, 1.8, 6)
    with pytest.raises(BenchError):
        loop.band_bits(-1, 1.8, 6)


def test_decks_drive_every_band_bit():
    print("loop: oscillator and transistor decks drive every band bit")
    expected = dict(enumerate(loop.band_bits(LOCK["band"], ENV["vdd"])))
    osc = loop.osc_deck(ENV, LOCK["band"], 0.7, 500e6)
    transistor = loop.transistor_deck(ENV, LOCK, 60e-12)
    assert band_sources(osc) == expected
    assert band_sources(transistor) == expected
    assert f"run {loop.BAND_NODES} outp" in osc
    assert f"wide_clr {loop.BAND_NODES} divm0" in transistor


def test_behavioural_pumps_wired_as_the_top_level():
    print("loop: pumps of the behavioural deck wired as in the top level")
    top = {}
    for line in (ROOT / "analog" / "pll.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("XPI", "XPP"):
            top[fields[0]] = [field.lower() for field in fields[1:]]
    deck = loop.behavioural_deck(ENV, LOCK, 1e-6, 0.5e-6, 0.7e-6)
    own = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0] in ("XPI", "XPP"):
            own[fields[0]] = fields[1:]
    assert set(top) == {"XPI", "XPP"} == set(own)
    ground = {"vssa": "0"}
    for name in top:
        assert [ground.get(node, node) for node in top[name]] == own[name]


def test_oscillator_values():
    print("loop: oscillator run values, running averages for VBN and VBP")
    text = "\n".join([
        "v(vpre) = 6.800000e-01", "v(vctrl) = 7.000000e-01", "v(vbn) = 5.0e-01", "v(vbp) = 6.0e-01",
        "vbn_run = 5.500000e-01", "vbp_run = 7.100000e-01", "freq = 8.010000e+08",
    ])
    values = loop.osc_values(text, "test")
    assert values["v(vbn)"] == pytest.approx(0.55)
    assert values["v(vbp)"] == pytest.approx(0.71)
    assert values["freq"] == pytest.approx(801e6)


def test_oscillator_values_missing():
    print("loop: an oscillator run without its averages fails")
    text = "v(vpre) = 6.8e-01\nv(vctrl) = 7.0e-01\nfreq = 8.0e+08\n"
    with pytest.raises(BenchError):
        loop.osc_values(text, "test")
    with pytest.raises(BenchError):
        loop.osc_values("vbn_run = garbled\n", "test")


def start_text(**changes):
    settled, fixed, placed, _ = loop.transistor_times()
    values = {"f_preroll": 796.5e6, "vctrl_step": -3.4e-3, "f_fixed": 799.9e6,
              "fb_last": placed - 7e-9, "ref_first": placed + 23e-9}
    values.update(changes)
    return "\n".join(f"{name} = {value:.12e}" for name, value in values.items() if value is not None)


def test_transistor_start_readings():
    print("loop: pause readings of the transistor run and the pump-off time")
    values = loop.transistor_start(start_text())
    _, _, placed, _ = loop.transistor_times()
    assert values["f_fixed"] == pytest.approx(799.9e6)
    assert values["vctrl_step"] == pytest.approx(-3.4e-3)
    assert values["pump_off"] == pytest.approx(placed + 23e-9 + 9.75 * loop.T_REF)


def test_transistor_start_rejects_bad_pauses():
    print("loop: a missing reading, a frequency far off or a misplaced edge fails")
    _, _, placed, _ = loop.transistor_times()
    bad = [
        start_text(f_fixed=None),
        start_text(f_preroll=400e6),
        start_text(f_fixed=1.6e9),
        start_text(fb_last=placed + 1e-9),
        start_text(fb_last=placed - 40e-9),
        start_text(ref_first=placed + 5e-9),
        start_text(ref_first=placed + 45e-9),
    ]
    for text in bad:
        with pytest.raises(BenchError):
            loop.transistor_start(text)
    with pytest.raises(BenchError):
        loop.transistor_start(start_text().replace("7.999", "x.999"))


def test_transistor_pauses_in_order():
    print("loop: the transistor run's pauses follow each other and the release")
    settled, fixed, placed, latest_end = loop.transistor_times()
    assert loop.T_RELEASE < settled < fixed < placed < latest_end
    deck = loop.transistor_deck(ENV, LOCK, 60e-12)
    stops = [float(line.split()[-1]) for line in deck.splitlines()
             if line.startswith("stop when time >") and "$" not in line]
    assert stops == pytest.approx([settled, fixed, placed])

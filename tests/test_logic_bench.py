# Logic bench output parsing

from pathlib import Path

import pytest

import logic
import paramset

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_case_known_answer():
    print("the 50 nA leak case: nine checks, none failed")
    assert logic.parse_case(text("logic_leak_50n.txt"), "leak_50n") == (0, 9)


def test_case_with_a_miss():
    print("a band case with one failed check of two")
    assert logic.parse_case(text("logic_band_last_miss.txt"), "band_last") == (1, 2)


def test_case_other_name_fails():
    print("output of another case is refused")
    with pytest.raises(logic.BenchError):
        logic.parse_case(text("logic_leak_50n.txt"), "leak_5n")


@pytest.mark.parametrize("change", [
    ("result leak_50n failures=0 checks=9\n", ""),
    ("result leak_50n failures=0 checks=9", "result leak_50n failures=0 checks=0"),
    ("result leak_50n failures=0 checks=9", "result leak_50n checks=9 failures=0"),
    ("result leak_50n failures=0 checks=9", "result leak_50n failures=x checks=9"),
    ("result leak_50n failures=0 checks=9", "result leak_50n failures=10 checks=9"),
    ("result leak_50n failures=0 checks=9", "result leak_50n failures=0 checks=9\nresult leak_50n failures=0 checks=9"),
    ("check leak_50n drift:", "fail leak_50n drift:"),
    ("check leak_50n drift:", "chek leak_50n drift:"),
    ("note leak_50n window", "FATAL: tb.sv:1: window"),
    ("check leak_50n counts:", "check leak_5n counts:"),
])
def test_case_garbled_fails(change):
    print(f"refused: {change[1][:50]!r}")
    with pytest.raises(logic.BenchError):
        logic.parse_case(text("logic_leak_50n.txt").replace(*change), "leak_50n")


def test_case_empty_fails():
    print("no output at all is refused")
    with pytest.raises(logic.BenchError):
        logic.parse_case("", "leak_50n")


def test_reset_known_answers():
    print("a clean reset and one with pd unknown")
    assert logic.parse_reset(text("logic_reset_clean.txt")) == 0
    assert logic.parse_reset(text("logic_reset_unknown.txt")) == 1


@pytest.mark.parametrize("body", [
    "",
    "unknown pd in reset\n",
    "reset checked=36 unknown=2\nunknown pd in reset\n",
    "reset checked=0 unknown=0\n",
    "reset checked=36 unknown=0\nreset checked=36 unknown=0\n",
    "reset checked=36 unknown=zero\n",
    "reset checked=36 unknown=0\nsegmentation fault\n",
])
def test_reset_garbled_fails(body):
    print(f"refused: {body!r}")
    with pytest.raises(logic.BenchError):
        logic.parse_reset(body)


@pytest.mark.parametrize("n, band, count", [(16, 0, 60.0), (8, 63, 90.0), (16, 0, 48.0)])
def test_ring_variant_count(n, band, count):
    print(f"band {band} at N {n} counts {count} at VPRE in the variant")
    base = paramset.read_text(logic.PARAMS)
    variant = logic.ring_variant(base, n, band, count)
    got = 64 * paramset.frequency(variant, band, variant["vpre"]) / (n * variant["f_ref"])
    assert got == pytest.approx(count, rel=1e-9)
    assert variant["ring_f0"] != base["ring_f0"]
    assert {key: value for key, value in variant.items() if key != "ring_f0"} == \
        {key: value for key, value in base.items() if key != "ring_f0"}


def variant_count(params, band, n):
    return 64 * paramset.frequency(params, band, params["vpre"]) / (n * params["f_ref"])


def test_six_bit_variant_only_final_code_in_range():
    print("six-bit bank: band 0 counts 53, and no code the search tries before it lies in 51 to 85")
    base = paramset.read_text(logic.PARAMS)
    variant = logic.ring_variant(base, 16, 0, 53.0, "six_bit")
    assert variant_count(variant, 0, 16) == pytest.approx(53.0, rel=1e-9)
    assert variant["ring_cu4"] == pytest.approx(2 * base["ring_cu3"])
    assert variant["ring_cu5"] == pytest.approx(4 * base["ring_cu3"])
    for code in (32, 16, 8, 4, 2, 1):
        assert not 51 <= variant_count(variant, code, 16) <= 85, code


def test_unknown_bank_fails():
    print("a band bank the bench does not know is refused")
    base = paramset.read_text(logic.PARAMS)
    with pytest.raises(logic.BenchError):
        logic.ring_variant(base, 16, 0, 56.0, "seven_bit")

# Hold bench measurements

import math

import pytest

import holdmeasure as hm


def log(*rows):
    return "\n".join(["ngspice chatter", *rows, "more chatter"])


def test_points_sorted():
    print("osc_point rows come back sorted by VCTRL")
    points = hm.osc_points(log("osc_point 0.9 5e8", "osc_point 0.7 8e8", "osc_point 0.8 7e8"))
    assert [v for v, _ in points] == [0.7, 0.8, 0.9]
    assert points[0][1] == 8e8


def test_lock_point_known_gain():
    print("f = 1 GHz exp(-2 V): the gain is 2 /V and the lock point sits at F_MIN")
    rows = [f"osc_point {v} {1e9 * math.exp(-2 * v)}" for v in (0.2, 0.4, 0.6)]
    vctrl, gain = hm.lock_point(hm.osc_points(log(*rows)), 1.5, 1e9 * math.exp(-1.0))
    assert gain == pytest.approx(2.0, rel=1e-9)
    assert vctrl == pytest.approx(0.5, rel=1e-9)


def test_lock_point_highest_gain_in_both_orders():
    print("the steeper pair wins wherever it stands in the log")
    rows = ["osc_point 0.5 1000e6", "osc_point 0.6 900e6", "osc_point 0.7 600e6", "osc_point 0.8 550e6"]
    forward = hm.lock_point(hm.osc_points(log(*rows)), 1.5, 400e6)
    backward = hm.lock_point(hm.osc_points(log(*reversed(rows))), 1.5, 400e6)
    assert forward == backward
    assert forward[0] == pytest.approx(0.7)
    assert forward[1] == pytest.approx(math.log(900 / 600) / 0.1)


def test_lock_point_stays_in_window():
    print("a steeper pair above the window's top is not used")
    rows = ["osc_point 0.5 1000e6", "osc_point 0.6 900e6", "osc_point 0.7 450e6"]
    vctrl, gain = hm.lock_point(hm.osc_points(log(*rows)), 0.65, 400e6)
    assert vctrl == pytest.approx(0.6)
    assert gain == pytest.approx(math.log(1000 / 900) / 0.1)


def test_lock_point_none_fast_enough():
    print("a ring that never reaches F_MIN has no lock point")
    with pytest.raises(hm.MeasureError):
        hm.lock_point(hm.osc_points(log("osc_point 0.5 300e6", "osc_point 0.6 200e6")), 1.5, 400e6)


def test_wake_error_known_and_symmetric():
    print("0.5% fast and 0.5% slow read alike, and a doubled error reads doubled")
    assert hm.wake_error_pct(804e6, 800e6) == pytest.approx(0.5)
    assert hm.wake_error_pct(796e6, 800e6) == pytest.approx(0.5)
    assert hm.wake_error_pct(808e6, 800e6) == pytest.approx(1.0)


@pytest.mark.parametrize("pair", [(0.0, 800e6), (800e6, 0.0), (float("nan"), 800e6), (800e6, -1.0)])
def test_wake_error_refuses_missing(pair):
    print(f"no frequency in {pair} fails")
    with pytest.raises(hm.MeasureError):
        hm.wake_error_pct(*pair)


@pytest.mark.parametrize("text", [
    "",
    log("osc_point 0.5 8e8"),
    log("osc_point 0.5 8e8", "osc_point 0.6"),
    log("osc_point 0.5 8e8", "osc_point 0.6 fast"),
    log("osc_point 0.5 8e8", "osc_point 0.6 -1"),
    log("osc_point 0.5 8e8", "osc_point 0.6 nan"),
])
def test_garbled_log_fails(text):
    print("a missing or garbled scan fails")
    with pytest.raises(hm.MeasureError):
        hm.osc_points(text)


def test_band_trials_in_order():
    print("band_trial rows come back in the order run, a slow band as 0")
    trials = hm.band_trials(log("band_trial 63 3.1e8", "band_trial 12 8.1e8", "band_trial 13 0"))
    assert trials == [(63, 3.1e8), (12, 8.1e8), (13, 0.0)]


@pytest.mark.parametrize("row", ["band_trial 12", "band_trial x 8e8", "band_trial 12.5 8e8", "band_trial 12 -1"])
def test_band_trials_garbled(row):
    print(f"a garbled row fails: {row!r}")
    with pytest.raises(hm.MeasureError):
        hm.band_trials(log(row))


def test_band_trials_missing():
    print("a log with no band_trial rows fails")
    with pytest.raises(hm.MeasureError):
        hm.band_trials(log("osc_point 0.5 8e8"))


def test_first_below_brackets():
    print("the kept band is the first under 800 MHz next to one at or above it, in any order")
    trials = {0: 1.1e9, 32: 2.7e8, 5: 8.18e8, 6: 7.68e8, 4: 8.5e8}
    assert hm.first_below(trials, 800e6) == 6
    assert hm.first_below(dict(reversed(list(trials.items()))), 800e6) == 6
    assert hm.first_below({0: 7.9e8, 1: 7.5e8}, 800e6) == 0
    assert hm.first_below({0: 1.1e9, 5: 7.9e8, 32: 2.7e8}, 800e6) is None


def test_next_trial_steps_towards_the_bracket():
    print("1/f linear between the bracketing codes places the next trial; a bracket or a used code stops")
    # 1/f = (1 + code / 10) / 1 GHz: 800 MHz falls at code 2.5
    trials = {code: 1e9 / (1 + code / 10) for code in (0, 8)}
    assert hm.next_trial(trials, 800e6, 63) == 3
    assert hm.next_trial({code: 1e9 / (1 + code / 10) for code in (0, 1, 8)}, 800e6, 63) == 3
    assert hm.next_trial({0: 1.1e9, 4: 8.5e8, 5: 8.2e8, 6: 8.1e8}, 800e6, 63) == 7
    assert hm.next_trial({0: 1.1e9, 5: 8.2e8, 6: 7.7e8}, 800e6, 63) is None
    assert hm.next_trial({0: 1.1e9, 63: 8.5e8}, 800e6, 63) is None
    assert hm.next_trial({0: 7.9e8, 1: 7.5e8}, 800e6, 63) is None


def test_next_trial_from_a_far_guess():
    print("a guess far past the bracket comes back in a few trials, in either direction")
    for truth in (3, 20, 40):
        frequency = {code: 800e6 * (1.04 ** (truth - code - 0.5)) for code in range(64)}
        trials = {0: frequency[0], 16: frequency[16], 42: frequency[42], 43: frequency[43], 44: frequency[44]}
        for _ in range(6):
            if hm.first_below(trials, 800e6) is not None:
                break
            step = hm.next_trial(trials, 800e6, 63)
            trials[step] = frequency[step]
        assert hm.first_below(trials, 800e6) == truth


def test_ring_frequencies_in_run_order():
    print("ring_freq rows come back by run number, whatever order they were printed in")
    text = log("ring_freq_1 = 7.8527391532e+08", "ring_freq_0 = 2.3328602588e+09", "ring_freq_2 = 0.0000000000e+00")
    assert hm.ring_frequencies(text, 3) == [2.3328602588e9, 7.8527391532e8, 0.0]


@pytest.mark.parametrize("rows", [
    ["ring_freq_0 = 8e8"],
    ["ring_freq_0 = 8e8", "ring_freq_1 = 8e8", "ring_freq_2 = 8e8"],
    ["ring_freq_0 = 8e8", "ring_freq_0 = 7e8"],
    ["ring_freq_0 = 8e8", "ring_freq_1 = abc"],
    ["ring_freq_0 = 8e8", "ring_freq_1 = -7e8"],
    ["ring_freq_0 = 8e8", "ring_freq_1 = nan"],
    ["ring_freq_0 = 8e8", "ring_freq_x = 7e8"],
    ["ring_freq_0 8e8", "ring_freq_1 = 7e8"],
])
def test_ring_frequencies_garbled_or_missing(rows):
    print(f"a missing, extra or garbled ring_freq row fails: {rows}")
    with pytest.raises(hm.MeasureError):
        hm.ring_frequencies(log(*rows), 2)

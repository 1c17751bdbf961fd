# Loop bench measurement tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllmeasure as pm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BENCH_VECTORS = ["v(ref)", "v(fb)", "v(clkout)", "i(vdda)"]
REF_PERIOD = 20e-9


def clock_edges(f_out, t_stop, tones=()):
    """Rising edges of a clock phase-modulated by (beta, f_mod, phase) tones."""
    ideal = np.arange(int(f_out * t_stop) + 1) / f_out
    edges = ideal
    for _ in range(8):
        deviation = sum(beta * np.sin(2 * np.pi * f_mod * edges + phase)
                        for beta, f_mod, phase in tones)
        edges = ideal - deviation / (2 * np.pi * f_out)
    return edges


def drift_edges(currents, t_switch, t_stop, n_div=16, kvco=-2e9, c1=60e-12, f_out=800e6):
    """FB rising edges of a ring whose VCTRL moves at I / C1, I changing at t_switch."""
    slopes = [kvco * current / c1 for current in currents]
    cycles = np.arange(1, int(f_out * t_stop / n_div))
    f_switch = f_out + slopes[0] * t_switch
    cycles_switch = (f_out * t_switch + slopes[0] * t_switch**2 / 2) / n_div

    def solve(count, frequency, slope):
        return 2 * n_div * count / (frequency + np.sqrt(frequency**2 + 2 * slope * n_div * count))

    first = solve(cycles, f_out, slopes[0])
    second = t_switch + solve(cycles - cycles_switch, f_switch, slopes[1])
    return np.where(cycles <= cycles_switch, first, second)


def copy_with_line(tmp_path, number, change):
    """Copy the bench sample with line `number` (1-based) passed through change."""
    lines = (CASES / "wrdata_bench.txt").read_text().splitlines()
    lines[number - 1] = change(lines[number - 1])
    path = tmp_path / "changed.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def check_bench_sample(path):
    data = pm.read_wrdata(path, BENCH_VECTORS)
    t = data["time"]

    # Check the edges of the pulse sources
    ref = pm.crossings(t, data["v(ref)"], 0.9, "rise")
    ref_fall = pm.crossings(t, data["v(ref)"], 0.9, "fall")
    fb = pm.crossings(t, data["v(fb)"], 0.9, "rise")
    assert ref == pytest.approx([0.225e-9, 2.225e-9, 4.225e-9], abs=1e-15)
    assert ref_fall == pytest.approx([1.225e-9, 3.225e-9], abs=1e-15)
    assert len(pm.crossings(t, data["v(clkout)"], 0.9, "rise")) == 5

    # Check the derived figures
    phase = pm.phase_error_ps(ref, fb, 0, 5e-9)
    assert phase.mean_signed_ps == pytest.approx(150, abs=1e-3)
    assert phase.mean_abs_ps == pytest.approx(150, abs=1e-3)
    assert pm.power_mw(t, data["i(vdda)"], 1.8, 1e-9, 4e-9) == pytest.approx(3.24, rel=1e-9)


# wrdata reading

def test_read_wrdata_measures_committed_ngspice_sample():
    check_bench_sample(CASES / "wrdata_bench.txt")


def test_read_wrdata_measures_fresh_ngspice_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    shutil.copy(CASES / "wrdata_small.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "wrdata_small.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    check_bench_sample(tmp_path / "wrdata_bench.txt")


def test_read_wrdata_matches_names_without_case_and_branch_form():
    data = pm.read_wrdata(CASES / "wrdata_bench.txt", ["V(REF)", "vdda#branch"])
    assert set(data) == {"time", "V(REF)", "vdda#branch"}
    assert np.all(data["vdda#branch"] == pytest.approx(-1.8e-3))
    assert data["V(REF)"].max() == pytest.approx(1.8)


def test_read_wrdata_rejects_time_column_per_vector():
    with pytest.raises(pm.MeasureError, match="wr_singlescale"):
        pm.read_wrdata(CASES / "wrdata_pairs.txt", BENCH_VECTORS)


def test_read_wrdata_rejects_file_without_header():
    with pytest.raises(pm.MeasureError, match="wr_vecnames"):
        pm.read_wrdata(CASES / "wrdata_noheader.txt", BENCH_VECTORS)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.txt"):
        pm.read_wrdata(tmp_path / "absent.txt", BENCH_VECTORS)


def test_read_wrdata_rejects_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(pm.MeasureError, match="empty"):
        pm.read_wrdata(path, BENCH_VECTORS)


def test_read_wrdata_rejects_header_without_rows(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(ref)\n")
    with pytest.raises(pm.MeasureError, match="fewer than two data rows"):
        pm.read_wrdata(path, ["v(ref)"])


def test_read_wrdata_rejects_missing_vector():
    with pytest.raises(pm.MeasureError, match=r"no vector 'v\(vctrl\)'"):
        pm.read_wrdata(CASES / "wrdata_bench.txt", ["v(ref)", "v(vctrl)"])


def test_read_wrdata_rejects_garbled_value_with_its_line(tmp_path):
    path = copy_with_line(tmp_path, 40, lambda line: line.replace("e", "x", 1))
    with pytest.raises(pm.MeasureError, match=":40: not a finite number"):
        pm.read_wrdata(path, BENCH_VECTORS)


def test_read_wrdata_rejects_nan_value(tmp_path):
    path = copy_with_line(tmp_path, 41, lambda line: line.rsplit(None, 1)[0] + " nan")
    with pytest.raises(pm.MeasureError, match=":41: not a finite number: 'nan'"):
        pm.read_wrdata(path, BENCH_VECTORS)


def test_read_wrdata_rejects_short_line(tmp_path):
    path = copy_with_line(tmp_path, 42, lambda line: line.rsplit(None, 1)[0])
    with pytest.raises(pm.MeasureError, match=":42: 4 columns where the header has 5"):
        pm.read_wrdata(path, BENCH_VECTORS)


def test_read_wrdata_rejects_blank_line_inside_data(tmp_path):
    path = copy_with_line(tmp_path, 43, lambda line: "")
    with pytest.raises(pm.MeasureError, match=":43: 0 columns"):
        pm.read_wrdata(path, BENCH_VECTORS)


def test_read_wrdata_rejects_repeated_time(tmp_path):
    lines = (CASES / "wrdata_bench.txt").read_text().splitlines()
    path = copy_with_line(tmp_path, 50, lambda line: lines[48])
    with pytest.raises(pm.MeasureError, match=":50: time .* does not follow"):
        pm.read_wrdata(path, BENCH_VECTORS)


# Crossings

def test_crossings_interpolates_rise_and_fall_between_points():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [1.8, 0.0, 0.6, 1.2, 0.0]
    assert pm.crossings(t, v, 0.9, "rise") == pytest.approx([2.5])
    assert pm.crossings(t, v, 0.9, "fall") == pytest.approx([0.5, 3.25])


def test_crossings_of_offset_sine_separate_rise_from_fall():
    t = np.linspace(0, 3e-9, 30001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    rise = pm.crossings(t, v, 1.35, "rise")
    fall = pm.crossings(t, v, 1.35, "fall")
    assert rise == pytest.approx((np.arange(3) + 1 / 12) * 1e-9, abs=1e-15)
    assert fall == pytest.approx((np.arange(3) + 5 / 12) * 1e-9, abs=1e-15)


def test_crossings_hysteresis_rejects_glitches():
    t = np.arange(8.0)
    v = [0.0, 0.95, 0.85, 1.8, 1.8, 0.0, 0.95, 0.0]
    assert pm.crossings(t, v, 0.9, "rise") == pytest.approx(
        [0.9 / 0.95, 2 + 0.05 / 0.95, 5 + 0.9 / 0.95])
    assert pm.crossings(t, v, 0.9, "rise", hysteresis=0.4) == pytest.approx([2 + 0.05 / 0.95])
    assert pm.crossings(t, v, 0.9, "fall", hysteresis=0.4) == pytest.approx([4.5])


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError, match="edge"):
        pm.crossings([0, 1], [0, 1], 0.5, "up")


# Phase error

def test_phase_error_fb_lagging_30ps_is_positive():
    ref = np.arange(10) * REF_PERIOD
    result = pm.phase_error_ps(ref, ref + 30e-12, 0, 1e-6)
    assert result.mean_signed_ps == pytest.approx(30, abs=1e-6)
    assert result.mean_abs_ps == pytest.approx(30, abs=1e-6)


def test_phase_error_fb_leading_30ps_is_negative():
    ref = np.arange(10) * REF_PERIOD
    result = pm.phase_error_ps(ref, ref - 30e-12, 0, 1e-6)
    assert result.mean_signed_ps == pytest.approx(-30, abs=1e-6)
    assert result.mean_abs_ps == pytest.approx(30, abs=1e-6)


def test_phase_error_separates_absolute_and_signed_means():
    ref = np.arange(10) * REF_PERIOD
    offsets = np.where(np.arange(10) % 2 == 0, 30e-12, -10e-12)
    result = pm.phase_error_ps(ref, ref + offsets, 0, 1e-6)
    assert result.mean_abs_ps == pytest.approx(20, abs=1e-6)
    assert result.mean_signed_ps == pytest.approx(10, abs=1e-6)


def test_phase_error_uses_only_ref_edges_in_window():
    ref = np.arange(10) * REF_PERIOD
    offsets = np.where(np.arange(10) < 5, 30e-12, -50e-12)
    result = pm.phase_error_ps(ref, ref + offsets, 5 * REF_PERIOD, 9 * REF_PERIOD)
    assert result.mean_signed_ps == pytest.approx(-50, abs=1e-6)


@pytest.mark.parametrize("near, far", [(-30e-12, 50e-12), (30e-12, -50e-12)],
                         ids=["earlier-nearer", "later-nearer"])
def test_phase_error_picks_nearest_fb_edge(near, far):
    ref = np.arange(10) * REF_PERIOD
    fb = np.sort(np.concatenate([ref + near, ref + far]))
    result = pm.phase_error_ps(ref, fb, 0, 1e-6, ref_period=REF_PERIOD)
    assert result.mean_signed_ps == pytest.approx(near * 1e12, abs=1e-6)


def test_phase_error_rejects_window_without_ref_edge():
    ref = np.arange(10) * REF_PERIOD
    with pytest.raises(pm.MeasureError, match="no REF edge"):
        pm.phase_error_ps(ref, ref, 2.5e-7, 2.7e-7)


def test_phase_error_rejects_missing_fb_edge():
    ref = np.arange(10) * REF_PERIOD
    fb = np.delete(ref + 30e-12, [4, 5])
    with pytest.raises(pm.MeasureError, match="no FB edge within half"):
        pm.phase_error_ps(ref, fb, 0, 1e-6)


# Frequency error

@pytest.mark.parametrize("ratio, expected", [(1.01, 1.0), (0.99, -1.0)], ids=["fast", "slow"])
def test_freq_error_is_positive_when_fb_runs_fast(ratio, expected):
    fb = np.arange(50) * REF_PERIOD / ratio
    assert pm.freq_error_pct(fb, REF_PERIOD, 0, 1e-6) == pytest.approx(expected, abs=1e-9)


def test_freq_error_uses_only_fb_edges_in_window():
    first = np.arange(20) * REF_PERIOD
    second = first[-1] + np.arange(1, 21) * REF_PERIOD / 1.02
    fb = np.concatenate([first, second])
    assert pm.freq_error_pct(fb, REF_PERIOD, first[-1], 1e-6) == pytest.approx(2.0, abs=1e-9)
    assert pm.freq_error_pct(fb, REF_PERIOD, 0, first[-1]) == pytest.approx(0.0, abs=1e-9)


def test_freq_error_rejects_window_with_one_edge():
    with pytest.raises(pm.MeasureError, match="fewer than two FB edges"):
        pm.freq_error_pct(np.arange(10) * REF_PERIOD, REF_PERIOD, 1e-9, 2.1e-8)


# Reference spur

@pytest.mark.parametrize("phase, periods", [(0.0, 20), (np.pi / 2, 20), (0.0, 4), (1.0, 4)],
                         ids=["sine-20-periods", "cosine-20-periods", "sine-4-periods",
                              "phase-1-4-periods"])
def test_spur_of_800mhz_clock_with_beta_001_is_minus_46dbc(phase, periods):
    edges = clock_edges(800e6, 2e-6, [(0.01, 50e6, phase)])
    spur = pm.spur_dbc(edges, 50e6, 1e-6, 1e-6 + periods * REF_PERIOD)
    assert spur.ref_dbc == pytest.approx(-46.02, abs=0.05)
    assert spur.second_dbc < -100


def test_spur_of_400mhz_clock_with_beta_001_is_minus_46dbc():
    edges = clock_edges(400e6, 2e-6, [(0.01, 50e6, 0.3)])
    assert pm.spur_dbc(edges, 50e6, 1e-6, 1.2e-6).ref_dbc == pytest.approx(-46.02, abs=0.05)


def test_spur_of_clean_clock_is_below_minus_100dbc():
    spur = pm.spur_dbc(clock_edges(800e6, 2e-6), 50e6, 1e-6, 1.4e-6)
    assert spur.ref_dbc < -100
    assert spur.second_dbc < -100


@pytest.mark.parametrize("beta_ref, beta_second", [(0.01, 0.002), (0.002, 0.01)],
                         ids=["first-larger", "second-larger"])
def test_spur_separates_first_and_second_harmonic(beta_ref, beta_second):
    tones = [(beta_ref, 50e6, 0.4), (beta_second, 100e6, 1.1)]
    spur = pm.spur_dbc(clock_edges(800e6, 2e-6, tones), 50e6, 1e-6, 1.4e-6)
    assert spur.ref_dbc == pytest.approx(20 * math.log10(beta_ref / 2), abs=0.05)
    assert spur.second_dbc == pytest.approx(20 * math.log10(beta_second / 2), abs=0.05)


@pytest.mark.parametrize("walk", [300e-12, -300e-12], ids=["lagging", "leading"])
def test_spur_ignores_a_loop_still_pulling_in(walk):
    print("a frequency walk of 300 ps a reference period, decaying, leaves -46.0 dBc")
    edges = clock_edges(800e6, 2e-6, [(0.01, 50e6, 0.3)])
    t = np.maximum(edges - 1e-6, 0.0)
    edges = edges + walk * 5e-8 * (1 - np.exp(-t / 100e-9)) / REF_PERIOD
    spur = pm.spur_dbc(edges, 50e6, 1e-6, 1.2e-6)
    assert spur.ref_dbc == pytest.approx(-46.02, abs=0.3)


def test_spur_of_walking_clean_clock_is_below_minus_70dbc():
    print("a decaying frequency walk alone is not a spur")
    edges = clock_edges(800e6, 2e-6)
    t = np.maximum(edges - 1e-6, 0.0)
    edges = edges + 200e-12 * 5e-8 * (1 - np.exp(-t / 100e-9)) / REF_PERIOD
    assert pm.spur_dbc(edges, 50e6, 1e-6, 1.2e-6).ref_dbc < -70


def test_spur_rejects_window_of_fractional_periods():
    with pytest.raises(pm.MeasureError, match="not a whole number"):
        pm.spur_dbc(clock_edges(800e6, 2e-6), 50e6, 1e-6, 1.41e-6)


def test_spur_rejects_window_without_edges():
    with pytest.raises(pm.MeasureError, match="only 0 edges"):
        pm.spur_dbc(clock_edges(800e6, 2e-6), 50e6, 3e-6, 3.4e-6)


# Supply power

def test_power_of_constant_minus_2ma_at_1v8_is_3mw6():
    t = np.array([0.0, 1e-9, 1.5e-9, 7e-9, 1e-8])
    assert pm.power_mw(t, np.full(t.size, -2e-3), 1.8, 0, 1e-8) == pytest.approx(3.6, rel=1e-12)


def test_power_integrates_uneven_points_and_window_ends():
    t = np.concatenate([np.linspace(0, 5e-9, 3), np.linspace(5.1e-9, 1e-8, 40)])
    i = -(1e-3 + 2e-3 * t / 1e-8)
    assert pm.power_mw(t, i, 1.8, 0, 1e-8) == pytest.approx(3.6, rel=1e-9)
    assert pm.power_mw(t, i, 1.8, 5.05e-9, 1e-8) == pytest.approx(1.8 * 2.505, rel=1e-9)


def test_power_rejects_supply_that_absorbs_power():
    t = np.linspace(0, 1e-8, 11)
    with pytest.raises(pm.MeasureError, match="absorbs"):
        pm.power_mw(t, np.full(t.size, 2e-3), 1.8, 0, 1e-8)


def test_power_rejects_window_outside_data():
    t = np.linspace(0, 1e-8, 11)
    with pytest.raises(pm.MeasureError, match="outside"):
        pm.power_mw(t, np.full(t.size, -2e-3), 1.8, 5e-9, 2e-8)


# Drift current

@pytest.mark.parametrize("current", [10e-9, -10e-9], ids=["into-c1", "out-of-c1"])
def test_drift_current_recovers_current_and_sign(current):
    fb = drift_edges([current, current], 3e-6, 6e-6)
    result = pm.drift_current(fb, [(1e-6, 5e-6)], 16, -2e9, 60e-12)
    assert result == pytest.approx([current], rel=2e-3)


def test_drift_current_separates_windows():
    fb = drift_edges([10e-9, 25e-9], 3e-6, 6e-6)
    result = pm.drift_current(fb, [(0.5e-6, 2.5e-6), (3.5e-6, 5.5e-6)], 16, -2e9, 60e-12)
    assert result == pytest.approx([10e-9, 25e-9], rel=2e-3)
    assert result[1] - result[0] == pytest.approx(15e-9, rel=5e-3)


def test_drift_current_rejects_window_with_few_edges():
    fb = drift_edges([10e-9, 10e-9], 3e-6, 6e-6)
    with pytest.raises(pm.MeasureError, match="fewer than four FB edges"):
        pm.drift_current(fb, [(1e-6, 1.05e-6)], 16, -2e9, 60e-12)


# Loop bench checks: FB against REF edge by edge, the divider's count, the walk and the start delay

def test_edge_offsets_follow_each_ref_edge_with_sign():
    ref = np.arange(1, 6) * REF_PERIOD
    fb = ref + np.array([100, 60, 20, -20, -60]) * 1e-12
    offsets = pm.edge_offsets_ps(ref, fb, 0.5 * REF_PERIOD, 5.5 * REF_PERIOD, REF_PERIOD)
    assert offsets == pytest.approx([100, 60, 20, -20, -60], abs=1e-6)


def test_edge_offsets_keep_only_ref_edges_in_window():
    ref = np.arange(1, 6) * REF_PERIOD
    fb = ref + 50e-12
    offsets = pm.edge_offsets_ps(ref, fb, 1.5 * REF_PERIOD, 3.5 * REF_PERIOD, REF_PERIOD)
    assert len(offsets) == 2


def test_divider_counts_sixteen_clock_edges_a_fb_period():
    clk = np.arange(1, 16 * 6) * 1.25e-9
    fb = clk[15::16]
    assert pm.divider_counts(clk, fb, 0, 1e-6) == [16] * (len(fb) - 1)


@pytest.mark.parametrize("n", [8, 15, 17, 32])
def test_divider_counts_other_ratios(n):
    clk = np.arange(1, n * 5) * 1.25e-9
    fb = clk[n - 1::n]
    assert pm.divider_counts(clk, fb, 0, 1e-6) == [n] * (len(fb) - 1)


def test_divider_counts_a_swallowed_edge():
    clk = np.arange(1, 16 * 4) * 1.25e-9
    fb = clk[15::16]
    clk = np.delete(clk, 20)
    assert pm.divider_counts(clk, fb, 0, 1e-6) == [15, 16]


def test_divider_counts_rejects_window_with_one_fb_edge():
    clk = np.arange(1, 40) * 1.25e-9
    with pytest.raises(pm.MeasureError, match="fewer than two FB edges"):
        pm.divider_counts(clk, [20e-9, 40e-9], 30e-9, 50e-9)


def test_walk_takes_first_and_last_three_steps_with_sign():
    offsets = [0, 10, 20, 30, 32, 34, 36, 37, 38, 39]
    start, end = pm.walk_ps(offsets)
    assert start == pytest.approx(10)
    assert end == pytest.approx(1)
    start, end = pm.walk_ps(offsets[::-1])
    assert start == pytest.approx(-1)
    assert end == pytest.approx(-10)


@pytest.mark.parametrize("offsets", [[1, 2, 3, 4, 5, 6], [1, 2, float("nan"), 4, 5, 6, 7], [[1, 2], [3, 4]]])
def test_walk_rejects_short_or_garbled_offsets(offsets):
    with pytest.raises(pm.MeasureError):
        pm.walk_ps(offsets)


@pytest.mark.parametrize("start, end, expected", [
    (100, 30, True),      # slowing down: corrects
    (-100, -30, True),    # slowing down from the other side
    (30, 100, False),     # speeding up: the sign of the correction is wrong
    (100, -80, False),    # overshooting into a walk nearly as large
    (3, -4, True),        # settled
    (3, 40, False),       # settled, then walking away
])
def test_corrects_only_when_the_walk_shrinks(start, end, expected):
    assert pm.corrects(start, end) is expected


def test_start_delay_recovers_delay_after_n_periods():
    f_vco = 800e6
    clk = 50e-9 + 0.3e-9 + np.arange(40) / f_vco
    fb = np.array([50e-9 + 16 / f_vco + 0.7e-9])
    delay, freq = pm.start_delay(fb, clk, 50e-9, 16, 58e-9)
    assert delay == pytest.approx(0.7e-9, abs=1e-13)
    assert freq == pytest.approx(f_vco, rel=1e-9)
    # with N = 8 the same edge is eight periods later than eight periods
    delay, _ = pm.start_delay(fb, clk, 50e-9, 8, 58e-9)
    assert delay == pytest.approx(0.7e-9 + 8 / f_vco, abs=1e-13)


def test_start_delay_ignores_fb_edges_before_release():
    clk = 50e-9 + np.arange(40) / 800e6
    fb = np.array([30e-9, 50e-9 + 20e-9 + 1e-9])
    delay, _ = pm.start_delay(fb, clk, 50e-9, 16, 58e-9)
    assert delay == pytest.approx(1e-9, abs=1e-13)


def test_start_delay_rejects_missing_fb_edge_or_few_clock_edges():
    clk = 50e-9 + np.arange(40) / 800e6
    with pytest.raises(pm.MeasureError, match="no FB edge"):
        pm.start_delay([30e-9], clk, 50e-9, 16, 58e-9)
    with pytest.raises(pm.MeasureError, match="CLKOUT edges"):
        pm.start_delay([71e-9], clk[:12], 50e-9, 16, 58e-9)


def test_ramp_crossings_of_a_known_phase():
    print("pllmeasure: whole-cycle crossings of a phase ramp at 50 MHz and of a slowing one")
    t = np.linspace(0, 100e-9, 11)
    edges = pm.ramp_crossings(t, 0.25 + 50e6 * t)
    assert edges == pytest.approx(np.arange(1, 5.25) / 50e6 - 5e-9, abs=1e-15)
    t = np.linspace(0, 1e-6, 2001)
    phase = 50e6 * t - 1e12 * t ** 2
    edges = pm.ramp_crossings(t, phase)
    assert edges[0] == pytest.approx((50e6 - math.sqrt(50e6 ** 2 - 4e12)) / 2e12, rel=1e-5)
    assert np.diff(edges)[-1] > np.diff(edges)[0]


def test_ramp_crossings_give_the_drift_current():
    print("pllmeasure: the drift current from ramp crossings, twice the drift reads twice the current")
    c1, kvco, n_div = 80e-12, -1e9, 16
    t = np.linspace(0, 1.5e-6, 1501)
    found = []
    for current in (50e-9, 100e-9):
        f_out = 800e6 + kvco * current / c1 * t
        phase = np.concatenate([[0], np.cumsum((f_out[1:] + f_out[:-1]) / 2 * np.diff(t))]) / n_div
        edges = pm.ramp_crossings(t, phase)
        found.append(pm.drift_current(edges, [(0.1e-6, 1.5e-6)], n_div, kvco, c1)[0])
    assert found[0] == pytest.approx(50e-9, rel=1e-3)
    assert found[1] == pytest.approx(100e-9, rel=1e-3)


def test_ramp_crossings_reject_a_bad_ramp():
    print("pllmeasure: a falling, flat, short or garbled ramp fails")
    t = np.linspace(0, 100e-9, 11)
    for ramp in (-50e6 * t, np.zeros(11), np.r_[50e6 * t[:5], np.nan, 50e6 * t[6:]]):
        with pytest.raises(pm.MeasureError):
            pm.ramp_crossings(t, ramp)
    with pytest.raises(pm.MeasureError):
        pm.ramp_crossings(t[:1], t[:1])
    with pytest.raises(pm.MeasureError):
        pm.ramp_crossings(t, t[:5])

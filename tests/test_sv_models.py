# SystemVerilog loop models in Icarus against known answers and the linear model

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop  # noqa: E402
import paramset  # noqa: E402
import svsim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "params_simple.txt"


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("check_bench")
    program = svsim.compile_bench([svsim.MODELS / "check_bench.sv"], folder, top="check_bench")

    def run(case, params=PARAMS):
        values = {}
        for line in svsim.run(program, params, [f"case={case}"]).splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0][0].isalpha():
                try:
                    values[fields[0]] = float(fields[1])
                except ValueError:
                    pass
        return values
    return run


@pytest.mark.parametrize("delay", [1.44e-9, -1.5e-9])
def test_first_fb_edge_after_release(checks, tmp_path, delay):
    print(f"first FB edge N VCO periods plus {delay * 1e9:.2f} ns after the releasing REF edge, none once stopped")
    path = tmp_path / "params.txt"
    path.write_text(PARAMS.read_text().replace("fb_delay 1.44e-9", f"fb_delay {delay}"))
    values = checks("start", path)
    expected = 12 / values["f_vco"] * 1e9 + delay * 1e9
    assert values["first_fb_ns"] == pytest.approx(expected, abs=0.002)
    assert values["stopped_f_vco"] == 0
    assert values["fb_after_stop"] == values["fb_at_stop"]


def test_hold_slopes_and_pedestal(checks):
    print("50 nA into C1: slope with the switch closed and open, pedestal as it opens")
    params = paramset.read_text(PARAMS)
    values = checks("hold")
    closed = (values["v_closed_1"] - values["v_closed_0"]) / 2e-6
    opened = (values["v_open_1"] - values["v_open_0"]) / 2e-6
    assert closed == pytest.approx((50e-9 + params["leak_run"]) / params["c1"], rel=1e-3)
    assert opened == pytest.approx((50e-9 + params["leak_hold"]) / params["c1"], rel=1e-3)
    step = values["v_open_0"] - values["v_closed_1"] - 10e-9 * closed
    assert step == pytest.approx(params["hold_step"], abs=0.05 * abs(params["hold_step"]) + 1e-7)


def test_preset_pulls_to_vpre(checks):
    print("VCTRL set 0.2 V above VPRE relaxes through the preset switch")
    params = paramset.read_text(PARAMS)
    values = checks("preset")
    tau = params["r_preset"] * params["c1"]
    assert values["v_before"] == pytest.approx(params["vpre"] + 0.2, abs=1e-6)
    # the published value lags by up to one 1 ns step
    low = params["vpre"] + 0.2 * math.exp(-50e-9 / tau)
    high = params["vpre"] + 0.2 * math.exp(-49e-9 / tau)
    assert low - 1e-5 <= values["v_50ns"] <= high + 1e-5
    assert values["v_1us"] == pytest.approx(params["vpre"], abs=1e-5)


def test_pumps_off_move_nothing(checks):
    print("PUMP_EN low: no pump charge and no WIDE although FB runs against REF")
    params = paramset.read_text(PARAMS)
    values = checks("pump_off")
    drift = params["leak_run"] * 2.009e-6 / params["c1"]
    assert values["v_end"] - params["vpre"] == pytest.approx(drift, abs=1e-7)
    assert values["wide"] == 0


def test_bias_ready_after_t_bias(checks):
    print("the bias is not ready as PD falls and is t_bias after it")
    values = checks("wake")
    assert values["ready_at_0"] == 0
    assert values["ready_after"] == 1


def test_missing_parameter_fails(checks, tmp_path):
    print("a parameter file without c1 stops the model")
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(line for line in PARAMS.read_text().splitlines() if not line.startswith("c1 ")))
    with pytest.raises(svsim.SimError, match="c1"):
        checks("hold", broken)
    with pytest.raises(svsim.SimError):
        checks("hold", tmp_path / "absent.txt")


def test_garbled_parameter_fails(checks, tmp_path):
    print("a parameter line with a word for a value stops the model")
    broken = tmp_path / "garbled.txt"
    broken.write_text(PARAMS.read_text().replace("c1 68e-12", "c1 sixty"))
    with pytest.raises(svsim.SimError, match="unreadable"):
        checks("hold", broken)


@pytest.mark.parametrize("n_div", [16, 8])
def test_phase_step_matches_linear_model(tmp_path, n_div):
    print(f"N = {n_div}: 2 ns phase step, SystemVerilog model against the sampled linear model")
    params = paramset.read_text(PARAMS)
    lock = paramset.lock_point(params, n_div)
    m = n_div // 2
    cycles = 150
    result = svsim.step_response(PARAMS, tmp_path, lock["band"], m, lock["vctrl"], 2e-9, 100, cycles)
    model = loop.phase_step(params, m, lock["kr"], 2e-9, cycles)
    measured = np.array(result["errors"]) - result["before"]
    worst = np.max(np.abs(measured - model)) / 2e-9
    print(f"largest difference {worst * 100:.2f}% of the step")
    assert measured[0] == pytest.approx(2e-9, rel=0.01)
    assert worst < 0.05


# Feedback count of pll_ctrl

def window_counts(text, window):
    """Whole-period and half-period counts of every window of the given length."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "count":
            if len(fields) != 3 or not all(field.isdigit() for field in fields[1:]):
                raise svsim.SimError(f"unparsed count bench row {line!r}")
            rows.append((int(fields[1]), int(fields[2])))
    if len(rows) <= window:
        raise svsim.SimError(f"count bench printed {len(rows)} rows, fewer than a window of {window}")
    whole = np.cumsum([row[0] for row in rows])
    halves = np.cumsum([row[1] for row in rows])
    return whole[window:] - whole[:-window], halves[window:] - halves[:-window]


@pytest.fixture(scope="module")
def count_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("count_bench")
    rtl = Path(__file__).resolve().parents[1] / "rtl"
    program = svsim.compile_bench([rtl / "pll_fb_counter.sv", rtl / "pll_fb_sync.sv",
                                   svsim.MODELS / "count_bench.sv"], folder, top="count_bench")

    def run(offset, cycles, start_ns):
        return svsim.run(program, PARAMS, [f"offset={offset}", f"cycles={cycles}", f"start_ns={start_ns}"])
    return run


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
@pytest.mark.parametrize("start_ns", [0.3, 7.1])
def test_half_period_count(count_bench, offset, start_ns):
    print(f"FB {offset * 100:+.1f}% off the REF rate: every 64-cycle window counts 2 x 64 x FB/REF "
          "half periods to within one, and whole periods to within one")
    window = 64
    whole, halves = window_counts(count_bench(offset, 2200, start_ns), window)
    # skip the windows that start before the synchroniser has seen FB
    whole, halves = whole[8:], halves[8:]
    expected = window * (1 + offset)
    print(f"half-period counts {halves.min()} to {halves.max()}, whole {whole.min()} to {whole.max()}, "
          f"expected {2 * expected:.3f} and {expected:.3f}")
    assert np.all(np.abs(halves - 2 * expected) < 1)
    assert np.all(np.abs(whole - expected) < 1)
    # the phase walks two FB periods over the run, so both quantisation steps are seen
    assert len(set(halves)) == 2 and len(set(whole)) == 2


def test_count_rows_garbled_fails():
    print("a count bench row with a word for a count, and too few rows, are refused")
    with pytest.raises(svsim.SimError):
        window_counts("count 1 two\n" * 100, 64)
    with pytest.raises(svsim.SimError):
        window_counts("count 1 2\n" * 10, 64)

#!/usr/bin/env python3
# pll_ctrl logic bench: the testbench on the loop model and the reset test

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import paramset  # noqa: E402

PARAMS = ROOT / "tb" / "params_tt.txt"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODELS = sorted((ROOT / "tb" / "models").glob("*model.sv"))
TESTBENCH = ROOT / "tb" / "pll_ctrl_tb.sv"
RESET_TEST = ROOT / "tb" / "pll_ctrl_reset_tb.sv"

# Cases: name, ring variant (N, band, the count it must give there, band bank if not the fitted one), limit in us
CASES = [
    ("cold_n16", None, 200),
    ("cold_n8", None, 200),
    ("band_zero", (16, 0, 60.0), 200),
    ("band_zero_beyond", (16, 0, 48.0), 200),
    ("band_zero_six_bit", (16, 0, 53.0, "six_bit"), 200),
    ("band_last", (8, 63, 68.0), 200),
    ("band_last_beyond", (8, 63, 90.0), 200),
    ("band_forced", None, 200),
    ("fb_sweep", None, 200),
    ("wake_early", None, 200),
    ("wake_late", None, 200),
    ("standby_first", None, 200),
    ("standby_search", None, 200),
    ("standby_reading", None, 600),
    ("standby_long", None, 300),
    ("watchdog", None, 200),
    ("change_n", None, 200),
    ("freq_step", None, 200),
    ("registers", None, 200),
    ("leak_5n", None, 1500),
    ("leak_50n", None, 1500),
    ("leak_50n_spur", None, 1500),
    ("leak_minus_20n", None, 1500),
    ("leak_shifted", None, 1500),
    ("leak_hot", None, 1500),
    ("leak_50n_low_kr", None, 1500),
]

WORKERS = 2


class BenchError(RuntimeError):
    pass


# Simulator output

LINE_NOTE = re.compile(r"note \S+ .*")
LINE_CHECK = re.compile(r"(check|fail) (\S+) (\S+): .*")
LINE_RESULT = re.compile(r"result (\S+) failures=(\d+) checks=(\d+)")
LINE_UNKNOWN = re.compile(r"unknown \S+ .+")
LINE_RESET = re.compile(r"reset checked=(\d+) unknown=(\d+)")


def parse_case(text, name):
    """Failures and checks of one case; every line must be one of the bench's own."""
    result = None
    failed = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or LINE_NOTE.fullmatch(line):
            continue
        match = LINE_CHECK.fullmatch(line)
        if match:
            if match.group(2) != name:
                raise BenchError(f"{name}: line {number} belongs to case {match.group(2)}")
            failed += match.group(1) == "fail"
            continue
        match = LINE_RESULT.fullmatch(line)
        if match:
            if result is not None:
                raise BenchError(f"{name}: more than one result line")
            if match.group(1) != name:
                raise BenchError(f"{name}: result line names case {match.group(1)}")
            result = (int(match.group(2)), int(match.group(3)))
            continue
        raise BenchError(f"{name}: unparsed line {number}: {line!r}")
    if result is None:
        raise BenchError(f"{name}: no result line")
    failures, checks = result
    if checks < 1:
        raise BenchError(f"{name}: no checks made")
    if failures < failed or failures > checks:
        raise BenchError(f"{name}: result line gives {failures} failures of {checks} checks, "
                         f"with {failed} failed checks printed")
    return failures, checks


def parse_reset(text):
    """Unknown output bits after reset."""
    result = None
    listed = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if LINE_UNKNOWN.fullmatch(line):
            listed += 1
            continue
        match = LINE_RESET.fullmatch(line)
        if match and result is None:
            result = (int(match.group(1)), int(match.group(2)))
            continue
        raise BenchError(f"reset test: unparsed line {number}: {line!r}")
    if result is None:
        raise BenchError("reset test: no summary line")
    checked, unknown = result
    if checked < 1 or unknown != listed:
        raise BenchError(f"reset test: {unknown} unknown of {checked} checked, {listed} listed")
    return unknown


# Ring variants

def six_bit_bank(params):
    """Bits 4 and 5 of the band bank carried on binary from bit 3."""
    params["ring_cu4"] = 2 * params["ring_cu3"]
    params["ring_cu5"] = 4 * params["ring_cu3"]


BANKS = {"six_bit": six_bit_bank}


def ring_variant(base, n, band, count, bank=None):
    """Copy of the parameter set whose ring gives band this count at VPRE."""
    params = dict(base)
    if bank is not None:
        if bank not in BANKS:
            raise BenchError(f"unknown band bank {bank!r}")
        BANKS[bank](params)
    present = 64 * paramset.frequency(params, band, params["vpre"]) / (n * params["f_ref"])
    params["ring_f0"] = params["ring_f0"] * count / present
    return params


# Runs

def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    return done


def compile_all(folder):
    bench = ["iverilog", "-g2012", "-I", str(ROOT / "tb" / "models"), "-s", "pll_ctrl_tb",
             "-o", "bench.vvp", *map(str, RTL + MODELS), str(TESTBENCH)]
    reset = ["iverilog", "-g2012", "-s", "pll_ctrl_reset_tb", "-o", "reset.vvp",
             *map(str, RTL), str(RESET_TEST)]
    for command, log in ((bench, "compile_bench.log"), (reset, "compile_reset.log")):
        done = run(command, folder, log)
        if done.returncode != 0:
            raise BenchError(f"compile failed, see {folder / log}:\n{done.stderr[-2000:]}")


def run_case(folder, base, case):
    name, variant, limit_us = case
    params = PARAMS
    if variant:
        params = folder / f"params_{name}.txt"
        bank = f", {variant[3]} band bank" if len(variant) > 3 else ""
        paramset.write_text(params, ring_variant(base, *variant),
                            f"{PARAMS.name} with ring_f0 scaled for case {name}{bank}: "
                            f"band {variant[1]} counts {variant[2]} at N {variant[0]}")
    command = ["vvp", "-N", "bench.vvp", f"+case={name}", f"+params={params}", f"+limit_us={limit_us}"]
    done = run(command, folder, f"case_{name}.log")
    if done.returncode != 0:
        raise BenchError(f"{name}: simulator exit {done.returncode}, see {folder / f'case_{name}.log'}")
    if done.stderr.strip():
        raise BenchError(f"{name}: simulator wrote to stderr: {done.stderr.strip()[:500]}")
    failures, checks = parse_case(done.stdout, name)
    print(f"case {name}: {checks} checks, {failures} failed", flush=True)
    # Echo failures and notes, keeping "=" out of them so that no line reads as a figure
    for line in done.stdout.splitlines():
        if line.startswith(("fail ", "note ")) and not line.endswith(" start"):
            print(f"  {line.replace('=', ':')}", flush=True)
    return failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        base = paramset.read_text(PARAMS)
        print(f"logic bench in {folder}, parameters {PARAMS.relative_to(ROOT)}", flush=True)
        compile_all(folder)
        print("compiled the testbench and the reset test", flush=True)

        done = run(["vvp", "-N", "reset.vvp"], folder, "reset.log")
        if done.returncode != 0 or done.stderr.strip():
            raise BenchError(f"reset test: simulator exit {done.returncode} {done.stderr.strip()[:500]}")
        unknown = parse_reset(done.stdout)
        print(f"reset test: {unknown} unknown output bits", flush=True)

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            failures = list(pool.map(lambda case: run_case(folder, base, case), CASES))
    except (BenchError, paramset.ParamError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {sum(failures)}")
    print(f"cases = {len(failures)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

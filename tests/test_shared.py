# Results shared by the benches of one sign-off run

import threading
import time
from pathlib import Path

import numpy as np
import pytest

import shared

ROOT = Path(__file__).resolve().parents[1]


def run_env(tmp_path, bench="loop", netlist="* The cells of bench loop\nR1 a b 1k\n", temp=25.0, name="tt_025C_1v80"):
    # a run folder laid out as signoff lays it: <run>/spec/<bench>/<point>
    run = tmp_path / "run" / "spec" / bench / name
    run.mkdir(parents=True, exist_ok=True)
    (tmp_path / "header.spice").write_text(".temp 25\n")
    path = tmp_path / f"cells_{bench}.spice"
    path.write_text(netlist)
    return {"header": str(tmp_path / "header.spice"), "netlist": str(path), "dir": run, "temp": temp,
            "vdd": 1.8, "name": name}


def test_made_once_and_taken_by_the_next_bench(tmp_path):
    print("the first bench makes the value; the second reads it and names the first's folder")
    calls = []
    first = run_env(tmp_path, "loop")
    value, made_in = shared.once(first, "fit", lambda: calls.append(1) or {"kr": 1.25, "band": 38})
    assert value == {"kr": 1.25, "band": 38} and made_in == str(first["dir"])
    second = run_env(tmp_path, "model", netlist="* The cells of bench model\nR1 a b 1k\n")
    value, made_in = shared.once(second, "fit", lambda: calls.append(2) or {"kr": 9.0})
    assert value == {"kr": 1.25, "band": 38} and made_in == str(first["dir"])
    assert calls == [1]
    assert shared.place(first, "fit").parent == tmp_path / "run" / "spec" / shared.FOLDER


def test_other_inputs_are_made_apart(tmp_path):
    print("a changed device line, temperature or corner makes its own value; a comment does not")
    base = run_env(tmp_path)
    key = shared.place(base, "fit")
    assert shared.place(run_env(tmp_path, netlist="* another comment\nR1 a b 1k\n"), "fit") == key
    assert shared.place(run_env(tmp_path, netlist="* The cells of bench loop\nR1 a b 2k\n"), "fit") != key
    assert shared.place(run_env(tmp_path, temp=105.0), "fit") != key
    assert shared.place(run_env(tmp_path, name="ss_105C_1v71"), "fit") != key
    assert shared.place(base, "band_search") != key


def test_a_failed_make_leaves_nothing(tmp_path):
    print("a make that raises leaves no value, and the next bench makes it")
    env = run_env(tmp_path)

    def broken():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        shared.once(env, "fit", broken)
    value, _ = shared.once(env, "fit", lambda: [3, 4])
    assert value == [3, 4]


def test_benches_at_once_wait_for_one_make(tmp_path):
    print("two benches asking at once: one makes, the other waits and reads")
    calls, values = [], []

    def slow():
        calls.append(1)
        time.sleep(0.3)
        return 7.5

    envs = [run_env(tmp_path, "loop"), run_env(tmp_path, "leak")]
    threads = [threading.Thread(target=lambda env=env: values.append(shared.once(env, "fit", slow)[0]))
               for env in envs]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert calls == [1] and values == [7.5, 7.5]


def test_numpy_values_come_back_as_numbers(tmp_path):
    print("numpy's scalars are written as plain numbers, an integer staying an integer")
    env = run_env(tmp_path)
    shared.once(env, "search", lambda: {"band": np.int64(38), "kvco": np.float64(-8.1e8)})
    value, _ = shared.once(run_env(tmp_path, "spur_match"), "search", lambda: None)
    assert value == {"band": 38, "kvco": -8.1e8} and isinstance(value["band"], int)


def test_a_missing_netlist_fails(tmp_path):
    print("a missing header or netlist is an error, not an empty digest")
    env = run_env(tmp_path)
    Path(env["netlist"]).unlink()
    with pytest.raises(FileNotFoundError):
        shared.once(env, "fit", lambda: 1)

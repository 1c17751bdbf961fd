# The model fit's reading of the level above the cells

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
from spicerun import BenchError  # noqa: E402


def copy_analog(tmp_path):
    shutil.copytree(ROOT / "analog", tmp_path / "analog")
    return tmp_path


def test_reads_the_pll():
    print("the pll's ports, band bits and instances with their cells' port names")
    top = fit.Top()
    assert "VCTRL" in top.ports
    assert len(top.bands) >= 4
    ring = top.find("ring")[0]
    assert top.node(ring, "OUTP") == "OUTP"
    bias = top.find("bias")[0]
    assert top.node(bias, "VX") == "VX"
    assert len(top.find("pump")) == 2


def test_unknown_port_fails(tmp_path):
    print("a pll port the fit cannot drive stops it")
    root = copy_analog(tmp_path)
    path = root / "analog" / "pll.spice"
    path.write_text(path.read_text().replace("CLK_EN VCTRL", "CLK_EN VCTRL TRIM", 1))
    with pytest.raises(BenchError, match="TRIM"):
        fit.Top(root)


def test_instance_port_count_fails(tmp_path):
    print("an instance with a node too few for its cell stops the fit")
    root = copy_analog(tmp_path)
    path = root / "analog" / "pll.spice"
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XHOLD "))
    path.write_text(text.replace(line, line.replace(" VSSA hold", " hold")))
    with pytest.raises(BenchError, match="XHOLD"):
        fit.Top(root)


def test_missing_cell_fails(tmp_path):
    print("an instance of a cell with no file stops the fit")
    root = copy_analog(tmp_path)
    (root / "analog" / "hold.spice").unlink()
    with pytest.raises(FileNotFoundError):
        fit.Top(root)


def test_ring_deck_runs_every_code_once():
    print("the ring deck runs every code once, the sweep band last with the VX step")
    bits = 6
    codes = fit.ring_order(bits, 8)
    assert sorted(codes) == sorted(fit.band_codes(bits)) and codes[-1] == 8
    env = {"header": "header.spice", "netlist": "netlist.spice", "temp": 25.0, "vdd": 1.8}
    text = fit.ring_deck(env, fit.Top(), 8)
    runs = text.split("\ntran ")[1:]
    assert len(runs) == len(codes)
    assert all("alter vvxen dc=0" in text.split("\ntran ")[number] for number in range(len(codes) - 1))
    assert "alter vvxen dc=1" in text.split("\ntran ")[-2]
    assert "wrdata vx_step.txt ring" in runs[-1] and "wrdata band_63.txt ring" in text
    assert runs[0].startswith(f"10p {fit.BAND_STOP:.4e} ") and runs[-1].startswith(f"10p {fit.VX_STEP_STOP:.4e} ")
    assert f"10p {fit.SLOW_STOP:.4e} " in text.split("wrdata band_63.txt")[0].split("\ntran ")[-1]


def test_ring_parts_split_every_code_once():
    print("the three ring decks hold every code once, band 0 first in the first, the VX step's run alone "
          "in the last, and only the first writes VPRE")
    bits = 6
    parts = fit.ring_parts(bits, 8)
    assert len(parts) == 3 and sorted(sum(parts, [])) == sorted(fit.band_codes(bits))
    assert parts[0][0] == 0 and parts[2] == [8]
    env = {"header": "header.spice", "netlist": "netlist.spice", "temp": 25.0, "vdd": 1.8}
    texts = [fit.ring_deck(env, fit.Top(), 8, codes) for codes in parts]
    assert "values.txt" in texts[0] and not any("values.txt" in text for text in texts[1:])
    for codes, text in zip(parts, texts):
        assert len(text.split("\ntran ")) - 1 == len(codes)
    assert "wrdata vx_step.txt ring" in texts[2] and "alter vvxen dc=1" in texts[2]
    assert not any("alter vvxen dc=1" in text for text in texts[:2])


def test_ring_deck_keeps_the_loop_cells():
    print("the ring deck keeps the PFD, both pumps and the hold cell, and leaves VCTRL to the preset")
    env = {"header": "header.spice", "netlist": "netlist.spice", "temp": 25.0, "vdd": 1.8}
    top = fit.Top()
    text = fit.ring_deck(env, top, 8)
    lines = text.splitlines()
    for name in top.find("pump") + top.find("pfd") + top.find("hold"):
        assert any(line.startswith(name + " ") for line in lines)
    assert not any(line.startswith(top.find("counter")[0] + " ") for line in lines)
    assert "VPRESET PRESET 0 {vdd}" in lines
    assert not any(line.startswith(".ic") for line in lines)
    assert not any(line.split()[0].upper() in ("VOFF", "EVPRE") for line in lines if line.strip())
    assert f"BVX 0 VX I={fit.VX_STEP_CURRENT:.4g}*v(vxs)*v(vxen)" in lines
    # VPRE is read after the first run, which has made the vector's plot
    assert lines.index("let vpre_value = 0") < lines.index("let vpre_value = v(VPRE)[0]")
    assert lines.index("wrdata band_0.txt ring") < lines.index("let vpre_value = v(VPRE)[0]")


def test_sweep_decks_start_each_point_on_c1():
    print("the sweep starts C1 at each point through .ic and holds no VCTRL source; the VPRE point "
          "runs with the dividers, or every point in one deck without them")
    env = {"header": "header.spice", "netlist": "netlist.spice", "temp": 25.0, "vdd": 1.8}
    top = fit.Top()
    assert fit.SWEEP[0] == 0.0
    jobs = fit.sweep_jobs(env, top, 8, "fit")
    assert [Path(folder).name for _, folder in jobs] == ["sweep", "sweep2", "start"]
    counter = top.find("counter")[0]
    for text, folder in jobs:
        lines = text.splitlines()
        for name in top.find("pump") + top.find("pfd") + top.find("hold") + top.find("bias"):
            assert any(line.startswith(name + " ") for line in lines)
        assert ".ic v(VCTRL)={vstart}" in lines
        assert not any(line.split()[0].upper().startswith(("VOFF", "EVPRE", "VVCTRL")) for line in lines if line.strip())
        with_dividers = any(line.startswith(counter + " ") for line in lines)
        assert with_dividers == (Path(folder).name == "start")
    for index in range(len(fit.SWEEP)):
        path = fit.sweep_file("fit", index, True)
        text = next(text for text, folder in jobs if Path(folder) == path.parent)
        assert text.count(f"wrdata sweep_{index}.txt") == 1
        assert sum(text.count(f"wrdata sweep_{index}.txt") for text, _ in jobs) == 1
    assert sum(text.count("alterparam vstart") for text, _ in jobs) == len(fit.SWEEP)
    cold = fit.sweep_jobs(env, top, 8, "fit", start=False)
    assert len(cold) == 1 and Path(cold[0][1]).name == "sweep"
    assert not any(line.startswith(counter + " ") for line in cold[0][0].splitlines())
    assert cold[0][0].count("alterparam vstart") == len(fit.SWEEP)
    assert fit.sweep_file("fit", 0, False).parent.name == "sweep"


def ring_file(path, freq, stop, step=5e-12):
    times = np.arange(0, stop, step)
    rows = "\n".join(f" {t:.12e} {value:.12e}" for t, value in zip(times, np.sin(2 * np.pi * freq * times)))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" time ring\n" + rows + "\n")


def ring_runs(folder, freqs, bits, cut=None):
    for code, freq in freqs.items():
        name = "vx_step.txt" if code == 8 else f"band_{code}.txt"
        stop = fit.VX_STEP_STOP if code == 8 else fit.band_stop(code, bits)
        if code == cut:
            stop = fit.BAND_SETTLE + 0.5 / freq
        ring_file(Path(folder) / name, freq, stop)


def test_ring_analysis_reads_each_code(tmp_path):
    print("each code's run gives its own frequency, and the loads and exponent follow")
    bits = 6
    loads = [0.04, 0.1, 0.22, 0.46, 0.93, 1.9]
    exponent = 1.4
    freqs = {code: 2.3e9 / (1 + sum(load for bit, load in enumerate(loads) if (code >> bit) & 1)) ** exponent
             for code in fit.band_codes(bits)}
    ring_runs(tmp_path, freqs, bits)
    ring = fit.analyse_ring(tmp_path, bits, 8)
    for code, value in freqs.items():
        assert ring["freqs"][code] == pytest.approx(value, rel=1e-4)
    assert ring["exponent"] == pytest.approx(exponent, rel=1e-3)
    assert ring["loads"] == pytest.approx(loads, rel=1e-3)
    assert ring["step_times"][0] > fit.BAND_SETTLE


def test_ring_analysis_reads_every_deck_folder(tmp_path):
    print("the runs of the ring decks are read from their folders, as from one")
    bits = 6
    loads = [0.04, 0.1, 0.22, 0.46, 0.93, 1.9]
    freqs = {code: 2.3e9 / (1 + sum(load for bit, load in enumerate(loads) if (code >> bit) & 1)) ** 1.4
             for code in fit.band_codes(bits)}
    parts = fit.ring_parts(bits, 8)
    for number, codes in enumerate(parts):
        ring_runs(tmp_path / f"deck{number}", {code: freqs[code] for code in codes}, bits)
    ring = fit.analyse_ring([tmp_path / f"deck{number}" for number in range(len(parts))], bits, 8)
    assert ring["loads"] == pytest.approx(loads, rel=1e-3)
    with pytest.raises(FileNotFoundError):
        fit.analyse_ring([tmp_path / "deck0"], bits, 8)


def test_ring_analysis_needs_every_run(tmp_path):
    print("a code's run cut short fails, and a missing run fails")
    bits = 6
    freqs = {code: 2e9 / (1 + 0.1 * code) for code in fit.band_codes(bits)}
    ring_runs(tmp_path / "short", freqs, bits, cut=32)
    with pytest.raises(fit.fm.FitError):
        fit.analyse_ring(tmp_path / "short", bits, 8)
    ring_runs(tmp_path / "missing", freqs, bits)
    (tmp_path / "missing" / "band_4.txt").unlink()
    with pytest.raises(FileNotFoundError):
        fit.analyse_ring(tmp_path / "missing", bits, 8)


def test_blocks_deck_sweeps_the_pump_states():
    print("the block deck reads the pumps off, with UP and with DN from one DC sweep at each M, "
          "with the complements following UP and DN")
    env = {"header": "header.spice", "netlist": "netlist.spice", "temp": 25.0, "vdd": 1.8}
    top = fit.Top()
    text = fit.blocks_deck(env, top)
    lines = text.splitlines()
    assert "EUPB UPB 0 VDDA UP 1" in lines and "EDNB DNB 0 VDDA DN 1" in lines
    assert text.count("\ndc vup 0 1.8 1.8 vdn 0 1.8 1.8") == len(fit.SEGMENT_RANGE)
    for segments in fit.SEGMENT_RANGE:
        for state, index in (("off", 0), ("up", 1), ("dn", 2)):
            echo = f"echo \"int_{state}_{segments} = $&int_value\" >> values.txt"
            assert lines[lines.index(echo) - 3] == f"let int_value = i(vaint)[{index}]"

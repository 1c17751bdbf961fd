# The model fit's reading of the level above the cells

import shutil
import sys
from pathlib import Path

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


def test_ring_decks_split_the_codes():
    print("the ring decks run every code once but the sweep band, which the VX step deck runs")
    top = fit.Top()
    parts = fit.ring_parts(top, 8)
    codes = [code for part in parts for code in part]
    assert sorted(codes) == sorted(set(fit.band_codes(len(top.bands))) - {8})
    assert fit.band_codes_measured(parts, 8) == sorted(fit.band_codes(len(top.bands)))


def test_ring_deck_keeps_the_loop_cells():
    print("the ring runs keep the PFD, both pumps and the hold cell, and leave VCTRL to the preset")
    env = {"header": "header.spice", "netlist": "netlist.spice", "temp": 25.0, "vdd": 1.8}
    top = fit.Top()
    text = fit.ring_deck(env, top, [0, 1, 63], 8)
    for name in top.find("pump") + top.find("pfd") + top.find("hold"):
        assert any(line.startswith(name + " ") for line in text.splitlines())
    assert "VPRESET PRESET 0 {vdd}" in text
    assert not any(line.split()[0].upper() in ("VOFF", "EVPRE") for line in text.splitlines() if line.strip())
    assert text.count("\ntran ") == 4 and "wrdata vx_step.txt" in text
    assert "wrdata vx_step.txt" not in fit.ring_deck(env, top, [0, 1])


def test_sweep_deck_starts_each_point_on_c1():
    print("the sweep keeps the loop's cells, starts C1 at each point through .ic, and holds no VCTRL source")
    env = {"header": "header.spice", "netlist": "netlist.spice", "temp": 25.0, "vdd": 1.8}
    top = fit.Top()
    jobs = fit.sweep_jobs(env, top, 8, "sweep")
    assert sorted(index for part in fit.SWEEP_PARTS for index in part) == list(range(len(fit.SWEEP)))
    assert fit.SWEEP[fit.SWEEP_PARTS[0][0]] == 0.0
    for number, (text, folder) in enumerate(jobs):
        lines = text.splitlines()
        for name in top.find("pump") + top.find("pfd") + top.find("hold") + top.find("bias"):
            assert any(line.startswith(name + " ") for line in lines)
        assert ".ic v(VCTRL)={vstart}" in lines
        assert not any(line.split()[0].upper().startswith(("VOFF", "EVPRE", "VVCTRL")) for line in lines if line.strip())
        assert text.count("alterparam vstart") == len(fit.SWEEP_PARTS[number])
        with_dividers = any(line.startswith(top.find("counter")[0] + " ") for line in lines)
        assert with_dividers == (number == 0)
    cold = fit.sweep_jobs(env, top, 8, "sweep", start=False)
    assert not any(line.startswith(top.find("counter")[0] + " ") for line in cold[0][0].splitlines())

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


def test_sweep_windows_end_each_plateau():
    print("each tuning window is the last part of its plateau")
    windows = fit.sweep_windows()
    assert len(windows) == len(fit.SWEEP)
    assert windows[0][2] == pytest.approx(fit.SWEEP[0][1])
    assert windows[1][2] - windows[0][2] == pytest.approx(fit.SWEEP[1][1])
    for offset, start, end in windows:
        assert end - start == pytest.approx(fit.SWEEP_WINDOW)

#!/usr/bin/env python3
# Tuning curves of every band at the three corners

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89"]


def load(folder, corner):
    path = folder / corner / "sweep.json"
    if not path.is_file():
        raise FileNotFoundError(f"no oscillator sweep at {path}; run the osc bench at {corner} first")
    record = json.loads(path.read_text())
    temp = record["temp"]
    vpre = record["vpre"][str(float(temp))] if str(float(temp)) in record["vpre"] else record["vpre"][str(temp)]
    curves = {}
    for point_temp, band, vctrl, freq in record["points"]:
        if point_temp != temp:
            continue
        volts = vpre if vctrl == "vpre" else float(vctrl)
        curves.setdefault(band, []).append((volts, freq / 1e6))
    return record, vpre, curves


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/arihold/spec/osc"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).with_suffix(".png")
    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        print(f"tuning_curves: reading {corner}", flush=True)
        record, vpre, curves = load(folder, corner)
        colours = plt.get_cmap("viridis")
        last = max(curves)
        for band, points in sorted(curves.items()):
            points.sort()
            volts = [v for v, _ in points]
            freqs = [f for _, f in points]
            dense = len(points) > 3
            axis.plot(volts, freqs, color=colours(band / last), lw=1.4 if dense else 0.5,
                      marker="o" if dense else None, ms=2.5)
        low, high = record["window"]
        axis.axvspan(low, high, color="0.92", zorder=0)
        axis.axvline(vpre, color="0.4", ls="--", lw=0.8)
        for target in (400, 800):
            axis.axhline(target, color="tab:red", lw=0.8)
        axis.set_yscale("log")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("VCTRL (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("frequency (MHz)", fontsize=8)
    figure.suptitle("Ring tuning curves, bands 0 (top) to 63, shaded control window, VPRE dashed "
                    "(schematic, osc bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=72)
    print(f"tuning_curves: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# pll_ctrl layout picture from a flow run
# usage: doc/plots/pll_ctrl_layout.py [WORK_FOLDER] [OUTPUT]
# WORK_FOLDER is the flow's work folder, build/flow by default, or the bench's
# run folder under signoff sim. The picture is OpenROAD's own final image of
# the routed block, made by the flow's finish step.

import sys
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parents[2]
WIDTH = 800
COLOURS = 64


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "flow"
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).with_suffix(".png")
    source = work / "reports" / "sky130hd" / "pll_ctrl" / "base" / "final_all.webp.png"
    if not source.is_file():
        sys.exit(f"pll_ctrl_layout: no final image at {source}")

    # Scale to a page width and save with a small palette
    picture = Image.open(source).convert("RGB")
    height = round(picture.height * WIDTH / picture.width)
    picture = picture.resize((WIDTH, height), Image.LANCZOS)
    picture.quantize(COLOURS).save(output, optimize=True)
    print(f"pll_ctrl_layout: {source} -> {output} ({WIDTH} x {height})")


if __name__ == "__main__":
    main()

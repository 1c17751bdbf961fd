#!/usr/bin/env python3
# Pump mismatch from the pump bench log

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllmeasure as pm  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pump_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        points = pm.pump_points((Path(folder) / "run.log").read_text(errors="replace"))
        print(f"mismatch_pct = {pm.pump_mismatch_pct(points):.3f}")
    except (pm.MeasureError, FileNotFoundError) as error:
        print(f"pump_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

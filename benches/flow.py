#!/usr/bin/env python3
# pll_ctrl flow bench: the OpenROAD flow and its slacks

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flowreport  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"

# A guard for a run by hand; under signoff the bench's minutes stop it first
LIMIT_S = 3 * 3600

# CI runs the ngspice benches on the other cores of its eight
DEFAULT_CORES = 3


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"

    # Take the core count from FLOW_CORES
    cores = os.environ.get("FLOW_CORES", str(DEFAULT_CORES))
    if not cores.isdigit() or int(cores) < 1:
        print(f"flow: FLOW_CORES={cores!r} is not a count of cores", file=sys.stderr)
        return 1

    # Run the flow
    print(f"flow bench: running {SCRIPT.relative_to(ROOT)} in {work} on {cores} cores, log {log}",
          flush=True)
    start = time.monotonic()
    environment = dict(os.environ, SIGNOFF_DIR=str(work), FLOW_CORES=cores)
    try:
        with open(log, "w") as stream:
            done = subprocess.run([str(SCRIPT)], cwd=ROOT, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=LIMIT_S)
    except subprocess.TimeoutExpired:
        print(f"flow: no result within {LIMIT_S} s, see {log}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"flow: cannot run {SCRIPT}: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        print(f"flow: the flow stopped with exit code {done.returncode} after {minutes:.1f} min, "
              f"see {log}", file=sys.stderr)
        return 1
    print(f"flow bench: the flow finished in {minutes:.1f} min", flush=True)

    # Read its reports
    try:
        result = flowreport.read_run(work)
    except flowreport.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow bench: {result.routing} routing violations, {result.antenna} antenna nets", flush=True)
    for corner in flowreport.CORNERS:
        print(f"flow bench: {corner} corner, setup slack {result.slacks[(corner, 'setup')]:.3f} ns, "
              f"hold slack {result.slacks[(corner, 'hold')]:.3f} ns", flush=True)

    print(f"violations = {result.violations}")
    print(f"setup_slack_ns = {result.worst('setup'):.4f}")
    print(f"hold_slack_ns = {result.worst('hold'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

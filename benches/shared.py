# Results that several benches of one sign-off run need at the same corner, made once
#
# The model fit is needed by the loop, model and leak benches, and the band search by the loop
# and spur_match benches. signoff gives each bench and corner a folder of its own under one
# folder of the run (<run>/spec/<bench>/<point>); a shared result is kept beside them, in
# <run>/spec/_shared, so it lasts as long as that run's folder. The first bench to ask makes
# it, in its own run folder, while the others wait on a file lock; a bench that fails to make
# it leaves nothing behind, and the next one to ask makes it anew.
#
# A result is filed under its name and a digest of all that it is made from: the corner's
# header, the cells' netlist (its comment lines, which name the bench, left out), the level
# above the cells, the temperature and supply, and the bench and model code.

import fcntl
import hashlib
import json
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = "_shared"


def netlist_text(path):
    # the netlist without its comment lines
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def digest(env, root=ROOT):
    sha = hashlib.sha256()
    parts = [("header", Path(env["header"]).read_text()), ("netlist", netlist_text(env["netlist"])),
             ("top", (root / "analog" / "pll.spice").read_text()),
             ("conditions", f"{env['temp']!r} {env['vdd']!r}")]
    for path in sorted((root / "benches").glob("*.py")) + sorted((root / "model").glob("*.py")):
        parts.append((str(path.relative_to(root)), path.read_text()))
    for name, text in parts:
        sha.update(name.encode() + b"\0" + text.encode() + b"\0")
    return sha.hexdigest()


def place(env, name):
    # <run>/spec/_shared/<name>-<corner>-<digest>
    return Path(env["dir"]).parent.parent / FOLDER / f"{name}-{env['name']}-{digest(env)[:16]}"


def plain(value):
    # numpy's scalars as Python's
    if hasattr(value, "item"):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not a JSON value")


def once(env, name, make, tag=None):
    """make() -> a JSON value, run once for the sign-off run and corner; the others read it.

    Returns (value, made_in): made_in is the run folder of the bench that made it.
    """
    tag = tag or name
    where = place(env, name)
    where.mkdir(parents=True, exist_ok=True)
    result = where / "result.json"
    with open(where / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            record = json.loads(result.read_text())
            print(f"{tag}: {name} taken from the run in {record['made_in']}", flush=True)
            return record["value"], record["made_in"]
        value = make()
        record = {"made_in": str(env["dir"]), "value": value}
        partial = where / "result.json.part"
        partial.write_text(json.dumps(record, default=plain))
        os.replace(partial, result)
        return value, record["made_in"]

# Icarus runs of the SystemVerilog loop models

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "tb" / "models"
MODEL_FILES = ["pump_model.sv", "filter_model.sv", "bias_model.sv", "ring_model.sv", "arihold_model.sv"]


class SimError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimError(f"{name} is not installed")
    return path


def compile_bench(sources, folder, top=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "sim.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(MODELS), "-o", str(output)]
    if top:
        command += ["-s", top]
    command += [str(MODELS / name) for name in MODEL_FILES] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimError("iverilog failed:\n" + result.stdout + result.stderr)
    return output


def run(program, params_path, plusargs=(), timeout=600):
    command = [tool("vvp"), "-n", str(program), f"+params={params_path}"] + [f"+{arg}" for arg in plusargs]
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise SimError(f"vvp failed (exit {result.returncode}):\n" + "\n".join(text.splitlines()[-15:]))
    return text


def step_response(params_path, folder, band, m, vctrl, step, settle, cycles):
    # phase error at each REF edge from the one that carries the step
    program = compile_bench([MODELS / "step_bench.sv"], folder, top="step_bench")
    text = run(program, params_path, [f"band={band}", f"divm={m - 4}", f"vctrl={vctrl:.6f}",
                                      f"step_ns={step * 1e9:.6f}", f"settle={settle}", f"cycles={cycles}"])
    rows = edge_table(text, cycles)
    return {"before": rows[0][1], "errors": [row[1] for row in rows[1:]],
            "vctrl": [row[2] for row in rows[1:]], "f_vco": [row[3] for row in rows[1:]]}


def edge_table(text, cycles):
    # the step bench's rows: the edge before the step, then one a recorded cycle
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "edge":
            try:
                rows.append([float(value) for value in fields[1:]])
            except ValueError:
                raise SimError(f"unparsed step bench row {line!r}") from None
            if len(rows[-1]) != 4:
                raise SimError(f"step bench row {line!r} has {len(rows[-1])} values, not 4")
    if len(rows) != cycles + 1:
        raise SimError(f"step bench reported {len(rows)} edges, expected {cycles + 1}")
    return rows


def edge_rows(text, cycles):
    # the phase error (s) at each recorded REF edge after the step
    return [row[1] for row in edge_table(text, cycles)[1:]]

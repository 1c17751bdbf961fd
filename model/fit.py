#!/usr/bin/env python3
# Loop model fit from block runs at one corner

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fitmeasure as fm  # noqa: E402
import loop  # noqa: E402
import paramset  # noqa: E402
import pllmeasure as pm  # noqa: E402
import shared  # noqa: E402
from spicerun import BenchError, corner, finish, preamble, printed, start_ngspice  # noqa: E402

F_REF = 50e6
MAX_STEP = 25e-12
BAND_SETTLE = 25e-9
BAND_STOP = 35e-9
# the slowest codes get a longer window, for enough periods
SLOW_STOP = 45e-9
# the VX step comes after the band window of its run
VX_STEP_AT = BAND_STOP + 1e-9
VX_STEP_CURRENT = 5e-6
# the pole is fitted over the first part of the step; the VCB follower's slower recovery is left out
BIAS_SPAN = 20e-9
VX_STEP_STOP = VX_STEP_AT + BIAS_SPAN + 3e-9
# VCTRL about VPRE, one run each from its own operating point, since VBP follows a step of VCTRL
# on C1 for well over 50 ns; the first run, at VPRE, also times the first FB edge
SWEEP = [0.0, 0.07, 0.14, -0.07, -0.14]
SWEEP_STOP = 35e-9
SWEEP_SPREAD = 0.15
START_STOP = 40e-9
# Two REF pulses clock START in low before it rises, as in the loop, where REF runs through
# standby; without them the counter releases from its operating point two VCO periods late
REF_PULSES = [0.2e-9, 1.0e-9]
REF_WIDTH = 0.4e-9
START_RISE = 1.6e-9
RELEASE = 2.2e-9
# The ring runs are split over three decks and the sweep over two, and the block and start
# decks run beside them; six at a time lets the fit use idle cores, and a loaded machine
# shares them out anyway
SLOTS = 6
# with the start run, the sweep points from this index on run in a second deck
SWEEP_SECOND = 3
FIT_DIVM = 4
# the pumps, R and C2 are measured at the ends of M and fitted as units in between
SEGMENT_RANGE = (4, 8)
PD_FALL = 100e-9
PD_STOP = 1.5e-6
HOLD_RISE = 5e-9
PFD_CYCLE = 2.5e-9
PFD_LAGS = [0.10e-9 + 0.04e-9 * k for k in range(9)]
SETTLE_TOLERANCE = 2e-3
INPUT_PORTS = {"VDDA": "{vdd}", "VSSA": "0", "REF": "0", "WIDE_CLR": "0", "PUMP_EN": "0", "HOLD": "0",
               "PRESET": "0", "PD": "0", "START": "0", "CLK_EN": "{vdd}"}
OUTPUT_PORTS = {"CLKOUT", "FB", "WIDE", "VCTRL"}


# Netlist of the level above the cells

def joined_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    for line in joined_lines(path):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return [field.upper() for field in fields[2:]]
    raise BenchError(f"no subcircuit {name} in {path}")


class Top:
    # the pll subcircuit's ports and instances, each instance's nodes named by its cell's ports
    def __init__(self, root=ROOT):
        path = root / "analog" / "pll.spice"
        self.ports = subckt_ports(path, "pll")
        self.instances = {}
        inside = False
        for line in joined_lines(path):
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = fields[1].lower() == "pll"
            elif fields[0].lower() == ".ends":
                inside = False
            elif inside and fields[0][0] in "xX":
                cell = fields[-1].lower()
                cell_ports = subckt_ports(root / "analog" / f"{cell}.spice", cell)
                nodes = [node.upper() for node in fields[1:-1]]
                if len(nodes) != len(cell_ports):
                    raise BenchError(f"{fields[0]} has {len(nodes)} nodes, {cell} has {len(cell_ports)} ports")
                self.instances[fields[0].upper()] = {"cell": cell, "nodes": dict(zip(cell_ports, nodes)),
                                                     "order": cell_ports}
        self.bands = sorted(port for port in self.ports if port.startswith("BAND"))
        self.divm = sorted(port for port in self.ports if port.startswith("DIVM"))
        unknown = [port for port in self.ports if port not in INPUT_PORTS and port not in OUTPUT_PORTS
                   and port not in self.bands and port not in self.divm]
        if unknown:
            raise BenchError(f"the fit does not know how to drive the pll ports {', '.join(unknown)}")
        if len(self.divm) != 3:
            raise BenchError(f"the pll has {len(self.divm)} DIVM bits, not 3")

    def find(self, cell):
        names = [name for name, item in self.instances.items() if item["cell"] == cell]
        if not names:
            raise BenchError(f"the pll has no {cell} instance")
        return names

    def node(self, name, port):
        return self.instances[name]["nodes"][port]

    def line(self, name, rename=None):
        item = self.instances[name]
        nodes = [(rename or {}).get(port, item["nodes"][port]) for port in item["order"]]
        return f"{name} {' '.join(nodes)} {item['cell']}"

    def lines(self, skip, rename=None):
        return [self.line(name, (rename or {}).get(name)) for name in self.instances if name not in skip]

    def port_sources(self, band, divm, overrides=None):
        overrides = overrides or {}
        lines = []
        for port in self.ports:
            if port in OUTPUT_PORTS:
                continue
            if port in overrides:
                value = overrides[port]
            elif port in self.bands:
                value = "{vdd}" if (band >> int(port[4:])) & 1 else "0"
            elif port in self.divm:
                value = "{vdd}" if (divm >> int(port[4:])) & 1 else "0"
            else:
                value = INPUT_PORTS[port]
            if value is not None:
                lines.append(f"V{port} {port} 0 {value}")
        return lines


def control_head():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]


# Ring runs: band factors at VPRE and the bias generator's step response

def skip_for_ring(top, keep_dividers):
    # The ring runs keep the PFD, both pumps and the hold cell, idle as in the loop, since the
    # pumps' idle current and the follower's load set VX and VCB; only the dividers can go.
    if keep_dividers:
        return set()
    return set(top.find("counter")) | set(top.find("div2"))


def band_codes(bits):
    # band 0, each bit alone for its load, and all bits for the exponent
    return [0] + [1 << bit for bit in range(bits)] + [(1 << bits) - 1]


def band_stop(code, bits):
    return SLOW_STOP if code >> (bits - 1) else BAND_STOP


def ring_order(bits, sweep_band):
    # the codes of the ring deck, the sweep band's own run (the VX step's) last
    return [code for code in band_codes(bits) if code != sweep_band] + [sweep_band]


def ring_parts(bits, sweep_band):
    # the ring runs in three decks of similar length: the sweep band's run with the VX step,
    # the longest, alone, and the other codes taken in turn by two decks; the first deck starts
    # with band 0, whose operating point gives VPRE
    order = [code for code in ring_order(bits, sweep_band) if code != sweep_band]
    return [order[0::2], order[1::2], [sweep_band]]


def ring_deck(env, top, sweep_band, codes=None):
    # PRESET high ties VCTRL on C1 to VPRE, as in the band search, and each run starts from its
    # own operating point there. The VX step is enabled for the sweep band's run alone, and
    # comes after its band window. codes (default: all of ring_order) are the runs of this
    # deck; the deck whose first code is band 0 writes VPRE.
    vdd = env["vdd"]
    bits = len(top.bands)
    ring = top.find("ring")[0]
    run = top.node(ring, "RUN")
    outp, outn = top.node(ring, "OUTP"), top.node(ring, "OUTN")
    bias = top.find("bias")[0]
    vx = top.node(bias, "VX")
    lines = [preamble("model fit ring runs", env, top=False)]
    lines += top.port_sources(0, FIT_DIVM, {"PRESET": "{vdd}", "REF": None})
    lines += ["VREFS refs 0 0", "RREF refs REF 200", "VFBS fbs 0 0", "RFB fbs FB 200",
              f"VRUN {run} 0 pwl(0 0 1n 0 1.1n {{vdd}})",
              f"VVXS vxs 0 pwl(0 0 {VX_STEP_AT:.4e} 0 {VX_STEP_AT + 0.1e-9:.4e} 1)", "VVXEN vxen 0 0",
              f"BVX 0 {vx} I={VX_STEP_CURRENT:.4g}*v(vxs)*v(vxen)",
              "CLOAD CLKOUT 0 200f"]
    lines += top.lines(skip_for_ring(top, keep_dividers=False))
    lines += control_head()
    # VPRE comes from the first run's operating point; the vector is made first, in the
    # constant plot, because one made after a run is lost with it
    lines += ["let vpre_value = 0"]
    codes = ring_order(bits, sweep_band) if codes is None else list(codes)
    for number, code in enumerate(codes):
        step = code == sweep_band
        lines += [f"alter v{port.lower()} dc={vdd if (code >> int(port[4:])) & 1 else 0}" for port in top.bands]
        lines += [f"alter vvxen dc={1 if step else 0}",
                  f"tran 10p {VX_STEP_STOP if step else band_stop(code, bits):.4e} 0 {MAX_STEP:.4g}",
                  f"let ring = v({outp}) - v({outn})",
                  f"wrdata {'vx_step' if step else f'band_{code}'}.txt ring"]
        if number == 0 and code == 0:
            lines += ["let vpre_value = v(VPRE)[0]", "echo \"vpre = $&vpre_value\" > values.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_probe(top, pfd):
    # a second PFD, run once with FB lagging REF and then REF lagging FB by PFD_LAGS; WIDE is
    # cleared between cases
    cycles = [(lag, sign) for sign in (1, -1) for lag in PFD_LAGS]
    ref, fb, clear = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    for index, (lag, sign) in enumerate(cycles):
        start = index * PFD_CYCLE + 0.5e-9
        t_ref = start + (0 if sign > 0 else lag)
        t_fb = start + (lag if sign > 0 else 0)
        for points, at in ((ref, t_ref), (fb, t_fb)):
            points += [(at, 0), (at + 50e-12, 1), (at + 0.8e-9, 1), (at + 0.85e-9, 0)]
        clear_at = index * PFD_CYCLE + 2.0e-9
        clear += [(clear_at, 0), (clear_at + 50e-12, 1), (clear_at + 0.3e-9, 1), (clear_at + 0.35e-9, 0)]

    def pwl(points):
        return " ".join(f"{t:.5e} {'{vdd}' if v else 0}" for t, v in points)
    item = top.instances[pfd]
    rename = {"REF": "tref", "FB": "tfb", "PUMP_EN": "VDDA", "WIDE_CLR": "tclr", "UP": "tup", "UPB": "tupb",
              "DN": "tdn", "DNB": "tdnb", "WIDE": "twide"}
    nodes = [rename.get(port, item["nodes"][port]) for port in item["order"]]
    return [
        f"VTREF trefs 0 pwl({pwl(ref)})", "RTREF trefs tref 200",
        f"VTFB tfbs 0 pwl({pwl(fb)})", "RTFB tfbs tfb 200",
        f"VTCLR tclrs 0 pwl({pwl(clear)})", "RTCLR tclrs tclr 500",
        f"XPFDPROBE {' '.join(nodes)} {item['cell']}",
        "* the pump switches' gates",
        "CTUP tup 0 5f", "CTUPB tupb 0 5f", "CTDN tdn 0 5f", "CTDNB tdnb 0 5f",
    ], cycles


# Tuning sweep: one band at VCTRL points about VPRE, each run from its own operating point

def sweep_deck(env, top, sweep_band, indices, dividers=False):
    # Every cell but the dividers is in place as in the loop, with the pumps idle and the hold
    # switch closed; VCTRL on C1 starts at each point through .ic, so the bias starts settled
    # there. With dividers the ring starts on a REF edge as in the loop (START low at the
    # operating point holds RUN low), and the run also gives the first FB edge.
    ring = top.find("ring")[0]
    run = top.node(ring, "RUN")
    outp, outn = top.node(ring, "OUTP"), top.node(ring, "OUTN")
    lines = [preamble("model fit tuning sweep", env, top=False)]
    lines += [".param vstart=0.7"]
    if dividers:
        lines += top.port_sources(sweep_band, FIT_DIVM, {"START": None, "REF": None})
        lines += [f"VSTARTS starts 0 pwl(0 0 {START_RISE:.4e} 0 {START_RISE + 0.1e-9:.4e} {{vdd}})",
                  "RSTART starts START 500",
                  f"VREFS refs 0 pwl({reference_pwl()})", "RREF refs REF 200",
                  "CFB FB 0 20f"]
        lines += top.lines(set())
        lines += buffers_enabled(top, env["vdd"])
    else:
        lines += top.port_sources(sweep_band, FIT_DIVM, {"REF": None})
        lines += ["VREFS refs 0 0", "RREF refs REF 200", "VFBS fbs 0 0", "RFB fbs FB 200",
                  f"VRUN {run} 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 0.1e-9:.4e} {{vdd}})"]
        lines += top.lines(skip_for_ring(top, keep_dividers=False))
    lines += ["CLOAD CLKOUT 0 200f", ".ic v(VCTRL)={vstart}"]
    lines += control_head()
    # the operating point gives VPRE, which does not depend on VCTRL; vectors that the runs
    # update are made first, in the constant plot, because one made after a run is lost with it
    lines += ["let vpre_value = 0", "let vtest = 0", "op", "let vpre_value = v(VPRE)",
              "echo \"vpre = $&vpre_value\" > values.txt"]
    for index in indices:
        lines += [f"let vtest = vpre_value + ({SWEEP[index]})",
                  "alterparam vstart=$&vtest",
                  "reset",
                  f"tran 10p {START_STOP if dividers else SWEEP_STOP:.4e} 0 {MAX_STEP:.4g}",
                  f"let ring = v({outp}) - v({outn})",
                  f"wrdata sweep_{index}.txt ring v(FB) v(VCTRL)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffers_enabled(top, vdd):
    # Both output buffers start enabled, as in lock and in the loop bench's runs: left to the
    # operating point, the divider's buffer can power up disabled and take the ring's first edges.
    lines = []
    for name in top.find("outbuf"):
        for node, high in (("f1m", True), ("f1mb", False), ("f1s", False), ("en1", True),
                           ("f2m", True), ("f2mb", False), ("f2s", False), ("en2", True)):
            lines.append(f".ic v({name.lower()}.{node})={vdd if high else 0}")
    return lines


def reference_pwl():
    points = [(0.0, "0")]
    for rise in REF_PULSES:
        points += [(rise, "0"), (rise + 0.05e-9, "{vdd}"), (rise + REF_WIDTH, "{vdd}"), (rise + REF_WIDTH + 0.05e-9, "0")]
    points += [(RELEASE, "0"), (RELEASE + 0.1e-9, "{vdd}")]
    return " ".join(f"{t:.4e} {value}" for t, value in points)


def sweep_jobs(env, top, sweep_band, folder, start=True):
    # With start, the point at VPRE runs with the dividers for the start delay and the others in
    # a deck of their own; without, every point runs in one deck.
    folder = Path(folder)
    if not start:
        return [(sweep_deck(env, top, sweep_band, range(len(SWEEP))), folder / "sweep")]
    return [(sweep_deck(env, top, sweep_band, range(1, SWEEP_SECOND)), folder / "sweep"),
            (sweep_deck(env, top, sweep_band, range(SWEEP_SECOND, len(SWEEP))), folder / "sweep2"),
            (sweep_deck(env, top, sweep_band, [0], dividers=True), folder / "start")]


def sweep_band_of(bits):
    return 1 << max(bits - 3, 0)


def sweep_file(folder, index, start):
    # the point's file in its deck's folder (sweep_jobs)
    if not start:
        deck = "sweep"
    elif index == 0:
        deck = "start"
    else:
        deck = "sweep2" if index >= SWEEP_SECOND else "sweep"
    return Path(folder) / deck / f"sweep_{index}.txt"


# Pumps, loop resistor and C2, C1, leakage, preset, pedestal and the wake

def blocks_deck(env, top):
    vdd = env["vdd"]
    pfd = top.find("pfd")[0]
    counter = top.find("counter")[0]
    divider = top.find("div2")[0]
    ring = top.find("ring")[0]
    bias = top.find("bias")[0]
    pumps = top.find("pump")
    hold_cell = top.find("hold")[0]
    up, upb, dn, dnb = (top.node(pfd, port) for port in ("UP", "UPB", "DN", "DNB"))
    vx = top.node(bias, "VX")
    integral = [name for name in pumps if top.node(name, "OUT") == top.node(hold_cell, "PUMP")]
    proportional = [name for name in pumps if top.node(name, "OUT") == vx]
    if len(integral) != 1 or len(proportional) != 1:
        raise BenchError("cannot tell the integral pump from the proportional one")
    rename = {integral[0]: {"OUT": "out_int"}, proportional[0]: {"OUT": "out_prop"}}
    lines = [preamble("model fit block runs", env, top=False)]
    lines += top.port_sources(0, FIT_DIVM, {"PD": None, "HOLD": None, "PRESET": None})
    lines += [
        "VPDDC pd_dc 0 0", f"VPDT PD pd_dc pwl(0 0 {PD_FALL:.4e} 0 {PD_FALL + 0.1e-9:.4e} {{-vdd}})",
        "VHOLD HOLD 0 0", "VPRESET PRESET 0 0",
        "EVPRE vpre_copy 0 VPRE 0 1", "VOFF VCTRL vpre_copy 0",
        f"VUP {up} 0 0", f"EUPB {upb} 0 VDDA {up} 1", f"VDN {dn} 0 0", f"EDNB {dnb} 0 VDDA {dn} 1",
        f"VRUN {top.node(ring, 'RUN')} 0 0",
        f"VAINT out_int {top.node(hold_cell, 'PUMP')} 0",
        f"VAPROP out_prop {vx} 0",
        f"IACVX 0 {vx} dc 0 ac 1",
    ]
    # the buffers and dividers are left out: the ring is stopped and they only slow the runs
    lines += top.lines({pfd, counter, divider} | set(top.find("outbuf")), rename)
    lines += hold_probes(top, hold_cell)
    lines += pfd_probe(top, pfd)[0]
    lines += control_head()
    # the pump states off, UP and DN as the first three points of one DC sweep, each point
    # starting from the last
    states = {"off": 0, "up": 1, "dn": 2}
    lines += ["echo \"blocks\" > values.txt"]
    for segments in SEGMENT_RANGE:
        code = segments - 4
        lines += [f"alter v{port.lower()} dc={vdd if (code >> int(port[4:])) & 1 else 0}"
                  for port in top.divm]
        lines += [f"dc vup 0 {vdd} {vdd} vdn 0 {vdd} {vdd}"]
        for state, index in states.items():
            lines += [f"let int_value = i(vaint)[{index}]", f"let prop_value = i(vaprop)[{index}]",
                      f"let vctrl_value = i(voff)[{index}]",
                      f"echo \"int_{state}_{segments} = $&int_value\" >> values.txt",
                      f"echo \"prop_{state}_{segments} = $&prop_value\" >> values.txt",
                      f"echo \"vctrl_current_{state}_{segments} = $&vctrl_value\" >> values.txt"]
        lines += ["alter vup dc=0", "alter vdn dc=0",
                  "ac dec 10 1e3 1e9",
                  f"meas ac zr_low find vr({vx}) at=1e3", f"meas ac zi_low find vi({vx}) at=1e3",
                  f"meas ac zr_high find vr({vx}) at=2e8", f"meas ac zi_high find vi({vx}) at=2e8",
                  "meas ac c1r find vr(vctrlc) at=1e6", "meas ac c1i find vi(vctrlc) at=1e6",
                  f"echo \"zr_low_{segments} = $&zr_low\" >> values.txt",
                  f"echo \"zi_low_{segments} = $&zi_low\" >> values.txt",
                  f"echo \"zr_high_{segments} = $&zr_high\" >> values.txt",
                  f"echo \"zi_high_{segments} = $&zi_high\" >> values.txt",
                  f"echo \"c1r_{segments} = $&c1r\" >> values.txt",
                  f"echo \"c1i_{segments} = $&c1i\" >> values.txt"]

    # standby: bias down, switch open
    lines += [f"alter vpddc dc={vdd}", f"alter vhold dc={vdd}", "op",
              "echo \"leak_hold_current = $&i(voff)\" >> values.txt"]
    # the preset switch: the probe hold cell's impedance to VPRE with PRESET high
    lines += ["alter vpddc dc=0", "alter vhold dc=0", f"alter vpresetc dc={vdd}",
              "ac dec 10 1e3 1e4", "meas ac presetr find vr(vctrlc) at=1e3",
              "echo \"preset_resistance = $&presetr\" >> values.txt", "alter vpresetc dc=0"]
    # the wake from standby, and the probe switch's pedestal
    lines += [f"alter vpddc dc={vdd}", f"alter vhold dc={vdd}",
              f"tran 1n {PD_STOP:.4e} 0 2n",
              f"wrdata wake.txt v({vx}) v({top.node(bias, 'VBN')}) v({top.node(bias, 'VBP')}) v(vctrlp)",
              "wrdata pfd.txt v(tup) v(tdn) v(twide)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_probes(top, hold_cell):
    # two more hold cells: one held open for C1, one whose switch opens at HOLD_RISE for the pedestal
    item = top.instances[hold_cell]
    ports = item["order"]

    def instance(name, mapping):
        missing = [port for port in ports if port not in mapping]
        if missing:
            raise BenchError(f"hold cell port {', '.join(missing)} is new to the fit")
        return f"{name} {' '.join(mapping[port] for port in ports)} {item['cell']}"
    return [
        instance("XHOLDC", {"PUMP": "pumpc", "VCTRL": "vctrlc", "VPRE": "VPRE", "HOLD": "VDDA", "PRESET": "presetc",
                            "VDD": "VDDA", "VSS": "VSSA"}),
        "VPRESETC presetc 0 0",
        "RHOLDC vctrlc VPRE 1g",
        "IHOLDC 0 vctrlc dc 0 ac 1",
        instance("XHOLDP", {"PUMP": "pumpp", "VCTRL": "vctrlp", "VPRE": "VPRE", "HOLD": "holdp",
                            "PRESET": "VSSA", "VDD": "VDDA", "VSS": "VSSA"}),
        "* the integral pump's output node, estimate",
        "CPUMPP pumpp 0 50f",
        "RHOLDP vctrlp VPRE 1e12",
        f"VHOLDP holdps 0 pwl(0 0 {HOLD_RISE:.4e} 0 {HOLD_RISE + 0.1e-9:.4e} {{vdd}})",
        "RHOLDPS holdps holdp 500",
    ]


# Analysis

def ring_edges(path):
    data = pm.read_wrdata(path, ["ring"])
    return pm.crossings(data["time"], data["ring"], 0.0, "rise")


def ring_file(folders, name):
    # the run's file in whichever of the ring decks' folders has it
    for folder in folders:
        if (Path(folder) / name).exists():
            return Path(folder) / name
    raise FileNotFoundError(f"no ring run wrote {name} in {', '.join(str(folder) for folder in folders)}")


def analyse_ring(folders, bits, sweep_band):
    # folders: the ring decks' folder, or a list of them
    folders = [folders] if isinstance(folders, (str, Path)) else list(folders)
    freqs = {}
    for code in band_codes(bits):
        name = "vx_step.txt" if code == sweep_band else f"band_{code}.txt"
        edges = ring_edges(ring_file(folders, name))
        freqs[code] = fm.window_frequency(edges, BAND_SETTLE, band_stop(code, bits))
        if code == sweep_band:
            step_edges = edges
    for code in sorted(freqs):
        print(f"fit: band {code} at VPRE runs at {freqs[code] / 1e6:.1f} MHz", flush=True)
    loads, exponent = fm.band_loads(freqs, bits)
    print(f"fit: band bank loads {' '.join(f'{load:.4f}' for load in loads)}, exponent {exponent:.3f}", flush=True)
    times, step_freqs = fm.period_frequencies(step_edges)
    keep = times > BAND_SETTLE
    return {"freqs": freqs, "loads": loads, "exponent": exponent,
            "step_times": times[keep], "step_freqs": step_freqs[keep]}


def analyse_pfd(folder, vdd):
    data = pm.read_wrdata(folder / "pfd.txt", ["v(tup)", "v(tdn)", "v(twide)"])
    t = data["time"]
    cycles = [(lag, sign) for sign in (1, -1) for lag in PFD_LAGS]
    widths_up = fm.pulse_widths(t, data["v(tup)"], vdd / 2)
    widths_dn = fm.pulse_widths(t, data["v(tdn)"], vdd / 2)
    if len(widths_up) < len(cycles) or len(widths_dn) < len(cycles):
        raise BenchError(f"the PFD probe gave {len(widths_up)} UP and {len(widths_dn)} DN pulses "
                         f"for {len(cycles)} cases")
    # the later output's pulse is the reset pulse; take it at the shortest lag of each sign
    resets = []
    for index, (lag, sign) in enumerate(cycles):
        if lag == PFD_LAGS[0]:
            resets.append(widths_dn[index] if sign > 0 else widths_up[index])
    flags = {1: [], -1: []}
    for index, (lag, sign) in enumerate(cycles):
        at = index * PFD_CYCLE + 1.9e-9
        flags[sign].append((lag, float(np.interp(at, t, data["v(twide)"])) > vdd / 2))
    thresholds = [fm.wide_threshold([lag for lag, _ in flags[sign]], [flag for _, flag in flags[sign]])
                  for sign in (1, -1)]
    return {"t_reset": float(np.mean(resets)), "wide_threshold": float(np.mean(thresholds)),
            "wide_by_sign": thresholds}


def analyse_sweep(folder, vpre, start=True):
    # folder holds the sweep decks' folders (sweep_jobs); without start there is no start delay
    volts, freqs = [], []
    delay = None
    files = [sweep_file(folder, index, start) for index in range(len(SWEEP))]
    for index, path in enumerate(files):
        data = pm.read_wrdata(path, ["ring", "v(fb)", "v(vctrl)"])
        t = data["time"]
        edges = pm.crossings(t, data["ring"], 0.0, "rise")
        stop = START_STOP if start and index == 0 else SWEEP_STOP
        freqs.append(fm.window_frequency(edges, BAND_SETTLE, stop))
        volts.append(float(np.mean(data["v(vctrl)"][(t >= BAND_SETTLE) & (t <= stop)])))
        print(f"fit: VCTRL {volts[-1]:.4f} V, {freqs[-1] / 1e6:.2f} MHz", flush=True)
        if start and index == 0:
            # the first FB edge after the release, less N periods at the run's own frequency
            vdd = float(np.max(data["v(fb)"]))
            fb = pm.crossings(t, data["v(fb)"], vdd / 2, "rise")
            fb = fb[fb > RELEASE]
            if fb.size == 0:
                raise BenchError(f"no FB edge within {START_STOP * 1e9:.0f} ns of the release at VPRE")
            delay = float(fb[0] - RELEASE - 2 * (FIT_DIVM + 4) / freqs[-1])
    # Where the operating point needs ngspice's transient fallback (at -40 C), VCTRL does not
    # keep its .ic value, so the fit takes the measured points and needs only their spread.
    if max(volts) - min(volts) < SWEEP_SPREAD:
        raise fm.FitError(f"the sweep's VCTRL points span {max(volts) - min(volts):.3f} V, under {SWEEP_SPREAD} V")
    fit = fm.tuning_fit(volts, freqs, vpre)
    own_vpre = printed((files[0].parent / "values.txt").read_text(), "vpre")
    return {"volts": volts, "freqs": freqs, "fit": fit, "fb_delay": delay, "vpre": own_vpre}


def segment_values(text, tag="fit"):
    """Pump currents, R and C2 at each M of SEGMENT_RANGE, and C1, from the block runs' printed values."""
    values = {}
    for segments in SEGMENT_RANGE:
        for pump in ("int", "prop"):
            off = printed(text, f"{pump}_off_{segments}")
            up = -(printed(text, f"{pump}_up_{segments}") - off)
            dn = printed(text, f"{pump}_dn_{segments}") - off
            if up <= 0 or dn <= 0:
                raise BenchError(f"{pump} pump at M = {segments}: UP {up:.3e} A, DN {dn:.3e} A")
            values[f"{pump}_{segments}"] = 0.5 * (up + dn)
            values[f"{pump}_mismatch_{segments}"] = (up - dn) / (0.5 * (up + dn))
        z_low = complex(printed(text, f"zr_low_{segments}"), printed(text, f"zi_low_{segments}"))
        z_high = complex(printed(text, f"zr_high_{segments}"), printed(text, f"zi_high_{segments}"))
        values[f"r_{segments}"], values[f"c2_{segments}"] = fm.resistor_and_capacitor(1e3, z_low, 2e8, z_high)
        y_c1 = 1 / complex(printed(text, f"c1r_{segments}"), printed(text, f"c1i_{segments}"))
        values["c1"] = y_c1.imag / (2 * math.pi * 1e6)
        print(f"{tag}: M = {segments}: integral pump {values[f'int_{segments}'] * 1e6:.2f} uA, proportional "
              f"{values[f'prop_{segments}'] * 1e6:.2f} uA, R {values[f'r_{segments}'] / 1e3:.3f} kohm, "
              f"C2 {values[f'c2_{segments}'] * 1e12:.3f} pF", flush=True)
    return values


def analyse_blocks(text, folder, vdd):
    values = segment_values(text)
    values["leak_run"] = printed(text, "vctrl_current_off_8")
    values["leak_hold"] = printed(text, "leak_hold_current")
    values["r_preset"] = printed(text, "preset_resistance")
    if not 0 < values["r_preset"] < 1e6:
        raise BenchError(f"the preset switch measured {values['r_preset']:.3e} ohm")

    data = pm.read_wrdata(folder / "wake.txt", ["v(vx)", "v(vbn)", "v(vbp)", "v(vctrlp)"])
    t = data["time"]
    values["pedestal"] = float(np.interp(HOLD_RISE + 20e-9, t, data["v(vctrlp)"])
                               - np.interp(HOLD_RISE - 0.5e-9, t, data["v(vctrlp)"]))
    settle = [fm.settling_time(t, data[name], PD_FALL, SETTLE_TOLERANCE) for name in ("v(vx)", "v(vbn)", "v(vbp)")]
    values["t_bias"] = max(settle)
    values["settle_by_node"] = settle
    values["bias_wake_error"] = float(np.interp(PD_FALL, t, data["v(vx)"]) - data["v(vx)"][-1])
    return values


def fit_params(ring, pfd, sweep, blocks, vpre, sweep_band):
    params = {"f_ref": F_REF, "vpre": vpre}
    segments = list(SEGMENT_RANGE)

    # pumps: the integral pump is fixed, the proportional one has M units
    params["i_int"] = float(np.mean([blocks[f"int_{m}"] for m in segments]))
    params["ip_unit"] = float(np.mean([blocks[f"prop_{m}"] / m for m in segments]))

    # loop resistor R = Ru / M, and C2 = fixed + M units
    params["r_unit"] = float(np.mean([blocks[f"r_{m}"] * m for m in segments]))
    params["c2_fixed"], params["c2_unit"] = fm.unit_fit(segments, [blocks[f"c2_{m}"] for m in segments])
    for name in ("c1", "r_preset", "leak_hold", "leak_run", "t_bias", "bias_wake_error"):
        params[name] = blocks[name]

    # the switch's step on VCTRL as it opens, signed for the model, and its size for the register
    params["hold_step"] = blocks["pedestal"]
    params["pedestal"] = abs(blocks["pedestal"])
    params["t_reset"] = pfd["t_reset"]
    params["wide_threshold"] = pfd["wide_threshold"]
    params["fb_delay"] = sweep["fb_delay"]

    # ring: the bank's loads from the band runs, and ln f about VPRE from the sweep band, whose
    # VCTRL sits on C1 as in the loop; band 0 at VPRE follows from the two
    params["ring_v0"] = vpre
    params["ring_vmin"] = min(sweep["volts"])
    params["ring_vmax"] = max(sweep["volts"])
    for name in ("a1", "a2", "a3"):
        params[f"ring_{name}"] = float(sweep["fit"][name])
    params["ring_p"] = ring["exponent"]
    for bit in range(paramset.BAND_BITS):
        params[f"ring_cu{bit}"] = float(ring["loads"][bit]) if bit < len(ring["loads"]) else 0.0
    params["ring_f0"] = math.exp(sweep["fit"]["constant"]) * paramset.band_load(params, sweep_band) ** params["ring_p"]

    # bias pole from the ring's response to a current step into VX, with R C2 known
    m = FIT_DIVM + 4
    tau_rc = blocks[f"r_{m}"] * blocks[f"c2_{m}"]
    tau, f_before, f_after, worst = fm.bias_pole(ring["step_times"], ring["step_freqs"], VX_STEP_AT, tau_rc,
                                                 span=BIAS_SPAN)
    params["t_bias_pole"] = tau

    # register values: the Kr table and the ripple gain at N = 16
    for index, (ratio, kr) in enumerate(loop.kr_table(params)):
        params[f"kr_r{index}"] = ratio
        params[f"kr_{index}"] = kr
    params["ripple_gain"] = loop.ripple_gain(params, 8)

    # band 0 as the model gives it against its own run at VPRE with PRESET high
    band0 = params["ring_f0"] / ring["freqs"][0] - 1
    checks = {"tau_rc": tau_rc, "step_f_before": f_before, "step_f_after": f_after, "step_fit_error": worst,
              "band0_error": band0, "tuning_residual": sweep["fit"]["residual"],
              "vx_step_gain": (f_after - f_before) / (VX_STEP_CURRENT * blocks[f"r_{m}"])}
    return params, checks


# Runs

def standalone_env(name, folder):
    # the header and netlist that signoff would give, for a run outside it (as benches/rundeck builds them)
    process, rest = name.split("_", 1)
    temp_text, vdd_text = rest.split("C_")
    temp = float(temp_text.replace("n", "-"))
    vdd = float(vdd_text.replace("v", "."))
    rc, rp, cp = {"tt": ("typical", "nom", "nom"), "ss": ("high", "high", "high"), "ff": ("low", "low", "low")}[process]
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in (f"parameters_fet_{process}", f"parameters_res_{rp}", f"parameters_cap_{cp}", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {lib / 'continuous' / (part + '.spice')}")
    lines += [f".include {lib / 'corners' / (process + '.spice')}",
              f".include {lib / 'corners' / process / 'specialized_cells.spice'}",
              f".include {lib / 'rescap' / f'res_{rc}__cap_{rc}.spice'}",
              f".include {lib / 'rescap' / f'res_{rc}__cap_{rc}__lin.spice'}",
              ".option seed=1"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    cells = [path for path in sorted((ROOT / "analog").glob("*.spice")) if path.name != "pll.spice"]
    (folder / "netlist.spice").write_text("".join(f".include {path}\n" for path in cells))
    return {"header": str(folder / "header.spice"), "netlist": str(folder / "netlist.spice"), "dir": folder,
            "temp": temp, "vdd": vdd, "name": name, "process": process}


def run_decks(jobs, slots=None):
    """Run (deck, folder) jobs in order, at most slots (SLOTS) ngspice runs at a time.

    A failure stops the runs still going and raises once they are stopped.
    """
    slots = slots or SLOTS
    waiting = list(jobs)
    running = []
    try:
        while waiting or running:
            while waiting and len(running) < slots:
                deck, folder = waiting.pop(0)
                running.append((start_ngspice(deck, folder), folder))
            time.sleep(1)
            for item in list(running):
                if item[0].poll() is not None:
                    running.remove(item)
                    finish(*item)
                    print(f"fit: {Path(item[1]).name} done", flush=True)
    finally:
        for process, _ in running:
            if process.poll() is None:
                process.kill()
                process.wait()


def run_fit(env, folder, slots=None):
    started = time.time()
    top = Top()
    bits = len(top.bands)
    sweep_band = sweep_band_of(bits)
    print(f"fit: corner {env['name']}, {bits} band bits, tuning sweep in band {sweep_band}", flush=True)
    blocks_folder = folder / "blocks"
    # the ring decks, the longest, first, then the block, sweep and start decks
    parts = ring_parts(bits, sweep_band)
    ring_folders = [folder / ("ring" if number == 0 else f"ring{number + 1}") for number in range(len(parts))]
    jobs = [(ring_deck(env, top, sweep_band, codes), ring_folder)
            for codes, ring_folder in zip(parts, ring_folders)]
    jobs += [(blocks_deck(env, top), blocks_folder)] + sweep_jobs(env, top, sweep_band, folder)
    run_decks(jobs, slots)
    print(f"fit: every run done after {time.time() - started:.0f} s", flush=True)

    # the decks write their values to a file of their own, since ngspice's notes on stderr can
    # break a line of the log
    vpre = printed((folder / "ring" / "values.txt").read_text(), "vpre")
    ring = analyse_ring(ring_folders, bits, sweep_band)
    pfd = analyse_pfd(blocks_folder, env["vdd"])
    sweep = analyse_sweep(folder, vpre)
    blocks = analyse_blocks((blocks_folder / "values.txt").read_text(), blocks_folder, env["vdd"])
    params, checks = fit_params(ring, pfd, sweep, blocks, vpre, sweep_band)
    record = {"corner": env["name"], "band_bits": bits, "checks": checks,
              "ring_freqs": {str(code): value for code, value in ring["freqs"].items()},
              "sweep": {"volts": sweep["volts"], "freqs": sweep["freqs"]},
              "blocks": {key: value for key, value in blocks.items()},
              "wide_by_sign": pfd["wide_by_sign"], "seconds": time.time() - started}
    paramset.write_json(folder / "params.json", params, record)
    header = f"generated by model/fit.py at {env['name']} from block runs (schematic)"
    paramset.write_text(folder / "params.txt", params, header)
    return params, checks


def shared_fit(env, folder, slots=None):
    """run_fit once for the sign-off run and corner (benches/shared.py); the other benches read it.

    A bench that takes the fit from another's run writes its own params.txt, naming that run.
    """
    def make():
        params, checks = run_fit(env, folder, slots=slots)
        return {"params": {name: float(value) for name, value in params.items()},
                "checks": {name: float(value) for name, value in checks.items()}}

    value, made_in = shared.once(env, "model_fit", make, tag="fit")
    params, checks = value["params"], value["checks"]
    if Path(made_in) != Path(env["dir"]):
        folder.mkdir(parents=True, exist_ok=True)
        paramset.write_text(folder / "params.txt", params, f"generated by model/fit.py at {env['name']} from "
                            f"block runs (schematic), run in {made_in}")
    return params, checks


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the loop model at one corner")
    parser.add_argument("--corner", help="build the corner's header here instead of taking signoff's "
                        "(tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89)")
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR/model_fit)")
    parser.add_argument("--write", default=None, help="also write the parameter file here (tb/params_tt.txt)")
    args = parser.parse_args(argv)
    if args.corner:
        folder = Path(args.out or ROOT / "build" / "model_fit" / args.corner).resolve()
        env = standalone_env(args.corner, folder)
    else:
        env = corner()
        folder = Path(args.out).resolve() if args.out else env["dir"] / "model_fit"
    params, checks = run_fit(env, folder)
    for name in paramset.NAMES:
        print(f"fit: {name} {params[name]:.6g}")
    for name, value in checks.items():
        print(f"fit: check {name} {value:.6g}")
    if args.write:
        paramset.write_text(args.write, params,
                            f"generated by model/fit.py at {env['name']} from block runs (schematic)")
        print(f"fit: wrote {args.write}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fm.FitError, pm.MeasureError, paramset.ParamError, FileNotFoundError) as error:
        print(f"fit: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

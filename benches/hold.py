#!/usr/bin/env python3
# Hold bench

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import holdmeasure as hm  # noqa: E402
from osc import CONTROL_WINDOW  # noqa: E402
from spicerun import ROOT, BenchError, corner, preamble, printed, run_ngspice  # noqa: E402

F_MIN = 400e6
F_MAX = 800e6
MAX_STEP = 25e-12
OSC_SETTLE = 40e-9
SCAN_PERIODS = 5
RING_PERIODS = 10
SCAN_STEP = 0.1
BISECTIONS = 3
T_ENTRY = 0.5e-6
T_STANDBY = 50e-6
T_WAIT = 0.34e-6
T_OPEN = 10e-6
WINDOW_FRACTION = 0.1


def band_count():
    # the band port width is read from the ring itself, so the bench follows a wider bank
    text = (ROOT / "analog" / "ring.spice").read_text()
    match = re.search(r"^\.subckt\s+ring\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("analog/ring.spice has no ring subcircuit")
    count = sum(1 for port in match.group(1).split() if re.fullmatch(r"B\d+", port, re.IGNORECASE))
    if count < 3:
        raise BenchError(f"the ring has {count} band ports")
    return count


def ring_lines(bands):
    # fastest band until set, bias at M = 8, both output buffers and div2 as loads
    ports = " ".join(f"band{bit}" for bit in range(bands))
    lines = [f"VB{bit} band{bit} 0 0" for bit in range(bands)]
    lines += [
        "VDDA vdda 0 {vdd}",
        "VCTRL vctrl 0 0.7",
        "VPD pd 0 0",
        "VRUN run 0 pwl(0 0 1n 0 1.1n {vdd})",
        "VDIVM0 divm0 0 0",
        "VDIVM1 divm1 0 0",
        "VDIVM2 divm2 0 {vdd}",
        "XBIAS vctrl vx vcb vbn vbp vpre pd divm0 divm1 divm2 s4 s5 s6 s7 vdda 0 bias",
        f"XRING vbn vbp run {ports} outp outn vdda 0 ring",
        "XBUFO outp outn vdda pd clkout vdda 0 outbuf",
        "XBUFD outp outn vdda pd ckdiv vdda 0 outbuf",
        "XDIV2 ckdiv run ckhalf ckhalfb vdda 0 div2",
        "CLOAD clkout 0 200f",
        "CHALF ckhalf 0 10f",
    ]
    return lines


def osc_measure(t_stop, periods):
    # the ring is timed once the bias generator has settled from its start
    return [
        f"  tran 10p {t_stop:.4e} 0 {MAX_STEP:.4g}",
        "  let t1 = -1",
        "  let t2 = -1",
        f"  meas tran t1 when v(outp)=v(outn) rise=1 td={OSC_SETTLE:.4g}",
        f"  meas tran t2 when v(outp)=v(outn) rise={periods + 1} td={OSC_SETTLE:.4g}",
        "  let freq = 0",
        "  if t1 > 0",
        "    if t2 > t1",
        f"      let freq = {periods}/(t2-t1)",
        "    end",
        "  end",
    ]


def scan_deck(env, bands):
    # step VCTRL up until the fastest band falls below F_MIN or the window ends,
    # then bisect the last step; every vector that the loops update is made before the first
    # tran, in the constant plot, because a vector made later is lost with its plot
    v_bottom, v_top = CONTROL_WINDOW
    t_stop = OSC_SETTLE + (SCAN_PERIODS + 1.5) / (0.5 * F_MIN)
    lines = [preamble("hold bench VCTRL scan of the fastest band", env, top=False)]
    lines += ring_lines(bands)
    lines += [
        ".control",
        "set num_threads=1",
        f"let vtest = {v_bottom}",
        "let vgood = -1",
        "let vbad = -1",
        f"let remaining = {BISECTIONS}",
        "let freq = 0",
        f"while vtest < {v_top + 1e-6:.6f}",
        "  alter vctrl dc=$&vtest",
    ]
    lines += osc_measure(t_stop, SCAN_PERIODS)
    lines += [
        "  echo \"osc_point $&vtest $&freq\"",
        f"  if freq < {F_MIN:.4e}",
        "    let vbad = vtest",
        "    break",
        "  end",
        "  let vgood = vtest",
        f"  let vtest = vtest + {SCAN_STEP}",
        "end",
        "if vbad < 0",
        f"  if vgood < {v_top - 1e-6:.6f}",
        f"    let vtest = {v_top:.6f}",
        "    alter vctrl dc=$&vtest",
    ]
    lines += ["  " + line for line in osc_measure(t_stop, SCAN_PERIODS)]
    lines += [
        "    echo \"osc_point $&vtest $&freq\"",
        "    if freq < " + f"{F_MIN:.4e}",
        "      let vbad = vtest",
        "    end",
        "  end",
        "end",
        "if vbad > 0",
        "  if vgood > 0",
        "    while remaining > 0",
        "      let vtest = (vgood + vbad) / 2",
        "      alter vctrl dc=$&vtest",
    ]
    lines += ["    " + line for line in osc_measure(t_stop, SCAN_PERIODS)]
    lines += [
        "      echo \"osc_point $&vtest $&freq\"",
        f"      if freq < {F_MIN:.4e}",
        "        let vbad = vtest",
        "      else",
        "        let vgood = vtest",
        "      end",
        "      let remaining = remaining - 1",
        "    end",
        "  end",
        "end",
        "echo \"scan_done = 1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def standby_deck(env, vlock):
    # PFD with PUMP_EN low, both pumps, hold cell and bias from the locked state: HOLD and PD
    # rise at T_ENTRY, PD falls 50 us later and HOLD falls when PUMP_EN would rise; then the
    # same cells with HOLD low, PD low and the pumps off, for the open-switch leakage
    t_wake = T_ENTRY + T_STANDBY
    t_end = t_wake + T_WAIT + 0.1e-6
    probes = " + ".join(f"@c.xhold.xc1{plate}.c1[i]" for plate in "abcd")
    saves = " ".join(f"@c.xhold.xc1{plate}.c1[i]" for plate in "abcd")
    lines = [preamble("hold bench standby run", env, top=False)]
    lines += [
        ".param entry=1",
        "VDDA vdda 0 {vdd}",
        "VREF ref 0 0",
        "VFB fb 0 0",
        "VPUMP pump_en 0 0",
        "VWCLR wide_clr 0 0",
        "VPRESET preset 0 0",
        f"VPD pdsrc 0 pwl(0 0 {T_ENTRY:.6e} 0 {T_ENTRY + 100e-12:.6e} {{vdd*entry}} "
        f"{t_wake:.6e} {{vdd*entry}} {t_wake + 100e-12:.6e} 0)",
        f"VHOLD holdsrc 0 pwl(0 0 {T_ENTRY:.6e} 0 {T_ENTRY + 100e-12:.6e} {{vdd*entry}} "
        f"{t_wake + T_WAIT:.6e} {{vdd*entry}} {t_wake + T_WAIT + 100e-12:.6e} 0)",
        "RPD pdsrc pd 500",
        "RHOLD holdsrc hold 500",
        "VDIVM0 divm0 0 0",
        "VDIVM1 divm1 0 0",
        "VDIVM2 divm2 0 {vdd}",
        "XPFD ref fb pump_en wide_clr up upb dn dnb wide vdda 0 pfd",
        "XPI up upb dn dnb pumpi vcb vcb pd vdda vdda vdda vdda 0 0 0 0 vdda 0 pump",
        "XPP up upb dn dnb vx vx vcb pd vdda vdda vdda vdda s4 s5 s6 s7 vdda 0 pump",
        "XHOLD pumpi vctrl vpre hold preset vdda 0 hold",
        "XBIAS vctrl vx vcb vbn vbp vpre pd divm0 divm1 divm2 s4 s5 s6 s7 vdda 0 bias",
        "* gate load of the ring's loads and tails",
        "CRINGVBP vbp 0 0.1p",
        "CRINGVBN vbn 0 0.1p",
        f".ic v(vctrl)={vlock:.6f}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"save v(vctrl) v(vx) v(vcb) v(hold) v(pd) {saves}",
        f"tran 1n {t_end:.6e} 0 0.5u",
        f"let into_c1 = {probes}",
        "let v_locked = -1",
        "let v_held = -1",
        "let leak = 1",
        f"meas tran v_locked find v(vctrl) at={T_ENTRY - 10e-9:.6e}",
        f"meas tran v_held find v(vctrl) at={t_end - 1e-9:.6e}",
        f"meas tran leak avg into_c1 from={T_ENTRY + WINDOW_FRACTION * T_STANDBY:.6e} to={t_wake - 10e-9:.6e}",
        "let v_start = -1",
        "let v_stop = -1",
        f"meas tran v_start find v(vctrl) at={T_ENTRY + WINDOW_FRACTION * T_STANDBY:.6e}",
        f"meas tran v_stop find v(vctrl) at={t_wake - 10e-9:.6e}",
        "if v_locked < 0 | v_held < 0 | leak = 1 | v_start < 0 | v_stop < 0",
        "  echo \"standby: a measurement failed\"",
        "else",
        "  let vctrl_locked_v = v_locked",
        "  let vctrl_held_v = v_held",
        "  let leak_standby_na = leak * 1e9",
        "  print vctrl_locked_v",
        "  print vctrl_held_v",
        "  print leak_standby_na",
        "  let drift_standby_uv = (v_stop - v_start) * 1e6",
        "  print drift_standby_uv",
        "end",
        "alterparam entry=0",
        "reset",
        f"save v(vctrl) {saves}",
        f"tran 1n {T_OPEN:.6e} 0 0.5u",
        f"let into_c1 = {probes}",
        "let leak = 1",
        f"meas tran leak avg into_c1 from={WINDOW_FRACTION * T_OPEN + 1e-6:.6e} to={T_OPEN:.6e}",
        "if leak = 1",
        "  echo \"standby: the open-switch measurement failed\"",
        "else",
        "  let leak_open_standby_na = leak * 1e9",
        "  print leak_open_standby_na",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_deck(env, bands, v_locked, v_held):
    # find the band that runs nearest F_MAX without passing it at the locked VCTRL, by successive
    # approximation as the logic searches, then time that band at the locked and held VCTRL
    vdd = env["vdd"]
    t_scan = OSC_SETTLE + (SCAN_PERIODS + 1.5) / (0.5 * F_MIN)
    t_stop = OSC_SETTLE + (RING_PERIODS + 1.5) / (0.8 * F_MIN)
    lines = [preamble("hold bench ring at the locked and held VCTRL", env, top=False)]
    lines += ring_lines(bands)
    # print keeps ten digits where echo keeps six, too few for a shift of a few ppm
    lines += [".control", "set num_threads=1", "set numdgt=10", f"alter vctrl dc={v_locked:.9f}"]
    lines += ["let code = 0", f"let weight = {1 << (bands - 1)}", "let trial = 0", "let freq = 0"]
    lines += [f"let bit{bit} = 0" for bit in range(bands)]
    lines += ["while weight > 0.5", "  let trial = code + weight"]
    for bit in range(bands):
        lines += [f"  let bit{bit} = ({vdd}) * (floor(trial / {1 << bit}) - 2 * floor(trial / {1 << (bit + 1)}))",
                  f"  alter vb{bit} dc=$&bit{bit}"]
    lines += osc_measure(t_scan, SCAN_PERIODS)
    lines += [
        "  echo \"band_trial $&trial $&freq\"",
        f"  if freq >= {F_MAX:.4e}",
        "    let code = trial",
        "  end",
        "  let weight = weight / 2",
        "end",
        f"if code < {(1 << bands) - 1}",
        "  let code = code + 1",
        "end",
    ]
    for bit in range(bands):
        lines += [f"let bit{bit} = ({vdd}) * (floor(code / {1 << bit}) - 2 * floor(code / {1 << (bit + 1)}))",
                  f"alter vb{bit} dc=$&bit{bit}"]
    lines.append("let band_kept = code")
    lines.append("print band_kept")
    for name, value in (("locked", v_locked), ("wake", v_held)):
        lines.append(f"alter vctrl dc={value:.9f}")
        lines += [line.strip() for line in osc_measure(t_stop, RING_PERIODS)]
        lines.append(f"let f_{name} = freq")
        lines.append(f"print f_{name}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    env = corner()
    started = time.time()
    bands = band_count()
    folder = env["dir"] / "hold"
    print(f"hold: corner {env['name']} at {env['temp']:g} C, {bands} band bits", flush=True)

    # find the worst lock point
    text = run_ngspice(scan_deck(env, bands), folder / "scan")
    printed(text, "scan_done")
    points = hm.osc_points(text)
    for vctrl, freq in points:
        print(f"hold: fastest band at VCTRL {vctrl:.4f} V runs at {freq / 1e6:.1f} MHz", flush=True)
    vlock, gain = hm.lock_point(points, CONTROL_WINDOW[1], F_MIN)
    print(f"hold: lock point VCTRL {vlock:.4f} V, relative gain {gain:.2f} /V", flush=True)

    # hold it through standby
    text = run_ngspice(standby_deck(env, vlock), folder / "standby")
    v_locked = printed(text, "vctrl_locked_v")
    v_held = printed(text, "vctrl_held_v")
    leak = printed(text, "leak_standby_na")
    drift = printed(text, "drift_standby_uv")
    leak_open = printed(text, "leak_open_standby_na")
    print(f"hold: VCTRL {v_locked:.6f} V locked, {v_held:.6f} V at the wake", flush=True)

    # run the ring at both
    text = run_ngspice(ring_deck(env, bands, v_locked, v_held), folder / "ring")
    f_locked = printed(text, "f_locked")
    f_wake = printed(text, "f_wake")
    band = printed(text, "band_kept")
    error = hm.wake_error_pct(f_wake, f_locked)

    print(f"vctrl_lock_v = {v_locked:.6f}")
    print(f"vctrl_held_v = {v_held:.6f}")
    print(f"droop_uv = {(v_held - v_locked) * 1e6:.3f}")
    print(f"gain_per_v = {gain:.3f}")
    print(f"band = {band:.0f}")
    print(f"f_locked_mhz = {f_locked / 1e6:.3f}")
    print(f"f_wake_mhz = {f_wake / 1e6:.3f}")
    print(f"leak_na = {leak:.4f}")
    print(f"standby_drift_uv = {drift:.3f}")
    print(f"leak_open_na = {leak_open:.4f}")
    print(f"wake_error_pct = {error:.6f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, hm.MeasureError, FileNotFoundError) as error:
        print(f"hold: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

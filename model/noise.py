# Noise budget of the loop (estimate)

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

F_LOW = 10e3
F_HIGH = 25e6
# The reference is taken as a crystal oscillator with a flat floor at 50 MHz (an assumption,
# from the architecture's budget); no reference source was simulated.
REFERENCE_FLOOR_DBC = -150.0
# The PFD and the dividers are not simulated here; their share of the plan's budget is added
# in quadrature so that the total does not leave them out.
PFD_DIVIDER_ALLOWANCE = 3e-12


class BudgetError(ValueError):
    pass


# Phase noise and jitter

def dbc_to_psd(l_dbc):
    # single-sideband L in dBc/Hz to the one-sided phase density in rad^2/Hz
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10)


def psd_to_dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def log_grid(f_low=F_LOW, f_high=F_HIGH, points=400):
    return np.logspace(math.log10(f_low), math.log10(f_high), points)


def integrate_jitter(freqs, s_phi, f_carrier, f_low=F_LOW, f_high=F_HIGH):
    # rms jitter (s) of the carrier from the phase density over [f_low, f_high], trapezoids in ln f
    freqs = np.asarray(freqs, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if freqs.shape != s_phi.shape or freqs.size < 2:
        raise BudgetError("frequencies and densities must be arrays of one length, at least two points")
    if not (np.all(np.isfinite(s_phi)) and np.all(s_phi >= 0)):
        raise BudgetError("a phase density is negative or not finite")
    if np.any(np.diff(freqs) <= 0):
        raise BudgetError("frequencies must increase")
    if freqs[0] > f_low * (1 + 1e-9) or freqs[-1] < f_high * (1 - 1e-9):
        raise BudgetError(f"the densities cover {freqs[0]:.3g} to {freqs[-1]:.3g} Hz, "
                          f"not {f_low:.3g} to {f_high:.3g} Hz")
    inside = (freqs >= f_low * (1 - 1e-9)) & (freqs <= f_high * (1 + 1e-9))
    x = np.log(freqs[inside])
    y = s_phi[inside] * freqs[inside]
    variance = float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))
    return math.sqrt(variance) / (2 * math.pi * f_carrier)


def figure_of_merit(jitter, power):
    # FOM = 10 log10((jitter / 1 s)^2 (power / 1 mW)), power in W
    return 10 * math.log10(jitter ** 2 * power / 1e-3)


# Ring (Hajimiri's model from the impulse sensitivity and each node's noise current)

def ring_phase_noise(freqs, sensitivity, node_white, node_flicker, nodes):
    # The free-running ring's one-sided phase density, rad^2/Hz. sensitivity is the phase step
    # per charge (Gamma / q_max, rad/C) at each bias point of the cycle, node_white the white
    # noise current density (A^2/Hz) there, node_flicker its 1/f part at each frequency
    # (shape: bias points x frequencies). With Gamma_eff = Gamma alpha for a noise that follows
    # the cycle:
    #   white:   S = nodes mean(g^2 S_w) / w^2            (L = Gamma_rms^2 i^2/df / (2 q^2 dw^2))
    #   flicker: S = nodes (mean(g sqrt(S_fl(f))))^2 / w^2 (the flicker corner from Gamma_dc)
    freqs = np.asarray(freqs, dtype=float)
    g = np.asarray(sensitivity, dtype=float)
    white = np.asarray(node_white, dtype=float)
    flicker = np.asarray(node_flicker, dtype=float)
    if g.ndim != 1 or white.shape != g.shape or flicker.shape != (g.size, freqs.size):
        raise BudgetError("the sensitivity, white and flicker arrays do not match")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(g)):
        raise BudgetError("a node density is negative, or a sensitivity is not finite")
    omega = 2 * math.pi * freqs
    white_part = nodes * np.mean(g ** 2 * white) / omega ** 2
    flicker_part = nodes * np.mean(g[:, None] * np.sqrt(flicker), axis=0) ** 2 / omega ** 2
    return white_part + flicker_part, white_part, flicker_part


def isf_figures(sensitivity, node_white, q_max):
    # Gamma_rms and Gamma_dc of the kicks, and the effective ones weighted by the noise's
    # modulation alpha = sqrt(S_w / mean S_w) through the cycle
    g = np.asarray(sensitivity, dtype=float)
    alpha = np.sqrt(np.asarray(node_white, dtype=float) / np.mean(node_white))
    return {"gamma_rms": float(np.sqrt(np.mean(g ** 2)) * q_max), "gamma_dc": float(np.mean(g) * q_max),
            "gamma_rms_eff": float(np.sqrt(np.mean((g * alpha) ** 2)) * q_max),
            "gamma_dc_eff": float(np.mean(g * alpha) * q_max)}


def corner_frequency(freqs, white_part, flicker_part):
    # where the 1/f^3 part of the ring's phase noise falls to its 1/f^2 part
    above = np.flatnonzero(np.asarray(flicker_part) >= np.asarray(white_part))
    if above.size == 0:
        return float(freqs[0])
    last = above[-1]
    if last + 1 >= len(freqs):
        return float(freqs[-1])
    ratio = np.log(np.asarray(flicker_part) / np.asarray(white_part))
    x0, x1 = math.log(freqs[last]), math.log(freqs[last + 1])
    return float(math.exp(x0 + ratio[last] * (x1 - x0) / (ratio[last] - ratio[last + 1])))


# Loop shaping, from the fitted loop model's parts

def transfers(params, m, kr, freqs):
    # complex responses at each frequency: the open loop G, the VCO's noise 1 / (1 + G), the
    # reference N G / (1 + G), and each pump's current to the output phase (rad/A)
    p = loop.parts(params, m)
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    kvco = kr * p["n"] * p["f_ref"]
    z_int = 1 / (s * p["c1"])
    z_prop = p["r"] / (1 + s * p["r"] * p["c2"])
    bias = 1 / (1 + s * p["tau_bias"])
    ring = 2 * math.pi * kvco / s
    gain = (p["i_int"] * z_int + p["i_prop"] * z_prop) / (2 * math.pi) * bias * ring / p["n"]
    error = 1 / (1 + gain)
    return {"gain": gain, "vco": error, "reference": p["n"] * gain * error,
            "pump_int": z_int * bias * ring * error, "pump_prop": z_prop * bias * ring * error}


def model_gain(params, m, kr, freqs):
    # the same open loop from model/loop.py, as a check on transfers()
    system = loop.open_loop(params, m, kr)
    return np.array([complex(system(2j * math.pi * f)) for f in freqs])


# The budget

def budget(freqs, f_carrier, sources, allowances=None):
    # sources: {name: closed-loop phase density on freqs}; allowances: {name: jitter in s}
    rows = {}
    for name, s_phi in sources.items():
        rows[name] = integrate_jitter(freqs, s_phi, f_carrier)
    for name, value in (allowances or {}).items():
        if not value >= 0:
            raise BudgetError(f"allowance {name} is not a jitter")
        rows[name] = value
    if not rows:
        raise BudgetError("no noise source")
    total = math.sqrt(sum(value ** 2 for value in rows.values()))
    return total, rows


def worst(values):
    # the largest figure and its key, from {key: value}
    if not values:
        raise BudgetError("nothing to pick a worst from")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"{key} is not a finite number")
    key = max(values, key=lambda name: values[name])
    return key, values[key]

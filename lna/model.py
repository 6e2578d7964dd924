import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from lna.floorplan import number

F0 = 6.5e9
Z0 = 50.0
BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


# ASSEMBLY VALUES
# The model takes the assembly's parts from spice/lna_rf.sp by element name, never by node, so a
# part wired to the wrong node shows as a difference between the model and the transistors.
PARAMETERS = ("lg_h", "ls_h", "ld_h", "q_ind", "f0")
ELEMENTS = ("cpad", "cw_rfin", "cw_in_lg", "rw_in", "cw_in_core", "cw_src_core", "rw_src", "cw_src_ls",
            "cw_drain_core", "rw_drain", "cw_drain_ld", "cw_rfout", "cw_tap")


def design_values(path):
    params, elements = {}, {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "lna_rf":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                params[name.lower()] = number(value)
        elif inside and head in ELEMENTS:
            if len(words) < 4:
                raise ModelError(f"{path}: {words[0]} has no value")
            elements[head] = number(words[3])
    missing = [name for name in PARAMETERS if name not in params] + [name for name in ELEMENTS if name not in elements]
    if missing:
        raise ModelError(f"{path}: lna_rf has no {', '.join(missing)}")

    omega = 2 * np.pi * params["f0"]
    quality = params["q_ind"]
    return {
        "l_g": params["lg_h"], "r_lg": omega * params["lg_h"] / quality + elements["rw_in"],
        "l_s": params["ls_h"], "r_ls": omega * params["ls_h"] / quality + elements["rw_src"],
        "l_d": params["ld_h"], "r_ld": omega * params["ld_h"] / quality + elements["rw_drain"],
        "c_pad": elements["cpad"] + elements["cw_rfin"],
        "c_gate_wire": elements["cw_in_lg"] + elements["cw_in_core"],
        "c_src_wire": elements["cw_src_core"] + elements["cw_src_ls"],
        "c_drain_wire": elements["cw_drain_core"] + elements["cw_drain_ld"],
        "c_rfout_wire": elements["cw_rfout"] + elements["cw_tap"],
    }


# PORT ADMITTANCE
def port_admittance(plots, nodes, sources):
    """Admittance of an N-port from N AC runs, one port driven in each. Each run gives the port
    voltages and the currents of the port sources, so Y = I V^-1 holds whatever the coupling
    capacitors and sense resistors leave at the other ports."""
    count = len(nodes)
    if len(plots) != count or len(sources) != count:
        raise ModelError("one run is needed for every port")
    frequency = np.real(plots[0].scale)
    currents = np.zeros((len(frequency), count, count), complex)
    voltages = np.zeros_like(currents)
    for column, plot in enumerate(plots):
        if not np.allclose(np.real(plot.scale), frequency):
            raise ModelError(f"{plot.path}: frequencies differ from the first run")
        for row in range(count):
            currents[:, row, column] = -plot.vector(f"i({sources[row]})")
            voltages[:, row, column] = plot.vector(f"v({nodes[row]})")
    return frequency, currents @ np.linalg.inv(voltages)


# CORE
# Nodes: the four ports (gate, source, drain, output), then M1's inner gate and the cascode node.
CORE = ("c_gg", "g_gg", "r_gate", "c_gs", "c_gd", "g_m", "tau", "g_ds1", "c_mid", "g_ds2", "c_d", "c_s", "c_sd",
        "g_rev", "c_rev", "c_out", "c_o")
CORE_START = dict(c_gg=40e-15, g_gg=20e-6, r_gate=8.0, c_gs=160e-15, c_gd=50e-15, g_m=35e-3, tau=1.5e-12,
                  g_ds1=10e-3, c_mid=150e-15, g_ds2=1.5e-3, c_d=80e-15, c_s=70e-15, c_sd=5e-15, g_rev=-20e-6,
                  c_rev=-4e-15, c_out=131e-15, c_o=8e-15)

# The model has no path from the output port to the gate or the source, so those entries are left
# out of the fit.
FITTED = np.ones((4, 4))
FITTED[0, 3] = FITTED[3, 0] = FITTED[1, 3] = FITTED[3, 1] = 0


def core_matrix(params, omega):
    """Nodal admittance of the core model at one frequency, as model/lna.va stamps it."""
    p = params
    matrix = np.zeros((6, 6), complex)
    gate, src, drain, out, inner, mid = range(6)

    def branch(a, b, y):
        matrix[a, a] += y
        matrix[b, b] += y
        matrix[a, b] -= y
        matrix[b, a] -= y

    def controlled(into, leaves, plus, minus, y):
        matrix[into, plus] += y
        matrix[into, minus] -= y
        matrix[leaves, plus] -= y
        matrix[leaves, minus] += y

    matrix[gate, gate] += p["g_gg"] + 1j * omega * p["c_gg"]
    branch(gate, inner, 1 / p["r_gate"])
    branch(inner, src, 1j * omega * p["c_gs"])
    branch(inner, mid, 1j * omega * p["c_gd"])

    # M1 into the cascode node, lagging by tau
    controlled(mid, src, inner, src, p["g_m"] / (1 + 1j * omega * p["tau"]))
    branch(mid, src, p["g_ds1"])
    matrix[mid, mid] += 1j * omega * p["c_mid"]

    # M2 with its gate at AC ground, taken with M1's gm
    matrix[drain, mid] -= p["g_m"]
    matrix[mid, mid] += p["g_m"]
    branch(drain, mid, p["g_ds2"])

    matrix[drain, drain] += 1j * omega * p["c_d"]
    matrix[src, src] += 1j * omega * p["c_s"]
    branch(drain, src, 1j * omega * p["c_sd"])
    matrix[gate, drain] += p["g_rev"] + 1j * omega * p["c_rev"]
    branch(drain, out, 1j * omega * p["c_out"])
    matrix[out, out] += 1j * omega * p["c_o"]
    return matrix


def core_admittance(params, omega):
    result = []
    for value in np.atleast_1d(omega):
        matrix = core_matrix(params, value)
        outer, inner = matrix[:4, :4], matrix[4:, 4:]
        result.append(outer - matrix[:4, 4:] @ np.linalg.solve(inner, matrix[4:, :4]))
    return np.array(result)


def fit_core(frequency, admittance):
    """Core parameters by least squares over the band, each entry weighed by its own size (with a
    floor of 1 % of the ports' mean admittance). Returns the parameters and the largest error of a
    fitted entry, relative to that weight."""
    omega = 2 * np.pi * np.asarray(frequency)
    centre = int(np.argmin(abs(np.asarray(frequency) - F0)))
    diagonal = abs(np.diagonal(admittance[centre]))
    scale = np.maximum(abs(admittance[centre]), 1e-2 * np.sqrt(np.outer(diagonal, diagonal)))
    start = np.array([CORE_START[name] for name in CORE])

    def error(x):
        return (core_admittance(dict(zip(CORE, x * start)), omega) - admittance) / scale * FITTED

    def residual(x):
        value = error(x)
        return np.concatenate([value.real.ravel(), value.imag.ravel()])

    result = least_squares(residual, np.ones(len(CORE)), method="lm", max_nfev=20000)
    if not result.success:
        raise ModelError(f"the core fit did not converge: {result.message}")
    params = dict(zip(CORE, result.x * start))
    positive = [name for name in CORE if name not in ("g_rev", "c_rev") and params[name] <= 0]
    if positive:
        raise ModelError(f"the core fit gives {', '.join(positive)} at or below zero")
    return params, float(abs(error(result.x)).max())


# NOISE
def channel_noise(params, drain_noise, temp_c, frequency=F0):
    """Channel noise of the model (A^2/Hz, between the cascode node and the source) that gives the
    block's noise current into the shorted drain, less the gate resistance's share. With every port
    shorted, g_gg and the reverse path carry no noise into the drain."""
    matrix = core_matrix(params, 2 * np.pi * frequency)
    inner = np.linalg.inv(matrix[4:, 4:])

    def into_drain(injected):
        return abs(matrix[2, 4:] @ inner @ injected) ** 2

    gate = 4 * BOLTZMANN * (temp_c + 273.15) / params["r_gate"] * into_drain(np.array([1.0, 0.0]))
    channel = into_drain(np.array([0.0, -1.0]))
    value = (drain_noise - gate) / channel
    if not value > 0:
        raise ModelError(f"the gate resistance alone gives more drain noise than the block ({gate:.3g} "
                         f"against {drain_noise:.3g} A^2/Hz)")
    return value


# TWO TONES
def tone_levels_dbm(plot, vector, start, stop, frequencies, load_ohm=Z0):
    """Power in the load of each tone, from a uniformly sampled window that holds whole periods of
    every frequency asked for."""
    time = np.real(plot.scale)
    step = np.diff(time)
    if len(step) < 2 or np.ptp(step) > 1e-3 * step.mean():
        raise ModelError(f"{plot.path}: the time step is not uniform; linearize the run")
    window = (time >= start - step.mean() / 2) & (time < stop - step.mean() / 2)
    values, times = np.real(plot.vector(vector))[window], time[window]
    count = window.sum()
    if abs(count * step.mean() - (stop - start)) > step.mean() / 2:
        raise ModelError(f"{plot.path}: the run does not cover {start:g} to {stop:g} s")
    levels = []
    for frequency in frequencies:
        cycles = frequency * (stop - start)
        if abs(cycles - round(cycles)) > 1e-6:
            raise ModelError(f"{frequency:g} Hz does not fit the window a whole number of times")
        amplitude = 2 * abs(np.mean(values * np.exp(-2j * np.pi * frequency * times)))
        levels.append(10 * np.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3))
    return np.array(levels)


def intercept_dbm(input_dbm, levels):
    """Input third-order intercept from the levels at the lower IM3, the two tones and the upper
    IM3, each pair averaged in dB."""
    lower, first, second, upper = levels
    return input_dbm + ((first + second) / 2 - (lower + upper) / 2) / 2


def third_order(params, i_max, iip3_probe, iip3_wanted, g_3_probe=0.0):
    """g_3 that moves the model's intercept from the probe's to the wanted one. For weak signals
    IM3 follows the total cubic coefficient, g_3 plus the tanh's own gm^3 / (3 i_max^2), and the
    intercept's power goes as its inverse."""
    saturation = params["g_m"] ** 3 / (3 * i_max ** 2)
    cubic = (g_3_probe + saturation) * 10 ** ((iip3_probe - iip3_wanted) / 10)
    return cubic - saturation


# DETECTOR
def detector_law(amplitudes, rises):
    """k_det and a_sat of rise = k A^2 / (1 + A^2 / a_sat^2) through two readings. Where the second
    reading shows no compression, a_sat is infinite and k comes from the lower reading."""
    (low, high), (rise_low, rise_high) = amplitudes, rises
    if not 0 < low < high or not rise_low > 0 or not rise_high > 0:
        raise ModelError(f"detector readings out of order: {amplitudes}, {rises}")
    inverse_low, inverse_high = low ** 2 / rise_low, high ** 2 / rise_high
    slope = (inverse_high - inverse_low) / (high ** 2 - low ** 2)
    intercept = inverse_low - slope * low ** 2
    if slope <= 0 or intercept <= 0:
        return rise_low / low ** 2, np.inf
    return 1 / intercept, np.sqrt(intercept / slope)


def mean_level(time, values, stop, periods=20):
    """Time average of values over the given number of 6.5 GHz periods before stop."""
    window = (time >= stop - periods / F0) & (time <= stop)
    if window.sum() < 2:
        raise ModelError(f"no samples in the {periods} periods before {stop:g} s")
    return float(np.trapezoid(values[window], time[window]) / np.ptp(time[window]))


def settling_time(time, values, start, low, high, share=1 - np.exp(-1)):
    """Time from start until values, averaged over one 6.5 GHz period, first pass the given share
    of the way from low to high."""
    period = 1 / F0
    grid = np.arange(start, time[-1] - period, period / 16)
    smooth = np.array([np.mean(np.interp(np.linspace(t, t + period, 16, endpoint=False), time, values))
                       for t in grid])
    level = low + share * (high - low)
    passed = np.nonzero((smooth - level) * np.sign(high - low) >= 0)[0]
    if not len(passed):
        raise ModelError("the detector never settles in its run")
    return grid[passed[0]] + period / 2 - start


# MODEL CARD
def card(params, corner, source):
    lines = [f"* Parameters of model/lna.va at {corner}, written by {source} from the block runs",
             ".subckt lna_model rfin rfout atp test=0",
             "nlna rfin rfout atp lna_card test={test}",
             ".model lna_card lna"]
    for name, value in params.items():
        lines.append(f"+ {name}={value:.6e}")
    lines.append(".ends lna_model")
    return "\n".join(lines) + "\n"


def read_card(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\+ (\w+)=(\S+)", line.strip())
        if match:
            params[match.group(1)] = float(match.group(2))
    if not params:
        raise ModelError(f"{path}: no parameters")
    return params

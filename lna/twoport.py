from pathlib import Path

import numpy as np

from lna import floorplan, rfnet
from lna.gmid import Tables
from lna.units import M1_FINGERS, M1_INSTANCES, M2_FINGERS, M2_INSTANCES

BOLTZMANN = 1.380649e-23
T0 = 290.0

# OPERATING POINT AND LOADS
F0 = 6.5e9
CORE_CURRENT = 4.5e-3
Z0 = 50.0
Q_INDUCTOR = 10.0
C_PAD = floorplan.pad_capacitance(80)  # 80 um RF pad on TopMetal2 and TopMetal1, as in lna_rf
C_MIXER = 150e-15

# WIRES BETWEEN BLOCKS FROM THE FLOORPLAN, AS IN LNA_RF
# Each wire's capacitance sits at its node, and the series metal of the input, source and drain
# paths adds to the loss resistance of the spiral that it joins to the core.
_NETS = floorplan.nets()
C_WIRE_RFIN = _NETS["rfin"]["c_f"]
C_WIRE_IN = _NETS["in"]["c_f"]
C_WIRE_SOURCE = _NETS["src"]["c_f"]
C_WIRE_DRAIN = _NETS["drain"]["c_f"]
C_WIRE_OUT = _NETS["rfout"]["c_f"] + _NETS["tap"]["c_f"]
R_WIRE = {"lg": _NETS["in"]["r_ohm"], "ls": _NETS["src"]["r_ohm"], "ld": _NETS["drain"]["r_ohm"]}

# Gate contacts, straps and bus of the drawn core, carried by the finger form only
GATE_WIRING = floorplan.gate_wiring()
CIN = 2e-12  # DC block, ten or more times the gate of M1
CMIM_SERIES_OHM = 0.055  # series resistor of the kit's cap_cmim
BAND = (6.25e9, 6.75e9)
STABILITY_SPAN = (0.1e9, 20e9)

# States of the test buffer, whose input loads rfout: off in receive mode, running in test mode
STATES = ("receive", "test")

# LIMITS ENTERED AS PENALTIES
S11_MAX_DB = -12.0
S11_HOT_MAX_DB = -10.0
S21_HOT_MIN_DB = 14.5  # 14.0 dB on the bench; the two-port reads S21 0.3 to 0.45 dB above the rf bench
S22_MAX_DB = -10.0
S12_MAX_DB = -30.0
K_MIN = 1.2
DELTA_MAX = 0.999
PENALTY_PER_DB = 0.5
PENALTY_PER_UNIT = 10.0

# SEARCH RANGES OF W1, W2, LG, LS, LD AND R2
LOWER = np.array([40e-6, 20e-6, 0.5e-9, 0.1e-9, 0.5e-9, 2e3])
UPPER = np.array([300e-6, 300e-6, 8e-9, 1.5e-9, 5e-9, 20e3])

# NODES
RFIN, IN, GATE, GATE_INNER, SOURCE, MID, CASCODE_GATE, DRAIN, OUT = range(9)
NODES = 9


def _stamp(matrix, a, b, admittance):
    """Adds a two-terminal admittance between nodes a and b (None is ground), broadcasting over candidates."""
    if a is not None:
        matrix[..., a, a] += admittance
    if b is not None:
        matrix[..., b, b] += admittance
    if a is not None and b is not None:
        matrix[..., a, b] -= admittance
        matrix[..., b, a] -= admittance


def _stamp_device(matrix, nodes, y):
    for row, node_row in enumerate(nodes):
        for column, node_column in enumerate(nodes):
            matrix[..., node_row, node_column] += y[..., row, column]


def _inductor(omega, inductance, wire=0.0):
    """Series resistance and admittance of a Q = 10 spiral with the metal that joins it to the core."""
    resistance = 2 * np.pi * F0 * inductance / Q_INDUCTOR + wire
    return resistance, 1 / (resistance + 1j * omega * inductance)


def _cmim(omega, capacitance):
    return 1 / (CMIM_SERIES_OHM + 1 / (1j * omega * capacitance))


# DEVICE FORMS
# The schematic's multi-finger cards, and the one-device-per-finger form that extraction gives
FORMS = {"schematic": ("m1", "m2"), "fingers": ("m1f", "m2f")}


class Corner:
    """One corner's tables with the core biased at a current."""

    def __init__(self, tables, indices, buffer):
        self.tables = tables
        self.indices = np.asarray(indices)
        self.freq = tables.freq[self.indices]
        self.temp_k = tables.temp_c + 273.15
        groups = [group for form in FORMS.values() for group in form]
        self.y = {group: tables[f"{group}_y"][:, :, self.indices] for group in groups}
        omega = 2 * np.pi * self.freq
        self.pin = tables["pin_y"][self.indices] + 1j * omega * C_PAD
        self.buffer = {state: buffer[f"y_{state}"][self.indices] for state in STATES}

    def bias(self, w1, w2, current, form="schematic"):
        tables = self.tables
        group1, group2 = FORMS[form]
        scale1, scale2 = w1 * 1e6, w2 * 1e6
        finger1 = scale1 / (M1_INSTANCES * M1_FINGERS)
        finger2 = scale2 / (M2_INSTANCES * M2_FINGERS)
        j1, j2 = current / scale1, current / scale2

        # A narrow M2 can't carry every corner's current inside the table: clip it and report it
        top2 = tables.rows(group2, finger2, "id")[:, -1] * (1 - 1e-9)
        outside = j2 > top2
        j2 = np.minimum(j2, top2)
        found = dict(current=current, finger1=finger1, finger2=finger2, pin=self.pin, buffer=self.buffer,
                     outside=outside,
                     gm1=tables.at(group1, finger1, j1, "gm") * scale1,
                     rg1=tables.rg_instance(group1, finger1) / M1_INSTANCES,
                     rg2=tables.rg_instance(group2, finger2) / M2_INSTANCES,
                     y1=tables.at(group1, finger1, j1, "y", self.y[group1]) * scale1[:, None, None, None],
                     y2=tables.at(group2, finger2, j2, "y", self.y[group2]) * scale2[:, None, None, None])
        found.update(c_gate1=0.0, c_gate2=0.0)
        if form == "schematic":
            found.update(sid1=tables.at(group1, finger1, j1, "sid") * scale1,
                         sid2=tables.at(group2, finger2, j2, "sid") * scale2)
        else:
            found["rg1"] = found["rg1"] + GATE_WIRING["m1"]["r_device_ohm"]
            found["rg2"] = found["rg2"] + GATE_WIRING["m2"]["r_device_ohm"]
            found.update(c_gate1=GATE_WIRING["m1"]["c_device_f"], c_gate2=GATE_WIRING["m2"]["c_device_f"])
        return found


def at_frequency(bias, index):
    """The bias with every frequency axis cut to the points in index."""
    local = dict(bias, y1=bias["y1"][:, index], y2=bias["y2"][:, index], pin=bias["pin"][index])
    local["buffer"] = {state: values[index] for state, values in bias["buffer"].items()}
    return local


def admittance(bias, x, omega, buffer, cout, cmim_scale=1.0, r2_scale=1.0, with_output=True):
    """Nodal admittance matrices (candidates, frequencies, nodes, nodes) with both ports in 50 ohm."""
    count = x.shape[0]
    omega = np.asarray(omega)[None, :]
    matrix = np.zeros((count, omega.shape[1], NODES, NODES), complex)
    lg, ls, ld, r2 = (x[:, index, None] for index in range(2, 6))

    # PIN AND INPUT
    _stamp(matrix, RFIN, None, 1 / Z0 + bias["pin"][None, :] + 1j * omega * C_WIRE_RFIN)
    _stamp(matrix, RFIN, IN, _inductor(omega, lg, R_WIRE["lg"])[1])
    _stamp(matrix, IN, None, 1j * omega * C_WIRE_IN)
    _stamp(matrix, IN, GATE, _cmim(omega, CIN * cmim_scale))
    _stamp(matrix, GATE, None, 1 / (r2 * r2_scale))
    _stamp(matrix, GATE, GATE_INNER, 1 / bias["rg1"][:, None])
    _stamp(matrix, GATE_INNER, None, 1j * omega * bias["c_gate1"])

    # CORE
    _stamp_device(matrix, (GATE_INNER, MID, SOURCE), bias["y1"])
    _stamp(matrix, SOURCE, None, _inductor(omega, ls, R_WIRE["ls"])[1] + 1j * omega * C_WIRE_SOURCE)
    _stamp(matrix, CASCODE_GATE, None, 1 / bias["rg2"][:, None] + 1j * omega * bias["c_gate2"])
    _stamp_device(matrix, (CASCODE_GATE, DRAIN, MID), bias["y2"])

    # DRAIN, OUTPUT AND THE TEST TAP AT RFOUT
    _stamp(matrix, DRAIN, None, _inductor(omega, ld, R_WIRE["ld"])[1])
    _stamp(matrix, DRAIN, None, 1j * omega * C_WIRE_DRAIN)
    if with_output:
        _stamp(matrix, DRAIN, OUT, _cmim(omega, np.asarray(cout)[:, None] * cmim_scale))
        _stamp(matrix, OUT, None, output_load(bias, omega, buffer))
    else:
        _stamp(matrix, OUT, None, 1 / Z0)
    return matrix


def output_load(bias, omega, buffer):
    """Admittance at rfout: the mixer, the 50 ohm port, the wire and the test buffer's input."""
    return 1 / Z0 + 1j * omega * (C_MIXER + C_WIRE_OUT) + bias["buffer"][buffer][None, :]


def sparameters(matrix):
    drive = np.zeros(matrix.shape[:-1] + (2,), complex)
    drive[..., RFIN, 0] = 1 / Z0
    drive[..., OUT, 1] = 1 / Z0
    voltages = np.linalg.solve(matrix, drive)
    s = np.empty(matrix.shape[:-2] + (2, 2), complex)
    s[..., 0, 0] = 2 * voltages[..., RFIN, 0] - 1
    s[..., 1, 0] = 2 * voltages[..., OUT, 0]
    s[..., 0, 1] = 2 * voltages[..., RFIN, 1]
    s[..., 1, 1] = 2 * voltages[..., OUT, 1] - 1
    return s


def output_match(corner, bias, x, buffer="receive"):
    """Cout that tunes out the drain's susceptance at F0 through the series-C, 150 fF and 50 ohm load.

    Returns Cout and the residual mismatch (0 when a positive Cout tunes the drain exactly)."""
    omega = np.array([2 * np.pi * F0])
    local = at_frequency(bias, [int(np.argmin(abs(corner.freq - F0)))])
    matrix = admittance(local, x, omega, buffer, None, with_output=False)[:, 0]
    unit = np.zeros(matrix.shape[:-1], complex)
    unit[:, DRAIN] = 1
    y_drain = 1 / np.linalg.solve(matrix, unit[..., None])[:, DRAIN, 0]
    b_drain = y_drain.imag

    # Series form of the load, then the reactance X that the load branch needs: X / (R^2 + X^2) = B_drain.
    y_load = output_load(local, omega, buffer)[0]
    z_load = 1 / y_load
    r_load, x_load = z_load.real, z_load.imag
    discriminant = 1 - 4 * b_drain ** 2 * r_load ** 2
    roots = []
    with np.errstate(invalid="ignore", divide="ignore"):
        root = np.sqrt(np.maximum(discriminant, 0))
        for sign in (1, -1):
            reactance = (1 + sign * root) / (2 * b_drain)
            reactance = np.where(b_drain == 0, -np.inf if sign > 0 else 0.0, reactance)
            roots.append(reactance)
    best_cout = np.full(len(b_drain), np.nan)
    best_mismatch = np.full(len(b_drain), np.inf)
    for reactance in roots:
        series = x_load - reactance  # reactance of Cout, 1 / (omega C)
        valid = (discriminant >= 0) & (series > 0) & np.isfinite(series)
        with np.errstate(divide="ignore", invalid="ignore"):
            cout = 1 / (omega[0] * series)
            y_branch = 1 / (r_load + 1j * reactance)
        mismatch = np.abs(y_branch.real - y_drain.real) / (y_branch.real + abs(y_drain.real))
        better = valid & (mismatch < best_mismatch)
        best_cout = np.where(better, cout, best_cout)
        best_mismatch = np.where(better, mismatch, best_mismatch)
    feasible = np.isfinite(best_cout)

    # No positive Cout tunes the drain: take the Cout that comes closest and charge the susceptance left.
    trial = np.geomspace(5e-15, 20e-12, 200)
    z_trial = z_load + 1 / (1j * omega[0] * trial)
    residual = np.abs(b_drain[:, None] + (1 / z_trial).imag[None, :]) * Z0
    closest = trial[np.argmin(residual, axis=1)]
    cout = np.where(feasible, best_cout, closest)
    residual = np.where(feasible, 0.0, residual.min(axis=1))
    return cout, residual


def noise(corner, bias, x, cout, buffer="receive", cmim_scale=1.0, r2_scale=1.0):
    """Noise factor at F0 (source at 290 K) and each source's share of the added noise."""
    omega = 2 * np.pi * F0
    local = at_frequency(bias, [int(np.argmin(abs(corner.freq - F0)))])
    matrix = admittance(local, x, np.array([omega]), buffer, cout, cmim_scale, r2_scale)[:, 0]
    unit = np.zeros(matrix.shape[:-1], complex)
    unit[:, OUT] = 1
    transfer = np.linalg.solve(np.swapaxes(matrix, -1, -2), unit[..., None])[..., 0]  # row OUT of the impedance matrix
    lg, ls, ld, r2 = x[:, 2:].T
    kt = 4 * BOLTZMANN * corner.temp_k

    def through(a, b=None):
        value = transfer[:, a] - (transfer[:, b] if b is not None else 0)
        return np.abs(value) ** 2

    def series(inductance, wire):
        resistance, admittance_value = _inductor(omega, inductance, wire)
        return kt * resistance * np.abs(admittance_value) ** 2

    parts = {
        "pin": kt * local["pin"][0].real * through(RFIN),
        "lg": series(lg, R_WIRE["lg"]) * through(RFIN, IN),
        "r2": kt / (r2 * r2_scale) * through(GATE),
        "rg1": kt / bias["rg1"] * through(GATE, GATE_INNER),
        "m1": bias["sid1"] * through(MID, SOURCE),
        "ls": series(ls, R_WIRE["ls"]) * through(SOURCE),
        "rg2": kt / bias["rg2"] * through(CASCODE_GATE),
        "m2": bias["sid2"] * through(DRAIN, MID),
        "ld": series(ld, R_WIRE["ld"]) * through(DRAIN),
        "buffer": kt * abs(local["buffer"][buffer][0].real) * through(OUT),
    }
    source = 4 * BOLTZMANN * T0 / Z0 * through(RFIN)
    added = sum(parts.values())
    factor = 1 + added / source
    shares = {name: value / source for name, value in parts.items()}
    return factor, shares


def buffer_table(folder, corner, tables):
    """Input admittance of the test buffer at the tap in both states, from python3 -m lna.buffer."""
    path = Path(folder) / f"{corner}_buffer.npz"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: buffer table missing; build it with python3 -m lna.buffer")
    with np.load(path) as data:
        table = {key: data[key] for key in data.files}
    if not np.allclose(table["freq"], tables.freq, rtol=1e-9) or table["temp_c"] != tables.temp_c:
        raise ValueError(f"{path}: frequency grid or temperature differs from the gm/ID table of {corner}")
    return table


class Evaluator:
    """Candidates (rows of W1, W2, Lg, Ls, Ld, R2 in SI units) as two-ports from the gm/ID tables."""

    def __init__(self, folder, typical="typ", stability="fast_cold", hot="slow_hot", stride=4):
        self.typical = Tables(folder, typical)
        self.fast = Tables(folder, stability)
        self.hot = Tables(folder, hot)
        freq = self.typical.freq
        band = np.nonzero((freq >= BAND[0] - 1) & (freq <= BAND[1] + 1))[0]
        span = np.nonzero((freq >= STABILITY_SPAN[0] - 1) & (freq <= STABILITY_SPAN[1] + 1))[0]
        self.span = np.union1d(span[::stride], np.r_[span[-1], band])
        self.buffers = {tables.corner: buffer_table(folder, tables.corner, tables)
                        for tables in (self.typical, self.fast, self.hot)}
        self.typ_corner = Corner(self.typical, band, self.buffers[typical])
        self.fast_corner = Corner(self.fast, self.span, self.buffers[stability])
        self.hot_corner = Corner(self.hot, band, self.buffers[hot])
        self.typ_every = None
        self.cmim_fast = float(self.fast["cmim_density"] / self.typical["cmim_density"])
        self.r2_fast = float(self.fast["rppd_ohm"] / self.typical["rppd_ohm"])
        self.cmim_hot = float(self.hot["cmim_density"] / self.typical["cmim_density"])
        self.r2_hot = float(self.hot["rppd_ohm"] / self.typical["rppd_ohm"])
        # M3 and m2r copy the M1 and M2 units that this search sizes, so the ratios are rounded to 1 %
        # to keep the sizes from moving the tables that made them
        self.current_fast = round(float(self.fast["core_current"] / self.typical["core_current"]), 2)
        self.current_hot = round(float(self.hot["core_current"] / self.typical["core_current"]), 2)

    def evaluate(self, x, full=False, cout=None):
        x = np.atleast_2d(np.asarray(x, float))
        w1, w2 = x[:, 0], x[:, 1]
        typ = self.typ_corner
        if full:
            if self.typ_every is None:
                self.typ_every = Corner(self.typical, np.arange(len(self.typical.freq)), self.buffers[self.typical.corner])
            typ = self.typ_every
        current = np.full(len(x), CORE_CURRENT)
        bias = typ.bias(w1, w2, current=current)
        cout_match, residual = output_match(typ, bias, x)
        cout = cout_match if cout is None else np.broadcast_to(np.asarray(cout, float), cout_match.shape)
        result = dict(cout=cout, residual=residual, cin=np.full(len(x), CIN), gm1=bias["gm1"],
                      rg1=bias["rg1"], rg2=bias["rg2"], finger1=bias["finger1"], finger2=bias["finger2"])

        # TYPICAL, BOTH BUFFER STATES
        omega = 2 * np.pi * typ.freq
        at_f0 = int(np.argmin(abs(typ.freq - F0)))
        in_band = (typ.freq >= BAND[0] - 1) & (typ.freq <= BAND[1] + 1)
        for state in STATES:
            s = sparameters(admittance(bias, x, omega, state, cout))
            result[f"s_{state}"] = s
            db = rfnet.db(s)
            result[f"s21_{state}"] = db[:, at_f0, 1, 0]
            result[f"s11_{state}"] = db[:, in_band, 0, 0].max(axis=1)
            result[f"s22_{state}"] = db[:, in_band, 1, 1].max(axis=1)
            result[f"s12_{state}"] = db[:, in_band, 0, 1].max(axis=1)

        # TYPICAL, ONE DEVICE PER FINGER AS EXTRACTED, SAME CORE CURRENT AND COUT
        split = typ.bias(w1, w2, current=current, form="fingers")
        db = rfnet.db(sparameters(admittance(split, x, omega, "receive", cout)))
        result["s21_fingers"] = db[:, at_f0, 1, 0]
        result["s11_fingers"] = db[:, in_band, 0, 0].max(axis=1)
        result["rg1_fingers"] = split["rg1"]

        factor, shares = noise(typ, bias, x, cout)
        result["nf"] = 10 * np.log10(factor)
        result["shares"] = shares
        result["freq"] = typ.freq

        # SLOW AND HOT, AT THE CORE CURRENT THAT LNA_BIAS GIVES THERE
        hot = self.hot_corner
        hot_bias = hot.bias(w1, w2, current=current * self.current_hot)
        hot_omega = 2 * np.pi * hot.freq
        db = rfnet.db(sparameters(admittance(hot_bias, x, hot_omega, "receive", cout, self.cmim_hot, self.r2_hot)))
        result["s21_hot"] = db[:, int(np.argmin(abs(hot.freq - F0))), 1, 0]
        result["s11_hot"] = db[:, :, 0, 0].max(axis=1)

        # FAST AND COLD, AT THE CORE CURRENT THAT LNA_BIAS GIVES THERE
        fast = self.fast_corner
        fast_bias = fast.bias(w1, w2, current=current * self.current_fast)
        omega = 2 * np.pi * fast.freq
        k_min, delta_max = np.full(len(x), np.inf), np.zeros(len(x))
        for state in STATES:
            s = sparameters(admittance(fast_bias, x, omega, state, cout, self.cmim_fast, self.r2_fast))
            k, delta = rfnet.rollett(s)
            k_min = np.minimum(k_min, k.min(axis=1))
            delta_max = np.maximum(delta_max, np.abs(delta).max(axis=1))
        result["k_min"] = k_min
        result["delta_max"] = delta_max
        result["outside"] = bias["outside"] | split["outside"] | hot_bias["outside"] | fast_bias["outside"]
        result["fast_current"] = fast_bias["current"]
        return result


def cost_of(result):
    penalty = np.zeros(len(result["nf"]))
    for state in STATES:
        penalty += PENALTY_PER_DB * np.maximum(0, result[f"s11_{state}"] - S11_MAX_DB)
        penalty += PENALTY_PER_DB * np.maximum(0, result[f"s22_{state}"] - S22_MAX_DB)
        penalty += PENALTY_PER_DB * np.maximum(0, result[f"s12_{state}"] - S12_MAX_DB)
    penalty += PENALTY_PER_DB * np.maximum(0, result["s11_fingers"] - S11_MAX_DB)
    penalty += PENALTY_PER_DB * np.maximum(0, result["s11_hot"] - S11_HOT_MAX_DB)
    penalty += PENALTY_PER_DB * np.maximum(0, S21_HOT_MIN_DB - result["s21_hot"])
    penalty += PENALTY_PER_UNIT * result["outside"]
    penalty += PENALTY_PER_UNIT * np.maximum(0, K_MIN - result["k_min"])
    penalty += PENALTY_PER_UNIT * np.maximum(0, result["delta_max"] - DELTA_MAX)
    penalty += PENALTY_PER_UNIT * result["residual"]
    return result["nf"] + penalty


# INPUT MATCH OF A FIXED SAMPLE
def _s11_at_f0(evaluator, x):
    result = evaluator.evaluate(x)
    return result["s_receive"][:, int(np.argmin(abs(result["freq"] - F0))), 0, 0]


def match_input(evaluator, x, floor_db=-100.0, steps=20):
    """Lg and Ls of each candidate that null S11 at F0 in the two-port, by Newton steps from the given ones."""
    x = np.array(np.atleast_2d(x), float)
    for _ in range(steps):
        s11 = _s11_at_f0(evaluator, x)
        if np.all(rfnet.db(s11) < floor_db):
            return x

        # Jacobian of S11 over Lg and Ls, real and imaginary parts as two equations
        slopes = []
        for column in (2, 3):
            moved = x.copy()
            moved[:, column] *= 1 + 1e-4
            slopes.append((_s11_at_f0(evaluator, moved) - s11) / (x[:, column] * 1e-4))
        jacobian = np.stack([np.stack([slope.real for slope in slopes], -1),
                             np.stack([slope.imag for slope in slopes], -1)], -2)
        x[:, 2:4] -= np.linalg.solve(jacobian, np.stack([s11.real, s11.imag], -1)[..., None])[..., 0]
    raise ValueError(f"input match did not reach {floor_db} dB in {steps} steps")


# ANALYTICAL NOISE FACTOR
# Abi and Benhala, "Low Noise Amplifier Design via Hybrid DE-ACO Optimization Algorithm", Section 4.1,
# equations 9 to 11, carried to the drawn stage. Every source is referred to the source behind the pin through
# the input loop as drawn, with its losses, so neither resonance nor omega_T Ls = Rs is assumed. The tables
# hold the channel's drain noise only and the two-port has no induced gate noise, so the beta and c terms of
# equation 9 are left out.
def analytical_noise_factor(tables, x, current=CORE_CURRENT):
    x = np.atleast_2d(np.asarray(x, float))
    w1, w2, lg, ls, ld, r2 = x.T
    omega = 2 * np.pi * F0
    at_f0 = int(np.argmin(abs(tables.freq - F0)))
    heat = (tables.temp_c + 273.15) / T0  # resistors at the corner, the source at 290 K
    kt0 = 4 * BOLTZMANN * T0

    # M1 AND M2 FROM THE TABLES
    def device(group, width, instances, fingers):
        scale = width * 1e6
        finger, density = scale / (instances * fingers), current / scale
        found = {key: tables.at(group, finger, density, key) * scale
                 for key in ("gm", "gds", "cgs", "cgd", "cdb", "csb", "sid")}
        found["y"] = tables.at(group, finger, density, "y")[:, at_f0] * scale[:, None, None]
        found["rg"] = tables.rg_instance(group, finger) / instances
        return found

    m1 = device("m1", w1, M1_INSTANCES, M1_FINGERS)
    m2 = device("m2", w2, M2_INSTANCES, M2_FINGERS)
    gm, cgs, cgd = m1["gm"], m1["cgs"], m1["cgd"]

    # SOURCE BEHIND THE PIN
    z_source = 1 / (1 / Z0 + tables["pin_y"][at_f0] + 1j * omega * (C_PAD + C_WIRE_RFIN))
    r_source = z_source.real

    # Q = 10 SPIRALS AND THEIR WIRES
    r_lg = omega * lg / Q_INDUCTOR + R_WIRE["lg"]
    r_ls = omega * ls / Q_INDUCTOR + R_WIRE["ls"]
    r_ld = omega * ld / Q_INDUCTOR + R_WIRE["ld"]

    # INPUT LOOP
    z_ahead = z_source + r_lg + 1j * omega * lg + 1 / (1j * omega * CIN)  # source to the node of R2
    z_gate = z_ahead + m1["rg"]
    z_degen = r_ls + 1j * omega * ls

    # M1 WITH ITS DRAIN HELD
    omega_t = gm / (cgs + cgd)
    share = cgs / (cgs + cgd)  # P of equation 11, with Cgd as the capacitor beside Cgs
    y_gs = gm + 1j * omega * cgs  # current into the source over vgs
    swing = 1 + y_gs * z_degen  # gate voltage over vgs
    c_in = cgs + cgd * swing  # Miller capacitance of Cgd at the gate's own swing
    loop = swing + 1j * omega * z_gate * c_in
    feedthrough = 1j * omega * cgd * swing / gm
    g_short = gm * (1 - feedthrough) / loop  # gm Q of equation 9

    # Drain noise swings M1's drain as the signal does, so its referral needs fT with Cgs + Cgd and not the
    # Miller capacitance that the cascode node puts on the gate.
    drain_referred = (1 / gm + 1j * omega / omega_t * (z_gate + share * z_degen)) / (1 - feedthrough)

    # CASCODE NODE
    # Cgd brings the node's swing to the gate, where the input loop returns it through gm
    miller = 1j * omega * cgd * (1 + y_gs * (z_gate + z_degen)) / loop
    y_mid = m1["gds"] + 1j * omega * (m1["cdb"] + m2["cgs"] + m2["csb"]) + miller
    source_gm = -m2["y"][:, 1, 2].real  # gm + gmb + gds of M2
    cascode_referred = np.abs(y_mid / (source_gm * g_short)) ** 2

    # ADDED NOISE OVER THE SOURCE'S
    series = heat * (r_lg + m1["rg"] + r_ls) / r_source  # Lg, M1's gate and Ls in the loop
    bias = heat * np.abs(z_ahead) ** 2 / (r2 * r_source)  # R2
    channel = m1["sid"] / kt0 * np.abs(drain_referred) ** 2 / r_source  # first term of equation 9
    cascode = (m2["sid"] / kt0 + heat * m2["rg"] * m2["gm"] ** 2) * cascode_referred / r_source  # M2's channel and gate
    load = (heat * r_ld / np.abs(r_ld + 1j * omega * ld) ** 2 * np.abs((1 + y_mid / source_gm) / g_short) ** 2
            / r_source)  # Ld, the 1 / Rout of equation 9
    return 1 + series + bias + channel + cascode + load

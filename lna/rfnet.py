import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0


class ReductionError(Exception):
    pass


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def rollett(s):
    """Rollett K and delta of S-parameters (..., 2, 2)."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return k, delta


# S-PARAMETERS FROM TWO AC RUNS
def network(run1, run2, port_nodes=("rfin", "rfout"), source_nodes=("src1", "src2"), z0=50.0):
    """Two-port from AC runs driven at port 1 and at port 2, each port a source behind z0.

    Each run must carry the port voltages and the open-circuit voltages of both port sources;
    a run that drives the wrong port, or both, is refused."""
    runs = (run1, run2)
    columns = []
    frequency = None
    for driven, plot in enumerate(runs):
        if not plot.complex:
            raise ReductionError(f"{plot.path}: plot '{plot.name}' is not an AC analysis")
        freq = plot.scale.real
        if frequency is None:
            frequency = freq
        elif len(freq) != len(frequency) or np.any(np.abs(freq - frequency) > 1e-6 * frequency):
            raise ReductionError(f"{plot.path}: frequency grid differs from that of {runs[0].path}")
        values = [plot.vector(f"v({node})") for node in port_nodes]
        sources = [plot.vector(f"v({node})") for node in source_nodes]
        drive = sources[driven]
        idle = sources[1 - driven]
        if np.any(np.abs(drive) < 1e-9):
            raise ReductionError(f"{plot.path}: port {driven + 1} is not driven")
        if np.any(np.abs(idle) > 1e-9 * np.abs(drive)):
            raise ReductionError(f"{plot.path}: port {2 - driven} is driven too")
        column = [2 * voltage / drive for voltage in values]
        column[driven] = column[driven] - 1
        columns.append(column)
    s = np.empty((len(frequency), 2, 2), complex)
    for driven in range(2):
        for port in range(2):
            s[:, port, driven] = columns[driven][port]
    if not np.all(np.isfinite(s)):
        raise ReductionError("S-parameters hold NaN or infinity")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def span(net, start, stop):
    freq = net.f
    chosen = (freq >= start * (1 - 1e-9)) & (freq <= stop * (1 + 1e-9))
    if not np.any(chosen):
        raise ReductionError(f"no frequency from {start:g} to {stop:g} Hz")
    return chosen


def at(net, frequency):
    index = int(np.argmin(np.abs(net.f - frequency)))
    if abs(net.f[index] - frequency) > 1e-6 * frequency:
        raise ReductionError(f"the grid has no point at {frequency:g} Hz (nearest {net.f[index]:g} Hz)")
    return index


def stability(net, start, stop):
    chosen = span(net, start, stop)
    k = net.stability[chosen]
    _, delta = rollett(net.s[chosen])
    if not (np.all(np.isfinite(k)) and np.all(np.isfinite(delta))):
        raise ReductionError("Rollett K or delta is not finite")
    return float(k.min()), float(np.abs(delta).max())


# NOISE
def noise_factor(input_noise, temp_c, source_ohm=50.0):
    """Noise factor with the source's noise at 290 K.

    input_noise is ngspice's input-referred noise (V/sqrt(Hz)) against the source voltage, which holds
    the source resistor's own noise at the bench's temperature; that part is replaced by its 290 K value."""
    input_noise = np.asarray(input_noise, float)
    temp_k = np.asarray(temp_c, float) + 273.15
    if np.any(~np.isfinite(input_noise)) or np.any(input_noise <= 0):
        raise ReductionError("input noise is missing, zero or not finite")
    if np.any(~np.isfinite(temp_k)) or np.any(temp_k <= 0):
        raise ReductionError(f"bench temperature {temp_c} C is not usable")
    source_290 = 4 * BOLTZMANN * T0 * source_ohm
    source_bench = 4 * BOLTZMANN * temp_k * source_ohm
    added = input_noise ** 2 - source_bench
    return 1 + added / source_290


def noise_figure(input_noise, temp_c, source_ohm=50.0):
    return 10 * np.log10(noise_factor(input_noise, temp_c, source_ohm))


def contributions(plot):
    """Each noise generator's power at the output, from a .noise plot written with a summary."""
    names = [name for name in plot.names if name.lower().startswith("onoise_") and name.lower() != "onoise_spectrum"]
    if not names:
        raise ReductionError(f"{plot.path}: no noise contributions; run .noise with points per summary")
    # A generator named like a device plus a suffix (_rgate, _thermal) is a part of that device's total.
    every = {name[len("onoise_"):].lower() for name in names}
    devices = {}
    for name in names:
        pieces = name[len("onoise_"):].lower().split("_")
        if not any("_".join(pieces[:count]) in every for count in range(1, len(pieces))):
            devices["_".join(pieces)] = float(plot.vector(name)[0] ** 2)
    return devices


def shares(plot, groups):
    """Share of the output noise of each group, a group being the devices whose names hold any of its words."""
    total = float(plot.vector("onoise_spectrum")[0] ** 2)
    devices = contributions(plot)
    found = {}
    for group, words in groups.items():
        found[group] = sum(power for device, power in devices.items() if any(word in device.lower() for word in words)) / total
    return found


def part_share(plot, suffix):
    """Share of the output noise from the generators whose names end in suffix, such as _rgate."""
    total = float(plot.vector("onoise_spectrum")[0] ** 2)
    names = [name for name in plot.names if name.lower().startswith("onoise_") and name.lower().endswith(suffix)]
    return sum(float(plot.vector(name)[0] ** 2) for name in names) / total


def is_finite(value):
    try:
        return bool(np.isfinite(float(value)))
    except (TypeError, ValueError):
        return False


def bench_temperature(plot, vector="v(temp_c)"):
    values = plot.vector(vector)
    value = float(np.real(values[0]))
    if not np.allclose(values, value):
        raise ReductionError(f"{plot.path}: bench temperature varies within the run")
    return value

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna import raw, rfnet  # noqa: E402

F0 = 6.5e9
BAND = (6.25e9, 6.75e9)
SPAN = (0.1e9, 20e9)
MODES = {"rx": dict(pd_core=0, pd_test=1, sel_pad=0), "test": dict(pd_core=0, pd_test=0, sel_pad=1)}

# Output-noise groups by instance name in lna_rf and lna_core
GROUPS = {"lg": (".rlg",), "ls": (".rls",), "ld": (".rld",), "m1": (".xcore.xm1",), "m2": (".xcore.xm2",),
          "r2": (".xcore.xr2",), "bias": (".xbias.",), "wires": (".rw_",), "gate_wiring": (".xcore.rg_",),
          "drawn_gate": (".rcore_gate",), "drawn_gate_m2": (".xcore.rdrawn_gate_m2",),
          "drawn_wiring": (".rcore_in", ".rcore_src", ".rcore_drain"),
          "pin": (".xesd_",), "source": ("rport1",)}


def extracted_groups(folder):
    """Noise groups of the extracted core, whose devices are renamed X0, X1 and so on, found by the
    nets of each device in the run's copy of lna_core (cells.spice). Empty where the core is not
    in that file, as in a deck that includes its cells itself."""
    path = Path(folder) / "cells.spice"
    groups = {"m1": [], "m2": [], "r2": []}
    if not path.exists():
        return groups
    inside = False
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "lna_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 4 and words[0].startswith("x"):
            word = f".xcore.{words[0]}."
            if "sg13_lv_nmos" in words and words[2] == "gate":
                groups["m1"].append(word)
            elif "sg13_lv_nmos" in words and words[2] in ("vcas", "gate_m2"):
                groups["m2"].append(word)
            elif "rppd" in words and "gate_bias" in words[1:3]:
                groups["r2"].append(word)
    return groups


def check_mode(folder, mode):
    plot = raw.plot(folder / f"rf_{mode}_op.raw")
    levels = {pin: float(plot.vector(f"v({pin})")[0]) for pin in MODES[mode]}
    high = max(levels.values())
    for pin, wanted in MODES[mode].items():
        if wanted and levels[pin] < 0.9 * high or not wanted and levels[pin] > 0.1 * high:
            raise rfnet.ReductionError(f"{mode}: {pin} sits at {levels[pin]:.3f} V, not {'high' if wanted else 'low'}")


def reduce(folder):
    folder = Path(folder)
    figures = {}
    check_mode(folder, "rx")
    check_mode(folder, "test")
    receive = rfnet.network(raw.plot(folder / "rf_rx_port1.raw"), raw.plot(folder / "rf_rx_port2.raw"))
    test = rfnet.network(raw.plot(folder / "rf_test_port1.raw"), raw.plot(folder / "rf_test_port2.raw"))

    # RECEIVE MODE
    f0 = rfnet.at(receive, F0)
    for edge in BAND:
        rfnet.at(receive, edge)
    band = rfnet.span(receive, *BAND)
    s_db = rfnet.db(receive.s)
    figures["s21_db"] = s_db[f0, 1, 0]
    figures["s11_db"] = s_db[band, 0, 0].max()
    figures["s22_db"] = s_db[band, 1, 1].max()
    figures["s12_db"] = s_db[band, 0, 1].max()
    figures["k_min"], figures["delta_max"] = rfnet.stability(receive, *SPAN)

    # NOISE AT 6.5 GHZ, SOURCE AT 290 K
    temp_c = rfnet.bench_temperature(raw.plot(folder / "rf_rx_op.raw"))
    noise = raw.plot(folder / "rf_rx_noise.raw")
    frequency = noise.scale
    if len(frequency) != 1 or abs(frequency[0] - F0) > 1:
        raise rfnet.ReductionError(f"{noise.path}: .noise is not at {F0:g} Hz alone")
    figures["nf_db"] = float(rfnet.noise_figure(noise.vector("inoise_spectrum")[0], temp_c))
    figures["bench_temp_c"] = temp_c

    # TEST MODE
    figures["s21_test_db"] = rfnet.db(test.s)[rfnet.at(test, F0), 1, 0]
    figures["k_min_test"], figures["delta_max_test"] = rfnet.stability(test, *SPAN)

    # SHARES OF THE OUTPUT NOISE
    groups = {name: tuple(words) for name, words in GROUPS.items()}
    for name, words in extracted_groups(folder).items():
        groups[name] += tuple(words)
    shares = rfnet.shares(noise, groups)
    figures["rg_share"] = rfnet.part_share(noise, "_rgate")
    for group, share in shares.items():
        figures[f"{group}_share"] = share

    # GATE RESISTANCE OF M1 AND M2 AS SIMULATED
    # Each is the RF card's own gate term of its devices plus the drawn gate put back, M1's in
    # lna_rf and M2's inside the extracted core.
    card = card_gate_shares(noise, {name: groups[name] for name in ("m1", "m2")})
    if card["m1"] + card["m2"] > figures["rg_share"] * (1 + 1e-9) + 1e-15:
        raise rfnet.ReductionError("the M1 and M2 gate terms add to more than every gate term")
    figures["gate_m1_share"] = card["m1"] + shares["drawn_gate"] + shares["gate_wiring"]
    figures["gate_m2_share"] = card["m2"] + shares["drawn_gate_m2"]
    figures["gate_share"] = figures["rg_share"] + shares["drawn_gate"] + shares["gate_wiring"] + shares["drawn_gate_m2"]
    return figures


def card_gate_shares(noise, groups):
    """Share of the output noise from the RF card's _rgate generators of each group's devices."""
    total = float(noise.vector("onoise_spectrum")[0] ** 2)
    found = {}
    for group, words in groups.items():
        names = [name for name in noise.names if name.lower().startswith("onoise_")
                 and name.lower().endswith("_rgate") and any(word in name.lower() for word in words)]
        found[group] = sum(float(noise.vector(name)[0] ** 2) for name in names) / total
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    try:
        figures = reduce(folder)
    except (raw.RawError, rfnet.ReductionError, OSError) as error:
        print(f"rf_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not rfnet.is_finite(value):
            print(f"rf_post: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

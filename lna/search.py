import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from lna import firefly, twoport

GENERATOR = "python3 -m lna.search"


def _round(value, digits=4):
    return float(f"{value:.{digits}g}")


def run(tables, seed=firefly.SEED, population=firefly.POPULATION, iterations=firefly.ITERATIONS):
    evaluator = twoport.Evaluator(tables)
    count = [0]

    def cost(x):
        count[0] += len(x)
        try:
            return twoport.cost_of(evaluator.evaluate(x))
        except np.linalg.LinAlgError as error:
            raise firefly.SearchError(f"two-port of a candidate can't be solved ({error})") from None

    best, value, history = firefly.minimise(cost, twoport.LOWER, twoport.UPPER, population, iterations, seed=seed)
    return evaluator, best, value, history, count[0]


def buffer_at_f0(evaluator):
    """The test buffer's input at rfout at 6.5 GHz and the typical corner, as the two-port takes it."""
    table = evaluator.buffers[evaluator.typical.corner]
    index = int(np.argmin(abs(table["freq"] - twoport.F0)))
    omega = 2 * np.pi * table["freq"][index]
    return {state: {"c_ff": _round(table[f"y_{state}"][index].imag / omega * 1e15),
                    "g_us": _round(table[f"y_{state}"][index].real * 1e6)} for state in twoport.STATES}


def record(evaluator, best, value, history, evaluations, seed, population, iterations):
    result = evaluator.evaluate(best[None])
    first = lambda key: float(np.ravel(result[key])[0])
    w1, w2, lg, ls, ld, r2 = best
    shares = {name: _round(float(share[0])) for name, share in result["shares"].items()}
    return {
        "generator": GENERATOR,
        "generated": "written by the generator from the gm/ID tables; rebuild it, never edit it",
        "search": {"algorithm": "firefly", "seed": seed, "population": population, "iterations": iterations,
                   "evaluations": evaluations, "alpha": firefly.ALPHA, "alpha_damping": firefly.DAMPING,
                   "beta": firefly.BETA, "gamma": firefly.GAMMA, "cost": _round(value, 6),
                   "cost_at_iteration_100": _round(float(history[min(99, len(history) - 1)]), 6)},
        "conditions": {"corner": evaluator.typical.corner, "stability_corner": evaluator.fast.corner,
                       "hot_corner": evaluator.hot.corner,
                       "core_current_ma": twoport.CORE_CURRENT * 1e3, "f0_ghz": twoport.F0 / 1e9,
                       "inductor_q": twoport.Q_INDUCTOR, "mixer_ff": twoport.C_MIXER * 1e15,
                       "pad_ff": twoport.C_PAD * 1e15,
                       "wiring_ff": {"rfin": _round(twoport.C_WIRE_RFIN * 1e15), "in": _round(twoport.C_WIRE_IN * 1e15),
                                     "src": _round(twoport.C_WIRE_SOURCE * 1e15),
                                     "drain": _round(twoport.C_WIRE_DRAIN * 1e15),
                                     "rfout": _round(twoport.C_WIRE_OUT * 1e15)},
                       "wiring_ohm": {name: _round(value) for name, value in twoport.R_WIRE.items()},
                       "buffer_at_f0": buffer_at_f0(evaluator)},
        "sizes": {"w1_um": _round(w1 * 1e6), "w2_um": _round(w2 * 1e6), "lg_nh": _round(lg * 1e9),
                  "ls_nh": _round(ls * 1e9), "ld_nh": _round(ld * 1e9), "r2_kohm": _round(r2 / 1e3),
                  "cin_ff": _round(first("cin") * 1e15), "cout_ff": _round(first("cout") * 1e15)},
        "arrangement": {"l_um": 0.13, "rfmode": 1,
                        "m1_instances": twoport.M1_INSTANCES, "m1_fingers": twoport.M1_FINGERS,
                        "m1_finger_um": _round(first("finger1"), 3),
                        "m2_instances": twoport.M2_INSTANCES, "m2_fingers": twoport.M2_FINGERS,
                        "m2_finger_um": _round(first("finger2"), 3)},
        "predicted": {"s21_db": _round(first("s21_receive")), "s11_db": _round(first("s11_receive")),
                      "s22_db": _round(first("s22_receive")), "s12_db": _round(first("s12_receive")),
                      "s11_fingers_db": _round(first("s11_fingers")), "s21_fingers_db": _round(first("s21_fingers")),
                      "s21_slow_hot_db": _round(first("s21_hot")), "s11_slow_hot_db": _round(first("s11_hot")),
                      "nf_db": _round(first("nf")), "k_min": _round(first("k_min")),
                      "delta_max": _round(first("delta_max")), "s21_test_db": _round(first("s21_test")),
                      "s22_test_db": _round(first("s22_test")), "output_mismatch": _round(first("residual")),
                      "m1_gate_ohm": _round(first("rg1")), "fast_cold_current_ma": _round(first("fast_current") * 1e3)},
        "noise_factor_shares": shares,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--out", default="sizing/lna_sizes.json")
    parser.add_argument("--seed", type=int, default=firefly.SEED)
    parser.add_argument("--iterations", type=int, default=firefly.ITERATIONS)
    arguments = parser.parse_args(argv)
    started = time.process_time()
    try:
        evaluator, best, value, history, evaluations = run(arguments.tables, arguments.seed,
                                                           iterations=arguments.iterations)
    except (firefly.SearchError, FileNotFoundError, ValueError) as error:
        sys.exit(f"lna.search: {error}")
    data = record(evaluator, best, value, history, evaluations, arguments.seed, firefly.POPULATION,
                  arguments.iterations)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=2) + "\n")
    predicted = data["predicted"]
    print(f"{out}: cost {value:.4f}, NF {predicted['nf_db']} dB, S21 {predicted['s21_db']} dB, "
          f"{evaluations} evaluations, {time.process_time() - started:.1f} s CPU")


if __name__ == "__main__":
    main()

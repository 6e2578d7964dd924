import json
import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from lna import buffer, firefly, floorplan, gmid, rfnet, search, twoport

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gmid"


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """The gm/ID and buffer tables that make builds, or fresh ones at the search's three corners."""
    if all((BUILT / f"{corner}{kind}.npz").is_file() for corner in gmid.corners() for kind in ("", "_buffer")):
        return BUILT
    folder = tmp_path_factory.mktemp("gmid")
    chosen = ["--out", str(folder), "--corner", "typ", "--corner", "fast_cold", "--corner", "slow_hot"]
    gmid.main(chosen)
    buffer.main(chosen)
    return folder


@pytest.fixture(scope="module")
def evaluator(tables):
    return twoport.Evaluator(tables)


# FIREFLY
def test_rosenbrock():
    best, value, history = firefly.minimise(firefly.rosenbrock, [-2, -2], [2, 2])
    assert value < 1e-3
    assert np.all(np.diff(history) <= 0)
    assert np.allclose(best, [1, 1], atol=0.05)


def test_clamped_after_every_move(monkeypatch):
    lower, upper = twoport.LOWER, twoport.UPPER
    moves = []
    original = firefly.clamp

    def watched(x, low, high):
        clamped = original(x, low, high)
        moves.append((x.copy(), clamped.copy()))
        return clamped

    monkeypatch.setattr(firefly, "clamp", watched)

    # Random steps of five ranges throw fireflies past both edges of every variable.
    generations = []

    def cost(x):
        generations.append(np.sum(((x - lower) / (upper - lower) - 0.3) ** 2, axis=1))
        return generations[-1]

    firefly.minimise(cost, lower, upper, population=10, iterations=20, alpha=10.0)

    # Each firefly brighter than some other pulls them once per iteration, and each pull is clamped.
    assert len(moves) == sum(np.sum(values < values.max()) for values in generations[:-1])
    below = np.zeros(len(lower), bool)
    above = np.zeros(len(lower), bool)
    for before, after in moves:
        assert np.all(after >= lower) and np.all(after <= upper)
        inside = (before >= lower) & (before <= upper)
        assert np.array_equal(after[inside], before[inside])
        below |= np.any(before < lower, axis=0)
        above |= np.any(before > upper, axis=0)
        assert np.all(after[before < lower] == np.broadcast_to(lower, before.shape)[before < lower])
        assert np.all(after[before > upper] == np.broadcast_to(upper, before.shape)[before > upper])
    assert below.all() and above.all()


def test_nan_cost_stops_the_search():
    calls = [0]

    def cost(x):
        calls[0] += 1
        values = np.sum(x ** 2, axis=1)
        if calls[0] == 3:
            values[7] = np.nan
        return values

    with pytest.raises(firefly.SearchError, match="cost of candidate 7 is nan"):
        firefly.minimise(cost, [-1, -1], [1, 1], population=10, iterations=10)


def test_nan_from_the_tables_stops_the_search(evaluator, monkeypatch):
    broken = dict(evaluator.typical.data)
    broken["m1_sid"] = broken["m1_sid"].copy()
    broken["m1_sid"][:, 1::2] = np.nan
    monkeypatch.setattr(evaluator.typical, "data", broken)
    with pytest.raises(firefly.SearchError, match="is nan"):
        firefly.minimise(lambda x: twoport.cost_of(evaluator.evaluate(x)), twoport.LOWER, twoport.UPPER,
                         population=4, iterations=2)


# OUTPUT MATCH AT THE LD EDGES
@pytest.mark.parametrize("ld", [0.5e-9, 5e-9])
def test_ld_edges_give_finite_penalty(evaluator, ld):
    x = np.array([[130e-6, 300e-6, 2.3e-9, 0.35e-9, ld, 10e3]])
    result = evaluator.evaluate(x)
    cost = twoport.cost_of(result)
    assert np.isfinite(cost).all()
    assert result["residual"][0] > 0.05  # no positive Cout tunes the drain
    assert cost[0] > result["nf"][0] + twoport.PENALTY_PER_UNIT * 0.05
    assert 0 < result["cout"][0] < 1e-10


def test_matched_drain_has_no_residual(evaluator):
    x = np.array([[130e-6, 100e-6, 2.3e-9, 0.35e-9, 2.5e-9, 10e3]])
    result = evaluator.evaluate(x)
    assert result["residual"][0] == 0
    assert 50e-15 < result["cout"][0] < 500e-15


# ROLLETT K
def test_k_of_known_two_port():
    # Y-parameters of a resistive stage: y11 = y22 = 10 mS, y21 = 100 mS, y12 = -4 mS.
    # K = (2 Re y11 Re y22 - Re y12 y21) / |y12 y21| = (2e-4 + 4e-4) / 4e-4 = 1.5 exactly.
    y = np.array([[10e-3, -4e-3], [100e-3, 10e-3]], complex)
    matrix = np.zeros((1, 1, twoport.NODES, twoport.NODES), complex)
    ports = (twoport.RFIN, twoport.OUT)
    for row, node_row in enumerate(ports):
        for column, node_column in enumerate(ports):
            matrix[0, 0, node_row, node_column] = y[row, column]
        matrix[0, 0, node_row, node_row] += 1 / twoport.Z0
    others = [node for node in range(twoport.NODES) if node not in ports]
    matrix[0, 0, others, others] = 1.0
    s = twoport.sparameters(matrix)[0, 0]
    k, delta = rfnet.rollett(s)
    assert k == pytest.approx(1.5, rel=1e-12)
    assert abs(delta) < 1
    network = skrf.Network(frequency=skrf.Frequency.from_f([6.5e9], unit="hz"), s=s[None], z0=50)
    assert network.stability[0] == pytest.approx(1.5, rel=1e-12)


def test_k_penalty_uses_fast_cold(evaluator):
    assert evaluator.fast.corner == "fast_cold"
    assert evaluator.fast.temp_c == -40
    result = {"nf": np.array([2.0, 2.0]), "k_min": np.array([1.0, 1.3]), "delta_max": np.array([0.5, 0.5]),
              "residual": np.zeros(2)}
    for state in twoport.STATES:
        for name in ("s11", "s22"):
            result[f"{name}_{state}"] = np.array([-20.0, -20.0])
        result[f"s12_{state}"] = np.array([-40.0, -40.0])
    result.update(s11_fingers=np.array([-20.0, -20.0]), s11_hot=np.array([-20.0, -20.0]),
                  s21_hot=np.array([15.0, 15.0]), outside=np.zeros(2, bool))
    assert twoport.cost_of(result) == pytest.approx([2.0 + 10 * 0.2, 2.0])


def test_finger_form_and_slow_hot_enter_the_cost():
    base = {"nf": np.full(4, 2.0), "k_min": np.full(4, 2.0), "delta_max": np.full(4, 0.5), "residual": np.zeros(4),
            "s11_fingers": np.full(4, -20.0), "s11_hot": np.full(4, -20.0), "s21_hot": np.full(4, 15.0),
            "outside": np.zeros(4, bool)}
    for state in twoport.STATES:
        base.update({f"s11_{state}": np.full(4, -20.0), f"s22_{state}": np.full(4, -20.0),
                     f"s12_{state}": np.full(4, -40.0)})
    base["s11_fingers"][1] = twoport.S11_MAX_DB + 2
    base["s21_hot"][2] = twoport.S21_HOT_MIN_DB - 2
    base["outside"][3] = True
    expected = [2.0, 2.0 + 2 * twoport.PENALTY_PER_DB, 2.0 + 2 * twoport.PENALTY_PER_DB, 2.0 + twoport.PENALTY_PER_UNIT]
    assert twoport.cost_of(base) == pytest.approx(expected)


# LOSS OF LG AGAINST THE TWO-PORT
def test_lg_loss_share(evaluator, monkeypatch):
    # The pin and its wire load rfin ahead of Lg, so the closed form holds with them taken out. The
    # input wire's metal is in series with Lg and counts with it.
    monkeypatch.setattr(evaluator.typ_corner, "pin", np.zeros_like(evaluator.typ_corner.pin))
    monkeypatch.setattr(twoport, "C_WIRE_RFIN", 0.0)
    lg = 2.3e-9
    x = np.array([[130e-6, 100e-6, lg, 0.35e-9, 2.5e-9, 10e3]])
    share = evaluator.evaluate(x)["shares"]["lg"][0]
    expected = (2 * np.pi * twoport.F0 * lg / twoport.Q_INDUCTOR + twoport.R_WIRE["lg"]) / twoport.Z0
    temp_k = evaluator.typical.temp_c + 273.15
    assert share == pytest.approx(expected * temp_k / 290, rel=1e-3)


# ANALYTICAL NOISE FACTOR AGAINST THE TWO-PORT
# Eight candidates with W1 from 60 to 300 um, W2 = 100 um, Ld = 2.5 nH and R2 = 18 kohm. Lg and Ls were
# found by twoport.match_input from Lg = 2.5 nH and Ls = 0.3 nH, with the RF pin in place, and typed in to
# six figures. The ranks must agree to a Spearman coefficient of 0.8.
MATCHED = np.array([
    [60e-6, 100e-6, 4.10070e-9, 0.204500e-9, 2.5e-9, 18e3],
    [80e-6, 100e-6, 3.46645e-9, 0.241373e-9, 2.5e-9, 18e3],
    [100e-6, 100e-6, 3.02530e-9, 0.274363e-9, 2.5e-9, 18e3],
    [130e-6, 100e-6, 2.57036e-9, 0.320223e-9, 2.5e-9, 18e3],
    [160e-6, 100e-6, 2.26114e-9, 0.363301e-9, 2.5e-9, 18e3],
    [200e-6, 100e-6, 1.97781e-9, 0.416880e-9, 2.5e-9, 18e3],
    [250e-6, 100e-6, 1.74284e-9, 0.478765e-9, 2.5e-9, 18e3],
    [300e-6, 100e-6, 1.58435e-9, 0.535176e-9, 2.5e-9, 18e3],
])
SPEARMAN_MIN = 0.8


def spearman(first, second):
    ranks = [np.argsort(np.argsort(values)) for values in (first, second)]
    count = len(first)
    return 1 - 6 * np.sum((ranks[0] - ranks[1]) ** 2) / (count * (count ** 2 - 1))


def test_matched_sample_is_reproduced(evaluator):
    start = MATCHED.copy()
    start[:, 2], start[:, 3] = 2.5e-9, 0.3e-9
    matched = twoport.match_input(evaluator, start)
    assert matched == pytest.approx(MATCHED, rel=1e-5)


def test_analytical_ranking(evaluator):
    result = evaluator.evaluate(MATCHED)
    f0 = int(np.argmin(abs(result["freq"] - twoport.F0)))
    assert np.all(rfnet.db(result["s_receive"][:, f0, 0, 0]) < -60)
    analytic = twoport.analytical_noise_factor(evaluator.typical, MATCHED)
    assert spearman(result["nf"], analytic) >= SPEARMAN_MIN
    assert np.all(analytic > 1)


# RF PIN
# Junction capacitance of the kit's ESD diodes from their model cards: area 35 with cj0 8.716e-16,
# vj 0.6621 and m 0.3294 for diodevdd_2kv (reverse-biased by vdd), and cj0 9.42e-16 at 0 V for
# diodevss_2kv.
def test_pin_diodes_at_typ(tables):
    typical = twoport.Tables(tables, "typ")
    vdd = typical["vdd"]
    expected = 35 * (8.716e-16 * (1 + vdd / 0.6621) ** -0.3294 + 9.42e-16)
    index = int(np.argmin(abs(typical.freq - twoport.F0)))
    y = typical["pin_y"][index]
    assert y.imag / (2 * np.pi * typical.freq[index]) == pytest.approx(expected, rel=0.02)
    assert 0 < y.real < 0.05 * y.imag


def test_pin_loads_the_two_port(evaluator):
    corner = evaluator.typ_corner
    index = int(np.argmin(abs(corner.freq - twoport.F0)))
    pad = corner.pin[index] - evaluator.typical["pin_y"][corner.indices][index]
    assert pad.imag / (2 * np.pi * corner.freq[index]) == pytest.approx(twoport.C_PAD, rel=1e-9)
    assert twoport.C_PAD == pytest.approx(6400 * 5.65e-18 + 320 * 37.4e-18, rel=0.01)
    pad = re.search(r"(?m)^Cpad rfin vss (\S+)$", (ROOT / "spice" / "lna_rf.sp").read_text())
    assert pad and floorplan.number(pad.group(1)) == pytest.approx(twoport.C_PAD, rel=0.002)


# EXTRACTED FORM
# One device per finger with pre_layout = 0 has the smaller overlap of the layout card, so its
# gate-drain capacitance is well below the schematic card's at the same bias.
def test_finger_form_has_less_gate_drain_capacitance(tables):
    typical = twoport.Tables(tables, "typ")
    finger = np.array([1.9])
    density = np.array([30e-6])
    schematic = typical.at("m1", finger, density, "cgd")[0]
    split = typical.at("m1f", finger, density, "cgd")[0]
    assert 0.5 < split / schematic < 0.8
    assert typical.at("m1f", finger, density, "gm")[0] == pytest.approx(
        typical.at("m1", finger, density, "gm")[0], rel=0.02)


# RFMODE OF THE TABLES AND OF THE BENCH
def test_tables_and_bench_share_rfmode(tables):
    for group in gmid.RF_GROUPS:
        devices = [kind for kind in gmid.kinds(1.2).values() if kind["group"] == group]
        assert devices and all(kind["rfmode"] == 1 and kind["l_um"] == 0.13 for kind in devices)
        assert twoport.Tables(tables, "typ").info(group)["rfmode"] == 1
    assert re.search(r"(?m)^\.include \$ROOT/spice/lna_rf\.sp", (ROOT / "benches" / "rf.sp").read_text())
    assert re.search(r"(?im)^x\w+ +in_core +gate_bias +src_core +drain_core +rfout +vcas +vss +lna_core",
                     (ROOT / "spice" / "lna_rf.sp").read_text())
    devices = re.findall(r"(?im)^x\S+ .*\bsg13_lv_nmos\b.*$", (ROOT / "spice" / "lna_core.sp").read_text())
    rf_devices = [line for line in devices if re.search(r"\bl=0\.13u", line)]
    assert rf_devices, "lna_core holds no 0.13 um sg13_lv_nmos"
    for line in rf_devices:
        assert re.search(r"\brfmode=1\b", line), line


# COMMITTED RESULT
def test_search_rebuilds_the_committed_file(tables, tmp_path):
    committed = ROOT / "sizing" / "lna_sizes.json"
    out = tmp_path / "lna_sizes.json"
    search.main(["--tables", str(tables), "--out", str(out)])
    assert out.read_bytes() == committed.read_bytes()
    data = json.loads(committed.read_text())
    assert data["generator"] == "python3 -m lna.search"
    for key in ("w1_um", "w2_um", "lg_nh", "ls_nh", "ld_nh", "r2_kohm", "cin_ff", "cout_ff"):
        assert key in data["sizes"]
    for key in ("s21_db", "s11_db", "s22_db", "s12_db", "nf_db", "k_min"):
        assert key in data["predicted"]

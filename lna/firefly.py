import numpy as np

SEED = 6500
POPULATION = 50
ITERATIONS = 500
ALPHA = 0.8
DAMPING = 0.97
BETA = 0.2
GAMMA = 1.0


class SearchError(Exception):
    pass


def clamp(x, lower, upper):
    return np.minimum(np.maximum(x, lower), upper)


def _costs(cost, x):
    values = np.asarray(cost(x), float)
    if values.shape != (len(x),):
        raise SearchError(f"cost returned shape {values.shape} for {len(x)} candidates")
    bad = ~np.isfinite(values)
    if np.any(bad):
        row = int(np.argmax(bad))
        raise SearchError(f"cost of candidate {row} is {values[row]} at {x[row].tolist()}; the search stops")
    return values


def minimise(cost, lower, upper, population=POPULATION, iterations=ITERATIONS, alpha=ALPHA, damping=DAMPING,
             beta=BETA, gamma=GAMMA, seed=SEED):
    """Firefly search over a box. cost maps (population, dimensions) to (population,) finite values.

    Distances are taken in coordinates normalised to each range, and each firefly moves towards every
    brighter one of the previous generation with attractiveness beta exp(-gamma r^2) and a random step
    alpha (u - 0.5) times the range, clamped to the box after every move. Returns the best point, its
    cost and the best cost after each iteration."""
    lower = np.asarray(lower, float)
    upper = np.asarray(upper, float)
    if np.any(upper <= lower):
        raise SearchError("every upper bound must exceed its lower bound")
    rng = np.random.default_rng(seed)
    span = upper - lower
    x = lower + rng.random((population, len(lower))) * span
    values = _costs(cost, x)
    best = int(np.argmin(values))
    best_x, best_value = x[best].copy(), float(values[best])
    history = []
    for _ in range(iterations):
        previous, previous_values = x.copy(), values.copy()
        for j in range(population):
            step = alpha * (rng.random((population, len(lower))) - 0.5) * span
            dimmer = previous_values > previous_values[j]
            if not np.any(dimmer):
                continue
            distance = np.sum(((x[dimmer] - previous[j]) / span) ** 2, axis=1)
            attraction = beta * np.exp(-gamma * distance)[:, None]
            x[dimmer] = clamp(x[dimmer] + attraction * (previous[j] - x[dimmer]) + step[dimmer], lower, upper)
        values = _costs(cost, x)
        best = int(np.argmin(values))
        if values[best] < best_value:
            best_x, best_value = x[best].copy(), float(values[best])
        history.append(best_value)
        alpha *= damping
    return best_x, best_value, np.array(history)


def rosenbrock(x):
    x = np.atleast_2d(x)
    return (1 - x[:, 0]) ** 2 + 100 * (x[:, 1] - x[:, 0] ** 2) ** 2

# Weight table search

import math

CODES = 32
STEP_DEG = 360.0 / CODES
FULL_SCALE = 15

RMS_BUDGET_DEG = 0.6
SPREAD_BUDGET_DB = 0.45

# Codes 0 and 8 are measured by the trim, which needs one channel at full scale
FIXED = {0: (FULL_SCALE, 0), 8: (0, FULL_SCALE)}

SCALE_MIN = 13.5
SCALE_MAX = 16.0
SCALE_STEP = 0.005
MAX_PASSES = 20


def _wrap(x):
    return (x + 180.0) % 360.0 - 180.0


def figures(table):
    """Return (rms phase error in deg after mean removal, amplitude spread in dB)."""
    if len(table) != CODES:
        raise ValueError(f"table has {len(table)} entries, expected {CODES}")
    errors = []
    levels = []
    for k, (k2, k1) in enumerate(table):
        if k2 == 0 and k1 == 0:
            raise ValueError(f"code {k} has zero weights")
        errors.append(_wrap(math.degrees(math.atan2(k1, k2)) - STEP_DEG * k))
        levels.append(20.0 * math.log10(math.hypot(k2, k1)))
    mean = sum(errors) / CODES
    rms = math.sqrt(sum((e - mean) ** 2 for e in errors) / CODES)
    return rms, max(levels) - min(levels)


def _cost(table):
    rms, spread = figures(table)
    return (rms / RMS_BUDGET_DEG) ** 2 + (spread / SPREAD_BUDGET_DB) ** 2


def _clip(value):
    return max(-FULL_SCALE, min(FULL_SCALE, value))


def _neighbours(scale, k):
    theta = math.radians(STEP_DEG * k)
    x = scale * math.cos(theta)
    y = scale * math.sin(theta)
    pairs = []
    for k2 in sorted({_clip(math.floor(x)), _clip(math.ceil(x))}):
        for k1 in sorted({_clip(math.floor(y)), _clip(math.ceil(y))}):
            if (k2, k1) != (0, 0):
                pairs.append((k2, k1))
    return pairs


def _refine(scale, candidates):
    # Start from plain rounding, then descend code by code on the joint cost
    table = []
    for k, pairs in enumerate(candidates):
        theta = math.radians(STEP_DEG * k)
        target = (scale * math.cos(theta), scale * math.sin(theta))
        table.append(min(pairs, key=lambda p: (p[0] - target[0]) ** 2 + (p[1] - target[1]) ** 2))
    cost = _cost(table)

    for _ in range(MAX_PASSES):
        improved = False
        for k, pairs in enumerate(candidates):
            for pair in pairs:
                trial = table[:k] + [pair] + table[k + 1:]
                trial_cost = _cost(trial)
                if trial_cost < cost - 1e-12:
                    table, cost, improved = trial, trial_cost, True
        if not improved:
            break
    return cost, table


def search():
    """Return the table of 32 (k2, k1) pairs with the lowest joint cost."""
    best = None
    seen = set()
    steps = int(round((SCALE_MAX - SCALE_MIN) / SCALE_STEP))
    for n in range(steps + 1):
        scale = SCALE_MIN + n * SCALE_STEP
        candidates = tuple(
            (FIXED[k],) if k in FIXED else tuple(_neighbours(scale, k))
            for k in range(CODES)
        )

        # Skip scales whose rounding neighbours were already tried
        if candidates in seen:
            continue
        seen.add(candidates)

        cost, table = _refine(scale, candidates)
        if best is None or cost < best[0] - 1e-12:
            best = (cost, table)
    return best[1]


def encode(k):
    """Return (i_sign, i_mag, q_sign, q_mag) for phase code k."""
    if isinstance(k, bool) or not isinstance(k, int) or not 0 <= k < CODES:
        raise ValueError(f"phase code must be an integer in 0..{CODES - 1}, got {k!r}")
    k2, k1 = TABLE[k]
    return (1 if k2 < 0 else 0, abs(k2), 1 if k1 < 0 else 0, abs(k1))


TABLE = search()


def _verdict(value, budget):
    return "met" if value <= budget else "exceeded"


def main():
    rms, spread = figures(TABLE)
    for k, (k2, k1) in enumerate(TABLE):
        print(f"code {k:2d}  k2 {k2:+3d}  k1 {k1:+3d}")
    print(f"rms phase error {rms:.3f} deg, budget {RMS_BUDGET_DEG} deg, {_verdict(rms, RMS_BUDGET_DEG)}")
    print(f"amplitude spread {spread:.3f} dB, budget {SPREAD_BUDGET_DB} dB, {_verdict(spread, SPREAD_BUDGET_DB)}")


if __name__ == "__main__":
    main()

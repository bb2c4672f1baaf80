"""Settling transfer of the first integrator, interpolated from a designed step grid."""

from dataclasses import dataclass

import numpy as np

VREF = 0.4
WARMUP_CYCLES = 22

# Grid steps in the order they are driven, as (v1 level, step) in volts. Each
# is followed by the transition that brings v1 to the next level, and the
# second half mirrors the first. Every pair lies where the -3 dBFS loop goes
# (the +/-0.05 V steps where a larger input takes it), and the levels are
# ordered so that the transitions land between the step knots (0.51, 0.57 and
# 0.66 V of either sign) and stay within 0.68 V.
GRID = (
    (0.0, -0.15), (0.12, -0.3), (0.0, -0.3), (0.12, 0.6), (0.25, -0.05),
    (0.12, -0.15), (-0.12, -0.68), (-0.12, 0.45), (0.0, 0.6), (0.0, 0.68),
    (0.0, 0.15), (-0.12, 0.3), (0.0, 0.3), (-0.12, -0.6), (-0.25, 0.05),
    (-0.12, 0.15), (0.12, 0.68), (0.12, -0.45), (0.0, -0.6), (0.0, -0.68),
)

# Knots of the interpolation. In the loop the largest steps are vref + |x|,
# 0.4 to 0.683 V, and the error there sets the third harmonic, which is a
# small difference of large parts, so the step knots are dense there. The v1
# knots reach beyond the grid levels to +/-0.4 V, which the transitions after
# the largest steps start from. Outside the knots the outer segments go on
# straight, because the loop's largest step lies just beyond 0.68 V.
STEP_KNOTS = np.array([-0.68, -0.64, -0.6, -0.55, -0.5, -0.45, -0.4, -0.3, -0.15, 0.0,
                       0.15, 0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.64, 0.68])
LEVEL_KNOTS = np.array([-0.4, -0.25, -0.12, 0.0, 0.12, 0.25, 0.4])


def design_grid(a1, vref=VREF, warmup=WARMUP_CYCLES):
    """Input, decision and step of every cycle of the step-grid stimulus.

    The warm-up alternates the decision with no input, so v1 toggles between 0
    and -a1*vref and ends at 0. Then each grid step of GRID is followed by the
    transition to the next level, the last one back to 0. The step is x - y*vref
    with y = -sign(step), which keeps |x| within vref for any step up to 2*vref,
    as in the loop, where a positive step always comes with y = -1.

    Returns arrays over all cycles: "step", "x", "y", "v1" (the ideal v1 before
    the cycle, for a1 exactly) and "grid" (true for the cycles the transfer is
    built from).
    """
    if not 0 < a1 < 1 or not vref > 0:
        raise ValueError(f"design_grid needs 0 < a1 < 1 and vref > 0, got a1 = {a1}, vref = {vref}")
    if warmup < 0 or warmup % 2:
        raise ValueError(f"warm-up must be an even number of cycles, got {warmup}")

    steps = [(-vref if cycle % 2 == 0 else vref) for cycle in range(warmup)]
    levels = [level for level, _ in GRID[1:]] + [0.0]
    v1 = 0.0
    for (level, step), next_level in zip(GRID, levels):
        if abs(v1 - level) > 1e-9:
            raise ValueError(f"grid step {step:+.2f} V does not start at its level {level:+.2f} V")
        v1 += a1 * step
        transition = (next_level - v1) / a1
        if abs(transition) > 2 * vref:
            raise ValueError(f"transition of {transition:+.3f} V from v1 = {v1:+.3f} V is out of range")
        steps += [step, transition]
        v1 = next_level

    step = np.array(steps)
    y = np.where(step < 0, 1.0, -1.0)
    v1_before = np.concatenate(([0.0], np.cumsum(a1 * step)[:-1]))
    return {
        "step": step,
        "x": step + y * vref,
        "y": y,
        "v1": v1_before,
        "grid": np.arange(step.size) >= warmup,
    }


def interpolate(values, knots, levels):
    """Piecewise-linear through (knots, levels), extended straight beyond the ends."""
    values = np.asarray(values, dtype=float)
    low = levels[0] + (values - knots[0]) * (levels[1] - levels[0]) / (knots[1] - knots[0])
    high = levels[-1] + (values - knots[-1]) * (levels[-1] - levels[-2]) / (knots[-1] - knots[-2])
    inside = np.interp(values, knots, levels)
    return np.where(values < knots[0], low, np.where(values > knots[-1], high, inside))


def hats(values, knots):
    """Hat basis on the knots, one column per knot."""
    return np.stack([interpolate(values, knots, column) for column in np.eye(knots.size)], axis=-1)


@dataclass(frozen=True)
class Transfer:
    """update = a1*step + E(step, v1), and the second integrator's sample error
    e2 = P(v1) + k*(v1 - v1 before), both piecewise linear on the knots."""

    a1: float
    step_values: np.ndarray
    level_values: np.ndarray
    error_values: np.ndarray
    error_slope: float
    update_residual_v: float
    error_residual_v: float

    def error(self, step, v1):
        """Settling error E of the update, in volts."""
        return (interpolate(step, STEP_KNOTS, self.step_values)
                + interpolate(v1, LEVEL_KNOTS, self.level_values))

    def update(self, step, v1):
        return self.a1 * step + self.error(step, v1)

    def sample_error(self, v1, previous_update):
        return interpolate(v1, LEVEL_KNOTS, self.error_values) + self.error_slope * previous_update


def _check_coverage(name, values, knots):
    for low, high in zip(knots[:-1], knots[1:]):
        if not np.any((values >= low - 1e-9) & (values <= high + 1e-9)):
            raise ValueError(f"no {name} sample between the knots {low:+.2f} and {high:+.2f} V")


def _solve(name, design, target):
    if design.shape[0] < design.shape[1]:
        raise ValueError(f"{name}: {design.shape[0]} samples for {design.shape[1]} knots")
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError(f"{name}: the samples do not determine every knot")
    solution, _, _, _ = np.linalg.lstsq(design, target, rcond=None)
    residual = target - design @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def fit(v1, step, update, sample_error, a1):
    """Transfer from the grid cycles, by least squares on the knot values.

    No ridge is used. A grid that leaves a knot undetermined raises instead.
    The v1 part of E is held at zero at v1 = 0, since a constant belongs to the
    step part just as well, and E is then shifted to zero at step 0 and v1 = 0,
    because offset_v already holds the whole loop's offset.
    """
    columns = {"v1": v1, "step": step, "update": update, "sample_error": sample_error}
    arrays = {}
    for name, values in columns.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1:
            raise ValueError(f"transfer {name} must be a list of numbers")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"transfer {name} holds a value that is not finite")
        arrays[name] = values
    sizes = {values.size for values in arrays.values()}
    if len(sizes) != 1:
        raise ValueError(f"transfer lists differ in length: {', '.join(f'{k} {v.size}' for k, v in arrays.items())}")
    if not np.isfinite(a1) or a1 <= 0:
        raise ValueError(f"a1 must be positive and finite, got {a1}")

    v1, step, update, error = (arrays[name] for name in columns)
    unknowns = STEP_KNOTS.size + LEVEL_KNOTS.size - 1
    if v1.size < unknowns:
        raise ValueError(f"{v1.size} transfer samples for {unknowns} knot values")
    _check_coverage("step", step, STEP_KNOTS)
    _check_coverage("v1", v1, LEVEL_KNOTS)

    # settling error of the update
    zero = int(np.flatnonzero(LEVEL_KNOTS == 0.0)[0])
    level_basis = np.delete(hats(v1, LEVEL_KNOTS), zero, axis=1)
    design = np.hstack([hats(step, STEP_KNOTS), level_basis])
    solution, update_residual = _solve("settling error", design, update - a1 * step)
    step_values = solution[:STEP_KNOTS.size]
    level_values = np.insert(solution[STEP_KNOTS.size:], zero, 0.0)
    step_values = step_values - interpolate(0.0, STEP_KNOTS, step_values)

    # sample error, against v1 and the previous cycle's change of v1
    _check_coverage("v1 (sample error)", v1[1:], LEVEL_KNOTS)
    design = np.hstack([hats(v1[1:], LEVEL_KNOTS), np.diff(v1)[:, None]])
    solution, error_residual = _solve("sample error", design, error[1:])

    return Transfer(
        a1=float(a1),
        step_values=step_values,
        level_values=level_values,
        error_values=solution[:-1],
        error_slope=float(solution[-1]),
        update_residual_v=update_residual,
        error_residual_v=error_residual,
    )

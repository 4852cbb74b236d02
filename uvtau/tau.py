import math
from dataclasses import dataclass

import numpy as np

# largest residual of a fitted point (s)
RESIDUAL = 2e-12
# largest mismatch of the two sides' taus, as the larger over the smaller minus one
SLOPES = 0.05
# playback bound, the larger of a percentage of the measured time and a time (s)
PLAYBACK_PCT = 5.0
PLAYBACK_S = 2e-12

SIDES = ("early", "late")


class FitError(ValueError):
    pass


def positive(name: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{name} is {value}, not a positive finite number")
    return value


def series(name: str, values) -> np.ndarray:
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} are not numbers: {values!r}") from None
    if values.ndim != 1:
        raise FitError(f"{name} are not one list of numbers")
    bad = ~np.isfinite(values) | (values <= 0)
    if bad.any():
        raise FitError(f"{name} hold {values[bad].tolist()}, not positive finite numbers")
    return values


@dataclass(frozen=True)
class Side:
    tau: float
    intercept: float
    offsets: tuple
    times: tuple
    residuals: tuple


def fit_side(offsets, times) -> Side:
    """Least squares of settling time against the natural log of the offset."""
    offsets = series("offsets", offsets)
    times = series("settling times", times)
    if len(offsets) != len(times):
        raise FitError(f"{len(offsets)} offsets against {len(times)} settling times")
    if len(offsets) < 3:
        raise FitError(f"{len(offsets)} points, and a fit needs at least 3")
    if np.ptp(offsets) == 0:
        raise FitError(f"every offset is {offsets[0]}")

    # the fit's only log, the line that the log10 fault patch replaces
    logs = np.log(offsets)
    matrix = np.column_stack([logs, np.ones_like(logs)])
    (slope, intercept), *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residuals = times - (intercept + slope * logs)

    tau = -float(slope)
    if not tau > 0:
        raise FitError(f"settling time does not grow as the offset shrinks (tau {tau:.4g} s)")
    return Side(tau, float(intercept), tuple(offsets.tolist()), tuple(times.tolist()),
                tuple(residuals.tolist()))


def settling(side: Side, offset: float) -> float:
    offset = positive("offset", offset)
    log = math.log(offset)
    return side.intercept - side.tau * log


@dataclass(frozen=True)
class Fit:
    early: Side
    late: Side
    master_to_q: float

    def __post_init__(self):
        positive("master to Q delay", self.master_to_q)

    @property
    def tau(self) -> float:
        return (self.early.tau + self.late.tau) / 2

    @property
    def capture_window(self) -> float:
        """T_w in seconds, the sum of each side's offset at which the time to Q is zero.

        Only the master pair has one, because the slave's offsets are voltages.
        """
        return (math.exp((self.early.intercept + self.master_to_q) / self.early.tau)
                + math.exp((self.late.intercept + self.master_to_q) / self.late.tau))

    @property
    def worst_residual(self) -> float:
        return max(abs(residual) for side in (self.early, self.late)
                   for residual in side.residuals)

    @property
    def slope_mismatch(self) -> float:
        taus = (self.early.tau, self.late.tau)
        return max(taus) / min(taus) - 1


def fit_misses(fit: Fit, where: str) -> list[str]:
    misses = []
    for name in SIDES:
        side = getattr(fit, name)
        for offset, residual in zip(side.offsets, side.residuals):
            if abs(residual) > RESIDUAL:
                misses.append(f"tau fit MISS: {where} {name} at {offset:.3g} s: residual "
                              f"{residual * 1e12:.3f} ps over {RESIDUAL * 1e12:g} ps")
    if fit.slope_mismatch > SLOPES:
        misses.append(f"tau fit MISS: {where} slopes {fit.slope_mismatch * 100:.2f} percent "
                      f"apart, over {SLOPES * 100:g}: tau {fit.early.tau * 1e12:.3f} ps early "
                      f"and {fit.late.tau * 1e12:.3f} ps late")
    return misses


# playback

@dataclass(frozen=True)
class Playback:
    side: str
    offset: float
    measured: float
    predicted: float

    @property
    def error(self) -> float:
        return abs(self.measured - self.predicted)

    @property
    def bound(self) -> float:
        return max(PLAYBACK_PCT / 100 * self.measured, PLAYBACK_S)


def playback(fit: Fit, points: dict[str, list[tuple[float, float]]]) -> list[Playback]:
    """The model's settling time beside each measured one, at offsets that the fit never saw."""
    unknown = sorted(set(points) - set(SIDES))
    if unknown:
        raise FitError(f"playback points on unknown sides {unknown}")
    results = []
    for name in SIDES:
        if not points.get(name):
            raise FitError(f"no playback points on the {name} side")
        side = getattr(fit, name)
        for offset, measured in points[name]:
            offset = positive(f"{name} playback offset", offset)
            measured = positive(f"{name} settling time at {offset:.3g} s", measured)
            if any(math.isclose(offset, seen, rel_tol=1e-9) for seen in side.offsets):
                raise FitError(f"{name} playback at {offset:.3g} s, an offset of the fit")
            results.append(Playback(name, offset, measured, settling(side, offset)))
    return results


def worst_playback(results) -> Playback:
    results = list(results)
    if not results:
        raise FitError("no playback results")
    return max(results, key=lambda result: result.error / result.bound)


def playback_misses(results, where: str) -> list[str]:
    results = list(results)
    if not results:
        raise FitError(f"{where}: no playback results")
    return [f"tau playback MISS: {where} {result.side} at {result.offset:.3g} s: measured "
            f"{result.measured * 1e12:.3f} ps, model {result.predicted * 1e12:.3f} ps, error "
            f"{result.error * 1e12:.3f} ps over {result.bound * 1e12:.3f} ps"
            for result in results if result.error > result.bound]

import math
from dataclasses import dataclass

# the push-out check's tolerance on the ratio of clock to Q over its reference
RATIO_TOLERANCE = 0.01


@dataclass
class Verdict:
    check: str
    arc: str
    passed: bool
    detail: str

    def __str__(self) -> str:
        return f"{self.check} check {'pass' if self.passed else 'MISS'}: {self.arc}: {self.detail}"


def flag(name: str, figure: float) -> bool:
    if figure not in (0.0, 1.0):
        raise ValueError(f"{name} is {figure}, not 0 or 1")
    return figure == 1.0


def time(name: str, figure: float) -> float:
    if not math.isfinite(figure) or figure <= 0:
        raise ValueError(f"{name} is {figure}, not a positive time")
    return figure


def pushed_ratio(arc: str, reference: float, delay: float, stored: float, percent: float
                 ) -> tuple[float | None, float]:
    """Delay to Q over its reference, or None where Q does not store, and the push-out's
    target ratio."""
    if not 0 < percent < 100:
        raise ValueError(f"{arc}: push-out of {percent} percent")
    target = 1 + percent / 100
    reference = time(f"{arc}: reference delay to Q", reference)
    if not flag(f"{arc}: stored", stored):
        return None, target
    return time(f"{arc}: delay to Q", delay) / reference, target


def push_out(arc: str, reference: float, delay: float, stored: float, percent: float) -> Verdict:
    """Delay to Q at the written value against the reference pushed out by percent.

    The delay is clock to Q on a flip-flop and D to Q on a latch, D arriving while it is
    transparent.
    """
    ratio, target = pushed_ratio(arc, reference, delay, stored, percent)
    if ratio is None:
        return Verdict("push-out", arc, False, "Q does not store at the written value")
    return Verdict("push-out", arc, abs(ratio - target) <= RATIO_TOLERANCE,
                   f"delay to Q {ratio:.4f} times the reference, against {target:.2f} "
                   f"within {RATIO_TOLERANCE}")


def push_out_margin(arc: str, reference: float, delay: float, stored: float, percent: float
                    ) -> Verdict:
    """Delay to Q at a value written for another stored level or starting history, which must
    be no later than the push-out allows."""
    ratio, target = pushed_ratio(arc, reference, delay, stored, percent)
    if ratio is None:
        return Verdict("push-out", arc, False, "Q does not store at the written value")
    return Verdict("push-out", arc, ratio <= target + RATIO_TOLERANCE,
                   f"delay to Q {ratio:.4f} times the reference at the value written for "
                   f"another stored level or history, against at most {target:.2f} within "
                   f"{RATIO_TOLERANCE}")


def either_side(check: str, arc: str, safe: float, unsafe: float, what: str) -> Verdict:
    safe_ok = flag(f"{arc}: safe side", safe)
    unsafe_ok = flag(f"{arc}: unsafe side", unsafe)
    detail = (f"{what} {'holds' if safe_ok else 'fails'} at the written value and "
              f"{'holds' if unsafe_ok else 'fails'} 1 ps to the unsafe side")
    return Verdict(check, arc, safe_ok and not unsafe_ok, detail)


def glitch(arc: str, safe: float, unsafe: float) -> Verdict:
    return either_side("glitch-bound", arc, safe, unsafe, "Q within 10 percent of its rail")


def glitch_margin(arc: str, safe: float) -> Verdict:
    """Q at a value written for another starting history, which must stay within 10 percent
    of its rail there."""
    quiet = flag(f"{arc}: safe side", safe)
    return Verdict("glitch-bound", arc, quiet,
                   f"Q within 10 percent of its rail {'holds' if quiet else 'fails'} at the "
                   f"value written for another starting history")


def pass_fail(arc: str, safe: float, unsafe: float) -> Verdict:
    return either_side("pass-fail", arc, safe, unsafe, "the stored value")


def pulse_floor(arc: str, measured: float, ramp: float, written: float) -> Verdict:
    """A written pulse width against the larger of its measured width and its full-swing ramp.

    The written value passes through ten digits, so it may differ from that by 1e-9 of it.
    """
    measured = time(f"{arc}: measured width", measured)
    ramp = time(f"{arc}: full-swing ramp", ramp)
    written = time(f"{arc}: written width", written)
    larger = max(measured, ramp)
    side = "the ramp" if ramp > measured else "the measured width"
    return Verdict("pulse-floor", arc, math.isclose(written, larger, rel_tol=1e-9),
                   f"written {written * 1e12:.3f} ps against {side}, the larger of "
                   f"{measured * 1e12:.3f} ps measured and {ramp * 1e12:.3f} ps of ramp")

import math
from dataclasses import dataclass

YEAR = 365.25 * 86400

# the worked example of Metastability in clock-domain crossings, section 2.4
PAPER_TAU = 30e-12
PAPER_SETTLING = 100e-12
PAPER_FREQUENCIES = (1e9, 2e9, 5e9)
PAPER_CLAIM = "hundreds of years for a two-stage synchronizer at multi-gigahertz frequencies"
CENTURY = 100 * YEAR


def positive(name: str, value: float) -> float:
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} is {value}, not a positive finite number")
    return value


@dataclass(frozen=True)
class Resolution:
    """The taus that resolve a flip-flop: the master's until the clock opens it again after
    high_time, then the slave's. A latch or a single tau has no low_tau."""
    high_tau: float
    low_tau: float | None = None
    high_time: float | None = None

    def __post_init__(self):
        positive("tau", self.high_tau)
        if (self.low_tau is None) != (self.high_time is None):
            raise ValueError("a slave's tau needs the clock's high time, and the other way")
        if self.low_tau is not None:
            positive("slave tau", self.low_tau)
            positive("clock high time", self.high_time)

    def exponent(self, t: float) -> float:
        """t in units of tau, with the part of t after high_time at the slave's tau."""
        t = positive("settling time", t)
        if self.low_tau is None:
            return t / self.high_tau
        high = min(t, self.high_time)
        return high / self.high_tau + (t - high) / self.low_tau

    def time(self, exponent: float) -> float:
        """The t whose exponent this is."""
        exponent = positive("exponent", exponent)
        if self.low_tau is None or exponent <= self.high_time / self.high_tau:
            return exponent * self.high_tau
        return self.high_time + (exponent - self.high_time / self.high_tau) * self.low_tau


def resolved(tau) -> Resolution:
    return tau if isinstance(tau, Resolution) else Resolution(positive("tau", tau))


def paper_form(t: float, tau, f: float) -> float:
    """MTBF in seconds with f the rate of crossing events; tau may be a Resolution."""
    exponent = resolved(tau).exponent(t)
    f = positive("crossing rate", f)
    return math.exp(exponent) / (2 * f)


def usual_form(t: float, tau, capture_window: float, f_clock: float, f_data: float
               ) -> float:
    exponent = resolved(tau).exponent(t)
    capture_window = positive("capture window", capture_window)
    f_clock = positive("clock frequency", f_clock)
    f_data = positive("data rate", f_data)
    return math.exp(exponent) / (capture_window * f_clock * f_data)


def settling_needed(mtbf: float, tau, f: float) -> float:
    """The settling time that the paper's form needs for an MTBF in seconds."""
    mtbf = positive("MTBF", mtbf)
    f = positive("crossing rate", f)
    return resolved(tau).time(math.log(2 * f * mtbf))


def paper_example() -> tuple[list[tuple[float, float]], float]:
    """Rows of crossing rate and MTBF by the paper's form, and the settling time that 100 years
    needs at the first rate."""
    rows = [(f, paper_form(PAPER_SETTLING, PAPER_TAU, f)) for f in PAPER_FREQUENCIES]
    return rows, settling_needed(CENTURY, PAPER_TAU, PAPER_FREQUENCIES[0])


def example_lines() -> list[str]:
    rows, needed = paper_example()
    lines = [
        f"The paper's example takes tau = {PAPER_TAU * 1e12:g} ps and t = "
        f"{PAPER_SETTLING * 1e12:g} ps, and claims an MTBF of {PAPER_CLAIM} (Metastability in "
        "clock-domain crossings, section 2.4). Its own form, exp(t / tau) / (2 f), is "
        "recomputed below. The claim is compared and is no pass mark.",
        "",
        "| f | MTBF by the paper's form | in years | the paper's claim |",
        "|---|---|---|---|",
    ]
    for f, mtbf in rows:
        lines.append(f"| {f / 1e9:g} GHz | {mtbf * 1e9:.5g} ns | {mtbf / YEAR:.3g} | "
                     "hundreds of years |")
    first, mtbf = rows[0]
    lines += [
        "",
        f"The paper's form gives {mtbf / YEAR:.3g} years at {first / 1e9:g} GHz, not hundreds "
        f"of years. At the same tau and rate, 100 years of 365.25 days needs t = "
        f"{needed * 1e9:.5g} ns.",
    ]
    return lines


def usual_settling_needed(mtbf: float, tau: float, capture_window: float, f_clock: float,
                          f_data: float) -> float:
    """The settling time that the usual form needs for an MTBF in seconds."""
    mtbf = positive("MTBF", mtbf)
    capture_window = positive("capture window", capture_window)
    f_clock = positive("clock frequency", f_clock)
    f_data = positive("data rate", f_data)
    return resolved(tau).time(math.log(mtbf * capture_window * f_clock * f_data))

import math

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


def paper_form(t: float, tau: float, f: float) -> float:
    """MTBF in seconds with f the rate of crossing events."""
    t = positive("settling time", t)
    tau = positive("tau", tau)
    f = positive("crossing rate", f)
    return math.exp(t / tau) / (2 * f)


def usual_form(t: float, tau: float, capture_window: float, f_clock: float, f_data: float
               ) -> float:
    t = positive("settling time", t)
    tau = positive("tau", tau)
    capture_window = positive("capture window", capture_window)
    f_clock = positive("clock frequency", f_clock)
    f_data = positive("data rate", f_data)
    return math.exp(t / tau) / (capture_window * f_clock * f_data)


def settling_needed(mtbf: float, tau: float, f: float) -> float:
    """The settling time that the paper's form needs for an MTBF in seconds."""
    mtbf = positive("MTBF", mtbf)
    tau = positive("tau", tau)
    f = positive("crossing rate", f)
    return tau * math.log(2 * f * mtbf)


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
    tau = positive("tau", tau)
    capture_window = positive("capture window", capture_window)
    f_clock = positive("clock frequency", f_clock)
    f_data = positive("data rate", f_data)
    return tau * math.log(mtbf * capture_window * f_clock * f_data)

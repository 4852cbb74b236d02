import math

import pytest

from uvtau import checks

ARC = "nokit__dfxtp_1 D setup_rising rise against CLK at 0.01 and 0.01 ns"

# clock to Q of 100 ps at the reference
REFERENCE = 100e-12


def push_out(ratio: float, stored: float = 1.0, reference: float = REFERENCE,
             percent: float = 10) -> checks.Verdict:
    return checks.push_out(ARC, reference, ratio * reference, stored, percent)


# push-out

@pytest.mark.parametrize("ratio", [1.0901, 1.1, 1.1099])
def test_push_out_inside(ratio):
    assert push_out(ratio).passed


@pytest.mark.parametrize("ratio", [1.0899, 1.1101])
def test_push_out_outside(ratio):
    assert not push_out(ratio).passed


def test_push_out_one_percent_misreading():
    assert not push_out(1.01).passed


def test_push_out_other_percent():
    # 5 percent is met at 1.05 and missed at 10 percent's 1.10
    assert push_out(1.05, percent=5).passed
    assert not push_out(1.1, percent=5).passed


def test_push_out_not_stored():
    verdict = push_out(1.1, stored=0.0)
    assert not verdict.passed
    assert "does not store" in verdict.detail


@pytest.mark.parametrize("reference", [0.0, -100e-12, math.nan, math.inf])
def test_push_out_garbled_reference(reference):
    with pytest.raises(ValueError, match="reference"):
        checks.push_out(ARC, reference, 110e-12, 1.0, 10)


@pytest.mark.parametrize("delay", [0.0, -110e-12, math.nan])
def test_push_out_garbled_delay(delay):
    with pytest.raises(ValueError, match=": delay to Q is"):
        checks.push_out(ARC, REFERENCE, delay, 1.0, 10)


@pytest.mark.parametrize("stored", [0.5, 2.0, -1.0, math.nan])
def test_push_out_garbled_stored(stored):
    with pytest.raises(ValueError, match="stored"):
        push_out(1.1, stored=stored)


@pytest.mark.parametrize("percent", [0, 100, -10, 110, math.nan])
def test_push_out_garbled_percent(percent):
    with pytest.raises(ValueError, match="percent"):
        push_out(1.1, percent=percent)


# push-out at the value written for a select pin's other stored level, or another history

@pytest.mark.parametrize("ratio", [1.0, 1.05, 1.1099])
def test_push_out_margin_inside(ratio):
    assert checks.push_out_margin(ARC, REFERENCE, ratio * REFERENCE, 1.0, 10).passed


def test_push_out_margin_just_past():
    verdict = checks.push_out_margin(ARC, REFERENCE, 1.1101 * REFERENCE, 1.0, 10)
    assert not verdict.passed
    assert "another stored level or history" in verdict.detail


def test_push_out_margin_not_stored():
    assert not checks.push_out_margin(ARC, REFERENCE, REFERENCE, 0.0, 10).passed


@pytest.mark.parametrize("reference, delay, stored, percent", [
    (0.0, 100e-12, 1.0, 10), (REFERENCE, math.nan, 1.0, 10), (REFERENCE, 100e-12, 0.5, 10),
    (REFERENCE, 100e-12, 1.0, 0)])
def test_push_out_margin_garbled(reference, delay, stored, percent):
    with pytest.raises(ValueError):
        checks.push_out_margin(ARC, reference, delay, stored, percent)


# glitch bound and pass-fail

@pytest.mark.parametrize("check", [checks.glitch, checks.pass_fail])
@pytest.mark.parametrize("safe, unsafe, passed", [
    (1.0, 0.0, True),
    (1.0, 1.0, False),
    (0.0, 0.0, False),
    (0.0, 1.0, False),
])
def test_either_side(check, safe, unsafe, passed):
    assert check(ARC, safe, unsafe).passed is passed


@pytest.mark.parametrize("check", [checks.glitch, checks.pass_fail])
@pytest.mark.parametrize("safe, unsafe", [(0.5, 0.0), (1.0, 0.5), (2.0, 0.0), (1.0, 2.0),
                                          (math.nan, 0.0), (1.0, math.nan)])
def test_either_side_garbled(check, safe, unsafe):
    with pytest.raises(ValueError, match="side"):
        check(ARC, safe, unsafe)


# glitch bound at the value written for another starting history

@pytest.mark.parametrize("safe, passed", [(1.0, True), (0.0, False)])
def test_glitch_margin(safe, passed):
    verdict = checks.glitch_margin(ARC, safe)
    assert verdict.passed is passed
    assert verdict.check == "glitch-bound" and "another starting history" in verdict.detail


@pytest.mark.parametrize("safe", [0.5, 2.0, -1.0, math.nan])
def test_glitch_margin_garbled(safe):
    with pytest.raises(ValueError, match="safe side"):
        checks.glitch_margin(ARC, safe)


# verdict text

def test_verdict_text():
    passed = str(push_out(1.1))
    missed = str(push_out(1.2))
    assert passed.startswith("push-out check pass: ")
    assert missed.startswith("push-out check MISS: ")
    assert ARC in passed and ARC in missed
    assert "MISS" not in passed
    assert "delay to Q 1.2000 times the reference, against 1.10 within 0.01" in missed

    assert str(checks.glitch(ARC, 1.0, 0.0)).startswith(f"glitch-bound check pass: {ARC}: ")
    assert str(checks.glitch(ARC, 0.0, 0.0)).startswith(f"glitch-bound check MISS: {ARC}: ")
    assert str(checks.pass_fail(ARC, 1.0, 0.0)).startswith(f"pass-fail check pass: {ARC}: ")
    assert str(checks.pass_fail(ARC, 1.0, 1.0)).startswith(f"pass-fail check MISS: {ARC}: ")

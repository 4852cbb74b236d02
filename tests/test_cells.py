import dataclasses
import re
from pathlib import Path

import pytest

from uvtau import kit
from uvtau.cells import KINDS

ROOT = Path(__file__).resolve().parents[1]
HD = "sky130_fd_sc_hd"
POWER = {"VGND", "VNB", "VPB", "VPWR"}


def names(expression: str) -> set[str]:
    return set(re.findall(r"[A-Za-z_]\w*", expression))


def test_pins_match_kit():
    cfg = kit.load_config(ROOT / "uvtau.toml")
    for base, kind in KINDS.items():
        ports = set(kit.subckt(cfg, HD, base).ports) - POWER
        assert set(kind.idle) | {kind.output} == ports, base


@pytest.mark.parametrize("base", sorted(KINDS))
def test_own_pins(base):
    kind = KINDS[base]
    inputs = set(kind.idle)
    assert kind.output not in inputs
    for attribute, expression in kind.group_attributes.items():
        assert names(expression) and names(expression) <= inputs, f"{base} {attribute}"
    assert kind.clock in inputs
    assert set(kind.clock_pins) <= inputs
    assert {arc.related_pin for arc in kind.arcs} <= inputs


def test_drive():
    assert {base: kind.drive for base, kind in KINDS.items()} == {
        "dfxtp_1": 1, "dfrtp_4": 4, "dfstp_2": 2, "sdfxtp_1": 1, "dlxtn_1": 1}
    assert all(kind.base == base for base, kind in KINDS.items())
    assert dataclasses.replace(KINDS["dfxtp_1"], base="sdf_xtp_12").drive == 12
    with pytest.raises(IndexError):
        dataclasses.replace(KINDS["dfxtp_1"], base="dfxtp").drive
    with pytest.raises(ValueError):
        dataclasses.replace(KINDS["dfxtp_1"], base="dfxtp_x").drive


def test_clear_and_preset_arcs():
    expected = {"clear": (("fall",), "positive_unate", "clear"),
                "preset": (("rise",), "negative_unate", "preset")}
    seen = set()
    for base, kind in KINDS.items():
        for arc in kind.arcs:
            if arc.timing_type not in expected:
                continue
            edges, sense, attribute = expected[arc.timing_type]
            assert arc.edges == edges, base
            assert arc.timing_sense == sense, base
            assert kind.group_attributes[attribute] == f"!{arc.related_pin}", base
            seen.add(arc.timing_type)
    assert seen == set(expected)

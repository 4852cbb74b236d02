from pathlib import Path

import numpy as np
import pytest

from uvtau import kit
from uvtau.cellmodel import Constraint
from uvtau.cells import KINDS
from uvtau.characterise import (added_points, cell_of, check_index_points, constraint_plans,
                                kept_constraints, left_out, left_out_constraints)

ROOT = Path(__file__).resolve().parents[1]
HD = "sky130_fd_sc_hd"
HDLL = "sky130_fd_sc_hdll"
CELL = f"{HD}__dfrtp_4"

SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.001, 0.01, 0.1]

SETUP = (CELL, "D", "CLK", "setup_rising")
CLOCK_TO_Q = (CELL, "Q", "CLK", "rising_edge")


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


def config(section: str, entries) -> kit.Config:
    return kit.Config(raw={section: entries}, path=Path("uvtau.toml"))


def entry(key=SETUP, **points) -> dict:
    return dict(zip(("cell", "pin", "related_pin", "timing_type"), key)) | points


# index points

def test_added_points():
    cfg = config("index_points", [entry(index_1=[0.75], index_2=[0.005])])
    slews, loads = added_points(cfg, SETUP, SLEWS, LOADS)
    assert slews == [0.01, 0.5, 0.75, 1.5]
    assert loads == [0.001, 0.005, 0.01, 0.1]

    # clock to Q shares CLK with setup and keeps the kit's index, as do other keys
    assert added_points(cfg, CLOCK_TO_Q, SLEWS, LOADS) == (SLEWS, LOADS)
    assert added_points(cfg, (CELL, "D", "CLK", "hold_rising"), SLEWS, LOADS) == (SLEWS, LOADS)
    assert added_points(cfg, (f"{HDLL}__dfrtp_4", *SETUP[1:]), SLEWS, LOADS) == (SLEWS, LOADS)


def test_added_points_by_view():
    entries = [entry(index_1=[1.0], view="extracted"), entry(index_1=[0.25], view="plain"),
               entry(index_2=[0.05])]
    cfg = config("index_points", entries)
    assert added_points(cfg, SETUP, SLEWS, LOADS, "extracted") == ([0.01, 0.5, 1.0, 1.5],
                                                                  [0.001, 0.01, 0.05, 0.1])
    assert added_points(cfg, SETUP, SLEWS, LOADS, "plain") == ([0.01, 0.25, 0.5, 1.5],
                                                              [0.001, 0.01, 0.05, 0.1])
    assert added_points(cfg, SETUP, SLEWS, LOADS) == added_points(cfg, SETUP, SLEWS, LOADS,
                                                                  "plain")


@pytest.mark.parametrize("view", ["nokit", ["plain"]])
def test_added_points_unknown_view(view):
    with pytest.raises(kit.KitError, match="names no view"):
        added_points(config("index_points", [entry(index_1=[1.0], view=view)]), SETUP, SLEWS,
                     LOADS)


def test_added_points_two_entries():
    entries = [entry(index_1=[1.0]), entry(CLOCK_TO_Q, index_2=[0.05]), entry(index_1=[0.25])]
    cfg = config("index_points", entries)
    assert added_points(cfg, SETUP, SLEWS, LOADS) == ([0.01, 0.25, 0.5, 1.0, 1.5], LOADS)
    assert added_points(cfg, CLOCK_TO_Q, SLEWS, LOADS) == (SLEWS, [0.001, 0.01, 0.05, 0.1])


@pytest.mark.parametrize("field", ["cell", "pin", "related_pin", "timing_type"])
def test_added_points_key_missing(field):
    points = entry(index_1=[0.75])
    del points[field]
    with pytest.raises(kit.KitError, match=field):
        added_points(config("index_points", [points]), SETUP, SLEWS, LOADS)


@pytest.mark.parametrize("value", [0.01, 1.5, 0.0099, 1.5001, 0.5])
def test_added_point_outside_or_repeated(value):
    cfg = config("index_points", [entry(index_1=[value])])
    with pytest.raises(kit.KitError):
        added_points(cfg, SETUP, SLEWS, LOADS)


def test_added_point_repeated_in_entry():
    cfg = config("index_points", [entry(index_1=[0.75, 0.75])])
    with pytest.raises(kit.KitError, match="index_1 repeats a point"):
        added_points(cfg, SETUP, SLEWS, LOADS)


@pytest.mark.parametrize("name", ["index_1", "index_2"])
@pytest.mark.parametrize("points", [["0.75"], 0.75, [True], [0.75, None]])
def test_added_point_garbled(name, points):
    cfg = config("index_points", [entry(**{name: points})])
    with pytest.raises(kit.KitError, match=f"{name} is not a list of numbers"):
        added_points(cfg, SETUP, SLEWS, LOADS)


def test_uvtau_toml_index_points(cfg):
    key = (CELL, "Q", "RESET_B", "clear")
    assert added_points(cfg, key, SLEWS, LOADS) == ([0.01, 0.4665, 0.5, 1.5], LOADS)
    assert added_points(cfg, CLOCK_TO_Q, SLEWS, LOADS) == (SLEWS, LOADS)


# cell names

def test_cell_of(cfg):
    assert cell_of(cfg, f"{HD}__dfxtp_1") == (HD, KINDS["dfxtp_1"])
    assert cell_of(cfg, f"{HDLL}__dlxtn_1") == (HDLL, KINDS["dlxtn_1"])


@pytest.mark.parametrize("cell", ["nokit_x", f"{HD}__nokit_x", "nokit__dfxtp_1", "__dfxtp_1",
                                  f"{HD}__"])
def test_cell_of_unknown(cfg, cell):
    with pytest.raises(kit.KitError, match=f"cell {cell}"):
        cell_of(cfg, cell)


def test_cell_of_base_not_configured():
    cfg = kit.Config(raw={"library": {HD: {}}, "cells": {"base": ["dfxtp_1"]}},
                     path=Path("nokit.toml"))
    assert cell_of(cfg, f"{HD}__dfxtp_1") == (HD, KINDS["dfxtp_1"])
    with pytest.raises(kit.KitError, match="dlxtn_1 is not among the cells of nokit.toml"):
        cell_of(cfg, f"{HD}__dlxtn_1")


# constraint plans

def test_constraint_plans(cfg):
    path = cfg.liberty_path(HD, "tt")
    kind = KINDS["dfrtp_4"]
    first = constraint_plans(cfg, CELL, kind, path, "first")
    every = constraint_plans(cfg, CELL, kind, path, "all")
    assert [plan.kind for plan in first] == list(kind.constraints)
    assert [plan.label for plan in first] == ["c0", "c1", "c2", "c3"]
    for plan in first:
        assert plan.pass_fail == {(0, 0)}
    for plan in every:
        assert plan.pass_fail == {(row, column) for row in range(len(plan.index_1))
                                  for column in range(len(plan.index_2))}
        assert len(plan.pass_fail) > 1
        assert 0 < plan.percent < 100


@pytest.mark.parametrize("pass_fail", ["nokit", "First", ""])
def test_constraint_plans_garbled_pass_fail(cfg, pass_fail):
    with pytest.raises(kit.KitError, match="pass-fail"):
        constraint_plans(cfg, CELL, KINDS["dfrtp_4"], Path("nokit.lib"), pass_fail)


# parts left out

def leaving_out(cfg, entries) -> kit.Config:
    """uvtau.toml's libraries and cells with these leave_out entries."""
    return kit.Config(raw=cfg.raw | {"leave_out": entries}, path=cfg.path)


def test_left_out(cfg):
    leave_out = leaving_out(cfg, [
        {"cell": CELL, "timing_type": "removal_rising", "reason": "nokit removal reason",
         "view": "plain"},
        {"cell": f"{HDLL}__dlxtn_1", "reason": "nokit cell reason", "view": "plain"},
        {"cell": CELL, "timing_type": "setup_rising", "reason": "nokit setup reason",
         "view": "extracted"},
    ])
    assert left_out(leave_out) == {(CELL, "removal_rising"): "nokit removal reason",
                                   (f"{HDLL}__dlxtn_1", None): "nokit cell reason"}
    assert left_out(leave_out, "plain") == left_out(leave_out)

    # each view has its own parts
    assert left_out(leave_out, "extracted") == {(CELL, "setup_rising"): "nokit setup reason"}
    assert left_out(kit.Config(raw={}, path=Path("uvtau.toml"))) == {}


@pytest.mark.parametrize("part", [
    {"cell": CELL, "timing_type": "removal_rising", "view": "plain"},
    {"timing_type": "removal_rising", "reason": "nokit reason", "view": "plain"},
    {"reason": "nokit reason", "view": "plain"},
    {"cell": CELL, "reason": "", "view": "plain"},
    {"cell": CELL, "reason": "nokit reason"},
    {"cell": CELL, "reason": "nokit reason", "view": "nokit"},
    {"cell": CELL, "reason": "nokit reason", "view": ["plain"]},
    "nokit",
])
def test_left_out_garbled(cfg, part):
    with pytest.raises(kit.KitError, match="leave_out"):
        left_out(leaving_out(cfg, [part]))


def test_left_out_unknown_view(cfg):
    with pytest.raises(kit.KitError, match="no view nokit"):
        left_out(leaving_out(cfg, []), "nokit")


@pytest.mark.parametrize("cell", ["nokit_x", f"{HD}__nokit_x", "nokit__dfxtp_1"])
def test_left_out_unknown_cell(cfg, cell):
    with pytest.raises(kit.KitError, match=f"cell {cell}"):
        left_out(leaving_out(cfg, [{"cell": cell, "reason": "nokit reason", "view": "plain"}]))


# a misspelt type, and a type of another cell
@pytest.mark.parametrize("cell, timing_type", [
    (CELL, "nokit_rising"),
    (f"{HD}__dfxtp_1", "recovery_rising"),
    (f"{HDLL}__dlxtn_1", "removal_rising"),
])
def test_left_out_unknown_timing_type(cfg, cell, timing_type):
    with pytest.raises(kit.KitError, match=f"has no {timing_type}"):
        left_out(leaving_out(cfg, [{"cell": cell, "timing_type": timing_type,
                                    "reason": "nokit reason", "view": "plain"}]))


def test_left_out_of_the_default(cfg):
    """[[run.leave_out]] serves the embedded default alone, and [[leave_out]] every run."""
    both = kit.Config(raw=cfg.raw | {
        "leave_out": [{"cell": CELL, "timing_type": "removal_rising", "reason": "nokit every",
                       "view": "plain"}],
        "run": cfg.raw["run"] | {"leave_out": [
            {"cell": f"{HDLL}__dlxtn_1", "timing_type": "setup_rising",
             "reason": "nokit default", "view": "plain"}]}}, path=cfg.path)
    assert left_out(both) == {(CELL, "removal_rising"): "nokit every"}
    assert left_out(both, "plain", "run.leave_out") == {
        (f"{HDLL}__dlxtn_1", "setup_rising"): "nokit default"}
    assert left_out(both, "extracted", "run.leave_out") == {}
    bare = kit.Config(raw={"run": {}}, path=cfg.path)
    assert left_out(bare, "plain", "run.leave_out") == {}


@pytest.mark.parametrize("entries", ["nokit", {"cell": CELL}, 5])
def test_left_out_of_the_default_garbled(cfg, entries):
    garbled = kit.Config(raw=cfg.raw | {"run": cfg.raw["run"] | {"leave_out": entries}},
                         path=cfg.path)
    with pytest.raises(kit.KitError, match="run.leave_out"):
        left_out(garbled, "plain", "run.leave_out")


def test_left_out_cell_not_a_name(cfg):
    with pytest.raises(kit.KitError, match="leave_out"):
        left_out(leaving_out(cfg, [{"cell": 5, "reason": "nokit reason", "view": "plain"}]))


def test_left_out_timing_type_not_a_name(cfg):
    with pytest.raises(kit.KitError, match="leave_out"):
        left_out(leaving_out(cfg, [{"cell": CELL, "timing_type": ["removal_rising"],
                                    "reason": "nokit reason", "view": "plain"}]))


def constraint(timing_type: str, pin: str = "D") -> Constraint:
    return Constraint(pin, "CLK", timing_type, SLEWS, SLEWS, rise_constraint=np.zeros((3, 3)))


def test_kept_constraints():
    models = [constraint("setup_rising"), constraint("hold_rising"),
              constraint("recovery_rising", "RESET_B"), constraint("removal_rising", "RESET_B")]
    other = f"{HDLL}__dfrtp_4"
    leave_out = {(CELL, "removal_rising"): "nokit reason", (other, "setup_rising"): "nokit reason",
                 (CELL, None): "nokit reason"}

    kept = kept_constraints(CELL, models, leave_out)
    assert [model.timing_type for model in kept] == ["setup_rising", "hold_rising",
                                                     "recovery_rising"]
    assert all(model is original for model, original in zip(kept, models))

    kept = kept_constraints(other, models, leave_out)
    assert [model.timing_type for model in kept] == ["hold_rising", "recovery_rising",
                                                     "removal_rising"]
    assert kept_constraints(other, models[::-1], leave_out) == kept[::-1]
    assert kept_constraints(CELL, models, {}) == models


def test_index_points_name_known_parts(cfg):
    known = dict(cfg.raw, index_points=[{"cell": CELL, "pin": "RESET_B", "related_pin": "CLK",
                                         "timing_type": "recovery_rising"}])
    check_index_points(kit.Config(raw=known, path=cfg.path, paths=cfg.paths))
    for entry in ({"cell": CELL, "pin": "RESET_B", "related_pin": "CLK",
                   "timing_type": "nokit_rising"},
                  {"cell": CELL, "pin": "Q", "related_pin": "CLK", "timing_type": "setup_rising"},
                  {"cell": "nokit__dfxtp_1", "pin": "Q", "related_pin": "CLK",
                   "timing_type": "rising_edge"},
                  {"pin": "Q"}):
        garbled = dict(cfg.raw, index_points=[entry])
        with pytest.raises(kit.KitError, match="index_points"):
            check_index_points(kit.Config(raw=garbled, path=cfg.path, paths=cfg.paths))


def test_left_out_constraints_are_not_searched():
    latch = f"{HD}__dlxtn_1"
    leave_out = {(CELL, "removal_rising"): "nokit reason", (CELL, "setup_rising"): "nokit reason",
                 (latch, None): "nokit reason"}
    assert left_out_constraints(CELL, leave_out) == {"removal_rising", "setup_rising"}
    assert left_out_constraints(latch, leave_out) == {"setup_rising", "hold_rising",
                                                      "min_pulse_width"}
    assert left_out_constraints(f"{HD}__dfxtp_1", leave_out) == frozenset()


# parts whose search decks did not run

def test_broken_parts():
    from types import SimpleNamespace

    from uvtau import pulses
    from uvtau.characterise import broken_parts

    def search(timing_type):
        return SimpleNamespace(kind=SimpleNamespace(timing_type=timing_type))

    pulse = pulses.Pulse.__new__(pulses.Pulse)
    jobs = [SimpleNamespace(cell="nokit_a"), SimpleNamespace(cell="nokit_b")]
    # each deck holds a row of searches of one part
    searches = [[([search("setup_rising")] * 3, None), ([search("hold_rising")], None)],
                [([pulse, pulse], None), ([search("setup_rising")] * 2, None)]]
    # the cells' own four decks come first
    assert broken_parts(jobs, searches, {}, 4) == {}
    assert broken_parts(jobs, searches, {5: "timestep too small", 6: "nokit"}, 4) == {
        ("nokit_a", "hold_rising"): "timestep too small",
        ("nokit_b", pulses.TIMING_TYPE): "nokit"}
    # two failures of one part keep the first message
    assert broken_parts(jobs, searches, {4: "first"}, 4) == {("nokit_a", "setup_rising"): "first"}
    with pytest.raises(ValueError, match="past"):
        broken_parts(jobs, searches, {8: "nokit"}, 4)

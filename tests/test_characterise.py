import pytest

from uvtau import kit
from uvtau.characterise import added_points

SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.001, 0.01, 0.1]


def config(entries):
    return kit.Config(raw={"index_points": entries}, path="uvtau.toml")


def test_added_points():
    cfg = config([{"cell": "a", "related_pin": "RESET_B", "index_1": [0.75], "index_2": [0.005]}])
    slews, loads = added_points(cfg, "a", "RESET_B", SLEWS, LOADS)
    assert slews == [0.01, 0.5, 0.75, 1.5]
    assert loads == [0.001, 0.005, 0.01, 0.1]

    # another arc of the cell and another cell keep the kit's index
    assert added_points(cfg, "a", "CLK", SLEWS, LOADS) == (SLEWS, LOADS)
    assert added_points(cfg, "b", "RESET_B", SLEWS, LOADS) == (SLEWS, LOADS)


@pytest.mark.parametrize("value", [0.01, 1.5, 0.0099, 1.5001, 0.5])
def test_added_point_outside_or_repeated(value):
    cfg = config([{"cell": "a", "related_pin": "RESET_B", "index_1": [value]}])
    with pytest.raises(kit.KitError):
        added_points(cfg, "a", "RESET_B", SLEWS, LOADS)

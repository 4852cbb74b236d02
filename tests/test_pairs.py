import tomllib
from dataclasses import replace
from pathlib import Path
from string import Template

import pytest

from uvtau import characterise, cli, decks, kit, ngspice
from uvtau.cells import KINDS, kind, library_of
from uvtau.pairs import Pair, PairError, find_pair, storage_pairs

ROOT = Path(__file__).resolve().parents[1]
with open(ROOT / "uvtau.toml", "rb") as handle:
    RELEASE = tomllib.load(handle)["release"]
CELLS = [(cell, view) for cell in RELEASE["cells"] for view in RELEASE["views"]]
FLOP = "sky130_fd_sc_hd__dfxtp_1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# both stable states must sit this share of the supply apart
APART = 0.9

BISTABLE = Template("""\
* uvtau storage pair $pair of $cell, $view view
.include $models
.include $netlist
.temp $temp

vvpwr vpwr 0 $vdd
vvgnd vgnd 0 0
$sources
xdut $ports $cell
.nodeset v(xdut.$first)=$first_level v(xdut.$second)=$second_level

.control
set num_threads=1
set numdgt=15
op
let apart = v(xdut.$first) - v(xdut.$second)
print apart
.endc
.end
""")


@pytest.fixture(autouse=True)
def in_project(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def cfg():
    return kit.load_config(ROOT / "uvtau.toml")


@pytest.fixture(scope="module", autouse=True)
def extracted_views():
    # a fresh clone runs its tests before `uvtau netlists`, so the extracted view of every
    # release cell is written here as that command writes it
    for name in ("hd_extracted_release", "hdll_extracted_release"):
        configuration = ROOT / "signoff" / f"{name}.toml"
        with open(configuration, "rb") as handle:
            cells = cli.extracted_cells(configuration, tomllib.load(handle))
        if any(not (ROOT / kit.extracted_path(cell)).is_file() for cell in cells):
            cli.extract(configuration, cells, ROOT / kit.EXTRACTED, ROOT / "build/extract" / name)


def devices_of(cfg, cell, view):
    if view == "plain":
        return kit.subckt(cfg, library_of(cell), cell).devices
    return kit.extracted_subckt(kit.extracted_path(cell), cell).devices


def fet(name, model, drain, gate, source):
    body = "VNB" if "nfet" in model else "VPB"
    return kit.Device(name, model, drain, gate, source, body, 0.42, 0.15, 1, {})


def inverter(name, node_in, node_out):
    return [fet(f"{name}p", PFET, node_out, node_in, "VPWR"),
            fet(f"{name}n", NFET, node_out, node_in, "VGND")]


def latch(entry, out):
    """A latch with an active-low enable: a pass gate into entry and a clocked feedback."""
    return [*inverter("XG", "GATE_N", "gp"), *inverter("XH", "gp", "gn"),
            fet("XPn", NFET, "D", "gp", entry), fet("XPp", PFET, "D", "gn", entry),
            *inverter("XI", entry, out),
            fet("XF1", PFET, "stack_p", out, "VPWR"), fet("XF2", PFET, entry, "gp", "stack_p"),
            fet("XF3", NFET, entry, "gn", "stack_n"), fet("XF4", NFET, "stack_n", out, "VGND")]


def signature(devices, node):
    # the extraction swaps drain and source, so both count as the channel
    return sorted((device.model, round(device.w, 6), round(device.l, 6), device.m,
                   "gate" if terminal == "g" else "channel")
                  for device in devices for terminal in ("d", "g", "s")
                  if getattr(device, terminal) == node)


# every cell and view

@pytest.mark.parametrize("cell, view", CELLS)
def test_pairs_of_every_cell(cfg, cell, view):
    pairs = storage_pairs(devices_of(cfg, cell, view), kind(cell))
    if kind(cell).group == "ff":
        assert [(name, pair.clock_level) for name, pair in pairs.items()] == [("master", 1),
                                                                             ("slave", 0)]
    else:
        assert [(name, pair.clock_level) for name, pair in pairs.items()] == [("latch", 1)]
    nodes = [node for pair in pairs.values() for node in pair.nodes]
    assert len(set(nodes)) == len(nodes)


def test_pairs_of_dfxtp_1(cfg):
    pairs = storage_pairs(devices_of(cfg, FLOP, "plain"), KINDS["dfxtp_1"])
    assert pairs == {"master": Pair("master", ("a_466_413#", "a_634_159#"), 1),
                     "slave": Pair("slave", ("a_891_413#", "a_1059_315#"), 0)}


# finding 26: the views name the same transistors differently
def test_views_find_the_same_pair(cfg):
    plain, extracted = devices_of(cfg, FLOP, "plain"), devices_of(cfg, FLOP, "extracted")
    plain_pairs = storage_pairs(plain, KINDS["dfxtp_1"])
    extracted_pairs = storage_pairs(extracted, KINDS["dfxtp_1"])

    plain_nodes = [node for pair in plain_pairs.values() for node in pair.nodes]
    extracted_nodes = [node for pair in extracted_pairs.values() for node in pair.nodes]
    plain_signatures = [signature(plain, node) for node in plain_nodes]
    extracted_signatures = [signature(extracted, node) for node in extracted_nodes]
    assert extracted_signatures == plain_signatures

    # a swapped or shifted node would show, since no two pair nodes look alike
    assert all(plain_signatures)
    assert len({repr(found) for found in plain_signatures}) == len(plain_signatures)


# counts

def test_no_pair_without_feedback(cfg):
    devices = devices_of(cfg, FLOP, "plain")
    _, inverted = storage_pairs(devices, KINDS["dfxtp_1"])["master"].nodes
    opened = [device for device in devices if device.g != inverted]
    with pytest.raises(PairError, match="no storage pair at CLK=1, D=0$"):
        find_pair(opened, {"CLK": 1, "D": 0})
    with pytest.raises(PairError, match="dfxtp_1 master: no storage pair"):
        storage_pairs(opened, KINDS["dfxtp_1"])


def test_two_pairs(cfg):
    devices = devices_of(cfg, FLOP, "plain")
    ports = set(kit.subckt(cfg, library_of(FLOP), FLOP).ports)

    def copied(node):
        return node if node in ports else f"copy.{node}"

    copy = [replace(device, name=f"copy.{device.name}", d=copied(device.d), g=copied(device.g),
                    s=copied(device.s)) for device in devices]
    with pytest.raises(PairError, match=r"2 storage pairs at CLK=1, D=0: "
                                        r"a_466_413# and a_634_159#; "
                                        r"copy.a_466_413# and copy.a_634_159#"):
        find_pair(devices + copy, {"CLK": 1, "D": 0})


def test_cross_coupled_pair():
    assert find_pair([*inverter("X1", "a", "b"), *inverter("X2", "b", "a")], {}) == ("a", "b")
    with pytest.raises(PairError, match="no storage pair"):
        find_pair(inverter("X1", "a", "b"), {})
    with pytest.raises(PairError, match="2 storage pairs: a and b; c and d$"):
        find_pair([*inverter("X1", "a", "b"), *inverter("X2", "b", "a"),
                   *inverter("X3", "c", "d"), *inverter("X4", "d", "c")], {})


# which node takes the data

@pytest.mark.parametrize("entry, out", [("a", "z"), ("z", "a")])
def test_entry_node_first(entry, out):
    assert storage_pairs(latch(entry, out), KINDS["dlxtn_1"]) == {
        "latch": Pair("latch", (entry, out), 1)}


def test_data_into_both_nodes():
    devices = [*latch("a", "z"), fet("XQn", NFET, "D", "gp", "z")]
    assert find_pair(devices, {"GATE_N": 1, "D": 0}) == ("a", "z")
    with pytest.raises(PairError, match="dlxtn_1 latch: a and z: 2 of the two nodes"):
        storage_pairs(devices, KINDS["dlxtn_1"])


# garbled input

def test_garbled_devices():
    with pytest.raises(PairError, match="no devices"):
        find_pair([], {"CLK": 1})

    devices = latch("a", "z")
    for gate in ("", None):
        broken = [*devices[:-1], replace(devices[-1], g=gate)]
        with pytest.raises(PairError, match="XF4 lacks a drain, gate or source node"):
            find_pair(broken, {"GATE_N": 1, "D": 0})

    resistor = [*devices, replace(devices[0], name="XR", model="nokit__res")]
    with pytest.raises(PairError, match="XR is a nokit__res, neither an nfet nor a pfet"):
        find_pair(resistor, {"GATE_N": 1, "D": 0})


def test_garbled_levels():
    devices = latch("a", "z")
    with pytest.raises(PairError, match="no device touches CLK"):
        find_pair(devices, {"CLK": 1, "D": 0})
    with pytest.raises(PairError, match="GATE_N is at 2, not 0 or 1"):
        find_pair(devices, {"GATE_N": 2, "D": 0})
    with pytest.raises(PairError, match="dfxtp_1 master: no device touches CLK"):
        storage_pairs(devices, KINDS["dfxtp_1"])


def test_unknown_group():
    with pytest.raises(PairError, match="dlxtn_1 is a nokit, neither ff nor latch"):
        storage_pairs(latch("a", "z"), replace(KINDS["dlxtn_1"], group="nokit"))
    with pytest.raises(PairError, match="no idle level for its clock GATE_N"):
        storage_pairs(latch("a", "z"), replace(KINDS["dlxtn_1"], idle={"D": 0}))


# bistability in ngspice

@pytest.mark.slow
def test_pairs_are_bistable(cfg, build, tmp_path):
    _, models = build
    settings = cfg.corner(cfg.run_corner)
    vdd = settings["vdd"]
    runs = []
    for cell, view in CELLS:
        netlist, ports = characterise.netlist_file(cfg, library_of(cell), cell, view)
        cell_kind = kind(cell)
        for pair in storage_pairs(devices_of(cfg, cell, view), cell_kind).values():
            levels = {**cell_kind.idle, cell_kind.clock: pair.clock_level}
            sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 {decks.number(level * vdd)}"
                                for pin, level in levels.items())
            for first_high in (True, False):
                text = BISTABLE.substitute(
                    pair=pair.name, cell=cell, view=view, models=models.path, netlist=netlist.resolve(),
                    temp=settings["temp"], vdd=decks.number(vdd), sources=sources,
                    ports=decks.port_nodes(ports), first=pair.nodes[0], second=pair.nodes[1],
                    first_level=decks.number(vdd if first_high else 0),
                    second_level=decks.number(0 if first_high else vdd))
                deck = ngspice.Deck(f"pair {pair.name} {cell} {view}", text, ["apart"],
                                    includes=[netlist], model_files=models.hash_text())
                runs.append((cell, view, pair.name, first_high, deck))

    results = ngspice.run_all([deck for *_, deck in runs], root=tmp_path / "runs")
    missed = []
    for (cell, view, name, first_high, _), figures in zip(runs, results):
        apart = figures["apart"] if first_high else -figures["apart"]
        if apart <= APART * vdd:
            missed.append(f"{cell} {view} {name} started {'high' if first_high else 'low'}: "
                          f"{figures['apart']:.3f} V")
    assert not missed, "\n".join(missed)

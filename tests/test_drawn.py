import klayout.db as kdb

from kulmo.sky130 import layers
from tests.drawn import device_rows
from tests.shapes import region

STACK = [("li", layers.MCON), ("met1", layers.VIA), ("met2", layers.VIA2), ("met3", layers.VIA3), ("met4", None)]


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def extract(layout):
    cell = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def make(layer, name):
        return l2n.make_layer(layout.layer(*layer), name)

    diff = make(layers.DIFF, "diff")
    poly = make(layers.POLY, "poly")
    gate = diff & poly
    source_drain = diff - poly
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": source_drain, "G": gate, "P": poly})

    # contacts up the stack
    licon = make(layers.LICON, "licon")
    below = make(layers.LI, "li")
    for conductor in (source_drain, poly, below):
        l2n.connect(conductor)
    l2n.connect(source_drain, licon)
    l2n.connect(poly, licon)
    l2n.connect(licon, below)
    cut = None
    for metal, via in STACK:
        layer = below if metal == "li" else make(layers.DRAWING[metal], metal)
        l2n.connect(layer)
        if cut is not None:
            l2n.connect(cut, layer)
        l2n.connect(layer, l2n.make_text_layer(layout.layer(*layers.TEXT[metal]), f"{metal}_text"))
        if via is not None:
            cut = make(via, f"{metal}_via")
            l2n.connect(layer, cut)
    l2n.extract_netlist()
    return l2n


def terminals(device):
    return [device.net_for_terminal(name) for name in ("S", "G", "D")]


def test_nets_follow_the_letters(tmp_path):
    l2n = extract(read(device_rows(tmp_path / "rows.gds")))
    circuit = l2n.netlist().circuit_by_name("rows")
    devices = list(circuit.each_device())
    assert len(devices) == 8

    # letter of each unit by its place, in um
    rows = "ABBA-BAAB".split("-")
    drains = {"A": set(), "B": set()}
    sources, gates = set(), set()
    for device in devices:
        source, gate, drain = terminals(device)
        if source.name != "s":
            source, drain = drain, source
        letter = rows[round(device.trans.disp.y / 8)][round(device.trans.disp.x / 3)]
        assert source.name == "s" and drain.name == "d" + letter.lower()
        drains[letter].add(drain.cluster_id)
        sources.add(source.cluster_id)
        gates.add(gate.cluster_id)

    assert all(len(found) == 1 for found in (drains["A"], drains["B"], sources, gates))
    assert len(drains["A"] | drains["B"] | sources | gates) == 4
    assert sorted(net.name for net in circuit.each_net() if net.name) == ["da", "db", "s"]


def test_shift_moves_one_gate(tmp_path):
    def gates(path):
        layout = read(path)
        gate = region(layout.top_cell(), layers.DIFF) & region(layout.top_cell(), layers.POLY)
        return {polygon.bbox() for polygon in gate.each()}

    plain = gates(device_rows(tmp_path / "plain.gds"))
    moved = gates(device_rows(tmp_path / "moved.gds", shifts={(1, 2): (5, -3)}))
    assert len(plain - moved) == 1 and len(moved - plain) == 1
    assert (plain - moved).pop().moved(5, -3) == (moved - plain).pop()


def test_shifted_unit_keeps_its_nets(tmp_path):
    l2n = extract(read(device_rows(tmp_path / "moved.gds", shifts={(0, 0): (40, -25)})))
    circuit = l2n.netlist().circuit_by_name("rows")
    names = sorted(sorted(net.name for net in terminals(device)[::2]) for device in circuit.each_device())
    assert names == [["da", "s"]] * 4 + [["db", "s"]] * 4


def test_pfet_is_drawn_in_nwell(tmp_path):
    layout = read(device_rows(tmp_path / "pfet.gds", kind="pfet"))
    cell = layout.top_cell()
    assert (region(cell, layers.DIFF) - region(cell, layers.NWELL)).is_empty()
    assert not region(cell, layers.PSDM).is_empty()
    assert region(cell, layers.NSDM).is_empty()
    for kind, implant, present in (("nfet", layers.NSDM, True), ("bare", layers.NWELL, False)):
        layout = read(device_rows(tmp_path / f"{kind}.gds", kind=kind))
        assert region(layout.top_cell(), implant).is_empty() != present

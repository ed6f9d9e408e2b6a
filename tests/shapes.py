import klayout.db as kdb

from kulmo.sky130 import layers

# Magic grows a tap's licons in steps that add up to 14.915 um (17 x 0.84 + 0.635)
REACH = 14915


def region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def off_grid(cell):
    """Every shape through the hierarchy, array members included, with a corner off the grid."""
    found = []
    for index in cell.layout().layer_indexes():
        for item in cell.begin_shapes_rec(index).each():
            box = item.shape().bbox().transformed(item.trans())
            if any(value % 5 for value in (box.left, box.bottom, box.right, box.top)):
                found.append((cell.layout().get_info(index), box))
    return found


def tap_contacts(cell):
    return region(cell, layers.TAP) & region(cell, layers.LICON)


def beyond_reach(cell, reach=REACH):
    """Diffusion further than reach from every tap licon, measured as Magic grows it."""
    return region(cell, layers.DIFF) - tap_contacts(cell).sized(reach)


def mim_nets(cell, ports):
    """Met3, via3 and met4 of each named net of a MIM array, with via3 over capm left out because it
    lands on a top plate and not on met3."""
    layout = cell.layout()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    capm = l2n.make_layer(layout.layer(*layers.CAPM), "capm")
    met3 = l2n.make_layer(layout.layer(*layers.MET3), "met3")
    met4 = l2n.make_layer(layout.layer(*layers.MET4), "met4")
    via3 = l2n.make_layer(layout.layer(*layers.VIA3), "via3") - capm
    l2n.register(via3, "via3_free")
    labels = {metal: l2n.make_text_layer(layout.layer(*layers.TEXT[metal]), f"{metal}_text")
              for metal in ("met3", "met4")}
    for metal, layer in (("met3", met3), ("met4", met4)):
        l2n.connect(layer)
        l2n.connect(layer, labels[metal])
    l2n.connect(met3, via3)
    l2n.connect(via3, met4)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    nets = {}
    for port in ports:
        net = circuit.net_by_name(port)
        if net is None:
            nets[port] = None
            continue
        nets[port] = {name: l2n.shapes_of_net(net, layer, True)
                      for name, layer in (("met3", met3), ("met4", met4), ("via3", via3))}
    return nets

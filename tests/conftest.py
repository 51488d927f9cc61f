import klayout.db as db
import pytest

from motcap import tech


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def upper_metal_nets(cell):
    """(LayoutToNetlist, {spec: layer}) of met2 to met4 and their vias in cell, extracted."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {spec: l2n.make_polygon_layer(layout.layer(*spec), str(spec))
             for spec in (tech.MET2, tech.VIA2, tech.MET3, tech.VIA3, tech.MET4)}
    for spec in layer:
        l2n.connect(layer[spec])
    for low, via, high in ((tech.MET2, tech.VIA2, tech.MET3), (tech.MET3, tech.VIA3, tech.MET4)):
        l2n.connect(layer[low], layer[via])
        l2n.connect(layer[via], layer[high])
    l2n.extract_netlist()
    return l2n, layer

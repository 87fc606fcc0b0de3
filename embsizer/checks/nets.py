# Layout nets for the checks

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from embsizer.layout import kit


class LayoutError(RuntimeError):
    """The GDS cannot be used: missing, unreadable, or without the cell."""


@dataclass(frozen=True)
class Gate:
    polygon: db.Polygon
    net: str
    bulk: str
    x: float
    y: float
    area: float
    box: db.DBox


def read_layout(path, cell_name):
    """Read a GDS and return (layout, cell), or raise LayoutError with the reason."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path} has no cell {cell_name}")
    return layout, cell


def parse_arguments(parser, argv):
    """Parse a check's arguments; return None on bad arguments instead of exiting."""
    try:
        return parser.parse_args(argv)
    except SystemExit as stop:
        if stop.code in (0, None):
            raise
        return None


def open_nets(path, cell_name):
    layout, cell = read_layout(path, cell_name)
    return Nets(layout, cell)


def split_names(name):
    """Return the labels of a net; KLayout joins several labels with commas."""
    return {part for part in name.split(",") if part}


def _centroid(polygon):
    twice_area = 0
    sum_x = 0
    sum_y = 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    for points in contours:
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            twice_area += cross
            sum_x += (start.x + end.x) * cross
            sum_y += (start.y + end.y) * cross
    return sum_x / (3 * twice_area), sum_y / (3 * twice_area)


def inside_point(polygon):
    """Return a point strictly inside the polygon, for probing its net."""
    piece = db.Polygon(polygon.decompose_convex()[0])
    x, y = _centroid(piece)
    return db.Point(round(x), round(y))


class Nets:
    """Flat connectivity of one cell with its Metal1 and Metal2 labels as net names."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n

        def drawn(name, layer):
            return l2n.make_polygon_layer(layout.layer(*layer), name)

        activ = drawn("activ", kit.ACTIV)
        poly = drawn("poly", kit.GATPOLY)
        cont = drawn("cont", kit.CONT)
        psd = drawn("psd", kit.PSD)
        nwell = drawn("nwell", kit.NWELL)
        metal1 = drawn("metal1", kit.METAL1)
        via1 = drawn("via1", kit.VIA1)
        metal2 = drawn("metal2", kit.METAL2)
        metal1_label = l2n.make_text_layer(layout.layer(*kit.METAL1_TEXT), "metal1_label")
        metal2_label = l2n.make_text_layer(layout.layer(*kit.METAL2_TEXT), "metal2_label")

        # Split diffusion by implant and well
        diffusion = activ - poly
        pplus = diffusion & psd
        nplus = diffusion - psd
        layers = {
            "ndiff": nplus - nwell,
            "pdiff": pplus & nwell,
            "ptap": pplus - nwell,
            "ntap": nplus & nwell,
        }
        for name, region in layers.items():
            l2n.register(region, name)

        # Connect the conductors
        # Wells and substrate are left out on purpose: a tap then counts as tied
        # only through its own contacts and metal, not through the well resistance.
        for region in layers.values():
            l2n.connect(region)
            l2n.connect(region, cont)
        for region in (poly, metal1, metal2):
            l2n.connect(region)
        l2n.connect(poly, cont)
        l2n.connect(cont, metal1)
        l2n.connect(metal1, via1)
        l2n.connect(via1, metal2)
        l2n.connect(metal1, metal1_label)
        l2n.connect(metal2, metal2_label)
        l2n.extract_netlist()

        layers.update(poly=poly, cont=cont, metal1=metal1, via1=via1, metal2=metal2)
        self.layers = layers
        self.activ = activ.dup()
        self.poly = poly.dup()
        self.nwell = nwell.merged()

    def net_at(self, layer, point):
        """Return the net name of the shape on layer at point (dbu), or None where nothing is drawn.

        A net without a label gets KLayout's generated name, such as $12.
        """
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return net.expanded_name()

    def net_at_um(self, layer, x, y):
        return self.net_at(layer, db.Point(round(x / self.dbu), round(y / self.dbu)))

    def region(self, layer):
        return self.layers[layer].dup()

    def bulk(self, polygon):
        shape = db.Region(polygon)
        if (shape & self.nwell).is_empty():
            return "nmos"
        if (shape - self.nwell).is_empty():
            return "pmos"
        return "mixed"

    def gates(self):
        """Return every MOS gate (GatPoly over Activ) of the cell, bottom row first."""
        found = []
        for polygon in (self.poly & self.activ).merged().each():
            x, y = _centroid(polygon)
            found.append(Gate(
                polygon=polygon,
                net=self.net_at("poly", inside_point(polygon)) or "",
                bulk=self.bulk(polygon),
                x=x * self.dbu,
                y=y * self.dbu,
                area=polygon.area() * self.dbu * self.dbu,
                box=polygon.bbox().to_dtype(self.dbu),
            ))
        found.sort(key=lambda gate: (gate.y, gate.x))
        return found

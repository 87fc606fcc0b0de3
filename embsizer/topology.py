# Cell topologies

from dataclasses import dataclass, field

GRID = 0.005  # um


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float   # um per unit
    length: float  # um
    fingers: int


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    rows: list = field(default_factory=list)  # placement rows of device names, left to right


def snap(value):
    """Round a length in um to the drawing grid."""
    return round(round(value / GRID) * GRID, 3)


def common_centroid_rows(units, dummies):
    """Return two rows of A/B/D letters: ABBA repeated, mirrored in the second row."""
    if units < 2 or units % 2:
        raise ValueError(f"units per side must be even and at least 2, not {units}")
    first = "".join("ABBA"[index % 4] for index in range(units))
    second = "".join("B" if letter == "A" else "A" for letter in first)
    ends = "D" * dummies
    return [ends + first + ends, ends + second + ends]


def inpair(sizing, rows=None):
    """Input pair M1/M2 with dummies from the sizing file; rows may be given to draw another order."""
    size = sizing["inpair"]
    units = int(size["units"])
    width = snap(size["width"] / units)
    length = snap(size["length"])
    fingers = int(size["fingers"])
    if width / fingers < 0.3 or abs(width / fingers / 0.01 - round(width / fingers / 0.01)) > 1e-6:
        raise ValueError(f"finger width {width / fingers:g} um must be at least 0.3 um and a multiple of 10 nm")

    rows = rows or common_centroid_rows(units, int(size["dummies"]))
    cell = Cell("inpair", ["d1", "d2", "g1", "g2", "tail", "vss"])
    terminals = {"A": ("d1", "g1", "tail"), "B": ("d2", "g2", "tail"), "D": ("vss", "vss", "vss")}
    prefixes = {"A": "M1", "B": "M2", "D": "MD"}
    count = {"A": 0, "B": 0, "D": 0}
    placed = []
    for row in rows:
        names = []
        for letter in row:
            count[letter] += 1
            name = f"{prefixes[letter]}_{count[letter]}"
            drain, gate, source = terminals[letter]
            cell.devices.append(Device(name, "sg13_hv_nmos", drain, gate, source, "vss", width, length, fingers))
            names.append(name)
        placed.append(names)
    cell.rows = placed
    if count["A"] != count["B"]:
        raise ValueError(f"rows {rows} hold {count['A']} units of M1 and {count['B']} of M2")
    return cell

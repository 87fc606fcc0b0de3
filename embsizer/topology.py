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
class Capacitor:
    name: str
    model: str
    plus: str      # top plate
    minus: str
    width: float   # um
    length: float  # um


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    rows: list = field(default_factory=list)  # placement rows of device names, left to right
    capacitors: list = field(default_factory=list)

    def device(self, name):
        return next(device for device in self.devices if device.name == name)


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


def check_finger(width, fingers):
    """Fail on a finger that the PCells would draw broken."""
    finger = width / fingers
    if finger < 0.3 or abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
        raise ValueError(f"finger width {finger:g} um must be at least 0.3 um and a multiple of 10 nm")


def ratio_rows(counts, dummies):
    """Return two rows of device letters in which every device has the group's centroid.

    Positions are taken in pairs that are point-symmetric about the centre of the
    two rows, nearest the centre first, so the smallest devices sit in the middle.
    counts maps a letter to its number of units, each even, in order of filling.
    """
    for letter, count in counts.items():
        if count < 2 or count % 2:
            raise ValueError(f"device {letter} needs an even number of units, at least 2, not {count}")
    columns = sum(counts.values()) // 2
    centre = (columns - 1) / 2
    order = sorted(range(columns), key=lambda column: (abs(column - centre), column))
    rows = [[None] * columns, [None] * columns]
    pairs = iter(order)
    for letter, count in counts.items():
        for _ in range(count // 2):
            column = next(pairs)
            rows[0][column] = letter
            rows[1][columns - 1 - column] = letter
    ends = "D" * dummies
    return [ends + "".join(row) + ends for row in rows]


def place_units(cell, rows, terminals, prefixes, size):
    """Add one NMOS unit device per letter of the rows, named PREFIX_N; return the count of each letter.

    terminals maps a letter to its (drain, gate, source), and size gives (width, length, fingers).
    """
    count = dict.fromkeys(prefixes, 0)
    for row in rows:
        names = []
        for letter in row:
            if letter not in prefixes:
                raise ValueError(f"row {row} holds the letter {letter}, which is none of {', '.join(prefixes)}")
            count[letter] += 1
            name = f"{prefixes[letter]}_{count[letter]}"
            drain, gate, source = terminals[letter]
            cell.devices.append(Device(name, "sg13_hv_nmos", drain, gate, source, "vss", *size))
            names.append(name)
        cell.rows.append(names)
    return count


def inpair(sizing, rows=None):
    """Input pair M1/M2 with dummies from the sizing file; rows may be given to draw another order."""
    size = sizing["inpair"]
    units = int(size["units"])
    width = snap(size["width"] / units)
    length = snap(size["length"])
    fingers = int(size["fingers"])
    check_finger(width, fingers)

    rows = rows or common_centroid_rows(units, int(size["dummies"]))
    cell = Cell("inpair", ["d1", "d2", "g1", "g2", "tail", "vss"])
    terminals = {"A": ("d1", "g1", "tail"), "B": ("d2", "g2", "tail"), "D": ("vss", "vss", "vss")}
    count = place_units(cell, rows, terminals, {"A": "M1", "B": "M2", "D": "MD"}, (width, length, fingers))
    if count["A"] != count["B"]:
        raise ValueError(f"rows {rows} hold {count['A']} units of M1 and {count['B']} of M2")
    return cell


def varsource(sizing, rows=None):
    """Variable current source M13 to M15 with C_CS and the M15 gate switches, from the sizing file.

    M14 is the diode on iref, M13 mirrors it into the tail, and M15 joins M14
    through an NMOS switch while phics is high. While phics_b is high a second
    NMOS holds the gate of M15 at vss, so it is off and never floats. No device
    uses vdd, which the cell carries as a rail for the level above.
    """
    size = sizing["varsource"]
    width = snap(size["width"])
    length = snap(size["length"])
    fingers = int(size["fingers"])
    check_finger(width, fingers)
    counts = {"B": int(size["diode_units"]), "C": int(size["switched_units"]), "A": int(size["tail_units"])}
    rows = rows or ratio_rows(counts, int(size["dummies"]))

    cell = Cell("varsource", ["iref", "phics", "phics_b", "tail", "vdd", "vss"])
    terminals = {"A": ("tail", "iref", "vss"), "B": ("iref", "iref", "vss"), "C": ("iref", "g15", "vss"),
                 "D": ("vss", "vss", "vss")}
    prefixes = {"A": "M13", "B": "M14", "C": "M15", "D": "MD"}
    count = place_units(cell, rows, terminals, prefixes, (width, length, fingers))
    for letter, wanted in counts.items():
        if count[letter] != wanted:
            raise ValueError(f"rows {rows} hold {count[letter]} units of {prefixes[letter]}, not {wanted}")

    # Add the M15 gate switches and C_CS
    switch_width, switch_length = snap(size["switch_width"]), snap(size["switch_length"])
    check_finger(switch_width, 1)
    cell.devices += [
        Device("MS1", "sg13_hv_nmos", "g15", "phics", "iref", "vss", switch_width, switch_length, 1),
        Device("MS2", "sg13_hv_nmos", "g15", "phics_b", "vss", "vss", switch_width, switch_length, 1),
    ]
    side = snap(size["cap_side"])
    cell.capacitors.append(Capacitor("C_CS", "cap_cmim", "iref", "vss", side, side))
    return cell

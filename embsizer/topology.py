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
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    width: float   # um
    length: float  # um


@dataclass
class Instance:
    name: str
    cell: str
    nets: list     # in the order of the cell's ports


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    rows: list = field(default_factory=list)  # placement rows of device names, left to right
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    instances: list = field(default_factory=list)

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


DYNAMP_PORTS = ["inp", "inn", "outp", "outn", "vcmo", "iref", "phics", "phics_b",
                "phi1", "phi1_b", "phi2", "phi2_b", "vdd", "vss", "oc"]

# Refresh banks of the output common-mode loop: each senses in one phase and is charged in the other
BANKS = (("A", "phi1", "phi1_b", "phi2", "phi2_b"), ("B", "phi2", "phi2_b", "phi1", "phi1_b"))


def dynamp(sizing, rows=None):
    """Whole amplifier: input pair and current source as instances, loads, output stage and both loops.

    The first-stage common-mode loop holds the buffered average of d1 and d2 at
    the buffered gate level of the replica M5R, so the output devices keep the
    replica's current at both tail levels. The output loop is switched-capacitor:
    two banks take turns between the outputs and oc, the gate of MCM1 and MCM2,
    and each is charged to vcmo less the refresh level ocr in the other phase.
    oc is a port only so that static testbenches can hold it at DC.
    """
    from .amplifier import replica_copy, rppd_length
    from .varsource import cmim_side

    amplifier = sizing["amplifier"]
    devices, units = amplifier["devices"], amplifier["units"]
    cell = Cell("dynamp", list(DYNAMP_PORTS))
    cell.instances += [
        Instance("Xpair", "inpair", ["d1", "d2", "inp", "inn", "tail", "vss"]),
        Instance("Xsource", "varsource", ["ivs", "phics", "phics_b", "tail", "vdd", "vss"]),
    ]

    def add(name, kind, drain, gate, source, size, bulk=None):
        width, length, fingers = size
        check_finger(width, fingers)
        model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
        bulk = bulk or ("vss" if kind == "n" else "vdd")
        cell.devices.append(Device(name, model, drain, gate, source, bulk, snap(width), snap(length), fingers))

    def unit(size, count):
        width, length, fingers = size
        return (width * count, length, fingers * count)

    # Loads of the first stage
    load = sizing["load"]
    load_size = (load["width"], load["length"], int(load["fingers"]))
    add("M3", "p", "d1", "lg", "vdd", load_size)
    add("M4", "p", "d2", "lg", "vdd", load_size)

    # Bias: the iref diode, its NMOS sinks, the PMOS diode and its sources
    nb, pb = devices["NB"], devices["PB"]
    add("MB", "n", "iref", "iref", "vss", unit(nb, units["iref"]))
    add("MBP", "n", "pb", "iref", "vss", unit(nb, units["pmos_diode"]))
    add("MPB", "p", "pb", "pb", "vdd", unit(pb, units["pmos_diode"]))
    add("MPV", "p", "ivs", "pb", "vdd", unit(pb, units["source_feed"]))

    # Replica of M5 and the three complementary followers
    add("M5R", "p", "rg", "rg", "vdd", devices["M5R"])
    add("MBR", "n", "rg", "iref", "vss", unit(nb, units["replica"]))

    # A second replica holds the Miller plates in phi2. The plates carry the
    # output common mode's charge when they switch, which on rg itself moved
    # the first-stage loop's target and the output current for 100 ns
    add("M5H", "p", "hg", "hg", "vdd", devices["M5R"])
    add("MBH", "n", "hg", "iref", "vss", unit(nb, units["replica"]))
    for tag, node in (("1", "d1"), ("2", "d2"), ("R", "rg")):
        add(f"MF{tag}", "n", "vdd", node, f"a{tag.lower()}", devices["MF"])
        add(f"MS{tag}", "n", f"a{tag.lower()}", "iref", "vss", unit(nb, units["follower_sink"]))
        add(f"MG{tag}", "p", "vss", f"a{tag.lower()}", f"b{tag.lower()}", devices["MG"])
        add(f"MQ{tag}", "p", f"b{tag.lower()}", "pb", "vdd", unit(pb, units["follower_source"]))

    # Averaging pair and the first-stage common-mode amplifier on the load gates
    width = snap(amplifier["resistor_width"] * 1e6)
    average = rppd_length(amplifier["average_resistance"], width)
    cell.resistors += [Resistor("RA1", "rppd", "b1", "cm", width, average),
                       Resistor("RA2", "rppd", "b2", "cm", width, average)]
    add("MC1", "n", "e1", "cm", "ct", devices["MC"])
    add("MC2", "n", "lg", "br", "ct", devices["MC"])
    add("MCT", "n", "ct", "iref", "vss", unit(nb, units["first_amplifier"]))
    add("MCL1", "p", "e1", "e1", "vdd", devices["MCL"])
    add("MCL2", "p", "lg", "e1", "vdd", devices["MCL"])
    side = cmim_side(amplifier["cm_cap"])
    cell.capacitors += [Capacitor("CM1", "cap_cmim", "lg", "d1", side, side),
                        Capacitor("CM2", "cap_cmim", "lg", "d2", side, side)]

    # Class-AB output stage
    add("M5", "p", "outp", "d1", "vdd", devices["M5"])
    add("M6", "p", "outn", "d2", "vdd", devices["M5"])
    add("M7", "p", "m9", "d2", "vdd", devices["M7"])
    add("M8", "p", "m11", "d1", "vdd", devices["M7"])
    add("M9", "n", "m9", "m9", "vss", devices["M9"])
    add("M10", "n", "outp", "m9", "vss", devices["M10"])
    add("M11", "n", "m11", "m11", "vss", devices["M9"])
    add("M12", "n", "outn", "m11", "vss", devices["M10"])

    # Trim sources and the output common-mode pull-downs
    add("MP1", "p", "outp", "pb", "vdd", devices["MP"])
    add("MP2", "p", "outn", "pb", "vdd", devices["MP"])
    add("MCM1", "n", "outp", "oc", "vss", devices["MCM"])
    add("MCM2", "n", "outn", "oc", "vss", devices["MCM"])

    # Refresh level: a scaled copy of one output half into a copy of MCM. The
    # follower holds the copy's drains near vcmo, because with the copy of MCM
    # diode-connected they sat 0.9 V lower and the outputs settled 40 mV low
    scale, trim = amplifier["replica_scale"], amplifier["replica_trim"]
    add("MR5", "p", "rx", "rg", "vdd", replica_copy(devices["M5"], scale))
    add("MRP", "p", "rx", "pb", "vdd", replica_copy(devices["MP"], scale))
    add("MR7", "p", "r9", "rg", "vdd", replica_copy(devices["M7"], scale))
    add("MR9", "n", "r9", "r9", "vss", replica_copy(devices["M9"], scale))
    add("MR10", "n", "rx", "r9", "vss", replica_copy(devices["M10"], scale))
    add("MRCM", "n", "rx", "ocr", "vss", replica_copy(devices["MCM"], scale, trim))
    add("MRF", "n", "vdd", "rx", "ocr", devices["MRF"])
    add("MRS", "n", "ocr", "iref", "vss", unit(nb, units["replica_follower"]))

    # Refresh banks: the bottom plate goes to its output or to vcmo, the top plate to oc or to ocr. A dummy
    # of half the switch's width on oc, in antiphase, takes back the charge that the switch leaves there
    bank_side = cmim_side(amplifier["refresh_cap"])
    for bank, sense, sense_b, charge, charge_b in BANKS:
        for tag, output in (("1", "outp"), ("2", "outn")):
            bottom, top = f"x{bank.lower()}{tag}", f"y{bank.lower()}{tag}"
            cell.capacitors.append(Capacitor(f"CR{bank}{tag}", "cap_cmim", top, bottom, bank_side, bank_side))
            add(f"M{bank}O{tag}N", "n", output, sense, bottom, devices["RT"])
            add(f"M{bank}O{tag}P", "p", output, sense_b, bottom, devices["RT"])
            add(f"M{bank}C{tag}", "n", "oc", sense, top, devices["RS"])
            add(f"M{bank}D{tag}", "n", "oc", sense_b, "oc", devices["RD"])
            add(f"M{bank}V{tag}N", "n", "vcmo", charge, bottom, devices["RT"])
            add(f"M{bank}V{tag}P", "p", "vcmo", charge_b, bottom, devices["RT"])
            add(f"M{bank}L{tag}", "n", "ocr", charge, top, devices["RL"])

    # Miller networks: on during phi1, both plates held during phi2
    miller = cmim_side(amplifier["cc"])
    rc = rppd_length(amplifier["rc"], width)
    for tag, first, output in (("1", "d1", "outp"), ("2", "d2", "outn")):
        near, far, tap = f"ca{tag}", f"cb{tag}", f"cc{tag}"
        add(f"MSA{tag}", "p", first, "phi1_b", near, devices["SW"])
        cell.capacitors.append(Capacitor(f"CC{tag}", "cap_cmim", near, far, miller, miller))
        cell.resistors.append(Resistor(f"RC{tag}", "rppd", far, tap, width, rc))
        add(f"MSB{tag}", "n", output, "phi1", tap, devices["SW"])
        add(f"MSC{tag}", "p", output, "phi1_b", tap, devices["SW"])
        add(f"MHA{tag}", "p", near, "phi2_b", "hg", devices["HOLD"])
        add(f"MHB{tag}", "n", far, "phi2", "vcmo", devices["HOLD"])
    return cell


INTEGRATOR_PORTS = ["inp", "inn", "refp", "refn", "outp", "outn", "fbp", "fbn", "sump", "sumn",
                    "phi1", "phi1_b", "phi2", "phi2_b", "phics", "phics_b", "iref", "vcmi", "vcmo", "vdd", "vss", "oc"]


def integrator(sizing, rows=None):
    """Switched-capacitor integrator: C1, C2, the switches of both phases and dynamp.

    In phi1 each C1 samples its input against vcmi. In phi2 its bottom plate
    goes through a transmission gate and an rppd to the reference, and its top
    plate to the summing node, so its charge moves into C2. The summing node of
    each half drives the amplifier input whose output that half's C2 feeds back
    from, fbp and fbn being C2's output plates. oc, the amplifier's output
    common-mode gate, comes out like the summing nodes, for static testbenches.
    """
    from .amplifier import rppd_length
    from .varsource import cmim_side

    size = sizing["integrator"]
    devices = size["devices"]
    cell = Cell("integrator", list(INTEGRATOR_PORTS))
    cell.instances.append(Instance("Xamp", "dynamp", ["sumn", "sump", "outp", "outn", "vcmo", "iref", "phics",
                                                      "phics_b", "phi1", "phi1_b", "phi2", "phi2_b", "vdd", "vss",
                                                      "oc"]))

    def add(name, kind, drain, gate, source, device):
        width, length, fingers = device
        check_finger(width, fingers)
        model, bulk = ("sg13_hv_nmos", "vss") if kind == "n" else ("sg13_hv_pmos", "vdd")
        cell.devices.append(Device(name, model, drain, gate, source, bulk, snap(width), snap(length), fingers))

    side = cmim_side(size["unit_capacitance"])
    width = snap(size["resistor_width"] * 1e6)
    series = rppd_length(size["series_resistance"], width)
    for tag in ("p", "n"):
        upper = tag.upper()
        top, bottom, reference = f"t{tag}", f"b{tag}", f"r{tag}"

        # Sampling: input onto the bottom plate, top plate to vcmi
        add(f"MIN{upper}", "n", f"in{tag}", "phi1", bottom, devices["SN"])
        add(f"MIP{upper}", "p", f"in{tag}", "phi1_b", bottom, devices["SP"])
        add(f"MTA{upper}", "n", top, "phi1", "vcmi", devices["ST"])

        # Amplifying: reference through the gate and the rppd, top plate to the summing node
        add(f"MRN{upper}", "n", f"ref{tag}", "phi2", reference, devices["SN"])
        add(f"MRP{upper}", "p", f"ref{tag}", "phi2_b", reference, devices["SP"])
        cell.resistors.append(Resistor(f"RS{upper}", "rppd", reference, bottom, width, series))
        add(f"MTB{upper}", "n", top, "phi2", f"sum{tag}", devices["ST"])

        # Capacitor units, bottom plates on the driven nodes
        cell.capacitors += [Capacitor(f"C1{upper}_{index}", "cap_cmim", top, bottom, side, side)
                            for index in range(1, size["c1_units"] + 1)]
        cell.capacitors += [Capacitor(f"C2{upper}_{index}", "cap_cmim", f"sum{tag}", f"fb{tag}", side, side)
                            for index in range(1, size["c2_units"] + 1)]
    return cell

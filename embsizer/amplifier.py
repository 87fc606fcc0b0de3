# Amplifier operating point and gain

import math
import re
from dataclasses import dataclass, field

import numpy as np

from . import first_stage, lookup, varsource
from .design import read_toml
from .layout.kit import KitError, kit_root
from .tables import POINTS

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
NOMINAL = "tt_27"

# The followers and the first-stage common-mode pair sit near 1.65 V above their
# bulk, past the tables' last vsb of 1.6 V, so they are read at 1.6 V. Only the
# current budget and the common-mode pair's gain, which sets the loop's offset,
# use them.
VSB_TOP = 1.6

SCALARS = ("output_current", "output_tolerance", "share_min", "share_max", "average_resistance", "resistor_width",
           "cc", "rc", "cm_cap", "refresh_cap", "replica_trim", "bias_high_share")
DEVICES = ("M5", "M5R", "M7", "M9", "M10", "MP", "MCM", "MRF", "MF", "MG", "MC", "MCL", "NB", "PB", "RT", "RS",
           "RD", "RL", "SW", "HOLD")
UNITS = ("iref", "follower_sink", "follower_source", "first_amplifier", "replica", "pmos_diode", "source_feed",
         "replica_follower")

# Branches of the plan's current budget (uA: high tail, low tail); None where the plan has no row
BUDGET = {
    "tail": (140, 70),
    "output stage": (40, 40),
    "trim sources": (20, 20),
    "class-AB mirrors": (10, 5),
    "followers": (8, 8),
    "first-stage amplifier": (None, None),
    "output replica": (3, 3),
    "iref and bias": (10, 10),
}


class AmplifierError(ValueError):
    pass


# Design and sizing sections

def read_sections(data, path):
    """Check the amplifier's sections of a design or sizing file and return them in um and SI units."""
    scalars, devices, units = data.get("amplifier"), data.get("amplifier_devices"), data.get("amplifier_units")
    for name, section in (("amplifier", scalars), ("amplifier_devices", devices), ("amplifier_units", units)):
        if not isinstance(section, dict):
            raise AmplifierError(f"{path}: section [{name}] is missing")
    result = {"devices": {}, "units": {}}
    for name in SCALARS:
        value = scalars.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise AmplifierError(f"{path}: amplifier.{name} must be a positive number, not {value!r}")
        result[name] = float(value)
    scale = scalars.get("replica_scale")
    if isinstance(scale, bool) or not isinstance(scale, int) or scale < 1:
        raise AmplifierError(f"{path}: amplifier.replica_scale must be a whole number of at least 1, not {scale!r}")
    result["replica_scale"] = scale
    if not result["share_min"] < result["share_max"] <= 1:
        raise AmplifierError(f"{path}: amplifier.share_min ({result['share_min']:g}) must be below share_max "
                             f"({result['share_max']:g}), which must be at most 1")
    for name in DEVICES:
        result["devices"][name] = device_size(path, f"amplifier_devices.{name}", devices.get(name), AmplifierError)
    for name in UNITS:
        value = units.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise AmplifierError(f"{path}: amplifier_units.{name} must be a whole number of at least 1, not {value!r}")
        result["units"][name] = value
    return result


def device_size(path, name, value, error):
    """Check one [width um, length um, fingers] entry and return it as a tuple."""
    if (not isinstance(value, list) or len(value) != 3
            or any(isinstance(part, bool) or not isinstance(part, (int, float)) or not 0 < part < math.inf
                   for part in value)
            or value[2] != int(value[2])):
        raise error(f"{path}: {name} must be [width um, length um, fingers], not {value!r}")
    width, length, fingers = float(value[0]), float(value[1]), int(value[2])
    finger = width / fingers
    if finger < 0.3 or abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
        raise error(f"{path}: {name} has fingers of {finger:g} um; a finger must be at least 0.3 um and a "
                    f"multiple of 10 nm")
    return width, length, fingers


def replica_copy(size, scale, trim=1.0):
    """Return the [width, length, fingers] of a device scaled down by scale and trimmed in width.

    The copy keeps the device's finger width where its fingers divide by the
    scale, and is drawn as one finger otherwise. Widths are rounded to 10 nm.
    """
    width, length, fingers = size
    if trim == 1 and fingers % scale == 0:
        fingers = fingers // scale
    else:
        fingers = 1
    finger = round(width * trim / scale / fingers / 0.01) * 0.01
    if finger < 0.3:
        raise AmplifierError(f"a copy of a {width:g} um device at a scale of 1/{scale} and a trim of {trim:g} has "
                             f"fingers of {finger:.3g} um, under the 0.3 um that the PCells draw")
    return round(finger * fingers, 3), length, fingers


def load(path):
    return read_sections(read_toml(path, "design file", AmplifierError), path)


def format_sections(amplifier):
    """Return the sizing file's lines of the amplifier's sections."""
    lines = ["[amplifier]"]
    lines += [f"{name} = {amplifier[name]:.6g}" for name in SCALARS]
    lines += [f"replica_scale = {amplifier['replica_scale']}"]
    lines += ["", "[amplifier_devices]", "# width (um, all fingers), length (um), fingers"]
    lines += [f"{name} = [{width:g}, {length:g}, {fingers}]"
              for name, (width, length, fingers) in amplifier["devices"].items()]
    lines += ["", "[amplifier_units]"]
    lines += [f"{name} = {count}" for name, count in amplifier["units"].items()]
    return lines + [""]


# Passives

def rppd_sheet(passives="typ", kit="ihp-sg13g2"):
    """Return the rppd sheet resistance (Ohm per square) of a resistor corner from the kit."""
    try:
        path = kit_root(kit) / "libs.tech/ngspice/models/cornerRES.lib"
    except KitError as error:
        raise AmplifierError(str(error)) from None
    if not path.is_file():
        raise AmplifierError(f"the kit's resistor corners {path} are missing")
    section = re.search(rf"^\.LIB\s+res_{passives}\s*$(.*?)^\.ENDL", path.read_text(), re.M | re.S | re.I)
    if section is None:
        raise AmplifierError(f"{path} has no section res_{passives}")
    sheet = re.search(r"\.param\s+rsh_rppd\s*=\s*([\d.eE+-]+)", section.group(1))
    if sheet is None:
        raise AmplifierError(f"{path}: res_{passives} has no rsh_rppd")
    return float(sheet.group(1))


# The kit's rppd widens the drawn width by 6 nm in its subcircuit and by another 6 nm as the
# model's xw, and adds a contact resistance of 35 Ohm um at each end
RPPD_WIDEN = 0.012     # um
RPPD_CONTACT = 35.0    # Ohm um
RPPD_GRID = 0.01       # um


def rppd_length(resistance, width):
    """Return the body length (um) of an rppd of a typical resistance (Ohm) and width (um)."""
    body = resistance - 2 * RPPD_CONTACT / width
    if body <= 0:
        raise AmplifierError(f"{resistance:g} Ohm is under the contact resistance of an rppd {width:g} um wide")
    length = body * (width + RPPD_WIDEN) / rppd_sheet("typ")
    return round(round(length / RPPD_GRID) * RPPD_GRID, 3)


def rppd(length, width, passives="typ"):
    """Return the resistance (Ohm) of an rppd of length and width in um at a resistor corner."""
    return rppd_sheet(passives) * length / (width + RPPD_WIDEN) + 2 * RPPD_CONTACT / width


# Operating point

@dataclass
class Bias:
    """One device's bias and small-signal values, from the tables."""
    name: str
    kind: str
    current: float
    values: dict
    limit: float

    @property
    def ic(self):
        return first_stage.inversion(self.values["gm_id"], self.limit)

    @property
    def region(self):
        return first_stage.region(self.ic)


@dataclass
class OperatingPoint:
    point: str
    end: str
    passives: str
    devices: dict = field(default_factory=dict)
    branches: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)

    def add(self, name, kind, table, values, length):
        # Ignore the overflow of the far-subthreshold samples, which the limit never takes
        with np.errstate(over="ignore", invalid="ignore"):
            limit = table.gm_id_range(length, values["vds"], values["vsb"])[1]
        self.devices[name] = Bias(name, kind, values["ids"], values, limit)
        return self.devices[name]


def settle(function, start, steps=40, tolerance=1e-7):
    """Iterate a level (V) to its fixed point, and fail when it does not settle."""
    value = start
    for _ in range(steps):
        new = function(value)
        if abs(new - value) < tolerance:
            return new
        value = new
    raise AmplifierError(f"a bias level did not settle within {tolerance:g} V in {steps} steps "
                         f"(last {value:.6f} V), so the operating point is undecided")


def diode(table, length, width, current):
    vgs = settle(lambda v: table.bias(current, width, length, v, 0.0)["vgs"], 0.8)
    return table.bias(current, width, length, vgs, 0.0)


def operating_point(sizing, amplifier, conditions, point, end, folder="build/lut"):
    """Return the operating point of every device of dynamp at one table point and bias end."""
    n, p = lookup.find(point, NMOS, folder), lookup.find(point, PMOS, folder)
    passives = varsource.CORNERS.get(point, "typ")
    vdd, vcmo, vcmi = conditions["vdd"], conditions["vcmo"], conditions["vcmi"]
    devices, units = amplifier["devices"], amplifier["units"]
    op = OperatingPoint(point, end, passives)
    iref = sizing["varsource"]["iref"]

    # Bias chain: the iref diode, the PMOS diode and the feed into the current source
    nb_width, nb_length, _ = devices["NB"]
    pb_width, pb_length, _ = devices["PB"]
    reference = diode(n, nb_length, nb_width * units["iref"], iref)
    op.add("MB", "n", n, reference, nb_length)

    def sink(count, vds):
        return n.at(nb_length, reference["vgs"], vds, 0.0, width=nb_width * count)

    def pmos_diode_current(vsg):
        return sink(units["pmos_diode"], vdd - vsg)["ids"]
    vsg_pb = settle(lambda v: diode(p, pb_length, pb_width * units["pmos_diode"], pmos_diode_current(v))["vgs"], 0.8)
    pdiode = diode(p, pb_length, pb_width * units["pmos_diode"], pmos_diode_current(vsg_pb))
    op.add("MPB", "p", p, pdiode, pb_length)

    def source(count, vsd):
        return p.at(pb_length, vsg_pb, vsd, 0.0, width=pb_width * count)

    # Variable current source fed from the PMOS mirror
    size = sizing["varsource"]
    switched = end == "low"

    def gate_level(feed):
        high, low = varsource.gate_levels(n, size, feed)
        return low if switched else high
    gate = settle(lambda v: gate_level(source(units["source_feed"], vdd - v)["ids"]), 0.8)
    feed = source(units["source_feed"], vdd - gate)
    op.add("MPV", "p", p, feed, pb_length)

    # Replica and first-stage output level
    r_width, r_length, _ = devices["M5R"]
    replica_sink = lambda vsg: sink(units["replica"], vdd - vsg)["ids"]
    vsg_r = settle(lambda v: diode(p, r_length, r_width, replica_sink(v))["vgs"], 0.8)
    replica = diode(p, r_length, r_width, replica_sink(vsg_r))
    op.add("M5R", "p", p, replica, r_length)

    # Tail and input pair at the level that the tail settles to
    pair_width, pair_length = sizing["inpair"]["width"], sizing["inpair"]["length"]
    level_d = vdd - replica["vgs"]

    def tail_level(level):
        current = varsource.tail_current(n, size, gate, level) / 2
        return vcmi - n.bias(current, pair_width, pair_length, level_d - level, level)["vgs"]
    level = settle(lambda v: tail_level(max(v, 0.05)), 0.45)
    tail = varsource.tail_current(n, size, gate, level)
    pair = n.bias(tail / 2, pair_width, pair_length, level_d - level, level)
    op.add("M1", "n", n, pair, pair_length)

    # Loads, then the first-stage common-mode amplifier that must drive them
    load_width, load_length = sizing["load"]["width"], sizing["load"]["length"]
    load = p.bias(tail / 2, load_width, load_length, vdd - level_d, 0.0)
    op.add("M3", "p", p, load, load_length)
    c_width, c_length, _ = devices["MC"]
    cl_width, cl_length, _ = devices["MCL"]
    amplifier_tail = sink(units["first_amplifier"], level_d - 1.0)["ids"]
    mirror = diode(p, cl_length, cl_width, amplifier_tail / 2)
    op.add("MCL", "p", p, mirror, cl_length)
    common_source = settle(lambda v: level_d - n.bias(amplifier_tail / 2, c_width, c_length,
                                                    vdd - mirror["vgs"] - v, min(v, VSB_TOP))["vgs"], 1.5)
    pair_c = n.bias(amplifier_tail / 2, c_width, c_length, vdd - mirror["vgs"] - common_source,
                    min(common_source, VSB_TOP))
    op.add("MC", "n", n, pair_c, c_length)
    output_side = p.at(cl_length, mirror["vgs"], load["vgs"], 0.0, width=cl_width)
    gain_c = pair_c["gm"] / (pair_c["gds"] + output_side["gds"])

    # The loads' gate sits off the amplifier's balanced level, which offsets the first-stage outputs
    offset = (mirror["vgs"] - load["vgs"]) / gain_c
    level_d += offset
    op.levels.update(d=level_d, tail=level, gate=gate, offset=offset)

    # Output stage
    w5, l5, _ = devices["M5"]
    vsg5 = vdd - level_d
    out = p.at(l5, vsg5, vdd - vcmo, 0.0, width=w5)
    op.add("M5", "p", p, out, l5)
    w7, l7, _ = devices["M7"]
    w9, l9, _ = devices["M9"]

    def mirror_level(vgs9):
        current = p.at(l7, vsg5, vdd - vgs9, 0.0, width=w7)["ids"]
        return diode(n, l9, w9, current)["vgs"]
    vgs9 = settle(mirror_level, 0.7)
    op.add("M7", "p", p, p.at(l7, vsg5, vdd - vgs9, 0.0, width=w7), l7)
    op.add("M9", "n", n, n.at(l9, vgs9, vgs9, 0.0, width=w9), l9)
    w10, l10, _ = devices["M10"]
    pull = n.at(l10, vgs9, vcmo, 0.0, width=w10)
    op.add("M10", "n", n, pull, l10)

    # Trim source and output common-mode pull-down, which takes what M10 leaves of M5 and MP
    wp, lp, _ = devices["MP"]
    trim_source = p.at(lp, vsg_pb, vdd - vcmo, 0.0, width=wp)
    op.add("MP", "p", p, trim_source, lp)
    rest = out["ids"] + trim_source["ids"] - pull["ids"]
    if not rest > 0:
        raise AmplifierError(f"{point}, {end} bias: M10 alone sinks {pull['ids'] * 1e6:.2f} uA, more than the "
                             f"{(out['ids'] + trim_source['ids']) * 1e6:.2f} uA of M5 and MP1, so the output common "
                             "mode cannot be held")
    wcm, lcm, _ = devices["MCM"]
    common = n.bias(rest, wcm, lcm, vcmo, 0.0)
    op.add("MCM", "n", n, common, lcm)
    op.levels["share"] = pull["ids"] / out["ids"]

    # Refresh level from the scaled copy of the output half; the outputs settle off vcmo by oc less ocr
    replica_level, replica_current = refresh_level(n, p, amplifier, vdd, replica["vgs"], vsg_pb, sink)
    op.levels.update(oc=common["vgs"], ocr=replica_level, output_cm=common["vgs"] - replica_level)

    # Followers
    wf, lf, _ = devices["MF"]
    wg, lg_, _ = devices["MG"]
    follower_n = sink(units["follower_sink"], 1.4)
    shifted = settle(lambda v: level_d - n.bias(follower_n["ids"], wf, lf, vdd - v, min(v, VSB_TOP))["vgs"], 1.4)
    op.add("MF", "n", n, n.bias(follower_n["ids"], wf, lf, vdd - shifted, min(shifted, VSB_TOP)), lf)
    follower_p = source(units["follower_source"], vdd - level_d)
    buffered = settle(lambda v: shifted + p.bias(follower_p["ids"], wg, lg_, v, vdd - v)["vgs"], level_d)
    op.add("MG", "p", p, p.bias(follower_p["ids"], wg, lg_, buffered, vdd - buffered), lg_)
    op.levels.update(shifted=shifted, buffered=buffered)

    # Branch currents against the plan's budget
    op.branches = {
        "tail": tail,
        "output stage": 2 * out["ids"],
        "class-AB mirrors": 2 * op.devices["M7"].current,
        "followers": 3 * (follower_n["ids"] + follower_p["ids"]),
        "trim sources": 2 * trim_source["ids"],
        "first-stage amplifier": amplifier_tail,
        "output replica": replica_current,
        "iref and bias": iref + 2 * replica["ids"] + pdiode["ids"] + feed["ids"],
    }
    return op


def refresh_level(n, p, amplifier, vdd, vsg_replica, vsg_pb, sink):
    """Return the refresh level ocr (V) and the supply current (A) of the output half's copy.

    The copy's drain rx carries the copies of M5 and MP less that of M10, and
    the copy of MCM sinks the rest with its gate at ocr. The follower MRF holds
    rx at ocr plus its VGS, fed by the sink MRS.
    """
    devices, units, scale = amplifier["devices"], amplifier["units"], amplifier["replica_scale"]
    w5, l5, _ = replica_copy(devices["M5"], scale)
    wp, lp, _ = replica_copy(devices["MP"], scale)
    w7, l7, _ = replica_copy(devices["M7"], scale)
    w9, l9, _ = replica_copy(devices["M9"], scale)
    w10, l10, _ = replica_copy(devices["M10"], scale)
    wcm, lcm, _ = replica_copy(devices["MCM"], scale, amplifier["replica_trim"])
    wf, lf, _ = devices["MRF"]

    # Class-AB mirror copy
    def mirror_level(vgs9):
        return diode(n, l9, w9, p.at(l7, vsg_replica, vdd - vgs9, 0.0, width=w7)["ids"])["vgs"]
    vgs9 = settle(mirror_level, 0.7)
    feed = p.at(l7, vsg_replica, vdd - vgs9, 0.0, width=w7)["ids"]

    # Drain of the copy, one follower VGS above ocr; the follower's drain is on vdd
    def follower_and_drain(level):
        follower = sink(units["replica_follower"], level)["ids"]
        return follower, level + n.bias(follower, wf, lf, vdd - level, min(level, VSB_TOP))["vgs"]

    # Gate of the MCM copy
    def gate_level(level):
        _, drain = follower_and_drain(level)
        current = (p.at(l5, vsg_replica, vdd - drain, 0.0, width=w5)["ids"]
                   + p.at(lp, vsg_pb, vdd - drain, 0.0, width=wp)["ids"]
                   - n.at(l10, vgs9, drain, 0.0, width=w10)["ids"])
        if not current > 0:
            raise AmplifierError("the copy of M10 sinks more than the copies of M5 and MP feed, so the refresh "
                                 "level is undecided")
        return n.bias(current, wcm, lcm, drain, 0.0)["vgs"]
    level = settle(gate_level, 0.7)
    follower, drain = follower_and_drain(level)
    supply = (p.at(l5, vsg_replica, vdd - drain, 0.0, width=w5)["ids"]
              + p.at(lp, vsg_pb, vdd - drain, 0.0, width=wp)["ids"] + feed + follower)
    return level, supply


# Gain

class Network:
    """A small nodal network solved at one complex frequency."""

    def __init__(self, nodes):
        self.index = {name: number for number, name in enumerate(nodes)}
        size = len(nodes)
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))

    def _stamp(self, matrix, a, b, value):
        for first, sign_first in ((a, 1), (b, -1)):
            for second, sign_second in ((a, 1), (b, -1)):
                if first in self.index and second in self.index:
                    matrix[self.index[first], self.index[second]] += sign_first * sign_second * value

    def resistor(self, a, b, conductance):
        self._stamp(self.conductance, a, b, conductance)

    def capacitor(self, a, b, capacitance):
        self._stamp(self.capacitance, a, b, capacitance)

    def transconductance(self, drain, source, gate, reference, gm):
        """Stamp a current gm (v(gate) - v(reference)) that leaves drain and enters source."""
        for node, sign in ((drain, 1), (source, -1)):
            for control, control_sign in ((gate, 1), (reference, -1)):
                if node in self.index and control in self.index:
                    self.conductance[self.index[node], self.index[control]] += sign * control_sign * gm

    def mos(self, drain, gate, source, bias):
        values = bias.values
        self.transconductance(drain, source, gate, source, values["gm"])
        self.resistor(drain, source, values["gds"])
        self.capacitor(gate, drain, values["cgd"])
        self.capacitor(gate, source, max(values["cgg"] - values["cgd"], 0.0))

    def solve(self, frequency, driven):
        """Return the node voltages with the driven nodes held at given voltages."""
        matrix = self.conductance + 2j * math.pi * frequency * self.capacitance
        known = [self.index[name] for name in driven]
        free = [number for number in range(len(self.index)) if number not in known]
        forced = np.array([driven[name] for name in driven], dtype=complex)
        right = -matrix[np.ix_(free, known)] @ forced
        voltages = np.zeros(len(self.index), dtype=complex)
        voltages[known] = forced
        voltages[free] = np.linalg.solve(matrix[np.ix_(free, free)], right)
        return {name: voltages[number] for name, number in self.index.items()}


def half_circuit(op, amplifier):
    """Build the differential half of dynamp around one input.

    In the differential mode the tail, the load gates, oc and the bias lines
    are at AC ground, and M7's gate is the other half's first-stage output,
    which moves opposite to this half's.
    """
    devices = op.devices
    network = Network(["in", "d", "out", "m"])
    network.mos("d", "in", None, devices["M1"])
    network.mos("d", None, None, devices["M3"])
    network.mos("out", "d", None, devices["M5"])
    network.mos("out", "m", None, devices["M10"])
    network.mos("out", None, None, devices["MCM"])
    network.mos("out", None, None, devices["MP"])
    network.mos("m", "m", None, devices["M9"])
    network.resistor("m", None, devices["M7"].values["gds"])
    network.transconductance("m", None, None, "d", devices["M7"].values["gm"])
    network.capacitor("m", None, devices["M7"].values["cgd"])
    return network


def gain(op, amplifier, frequency=10.0):
    """Return the differential gain (V/V) of dynamp at a frequency far below its poles."""
    voltages = half_circuit(op, amplifier).solve(frequency, {"in": 1.0})
    return abs(voltages["out"])


# Evaluation at every table point

def evaluate(sizing, amplifier, conditions, points=None, folder="build/lut"):
    """Return the operating points of dynamp at both bias ends of every table point."""
    points = list(POINTS) if points is None else points
    return {(point, end): operating_point(sizing, amplifier, conditions, point, end, folder)
            for point in points for end in ("high", "low")}


def check(ops, amplifier):
    """Return the failures of the output stage's current, the pull-down share and the M3 and M5 regions."""
    failures = []
    for point in sorted({point for point, _ in ops}):
        high, low = ops[point, "high"], ops[point, "low"]

        # Take the spread over the smaller current, so that either end may carry the larger one
        currents = (high.devices["M5"].current, low.devices["M5"].current)
        spread = abs(currents[0] - currents[1]) / min(currents)
        if not spread <= amplifier["output_tolerance"]:
            failures.append(f"M5 at {point} carries {high.devices['M5'].current * 1e6:.2f} uA at the high bias and "
                            f"{low.devices['M5'].current * 1e6:.2f} uA at the low bias, {100 * spread:.1f} % apart, "
                            f"beyond {100 * amplifier['output_tolerance']:g} %")
        for op in (high, low):
            share = op.levels["share"]
            if not amplifier["share_min"] <= share <= amplifier["share_max"]:
                failures.append(f"at {point}, {op.end} bias, M10 carries {share:.3f} of M5's current, outside "
                                f"{amplifier['share_min']:g} to {amplifier['share_max']:g}")
            load, out = op.devices["M3"], op.devices["M5"]
            if load.region != out.region:
                failures.append(f"at {point}, {op.end} bias, M3 is in {load.region} inversion (IC {load.ic:.2f}) "
                                f"and M5 in {out.region} inversion (IC {out.ic:.2f})")
    return failures


def average_current(ops_point, share):
    """Return the supply current averaged over the period, with the tail high for a share of it."""
    high, low = ops_point
    return share * sum(high.branches.values()) + (1 - share) * sum(low.branches.values())


def format_report(ops, amplifier):
    lines = [f"{'point':8s} {'bias':4s} {'tail uA':>7s} {'M5 uA':>6s} {'M5 IC':>6s} {'region':8s} {'M3 IC':>6s} "
             f"{'region':8s} {'d V':>6s} {'share':>6s} {'MCM uA':>6s} {'oc V':>6s} {'ocr V':>6s} {'out CM mV':>9s} "
             f"{'gain dB':>7s}"]
    for (point, end), op in ops.items():
        load, out = op.devices["M3"], op.devices["M5"]
        lines.append(f"{point:8s} {end:4s} {op.branches['tail'] * 1e6:7.1f} {out.current * 1e6:6.2f} {out.ic:6.2f} "
                     f"{out.region:8s} {load.ic:6.2f} {load.region:8s} {op.levels['d']:6.3f} "
                     f"{op.levels['share']:6.3f} {op.devices['MCM'].current * 1e6:6.2f} {op.levels['oc']:6.3f} "
                     f"{op.levels['ocr']:6.3f} {1e3 * op.levels['output_cm']:+9.1f} "
                     f"{20 * math.log10(gain(op, amplifier)):7.1f}")
    lines += ["", "share is M10's current over M5's. oc is the gate level at which MCM takes what M10 leaves of M5 "
              "and MP at vcmo, ocr the refresh level of the output half's copy, and out CM their difference, the "
              "estimated offset of the output common mode from vcmo, from the tables.", ""]

    # Factors of the gain at tt and the end of the phase, for a hand check
    op = ops[NOMINAL, "low"]
    values = {name: op.devices[name].values for name in ("M1", "M3", "M5", "M7", "M9", "M10", "MCM", "MP")}
    first = values["M1"]["gm"] / (values["M1"]["gds"] + values["M3"]["gds"])
    drive = values["M5"]["gm"] + values["M10"]["gm"] * values["M7"]["gm"] / (
        values["M9"]["gm"] + values["M9"]["gds"] + values["M7"]["gds"])
    load = values["M5"]["gds"] + values["M10"]["gds"] + values["MCM"]["gds"] + values["MP"]["gds"]
    lines.append(f"gain factors at {NOMINAL}, low bias (uS): "
                 + ", ".join(f"{kind}{name[1:]} {values[name][kind] * 1e6:.3f}"
                             for name, kind in (("M1", "gm"), ("M1", "gds"), ("M3", "gds"), ("M5", "gm"),
                                                ("M5", "gds"), ("M7", "gm"), ("M7", "gds"), ("M9", "gm"),
                                                ("M9", "gds"), ("M10", "gm"), ("M10", "gds"), ("MCM", "gds"),
                                                ("MP", "gds"))))
    lines.append(f"first stage gm1/(gds1 + gds3) = {first:.2f}, output stage (gm5 + gm10 gm7/(gm9 + gds9 + gds7))/"
                 f"(gds5 + gds10 + gdsCM + gdsP) = {drive / load:.2f}, product {first * drive / load:.1f} V/V, "
                 f"nodal model {gain(op, amplifier):.1f} V/V")
    lines.append("")

    # Branch currents at tt against the plan's budget
    high, low = ops[NOMINAL, "high"], ops[NOMINAL, "low"]
    share = amplifier["bias_high_share"]
    lines.append(f"branch currents at {NOMINAL} (uA)")
    lines.append(f"{'branch':24s} {'high':>7s} {'low':>7s} {'average':>8s} {'plan high':>10s} {'plan low':>9s}")
    for name, (plan_high, plan_low) in BUDGET.items():
        mean = share * high.branches[name] + (1 - share) * low.branches[name]
        plan = (f"{plan_high:10d} {plan_low:9d}" if plan_high is not None else f"{'-':>10s} {'-':>9s}")
        lines.append(f"{name:24s} {high.branches[name] * 1e6:7.1f} {low.branches[name] * 1e6:7.1f} {mean * 1e6:8.1f} "
                     f"{plan}")
    total_high, total_low = sum(high.branches.values()), sum(low.branches.values())
    lines.append(f"{'total':24s} {total_high * 1e6:7.1f} {total_low * 1e6:7.1f} "
                 f"{average_current((high, low), share) * 1e6:8.1f}")
    lines.append(f"The average takes the tail high for {100 * share:g} % of the period. It leaves out the switches' "
                 f"charge, which the settle bench measures.")
    return "\n".join(lines)


# Predictions at the specification's corners

SPEC_POINTS = {"tt_27": "tt", "ss_85": "ss_hot", "ff_m40": "ff_cold"}


def point_conditions(point, vdd):
    """Return the prediction key of a table point: its process and temperature, the supply and its passives."""
    from . import predictions
    process, temp = POINTS[point]
    passives = varsource.CORNERS.get(point, "typ")
    return predictions.Conditions(process, temp, vdd, passives, passives)


def predict_gain(sizing, amplifier, conditions, folder="build/lut", store="build/predict"):
    """Write the predicted open-loop gain at both bias ends of each specification corner."""
    from . import predictions
    written = []
    for point in SPEC_POINTS:
        values = {}
        for end in ("high", "low"):
            op = operating_point(sizing, amplifier, conditions, point, end, folder)
            values[f"gain_{end}"] = gain(op, amplifier)
        key = point_conditions(point, conditions["vdd"])
        written.append((point, values, predictions.write("schematic", key, "openloop", values, folder=store)))
    return written

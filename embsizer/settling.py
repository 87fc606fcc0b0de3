# Settling of the amplifying phase

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from . import amplifier, lookup, predictions, varsource, waveform

NMOS, PMOS = amplifier.NMOS, amplifier.PMOS
SPEC_POINTS = amplifier.SPEC_POINTS

# Step of the settle bench: each output moves STEP, so C1 samples STEP C2/C1 per side
STEP = 1.0            # V per output
BAND = 1e-3           # V about the settled value
STRETCH = 1e-6        # s, the stretched amplifying phase that gives the settled value

# The settle bench raises phi2 gap (1 ns) after the start of the amplifying phase,
# with 0.5 ns edges. The model closes the phi2 switches at once at the middle of
# that edge and keeps them fully on after it.
SWITCH_DELAY = 1.25e-9    # s

# Output grid and solver settings
SAMPLE = 0.01e-9      # s
MAX_STEP = 0.5e-9     # s
RTOL, ATOL = 1e-8, 1e-10

# The pair counts as slewing while it steers this share of its tail or more
SLEWING = 0.9

# Tail currents beyond the operating points' two ends are extrapolated by at
# most this share of the range between them
EXTRAPOLATE = 0.25

# Gain of the ideal amplifier
IDEAL_GAIN = 1e6


class SettlingError(ValueError):
    pass


# Tail trajectory

@dataclass
class Trajectory:
    """I13 through one period from the start of the amplifying phase, low after phics opens."""
    point: str
    time: np.ndarray
    current: np.ndarray
    high: float
    low: float
    opening: float

    def __call__(self, time):
        if time >= self.opening:
            return self.low
        return float(np.interp(time, self.time, self.current))

    def share_high(self, period):
        """Return the time-weighted share of the period that the tail spends high, by linear weight."""
        weight = (self.current - self.low) / (self.high - self.low)
        inside = self.time <= period + 1e-15
        time, weight = self.time[inside], weight[inside]
        return float(np.sum((weight[1:] + weight[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def read_trajectory(point, size, period, folder="build/predict/schematic"):
    """Read the tail prediction of one table point written by `embsizer predict varsource`."""
    folder = Path(folder)
    summary, waveform = folder / "varsource.toml", folder / f"varsource_{point}.csv"
    if not summary.is_file():
        raise SettlingError(f"{summary} does not exist; run `embsizer predict varsource` first")
    try:
        data = tomllib.loads(summary.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SettlingError(f"{summary} is not valid TOML: {error}") from None
    section = data.get(point)
    if not isinstance(section, dict):
        raise SettlingError(f"{summary} has no section [{point}], so the tail at {point} is not predicted")
    ends = {}
    for name in ("high", "low"):
        value = section.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise SettlingError(f"{summary}: {point}.{name} must be a positive current, not {value!r}")
        ends[name] = float(value)
    if not ends["high"] > ends["low"]:
        raise SettlingError(f"{summary}: the high tail at {point} ({ends['high']:g} A) is not above the low one "
                            f"({ends['low']:g} A)")

    # Check the waveform
    if not waveform.is_file():
        raise SettlingError(f"{waveform} does not exist; run `embsizer predict varsource` first")
    lines = waveform.read_text().splitlines()
    if not lines or lines[0].strip() != "time_s,i13_a":
        raise SettlingError(f"{waveform} does not start with the columns time_s,i13_a")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SettlingError(f"{waveform}, line {number}: {line.strip()!r} is not two numbers") from None
        if len(words) != 2:
            raise SettlingError(f"{waveform}, line {number}: {line.strip()!r} is not two numbers")
    if len(rows) < 10:
        raise SettlingError(f"{waveform} holds {len(rows)} rows, too few for a period")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SettlingError(f"{waveform} holds a value that is not finite")
    time, current = table[:, 0], table[:, 1]
    if abs(time[0]) > 1e-15 or np.any(np.diff(time) <= 0) or time[-1] < period * (1 - 1e-9):
        raise SettlingError(f"{waveform}: time must rise from 0 to the period, {period * 1e9:g} ns, "
                            f"not {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    if np.any(current <= 0):
        raise SettlingError(f"{waveform} holds a tail current that is not positive")
    opening = period - size["open_lead"] - size["clock_edge"] / 2
    return Trajectory(point, time, current, ends["high"], ends["low"], opening)


# phi2 path

def switch_resistance(table, device, gate, source, bulk_level):
    """Return the triode resistance (Ohm) of a switch at the table's least vds.

    The tables end at a vsb of 1.6 V, so a switch source further from its bulk
    is read there, which lowers its threshold by a few mV.
    """
    width, length, _ = device
    vds = float(table.axes["vds"][0])
    vsb = min(abs(source - bulk_level), float(table.axes["vsb"][-1]))
    values = table.at(length, abs(gate - source), vds, vsb, width=width)
    return vds / values["ids"]


def phi2_path(point, integrator, conditions, resistor, folder="build/lut"):
    """Return the resistances (Ohm) of the phi2 path of one C1."""
    n, p = lookup.find(point, NMOS, folder), lookup.find(point, PMOS, folder)
    vdd, summing, reference = conditions["vdd"], conditions["vcmi"], conditions["vcm_input"]
    devices = integrator["devices"]

    # Bottom-plate gate at the reference, top-plate switch at the summing node
    gate_n = switch_resistance(n, devices["SN"], vdd, reference, 0.0)
    gate_p = switch_resistance(p, devices["SP"], 0.0, reference, vdd)
    top = switch_resistance(n, devices["ST"], vdd, summing, 0.0)
    width = integrator["resistor_width"] * 1e6
    series = amplifier.rppd(amplifier.rppd_length(integrator["series_resistance"], width), width, resistor)
    gate = 1 / (1 / gate_n + 1 / gate_p)
    return {"gate": gate, "rppd": series, "top": top, "total": gate + series + top}


def capacitors(integrator, capacitor):
    """Return C1 and C2 (F) per side at a capacitor corner."""
    side = varsource.cmim_side(integrator["unit_capacitance"])
    unit = varsource.cmim(side, side, capacitor)
    return integrator["c1_units"] * unit, integrator["c2_units"] * unit


# Amplifier at one bias end

class CurrentPlane:
    """A device's current against vgs and vds, interpolated in log current.

    Below the table's least vds the current falls linearly to zero and goes on
    through it, as a device in deep triode does; below its least vgs the current
    is held.
    """

    def __init__(self, table, length, width, gates, drains=None):
        self.least = float(table.axes["vds"][0])
        floor, top = float(table.axes["vgs"][0]), float(table.axes["vgs"][-1])
        gates = np.asarray(gates, float)
        self.gates = gates[(gates >= floor) & (gates <= top)]
        if drains is None:
            drains = np.linspace(self.least, float(table.axes["vds"][-1]), 66)
        self.drains = np.asarray(drains, float)
        rows = [table.along(length, self.gates, drain, 0.0, width=width)["ids"] for drain in self.drains]
        self.logs = np.log(np.maximum(np.array(rows), 1e-30))

    def __call__(self, vgs, vds):
        scale = 1.0
        if vds < self.least:
            scale, vds = vds / self.least, self.least
        gates, drains = self.gates, self.drains
        column = min(max((vgs - gates[0]) / (gates[1] - gates[0]), 0.0), len(gates) - 1 - 1e-9)
        row = min(max((vds - drains[0]) / (drains[1] - drains[0]), 0.0), len(drains) - 1 - 1e-9)
        left, bottom = int(column), int(row)
        across, up = column - left, row - bottom
        block = self.logs[bottom:bottom + 2, left:left + 2]
        value = ((block[0, 0] * (1 - across) + block[0, 1] * across) * (1 - up)
                 + (block[1, 0] * (1 - across) + block[1, 1] * across) * up)
        return scale * math.exp(value)


@dataclass
class End:
    """The differential half of dynamp at one bias end."""
    tail: float          # A, the operating point's tail
    gm1: float
    gds1: float
    cs: float            # summing node to ground, M1 cgg less cgd plus wiring
    cgd1: float          # summing node to the first-stage output of the other half
    cd: float            # first-stage output to ground
    cgd5: float          # first-stage output to the output
    cout: float          # output to ground, load included
    cm: float            # class-AB mirror node to ground
    first: float         # first-stage output level (V)
    vsg5: float          # quiescent VSG of M5 and M7
    vsg3: float
    gate_cm: float       # gate of the output common-mode pull-down
    vsg_trim: float      # VSG of the trim sources MP1 and MP2
    gm_out: float        # small-signal gm5 plus the class-AB path, for the report
    r_first: float       # first-stage output resistance, for the report
    bank: float          # the sensing refresh bank, output to oc
    cout_common: float   # output to ground for the common mode, bank left out, M5's cgd included
    cs_common: float     # summing node to ground for the common mode
    cgd_common: float    # MCM's cgd, output to oc
    coc: float           # oc to ground, per output
    gm_common: float     # MCM's gm
    gds_common: float    # conductance of one output to ground at a common-mode move


def bias_end(op, amplifier_size, conditions, wiring, capacitor):
    """Collect one end's values from the amplifier's operating point."""
    values = {name: bias.values for name, bias in op.devices.items()}
    m1, m3, m5, m7, m9, m10 = (values[name] for name in ("M1", "M3", "M5", "M7", "M9", "M10"))
    follower, common = values["MF"], values["MCM"]

    # The follower's source follows its gate, which leaves little of its cgs
    follower_gain = follower["gm"] / (follower["gm"] + follower["gmb"] + follower["gds"])
    follower_cap = follower["cgd"] + (follower["cgg"] - follower["cgd"]) * (1 - follower_gain)
    cm_side = varsource.cmim_side(amplifier_size["cm_cap"])
    bank_side = varsource.cmim_side(amplifier_size["refresh_cap"])

    cd = ((m1["cdd"] - m1["cgd"]) + m3["cdd"] + (m5["cgg"] - m5["cgd"]) + m7["cgg"] + follower_cap
          + varsource.cmim(cm_side, cm_side, capacitor))
    # One refresh bank senses in each phase, from the output to oc, which holds still for the differential
    cout = ((m5["cdd"] - m5["cgd"]) + m10["cdd"] + common["cdd"] + values["MP"]["cdd"] + conditions["cload"]
            + varsource.cmim(bank_side, bank_side, capacitor))
    # M10's cgd is taken to ground at both its nodes; it is under 1 fF
    cm = m7["cdd"] + (m9["cgg"] - m9["cgd"] + m9["cdd"] - m9["cdg"]) + m10["cgg"]
    gm_out = m5["gm"] + m10["gm"] * m7["gm"] / (m9["gm"] + m9["gds"] + m7["gds"])

    # Common mode: the bank leads to oc, the first-stage outputs hold still, and the
    # pair's sources follow its gates, which leaves M1's cgd on the summing node
    bank = varsource.cmim(bank_side, bank_side, capacitor)
    cout_common = cout - bank + m5["cgd"] - common["cgd"]
    return End(
        tail=op.branches["tail"], gm1=m1["gm"], gds1=m1["gds"], cs=m1["cgg"] - m1["cgd"] + wiring, cgd1=m1["cgd"],
        cd=cd, cgd5=m5["cgd"], cout=cout, cm=cm, first=op.levels["d"], vsg5=m5["vgs"], vsg3=m3["vgs"],
        gate_cm=common["vgs"], vsg_trim=values["MP"]["vgs"], gm_out=gm_out, r_first=1 / (m1["gds"] + m3["gds"]),
        bank=bank, cout_common=cout_common, cs_common=m1["cgd"] + wiring, cgd_common=common["cgd"],
        coc=common["cgg"] - common["cgd"], gm_common=common["gm"],
        gds_common=m5["gds"] + m10["gds"] + common["gds"] + values["MP"]["gds"],
    )


@dataclass
class Devices:
    """Large-signal currents of the first-stage loads and the output stage at one point."""
    load: CurrentPlane
    output: CurrentPlane
    feed: CurrentPlane
    diode: CurrentPlane
    pull: CurrentPlane
    common: CurrentPlane
    trim: CurrentPlane


def device_planes(point, sizing, amplifier_size, ends, folder="build/lut"):
    n, p = lookup.find(point, NMOS, folder), lookup.find(point, PMOS, folder)
    devices = amplifier_size["devices"]
    vsg5 = [end.vsg5 for end in ends]
    vsg3 = [end.vsg3 for end in ends]
    gate_cm = [end.gate_cm for end in ends]
    output_gates = np.arange(min(vsg5) - 0.9, max(vsg5) + 0.9, 0.004)
    mirror_gates = np.arange(0.3, 1.5, 0.004)
    w5, l5, _ = devices["M5"]
    w7, l7, _ = devices["M7"]
    w9, l9, _ = devices["M9"]
    w10, l10, _ = devices["M10"]
    wcm, lcm, _ = devices["MCM"]
    wp, lp, _ = devices["MP"]
    vsg_trim = [end.vsg_trim for end in ends]
    return Devices(
        load=CurrentPlane(p, sizing["load"]["length"], sizing["load"]["width"],
                          np.arange(min(vsg3) - 0.05, max(vsg3) + 0.05, 0.002)),
        output=CurrentPlane(p, l5, w5, output_gates),
        feed=CurrentPlane(p, l7, w7, output_gates),
        diode=CurrentPlane(n, l9, w9, mirror_gates, mirror_gates),
        pull=CurrentPlane(n, l10, w10, mirror_gates),
        common=CurrentPlane(n, lcm, wcm, np.arange(min(gate_cm) - 0.01, max(gate_cm) + 0.011, 0.01)),
        trim=CurrentPlane(p, lp, wp, np.arange(min(vsg_trim) - 0.01, max(vsg_trim) + 0.011, 0.01)),
    )


# Circuits

def stamp(matrix, a, b, sign, value):
    """Stamp a capacitor between node a and sign times node b (b None for ground)."""
    matrix[a, a] += value
    if b is not None:
        matrix[b, b] += value
        matrix[a, b] -= sign * value
        matrix[b, a] -= sign * value


@dataclass
class Transistors:
    """The integrator with dynamp from the tables, as a differential and a common-mode half.

    The differential nodes are halves, (p - n)/2, except the two class-AB mirror
    nodes, which are kept whole. The summing node s drives M2; M1's cgd ties it to
    the first-stage output of the other half, which is minus this half's. The
    common-mode nodes are the average of the two halves, taken from their quiescent
    levels, except oc, which is the gate level of MCM1 and MCM2. The first-stage
    outputs' common mode follows the operating points between the two bias ends.
    """
    resistance: float
    c1: float
    c2: float
    ends: tuple            # (high, low)
    devices: Devices
    vdd: float
    vcmo: float
    nodes: tuple = ("bottom", "sum", "first", "mirror_p", "mirror_n", "out", "bottom_cm", "sum_cm", "out_cm", "oc")

    def __post_init__(self):
        high, low = self.ends
        self.matrices = [self._matrix(end) for end in (low, high)]

    def _matrix(self, end):
        b, s, d, mp, mn, o, bottom, summing, out, oc = range(10)
        matrix = np.zeros((10, 10))
        stamp(matrix, b, s, 1, self.c1)
        stamp(matrix, s, None, 1, end.cs)
        stamp(matrix, s, d, -1, end.cgd1)
        stamp(matrix, s, o, 1, self.c2)
        stamp(matrix, d, None, 1, end.cd)
        stamp(matrix, d, o, 1, end.cgd5)
        stamp(matrix, mp, None, 1, end.cm)
        stamp(matrix, mn, None, 1, end.cm)
        stamp(matrix, o, None, 1, end.cout)

        # Common mode
        stamp(matrix, bottom, summing, 1, self.c1)
        stamp(matrix, summing, None, 1, end.cs_common)
        stamp(matrix, summing, out, 1, self.c2)
        stamp(matrix, out, None, 1, end.cout_common)
        stamp(matrix, out, oc, 1, end.bank + end.cgd_common)
        stamp(matrix, oc, None, 1, end.coc)
        return matrix

    def weight(self, tail):
        high, low = self.ends
        weight = (tail - low.tail) / (high.tail - low.tail)
        if not -EXTRAPOLATE <= weight <= 1 + EXTRAPOLATE:
            raise SettlingError(f"a tail of {tail * 1e6:.2f} uA is too far outside the operating points' "
                                f"{low.tail * 1e6:.2f} to {high.tail * 1e6:.2f} uA to interpolate")
        return weight

    def blend(self, name, weight):
        high, low = self.ends
        return getattr(low, name) + weight * (getattr(high, name) - getattr(low, name))

    def pair(self, sum_level, tail, weight):
        """Return the current that the pair steers into the first-stage output."""
        gm1 = self.blend("gm1", weight)
        return tail / 2 * math.tanh(2 * gm1 * sum_level / tail)

    def sides(self, state, weight):
        """Return the currents into the first stage, both mirror nodes and both outputs."""
        sum_level, first, mirror_p, mirror_n, out, common, gate = (state[index] for index in (1, 2, 3, 4, 5, 8, 9))
        devices, vdd, vcmo = self.devices, self.vdd, self.vcmo
        vsg5, vsg3 = self.blend("vsg5", weight), self.blend("vsg3", weight)
        load_drop = vdd - self.blend("first", weight)
        vsg_trim = self.blend("vsg_trim", weight)

        # First stage, the loads of both halves from the tables
        loads = (devices.load(vsg3, load_drop - first) - devices.load(vsg3, load_drop + first)) / 2

        # Class-AB mirrors, M7 on the other half's first-stage output
        into_mirror_p = devices.feed(vsg5 + first, vdd - mirror_p) - devices.diode(mirror_p, mirror_p)
        into_mirror_n = devices.feed(vsg5 - first, vdd - mirror_n) - devices.diode(mirror_n, mirror_n)

        # Output stage of both halves, MCM on oc
        level_p, level_n = vcmo + common + out, vcmo + common - out
        into_p = (devices.output(vsg5 - first, vdd - level_p) + devices.trim(vsg_trim, vdd - level_p)
                  - devices.pull(mirror_p, level_p) - devices.common(gate, level_p))
        into_n = (devices.output(vsg5 + first, vdd - level_n) + devices.trim(vsg_trim, vdd - level_n)
                  - devices.pull(mirror_n, level_n) - devices.common(gate, level_n))
        return loads, into_mirror_p, into_mirror_n, into_p, into_n

    def currents(self, state, tail, weight):
        loads, into_mirror_p, into_mirror_n, into_p, into_n = self.sides(state, weight)
        first = state[2]
        into_first = self.pair(state[1], tail, weight) + loads - self.blend("gds1", weight) * first
        return np.array([-state[0] / self.resistance, 0.0, into_first, into_mirror_p, into_mirror_n,
                         (into_p - into_n) / 2, -state[6] / self.resistance, 0.0, (into_p + into_n) / 2, 0.0])

    def matrix(self, weight):
        low, high = self.matrices
        return low + weight * (high - low)

    def output(self, states):
        return states[5]

    def common(self, states):
        return states[8]

    def mirror(self, first, sign, weight):
        devices, vdd = self.devices, self.vdd
        vsg5 = self.blend("vsg5", weight)
        return brentq(lambda level: devices.feed(vsg5 + sign * first, vdd - level) - devices.diode(level, level),
                      0.2, 1.6, xtol=1e-12)

    def gate(self, state, weight):
        """Return the level of oc at which MCM1 and MCM2 hold the outputs' common mode."""
        def excess(level):
            trial = state.copy()
            trial[9] = level
            _, _, _, into_p, into_n = self.sides(trial, weight)
            return into_p + into_n
        quiescent = self.blend("gate_cm", weight)
        try:
            return brentq(excess, quiescent - 0.3, quiescent + 0.3, xtol=1e-12)
        except ValueError:
            raise SettlingError(f"no level of oc within 0.3 V of {quiescent:.3f} V holds the outputs' common mode "
                                f"with the differential half at {state[5]:+.3f} V") from None

    def held(self, out, tail):
        """Return the state that holds the output at a level in the sampling phase, C1 off."""
        weight = self.weight(tail)
        vsg5 = self.blend("vsg5", weight)
        state = np.zeros(10)
        state[5] = out
        state[9] = self.blend("gate_cm", weight)

        # Alternate the first-stage output and oc, which barely depend on each other
        for _ in range(4):
            def excess(first):
                trial = state.copy()
                trial[2:5] = first, self.mirror(first, 1, weight), self.mirror(first, -1, weight)
                return self.currents(trial, tail, weight)[5]
            limit = 0.5 * min(vsg5, self.vdd - self.blend("first", weight))
            first = brentq(excess, -limit, limit, xtol=1e-12)
            state[2:5] = first, self.mirror(first, 1, weight), self.mirror(first, -1, weight)
            state[9] = self.gate(state, weight)

        # The summing node that makes the pair carry the first stage's own current
        needed = -self.currents(state, tail, weight)[2]
        gm1 = self.blend("gm1", weight)
        share = 2 * needed / tail
        if not abs(share) < 1:
            raise SettlingError(f"the pair cannot hold the output at {out:+.3f} V in the sampling phase")
        state[1] = tail / (2 * gm1) * math.atanh(share)
        return state


def common_mode_loop(circuit, end):
    """Return the output common-mode loop's time constant (s), gain and capacitance at one bias end.

    oc follows a common-mode move of the outputs by the division of the bank and
    MCM's cgd against oc's own capacitance. C2 reaches the reference through
    C1, in series. The conductance is the model's own current at the quiescent
    state, taken across a move of 1 mV.
    """
    high, low = circuit.ends
    values = low if end == "low" else high
    weight = 0.0 if end == "low" else 1.0
    sense = values.bank + values.cgd_common
    division = sense / (sense + values.coc)
    feedback = circuit.c2 * (circuit.c1 + values.cs_common) / (circuit.c1 + circuit.c2 + values.cs_common)
    capacitance = values.cout_common + feedback + sense * (1 - division)

    # Conductance of a common-mode move about the quiescent state
    tail = values.tail
    state = circuit.held(0.0, tail)
    moved = state.copy()
    moved[8] += 1e-3
    moved[9] += division * 1e-3
    conductance = -(circuit.currents(moved, tail, weight)[8] - circuit.currents(state, tail, weight)[8]) / 1e-3
    if not conductance > 0:
        raise SettlingError(f"the output common-mode loop has no restoring conductance at the {end} bias "
                            f"({conductance * 1e6:.3g} uS), so the common mode is undecided")
    return capacitance / conductance, conductance, capacitance


@dataclass
class Ideal:
    """The switched network around an ideal amplifier, a VCVS from the summing node to the output."""
    resistance: float
    c1: float
    c2: float
    cs: float
    gain: float = IDEAL_GAIN
    nodes: tuple = ("bottom", "sum")

    def __post_init__(self):
        matrix = np.zeros((2, 2))
        stamp(matrix, 0, 1, 1, self.c1)
        stamp(matrix, 1, None, 1, self.cs + self.c2 * (1 + self.gain))
        self.fixed = matrix

    def weight(self, tail):
        return 0.0

    def currents(self, state, tail, weight):
        return np.array([-state[0] / self.resistance, 0.0])

    def matrix(self, weight):
        return self.fixed

    def output(self, states):
        return -self.gain * states[1]

    def common(self, states):
        return np.zeros(states.shape[1])

    def held(self, out, tail):
        return np.array([0.0, -out / self.gain])


# Transient

@dataclass
class Run:
    time: np.ndarray       # s from the start of the amplifying phase
    output: np.ndarray     # V, differential half of the outputs
    common: np.ndarray     # V, common mode of the outputs from its level at the start
    states: np.ndarray
    steering: np.ndarray   # share of the tail that the pair steers
    settle: float = 0.0    # s, the slower output
    differential: float = 0.0   # s, the differential half alone
    slewing: float = 0.0   # s
    final: float = 0.0
    common_peak: float = 0.0    # V, the common mode's largest move from its settled level


def simulate(circuit, trajectory, start=-STEP / 2, step=STEP, stop=STRETCH, delay=SWITCH_DELAY):
    """Run the amplifying phase of the settle bench's step; time 0 is the start of the phase."""
    state = circuit.held(start, trajectory(0.0))

    # Put step C2/C1 on C1 against the reference, as the settle bench's input does
    state[0] = state[1] + step * circuit.c2 / circuit.c1

    def right(time, values):
        tail = trajectory(time)
        weight = circuit.weight(tail)
        return np.linalg.solve(circuit.matrix(weight), circuit.currents(values, tail, weight))

    grid = np.arange(delay, stop + SAMPLE / 2, SAMPLE)
    solution = solve_ivp(right, (delay, grid[-1]), state, method="LSODA", t_eval=grid, max_step=MAX_STEP,
                         rtol=RTOL, atol=ATOL)
    if not solution.success:
        raise SettlingError(f"the amplifying phase could not be integrated: {solution.message}")
    time, states = solution.t, solution.y
    if delay > 0:
        time, states = np.concatenate([[0.0], time]), np.column_stack([state, states])
    output, common = circuit.output(states), circuit.common(states)
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(common))):
        raise SettlingError("the model's output is not finite")
    common = common - common[0]

    steering = np.zeros_like(time)
    if isinstance(circuit, Transistors):
        for index, moment in enumerate(time):
            tail = trajectory(moment)
            steering[index] = abs(circuit.pair(states[1, index], tail, circuit.weight(tail))) / (tail / 2)
    run = Run(time, output, common, states, steering)
    run.final = float(output[-1])
    run.common_peak = float(np.max(np.abs(common - common[-1])))

    # Each output is the differential half plus or minus, and the common mode
    try:
        run.differential = waveform.settling_time(time, output, 0.0, time[-1], BAND)
        run.settle = max(waveform.settling_time(time, common + output, 0.0, time[-1], BAND),
                         waveform.settling_time(time, common - output, 0.0, time[-1], BAND))
    except waveform.WaveformError as error:
        raise SettlingError(f"the output does not settle: {error}") from None
    slewing = np.flatnonzero(steering >= SLEWING)
    run.slewing = float(time[slewing[-1]]) if slewing.size else 0.0
    return run


# Corners

@dataclass
class Corner:
    point: str
    conditions: predictions.Conditions
    path: dict
    c1: float
    c2: float
    ends: tuple
    run: Run
    ideal: Run
    loop: tuple = ()       # common_mode_loop at the low bias: time constant, conductance, capacitance

    @property
    def resistance(self):
        return self.path["total"]


def build(point, sizing, design, folder="build/lut", store="build/predict/schematic"):
    """Return the circuit and its ideal twin at one table point, with the trajectory and the parts."""
    conditions = design["conditions"]
    passives = varsource.CORNERS.get(point, "typ")
    integrator, amplifier_size = sizing["integrator"], sizing["amplifier"]
    trajectory = read_trajectory(point, sizing["varsource"], conditions["clock_period"], store)
    path = phi2_path(point, integrator, conditions, passives, folder)
    c1, c2 = capacitors(integrator, passives)
    wiring = design["first_stage"]["summing_node_wiring"]
    ends = tuple(bias_end(amplifier.operating_point(sizing, amplifier_size, conditions, point, end, folder),
                          amplifier_size, conditions, wiring, passives) for end in ("high", "low"))
    devices = device_planes(point, sizing, amplifier_size, ends, folder)
    circuit = Transistors(path["total"], c1, c2, ends, devices, conditions["vdd"], conditions["vcmo"])
    ideal = Ideal(path["total"], c1, c2, ends[1].cs)
    return circuit, ideal, trajectory, path


def predict_point(point, sizing, design, folder="build/lut", store="build/predict/schematic"):
    circuit, ideal, trajectory, path = build(point, sizing, design, folder, store)
    key = amplifier.point_conditions(point, design["conditions"]["vdd"])
    return Corner(point, key, path, circuit.c1, circuit.c2, circuit.ends,
                  simulate(circuit, trajectory), simulate(ideal, trajectory), common_mode_loop(circuit, "low"))


def average_supply(high, low, trajectory, period):
    """Return the supply current (A) averaged over a period from both ends' branch currents."""
    share = trajectory.share_high(period)
    return share * sum(high.branches.values()) + (1 - share) * sum(low.branches.values()), share


def format_corners(corners):
    lines = [f"{'point':8s} {'R Ohm':>7s} {'R C1 ns':>7s} {'steer %':>7s} {'slew ns':>7s} {'settle ns':>9s} "
             f"{'diff ns':>7s} {'CM ns':>6s} {'CM peak mV':>10s} {'tau CM ns':>9s} {'ideal ns':>8s} "
             f"{'ln(1000) R C1':>13s} {'final V':>8s}"]
    for corner in corners:
        rc1 = corner.resistance * corner.c1
        run = corner.run
        lines.append(f"{corner.point:8s} {corner.resistance:7.1f} {rc1 * 1e9:7.3f} "
                     f"{100 * run.steering.max():7.1f} {run.slewing * 1e9:7.2f} "
                     f"{run.settle * 1e9:9.2f} {run.differential * 1e9:7.2f} "
                     f"{(run.settle - run.differential) * 1e9:6.2f} {run.common_peak * 1e3:10.2f} "
                     f"{corner.loop[0] * 1e9:9.3f} {corner.ideal.settle * 1e9:8.2f} "
                     f"{math.log(1000) * rc1 * 1e9:13.2f} {run.final:8.5f}")
    lines += ["", "settle ns: from the start of the amplifying phase until the slower output stays within "
              f"{BAND * 1e3:g} mV of its value at {STRETCH * 1e9:g} ns; the phi2 switches close at "
              f"{SWITCH_DELAY * 1e9:g} ns. diff ns: the same for the differential half alone, and CM ns the "
              "common mode's share of settle ns. CM peak mV: the common mode's largest move from its settled level. "
              "tau CM ns: the output common-mode loop's time constant at the low bias. slew ns: the last time the "
              f"pair steers {100 * SLEWING:g} % of its tail or more, and steer % the largest share it steers. "
              "ideal ns: the same network around an ideal amplifier. final V: the settled differential half, which "
              "starts at -0.5 V.", ""]

    lines.append("output common-mode loop per output at the low bias (capacitances in fF, conductances in uS)")
    lines.append(f"{'point':8s} {'bank':>6s} {'oc':>6s} {'division':>8s} {'C out':>7s} {'C2 path':>7s} "
                 f"{'C total':>7s} {'gm MCM':>7s} {'gds':>6s} {'G':>7s} {'tau ns':>7s}")
    for corner in corners:
        low = corner.ends[1]
        sense = low.bank + low.cgd_common
        division = sense / (sense + low.coc)
        feedback = corner.c2 * (corner.c1 + low.cs_common) / (corner.c1 + corner.c2 + low.cs_common)
        tau, conductance, capacitance = corner.loop
        lines.append(f"{corner.point:8s} {sense * 1e15:6.1f} {low.coc * 1e15:6.1f} {division:8.3f} "
                     f"{low.cout_common * 1e15:7.1f} {feedback * 1e15:7.1f} {capacitance * 1e15:7.1f} "
                     f"{low.gm_common * 1e6:7.1f} {low.gds_common * 1e6:6.2f} {conductance * 1e6:7.1f} "
                     f"{tau * 1e9:7.3f}")
    lines += ["", "bank: the sensing bank and MCM's cgd, output to oc. C total: C out, the C2 path and the bank "
              "in series with oc. G: the model's restoring current per volt of common mode, with oc following by "
              "the division.", ""]

    lines.append("components per side (R parts in Ohm, capacitances in fF, gm in uS; high bias / low bias)")
    lines.append(f"{'point':8s} {'gate':>6s} {'rppd':>6s} {'top':>6s} {'C1':>7s} {'C2':>6s} {'Cs':>11s} "
                 f"{'cgd1':>9s} {'C first':>11s} {'C out':>11s} {'gm1':>11s} {'gm out':>9s} {'R first kOhm':>13s}")
    for corner in corners:
        high, low = corner.ends

        def pair(name, scale=1e15, digits=1):
            return f"{getattr(high, name) * scale:.{digits}f}/{getattr(low, name) * scale:.{digits}f}"
        lines.append(f"{corner.point:8s} {corner.path['gate']:6.1f} {corner.path['rppd']:6.1f} "
                     f"{corner.path['top']:6.1f} {corner.c1 * 1e15:7.1f} {corner.c2 * 1e15:6.1f} "
                     f"{pair('cs'):>11s} {pair('cgd1'):>9s} {pair('cd'):>11s} {pair('cout', digits=0):>11s} "
                     f"{pair('gm1', 1e6, 0):>11s} {pair('gm_out', 1e6, 0):>9s} {pair('r_first', 1e-3, 0):>13s}")
    return "\n".join(lines)


def write_corners(corners, store="build/predict"):
    written = []
    for corner in corners:
        values = {"settle_ns": corner.run.settle * 1e9, "differential_ns": corner.run.differential * 1e9,
                  "ideal_ns": corner.ideal.settle * 1e9, "rc1_ns": corner.resistance * corner.c1 * 1e9,
                  "slew_ns": corner.run.slewing * 1e9, "common_tau_ns": corner.loop[0] * 1e9,
                  "common_peak_mv": corner.run.common_peak * 1e3}
        written.append(predictions.write("schematic", corner.conditions, "settle", values, folder=store))
    return written


def main(argv=None):
    from . import sizing as sizing_file
    from .design import DesignError

    parser = argparse.ArgumentParser(prog="embsizer predict settle",
                                     description="Predict the settling time of the amplifying phase at the three "
                                                 "corners.")
    parser.add_argument("--design", default="design/integrator.toml")
    parser.add_argument("--sizing", default="design/integrator.sizing.toml")
    parser.add_argument("--folder", default="build/lut")
    parser.add_argument("--store", default="build/predict")
    parser.add_argument("--points", nargs="+", default=list(SPEC_POINTS), choices=list(SPEC_POINTS))
    arguments = parser.parse_args(argv)
    print(f"predict: settling of the amplifying phase from {arguments.sizing} at {', '.join(arguments.points)}")
    try:
        design = varsource.load_design(arguments.design)
        sizing = sizing_file.load_sizing(arguments.sizing)
        corners = []
        for point in arguments.points:
            print(f"predict: {point}")
            corners.append(predict_point(point, sizing, design, arguments.folder,
                                         str(Path(arguments.store) / "schematic")))
        print(format_corners(corners))
        for path in write_corners(corners, arguments.store):
            print(f"predict: wrote [settle] of {path}")
    except (SettlingError, amplifier.AmplifierError, DesignError, predictions.PredictionError, lookup.TableError,
            varsource.SourceError, sizing_file.SizingError) as error:
        print(f"predict: error: {error}", file=sys.stderr)
        return 1
    return 0

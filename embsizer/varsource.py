# Variable current source

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar

from . import design as design_file
from . import lookup
from .layout.kit import KitError, kit_root
from .tables import POINTS

NMOS = "sg13_hv_nmos"
NOMINAL = "tt_27"
FINGER_GRID = 0.01   # um
CAP_GRID = 0.01      # um

# Passives of the specification's corners; the other table points take typical passives
CORNERS = {"tt_27": "typ", "ss_85": "wcs", "ff_m40": "bcs"}

# Integration of the gate node
VOLTAGE_STEPS = 240
TIME_STEP = 0.1e-9   # s, output grid of a period
PERIODS = 4          # from the high DC state to the periodic state
SETTLED = 1e-4       # largest change of I13 between the last two periods, as a share of the high current

# Fields of the design file's [varsource] section
FIELDS = {"varsource": {
    "iref": "A", "length": "m", "diode_gm_id": "S/A", "diode_units": "", "switched_units": "", "fingers": "",
    "dummies": "", "tail_tolerance": "", "c_cs": "F", "close_delay": "s", "open_lead": "s", "phics_gap": "s", "clock_edge": "s",
    "return_tolerance": "", "switch_width": "m", "switch_length": "m",
}}
COUNTS = ("diode_units", "switched_units", "fingers", "dummies")


class SourceError(ValueError):
    pass


def load_design(path):
    """Read the design file with its [varsource] section."""
    design = design_file.load(path)
    design_file.read_fields(path, "design file", FIELDS, COUNTS, (), design_file.DesignError)
    return design


# Kit capacitance of cap_cmim

def _product(text):
    value = 1.0
    for part in text.split("*"):
        value *= float(part)
    return value


def cmim_constants(passives="typ", kit="ihp-sg13g2"):
    """Return the area (F/um2) and perimeter (F/um) capacitance of cap_cmim from the kit's model files."""
    try:
        models = kit_root(kit) / "libs.tech/ngspice/models"
    except KitError as error:
        raise SourceError(str(error)) from None
    corner, model = models / "cornerCAP.lib", models / "capacitors_mod.lib"
    for path in (corner, model):
        if not path.is_file():
            raise SourceError(f"the kit's capacitor model {path} is missing")
    section = re.search(rf"^\.LIB\s+cap_{passives}\s*$(.*?)^\.ENDL", corner.read_text(), re.M | re.S | re.I)
    if section is None:
        raise SourceError(f"{corner} has no section cap_{passives}")
    area = re.search(r"\.param\s+cap_carea\s*=\s*([\d.eE*+-]+)", section.group(1))
    core = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", model.read_text(), re.I)
    if area is None or core is None:
        raise SourceError(f"the cap_cmim parameters of cap_{passives} cannot be read from {corner} and {model}")
    perimeter = re.search(r"CJSW\s*=\s*([\d.eE+-]+)", core.group(1), re.I)
    if perimeter is None:
        raise SourceError(f"{model}: cmim_core has no CJSW")
    return _product(area.group(1)), float(perimeter.group(1))


def cmim(width, length, passives="typ"):
    """Return the capacitance (F) of a cap_cmim of width and length in um."""
    area, perimeter = cmim_constants(passives)
    return area * width * length + perimeter * 2 * (width + length)


def cmim_side(capacitance):
    """Return the side (um) of a square cap_cmim of a typical capacitance, on the drawing grid."""
    area, perimeter = cmim_constants("typ")
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    return round(round(side / CAP_GRID) * CAP_GRID, 3)


# Sizing

def diode_bias(table, length, current, width):
    """Return the table's values for a diode-connected device carrying a current."""
    vgs = 0.8
    for _ in range(12):
        point = table.bias(current, width, length, vgs, 0.0)
        if abs(point["vgs"] - vgs) < 1e-7:
            break
        vgs = point["vgs"]
    return table.bias(current, width, length, vgs, 0.0)


def unit_width(table, source):
    """Return the unit width (um) that puts the diode at its gm/ID, rounded to whole fingers."""
    length = source["length"] * 1e6
    current = source["iref"] / source["diode_units"]
    vds = 0.8
    try:
        for _ in range(12):
            result = table.size(source["diode_gm_id"], current, length, vds, 0.0)
            if abs(result["vgs"] - vds) < 1e-7:
                break
            vds = result["vgs"]
    except lookup.TableError as error:
        raise SourceError(f"M14 at gm/ID = {source['diode_gm_id']:g} is out of reach: {error}") from None
    fingers = int(source["fingers"])
    finger = round(result["width"] / fingers / FINGER_GRID) * FINGER_GRID
    if finger < 0.3:
        raise SourceError(f"a finger of {finger:.2f} um is under the 0.3 um that the PCells draw")
    return round(finger * fingers, 4)


def gate_levels(table, size, iref):
    """Return the gate voltage with phics open (M14 alone) and closed (M14 and M15)."""
    length, width = size["length"], size["width"]
    high = diode_bias(table, length, iref, width * size["diode_units"])["vgs"]
    low = diode_bias(table, length, iref, width * (size["diode_units"] + size["switched_units"]))["vgs"]
    return high, low


def tail_current(table, size, vgs, level, units=None):
    units = size["tail_units"] if units is None else units
    return table.at(size["length"], vgs, level, 0.0, width=size["width"] * units)["ids"]


def size_source(design, tail_levels, folder="build/lut"):
    """Size M13 to M15 and C_CS at tt; return the sizing section and its failures."""
    source, stage = design["varsource"], design["first_stage"]
    table = lookup.find(NOMINAL, NMOS, folder)
    size = {
        "length": source["length"] * 1e6, "width": unit_width(table, source), "fingers": int(source["fingers"]),
        "diode_units": int(source["diode_units"]), "switched_units": int(source["switched_units"]),
        "dummies": int(source["dummies"]), "iref": source["iref"],
        "switch_width": round(source["switch_width"] * 1e6, 4), "switch_length": round(source["switch_length"] * 1e6, 4),
        "cap_side": cmim_side(source["c_cs"]), "close_delay": source["close_delay"],
        "open_lead": source["open_lead"], "phics_gap": source["phics_gap"], "clock_edge": source["clock_edge"],
    }

    # Take the even number of M13 units that brings the high tail nearest its target
    high, low = gate_levels(table, size, source["iref"])
    level = tail_levels[NOMINAL]
    per_unit = tail_current(table, size, high, level, units=1)
    size["tail_units"] = max(2, 2 * round(stage["tail_high"] / per_unit / 2))

    # A static twin holds phics open, so its M13 count is its own and it has no low tail to check
    static = source.get("static_units")
    if static is not None:
        if isinstance(static, bool) or not isinstance(static, int) or static < 2 or static % 2:
            raise SourceError(f"varsource.static_units must be an even whole number of at least 2, not {static!r}")
        size["tail_units"] = static
    figures = {"high": tail_current(table, size, high, level), "low": tail_current(table, size, low, level),
               "vgs_high": high, "vgs_low": low, "level": level}

    ends = ("high",) if static is not None else ("high", "low")
    return size, figures, check_tails(figures, stage, source["tail_tolerance"], ends)


def check_tails(figures, stage, tolerance, ends=("high", "low")):
    """Return the failures of the high and low tail at tt against the first stage's targets."""
    failures = []
    for end, target in (("high", stage["tail_high"]), ("low", stage["tail_low"])):
        error = figures[end] / target - 1
        figures[f"{end}_error"] = error
        if end in ends and not abs(error) <= tolerance:
            failures.append(f"the {end} tail at {NOMINAL} is {figures[end] * 1e6:.1f} uA, {100 * error:+.1f} % off "
                            f"{target * 1e6:.0f} uA, beyond {100 * tolerance:g} %")
    return failures


# Prediction

class Plane:
    """Bilinear interpolation on a regular grid, clamped at its edges."""

    def __init__(self, x, y, values):
        self.x, self.y, self.values = np.asarray(x, float), np.asarray(y, float), np.asarray(values, float)

    def __call__(self, x, y):
        column = np.clip((x - self.x[0]) / (self.x[1] - self.x[0]), 0, len(self.x) - 1 - 1e-12)
        row = np.clip((y - self.y[0]) / (self.y[1] - self.y[0]), 0, len(self.y) - 1 - 1e-12)
        left, bottom = int(column), int(row)
        across, up = column - left, row - bottom
        block = self.values[bottom:bottom + 2, left:left + 2]
        return float((block[0, 0] * (1 - across) + block[0, 1] * across) * (1 - up)
                     + (block[1, 0] * (1 - across) + block[1, 1] * across) * up)


@dataclass
class Clock:
    """phics and phics_b with linear edges; phics_b leads the closing edge and lags the opening one.

    The closed interval may wrap through the start of the period.
    """
    period: float
    close_delay: float
    open_lead: float
    gap: float
    edge: float
    vdd: float

    def __post_init__(self):
        centres = sorted(self.centres)
        inside = centres[0] - self.edge / 2 > 0 and centres[-1] + self.edge / 2 < self.period
        apart = all(later - earlier > self.edge for earlier, later in zip(centres, centres[1:]))
        if not (inside and apart):
            raise SourceError(f"phics edges at {self.close_delay * 1e9:g} ns and "
                              f"{(self.period - self.open_lead) * 1e9:g} ns, with phics_b {self.gap * 1e9:g} ns "
                              f"outside them and edges of {self.edge * 1e9:g} ns, do not fit apart inside a period "
                              f"of {self.period * 1e9:g} ns")

    @property
    def centres(self):
        opening = self.period - self.open_lead
        return (self.close_delay - self.gap, self.close_delay, opening, opening + self.gap)

    @property
    def breaks(self):
        """Edge starts and ends inside one period, in time order."""
        return sorted(centre + side * self.edge / 2 for centre in self.centres for side in (-1, 1))

    def _wave(self, time, rise, fall):
        since = np.mod(time - rise + self.edge / 2, self.period)
        high = np.mod(fall - rise, self.period)
        if since < self.edge:
            return self.vdd * since / self.edge, self.vdd / self.edge
        if since < high:
            return self.vdd, 0.0
        if since < high + self.edge:
            return self.vdd * (high + self.edge - since) / self.edge, -self.vdd / self.edge
        return 0.0, 0.0

    def phics(self, time):
        """Return phics and its slope."""
        return self._wave(time, self.close_delay, self.period - self.open_lead)

    def phics_b(self, time):
        """Return phics_b and its slope."""
        value, slope = self._wave(time, self.close_delay - self.gap, self.period - self.open_lead + self.gap)
        return self.vdd - value, -slope


@dataclass
class Node:
    """The common gate node (iref) and the M15 gate (g15) at one table point."""
    point: str
    voltages: np.ndarray       # grid of the common gate
    diode: np.ndarray          # current of the M14 units
    diode_cap: np.ndarray      # C_CS, M13 and the M14 units as diodes
    tail: np.ndarray           # I13
    tail_coupling: np.ndarray  # cdg of M13, whose displacement current the tail carries too
    switched: Plane            # current of the M15 units against (g15, iref)
    switched_gate: Plane       # cgg of the M15 units
    switched_back: Plane       # cgd of the M15 units
    switched_drain: Plane      # cdd of the M15 units
    switched_coupling: Plane   # cdg of the M15 units
    gate_switch: Plane         # current of the phics switch against (vgs, vds)
    gate_switch_coupling: np.ndarray  # cdg of the phics switch at a small vds, against vgs
    hold: Plane                # current of the phics_b switch against (vgs, vds)
    hold_coupling: np.ndarray  # cdg of the phics_b switch at a small vds, against vgs
    switch_gates: np.ndarray   # vgs grid of both switches
    switch_drain: float        # drain capacitance of one switch, off
    conductance: np.ndarray    # small-signal conductance of one mirror unit as a diode
    diode_units: int
    switched_units: int
    iref: float
    level: float
    c_cs: float

    def interpolate(self, values, voltage):
        return float(np.interp(voltage, self.voltages, values))


def switch_plane(table, length, width, gates, drains, source):
    """Tabulate a switch's current against vgs and vds, going linearly to zero below the table's least vds."""
    least = float(table.axes["vds"][0])
    rows = []
    for drain in drains:
        current = table.along(length, gates, max(drain, least), source, width=width)["ids"]
        rows.append(current * min(drain / least, 1.0))
    return Plane(gates, drains, np.array(rows))


def tabulate(table, size, level, c_cs, iref):
    """Tabulate the currents and capacitances of the cell at one point."""
    length, width = size["length"], size["width"]
    diode_units, switched_units = size["diode_units"], size["switched_units"]
    high, low = gate_levels(table, size, iref)
    floor = float(table.axes["vgs"][0])
    voltages = np.linspace(max(floor, low - 0.25), high + 0.25, VOLTAGE_STEPS)

    # Mirror devices on the common gate
    diode, diode_cap, conductance = [], [], []
    for voltage in voltages:
        unit = table.at(length, voltage, voltage, 0.0, width=width)
        diode.append(unit["ids"])
        diode_cap.append(unit["cgg"] - unit["cgd"] + unit["cdd"] - unit["cdg"])
        conductance.append(unit["gm"] + unit["gds"])
    tail = table.along(length, voltages, level, 0.0, width=width * size["tail_units"])

    # M15 against its gate and its drain, which sits on the common gate
    gates = np.linspace(floor, high + 0.25, 160)
    drains = np.linspace(voltages[0], voltages[-1], 48)
    planes = {name: [] for name in ("ids", "cgg", "cgd", "cdd", "cdg")}
    for drain in drains:
        values = table.along(length, gates, drain, 0.0, width=width * switched_units)
        for name in planes:
            planes[name].append(values[name])

    # Switches on the M15 gate, the phics one with its source near the common gate
    switch_length, switch_width = size["switch_length"], size["switch_width"]
    switch_gates = np.linspace(floor, float(table.axes["vgs"][-1]), 130)
    switch_drains = np.linspace(0.0, 1.2, 49)
    least = float(table.axes["vds"][0])
    gate_switch = table.along(switch_length, switch_gates, least, low, width=switch_width)
    hold = table.along(switch_length, switch_gates, least, 0.0, width=switch_width)
    off = table.at(switch_length, floor, high, 0.0, width=switch_width)

    return Node(
        point=table.point, voltages=voltages, diode=diode_units * np.array(diode),
        diode_cap=c_cs + tail["cgg"] + diode_units * np.array(diode_cap), tail=tail["ids"],
        tail_coupling=tail["cdg"],
        switched=Plane(gates, drains, planes["ids"]), switched_gate=Plane(gates, drains, planes["cgg"]),
        switched_back=Plane(gates, drains, planes["cgd"]), switched_drain=Plane(gates, drains, planes["cdd"]),
        switched_coupling=Plane(gates, drains, planes["cdg"]),
        gate_switch=switch_plane(table, switch_length, switch_width, switch_gates, switch_drains, low),
        gate_switch_coupling=gate_switch["cdg"],
        hold=switch_plane(table, switch_length, switch_width, switch_gates, switch_drains, 0.0),
        hold_coupling=hold["cdg"], switch_gates=switch_gates, switch_drain=off["cdd"],
        conductance=np.array(conductance), diode_units=diode_units, switched_units=switched_units, iref=iref,
        level=level, c_cs=c_cs,
    )


def switch_current(plane, gate, high, low):
    """Return the current from the higher to the lower terminal of a switch, with its sign."""
    if high < low:
        return -switch_current(plane, gate, low, high)
    return plane(gate - low, high - low)


def rates(node, clock, time, common, gate):
    """Return the slopes of the common gate and of the M15 gate at one time."""
    phics, phics_slope = clock.phics(time)
    phics_b, phics_b_slope = clock.phics_b(time)
    drain = min(max(common, node.voltages[0]), node.voltages[-1])

    # Conduction currents
    through = switch_current(node.gate_switch, phics, common, gate)
    hold = switch_current(node.hold, phics_b, gate, 0.0)
    switched = node.switched(max(gate, 0.0), drain)
    on_common = node.iref - node.interpolate(node.diode, common) - switched - through
    on_gate = through - hold

    # Charge that the switch gates push into both nodes as their clocks move
    low = min(common, gate)
    push = np.interp(phics - low, node.switch_gates, node.gate_switch_coupling) * phics_slope
    on_common += push
    on_gate += push + np.interp(phics_b - min(gate, 0.0), node.switch_gates, node.hold_coupling) * phics_b_slope

    # Solve the two nodes together, coupled by the M15 capacitances
    common_cap = (node.interpolate(node.diode_cap, common) + node.switched_drain(max(gate, 0.0), drain)
                  + node.switch_drain)
    gate_cap = node.switched_gate(max(gate, 0.0), drain) + 2 * node.switch_drain
    coupling = node.switched_coupling(max(gate, 0.0), drain)
    back = node.switched_back(max(gate, 0.0), drain)
    determinant = common_cap * gate_cap - coupling * back
    return ((on_common * gate_cap + coupling * on_gate) / determinant,
            (on_gate * common_cap + back * on_common) / determinant)


def dc_level(node, joined):
    """Return the common gate at DC with phics open, or closed with M15 as a diode."""
    def excess(voltage):
        current = node.interpolate(node.diode, voltage)
        if joined:
            current += node.switched(voltage, voltage)
        return current - node.iref
    return brentq(excess, node.voltages[0], node.voltages[-1], xtol=1e-9)


def integrate(node, clock, periods=PERIODS):
    """Integrate both nodes from the high DC state; return time (s), common gate and I13 of every period.

    I13 is the current into the tail pin, so it carries the displacement current of M13 too.
    """
    state = [dc_level(node, joined=False), 0.0]
    grid = np.arange(int(round(clock.period / TIME_STEP)) + 1) * TIME_STEP
    cuts = [0.0] + [value for value in clock.breaks] + [clock.period]

    def right(time, values):
        return list(rates(node, clock, time, values[0], values[1]))

    times, commons, gates = [], [], []
    for number in range(periods):
        base = number * clock.period
        for index, (start, stop) in enumerate(zip(cuts[:-1], cuts[1:])):
            if stop <= start:
                continue
            fast = index % 2 == 1
            inside = grid[(grid > start) & (grid < stop)]
            evaluate = np.concatenate([[start], inside, [stop]]) + base
            solution = solve_ivp(right, (base + start, base + stop), state, method="LSODA", t_eval=evaluate,
                                 max_step=clock.edge / 20 if fast else 2e-9, rtol=1e-8, atol=[1e-9, 1e-9])
            if not solution.success:
                raise SourceError(f"the gate nodes could not be integrated at {node.point}: {solution.message}")
            times.append(solution.t)
            commons.append(solution.y[0])
            gates.append(solution.y[1])
            state = [float(solution.y[0][-1]), float(solution.y[1][-1])]
    time, common, gate = np.concatenate(times), np.concatenate(commons), np.concatenate(gates)

    # Add the displacement current of M13 over the last two periods, the only ones read
    slope = np.zeros_like(time)
    late = np.flatnonzero(time >= (periods - 2) * clock.period)
    slope[late] = [rates(node, clock, time[index], common[index], gate[index])[0] for index in late]
    coupling = np.interp(common, node.voltages, node.tail_coupling)
    return time, common, np.interp(common, node.voltages, node.tail) - coupling * slope


def last_period(time, values, period, periods):
    """Resample the last full period on the output grid, keeping both sides of a jump apart."""
    start = (periods - 1) * period
    keep = time >= start - 1e-15
    local = time[keep] - start
    grid = np.arange(int(round(period / TIME_STEP)) + 1) * TIME_STEP
    return grid, np.interp(grid, local, values[keep])


def return_time(grid, current, high, tolerance, period, open_lead, close_delay):
    """Return the time from the opening of phics until I13 stays within tolerance of its high value.

    The window runs on into the next period until phics closes again; a tail that is not back by then
    never returns, which gives infinity.
    """
    opening = period - open_lead
    after, wrapped = grid >= opening - 1e-15, grid < close_delay - 1e-15
    time = np.concatenate([grid[after], grid[wrapped] + period])
    values = np.concatenate([current[after], current[wrapped]])
    short = np.flatnonzero(values < (1 - tolerance) * high)
    if short.size == 0:
        return 0.0
    if short[-1] == values.size - 1:
        return math.inf
    return float(time[short[-1] + 1] - opening)


# Closed forms of one edge, each with its final current, its first current and a time constant

def square_law(time, tau, final, first):
    """Overdrive as V_f tanh (rise) or V_f coth (fall) of t/tau plus a constant, squared into a current."""
    ratio = math.sqrt(first / final)
    if ratio < 1:
        return final * np.tanh(time / tau + math.atanh(ratio)) ** 2
    return final / np.tanh(time / tau + math.atanh(1 / ratio)) ** 2


def logistic(time, tau, final, first):
    """Subthreshold current, a logistic curve in time."""
    return final / (1 + (final / first - 1) * np.exp(-time / tau))


FORMS = {"square law": square_law, "logistic": logistic}


def fit_edge(time, current, final, form):
    """Fit the time constant of one closed form to an edge; return tau (s) and the rms error (A)."""
    function = FORMS[form]
    first = float(current[0])

    def error(log_tau):
        return float(np.sqrt(np.mean((function(time, math.exp(log_tau), final, first) - current) ** 2)))
    result = minimize_scalar(error, bounds=(math.log(1e-12), math.log(1e-6)), method="bounded",
                             options={"xatol": 1e-6})
    return math.exp(result.x), float(result.fun)


def edges(time, current, period, close, release, periods):
    """Return the fall (from close) and the rise (from release) of the periodic state, each from its edge."""
    base = (periods - 2) * period
    closed = np.mod(release - close, period)
    fall = (time > base + close) & (time < base + close + closed)
    rise = (time > base + close + closed) & (time < base + close + period)
    return (time[fall] - (base + close), current[fall]), (time[rise] - (base + close + closed), current[rise])


@dataclass
class Prediction:
    point: str
    passives: str
    level: float
    c_cs: float
    high: float
    low: float
    start: float
    end: float
    return_time: float
    open_lead: float
    tolerance: float
    fall_tau: dict
    rise_tau: dict
    fit_error: dict
    form: str
    closed_cap: float
    open_cap: float
    gm_closed: float
    gm_open: float
    time: np.ndarray
    current: np.ndarray

    @property
    def returned(self):
        return self.return_time < self.open_lead


def predict(node, clock, amplify_time, tolerance, passives):
    """Predict I13 through one period of the periodic state at one point, with its closed forms."""
    time, _, current = integrate(node, clock)
    period = clock.period
    grid, periodic = last_period(time, current, period, PERIODS)
    earlier = time < (PERIODS - 1) * period + 1e-15
    _, before = last_period(time[earlier], current[earlier], period, PERIODS - 1)
    voltage_low, voltage_high = dc_level(node, joined=True), dc_level(node, joined=False)
    high = node.interpolate(node.tail, voltage_high)
    low = node.interpolate(node.tail, voltage_low)
    if np.max(np.abs(periodic - before)) > SETTLED * high:
        raise SourceError(f"I13 at {node.point} did not reach its periodic state in {PERIODS} periods")

    # Fit both closed forms to both edges, each from the end of its clock edges
    close, release = clock.close_delay + clock.edge / 2, period - clock.open_lead + clock.gap + clock.edge / 2
    (fall_time, fall_current), (rise_time, rise_current) = edges(time, current, period, close, release, PERIODS)
    fall_tau, rise_tau, fit_error = {}, {}, {}
    for form in FORMS:
        fall_tau[form], fall_error = fit_edge(fall_time, fall_current, low, form)
        rise_tau[form], rise_error = fit_edge(rise_time, rise_current, high, form)
        fit_error[form] = max(fall_error, rise_error) / high
    form = min(fit_error, key=fit_error.get)

    # Give C_G and the diode conductance of both states for the hand check of tau
    units = node.diode_units + node.switched_units
    joined_cap = (node.interpolate(node.diode_cap, voltage_low) + node.switched_gate(voltage_low, voltage_low)
                  - node.switched_back(voltage_low, voltage_low) + node.switched_drain(voltage_low, voltage_low)
                  - node.switched_coupling(voltage_low, voltage_low))
    return Prediction(
        point=node.point, passives=passives, level=node.level, c_cs=node.c_cs, high=high, low=low,
        start=float(periodic[0]), end=float(np.interp(amplify_time, grid, periodic)),
        return_time=return_time(grid, periodic, high, tolerance, period, clock.open_lead, clock.close_delay),
        open_lead=clock.open_lead, tolerance=tolerance, fall_tau=fall_tau, rise_tau=rise_tau, fit_error=fit_error,
        form=form, closed_cap=joined_cap, open_cap=node.interpolate(node.diode_cap, voltage_high),
        gm_closed=node.interpolate(node.conductance, voltage_low) * units,
        gm_open=node.interpolate(node.conductance, voltage_high) * node.diode_units,
        time=grid, current=periodic,
    )


def setting(point, design, size, levels, folder="build/lut"):
    """Return the tabulated cell, the clock and the passives corner of one table point."""
    conditions = design["conditions"]
    passives = CORNERS.get(point, "typ")
    table = lookup.find(point, NMOS, folder)
    try:
        node = tabulate(table, size, levels[point], cmim(size["cap_side"], size["cap_side"], passives), size["iref"])
    except lookup.TableError as error:
        raise SourceError(f"the variable current source cannot be tabulated at {point}: {error}") from None
    clock = Clock(conditions["clock_period"], size["close_delay"], size["open_lead"], size["phics_gap"],
                  size["clock_edge"], conditions["vdd"])
    return node, clock, passives


def predict_point(point, design, size, levels, folder="build/lut"):
    """Predict the tail at one table point from the sizing file's devices."""
    node, clock, passives = setting(point, design, size, levels, folder)
    return predict(node, clock, design["conditions"]["amplify_time"], design["varsource"]["return_tolerance"], passives)


def predict_points(points, design, size, levels, folder="build/lut"):
    """Predict several table points, one process each on the cores allowed."""
    from concurrent.futures import ProcessPoolExecutor
    from .tables import workers

    with ProcessPoolExecutor(max_workers=max(1, min(workers(), len(points)))) as pool:
        futures = [pool.submit(predict_point, point, design, size, levels, folder) for point in points]
        return [future.result() for future in futures]


def check_return(predictions):
    """Return the failures of the tail's return at the specification's corners."""
    failures = []
    for prediction in predictions:
        if prediction.point in CORNERS and not prediction.returned:
            failures.append(
                f"the tail at {prediction.point} is {100 * (1 - prediction.start / prediction.high):.2f} % under its "
                f"high value when the amplifying phase starts; it needs {prediction.return_time * 1e9:.1f} ns to come "
                f"within {100 * prediction.tolerance:g} %, and phics opens {prediction.open_lead * 1e9:g} ns before")
    return failures


def format_predictions(predictions):
    header = (f"{'point':8s} {'passives':8s} {'tail V':>6s} {'high uA':>8s} {'low uA':>7s} {'start uA':>8s} "
              f"{'end uA':>7s} {'return ns':>9s} {'form':10s} {'fall ns':>7s} {'rise ns':>7s} {'fit %':>6s}")
    lines = [header]
    for item in predictions:
        lines.append(
            f"{item.point:8s} {item.passives:8s} {item.level:6.3f} {item.high * 1e6:8.2f} {item.low * 1e6:7.2f} "
            f"{item.start * 1e6:8.2f} {item.end * 1e6:7.2f} {item.return_time * 1e9:9.1f} {item.form:10s} "
            f"{item.fall_tau[item.form] * 1e9:7.2f} {item.rise_tau[item.form] * 1e9:7.2f} "
            f"{100 * item.fit_error[item.form]:6.2f}")
    return "\n".join(lines)


def write_predictions(predictions, folder):
    """Write the figures of every point to varsource.toml and each waveform to varsource_POINT.csv."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# Variable current source predictions", "# Generated by `embsizer predict varsource`.", ""]
    for item in predictions:
        process, temp = POINTS[item.point]
        lines += [
            f"[{item.point}]", f'process = "{process}"', f"temp = {temp}", f'passives = "{item.passives}"',
            f"tail_level = {item.level:.6g}", f"c_cs = {item.c_cs:.6g}", f"high = {item.high:.6g}",
            f"low = {item.low:.6g}", f"start = {item.start:.6g}", f"end = {item.end:.6g}",
            f"return_time = {item.return_time:.6g}", f'form = "{item.form}"',
            f"fall_tau = {item.fall_tau[item.form]:.6g}", f"rise_tau = {item.rise_tau[item.form]:.6g}", "",
        ]
        waveform = folder / f"varsource_{item.point}.csv"
        np.savetxt(waveform, np.column_stack([item.time, item.current]), delimiter=",", header="time_s,i13_a",
                   comments="")
    path = folder / "varsource.toml"
    path.write_text("\n".join(lines))
    return path

# Variable current source

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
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
VOLTAGE_STEPS = 400
TIME_STEP = 0.1e-9   # s, output grid of a period
PERIODS = 8          # from the high DC state to the periodic state
SETTLED = 1e-4       # largest change of I13 between the last two periods, as a share of the high current
BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19

# Fields of the design file's [varsource] section
FIELDS = {"varsource": {
    "iref": "A", "length": "m", "diode_gm_id": "S/A", "diode_units": "", "switched_units": "", "fingers": "",
    "dummies": "", "tail_tolerance": "", "c_cs": "F", "close_delay": "s", "open_lead": "s",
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
    cpara = re.search(r"\.param\s+cap_cpara\s*=\s*([\d.eE*+-]+)", section.group(1))
    core = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", model.read_text(), re.I)
    if area is None or cpara is None or core is None:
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
        "open_lead": source["open_lead"],
    }

    # Take the even number of M13 units that brings the high tail nearest its target
    high, low = gate_levels(table, size, source["iref"])
    level = tail_levels[NOMINAL]
    per_unit = tail_current(table, size, high, level, units=1)
    size["tail_units"] = max(2, 2 * round(stage["tail_high"] / per_unit / 2))
    figures = {"high": tail_current(table, size, high, level), "low": tail_current(table, size, low, level),
               "vgs_high": high, "vgs_low": low, "level": level}

    failures = []
    for end, target in (("high", stage["tail_high"]), ("low", stage["tail_low"])):
        error = figures[end] / target - 1
        figures[f"{end}_error"] = error
        if abs(error) > source["tail_tolerance"]:
            failures.append(f"the {end} tail at {NOMINAL} is {figures[end] * 1e6:.1f} uA, {100 * error:+.1f} % off "
                            f"{target * 1e6:.0f} uA, beyond {100 * source['tail_tolerance']:g} %")
    return size, figures, failures


# Prediction

@dataclass
class Node:
    """The common gate node at one table point, tabulated against its voltage."""
    point: str
    voltages: np.ndarray
    diode: np.ndarray          # current of the diode units at vds = vgs
    switched: np.ndarray       # current of the M15 units as a diode
    tail: np.ndarray           # I13
    fixed_cap: np.ndarray      # C_CS, M13 and M14 with its drain, and the M15 drain
    switched_cap: np.ndarray   # gate of M15, added while it is joined
    gate_voltages: np.ndarray
    gate_charge: np.ndarray    # charge that the M15 gate takes from 0 V
    iref: float
    level: float
    c_cs: float
    gm_diode: np.ndarray = field(default=None)
    gm_switched: np.ndarray = field(default=None)

    def interpolate(self, values, voltage):
        return np.interp(voltage, self.voltages, values)


def tabulate(table, size, level, c_cs, iref):
    """Tabulate the currents, capacitances and M15 gate charge of the cell at one point."""
    length, width = size["length"], size["width"]
    high, low = gate_levels(table, size, iref)
    lowest = max(float(table.axes["vgs"][0]), low - 0.25)
    voltages = np.linspace(lowest, high + 0.25, VOLTAGE_STEPS)
    rows = {"diode": [], "diode_cap": [], "tail": [], "tail_cap": [], "gm": [], "off_drain": []}
    off = table.at(length, float(table.axes["vgs"][0]), high, 0.0, width=width)
    for voltage in voltages:
        unit = table.at(length, voltage, voltage, 0.0, width=width)
        tail = table.at(length, voltage, level, 0.0, width=width * size["tail_units"])
        rows["diode"].append(unit["ids"])
        rows["diode_cap"].append(unit["cgg"] + unit["cdd"] - 2 * unit["cgd"])
        rows["gm"].append(unit["gm"] + unit["gds"])
        rows["tail"].append(tail["ids"])
        rows["tail_cap"].append(tail["cgg"])
    rows = {name: np.array(values) for name, values in rows.items()}
    diode_units, switched_units = size["diode_units"], size["switched_units"]

    # Charge of the M15 gate from 0 V, its drain on the gate node near the high level
    gate_voltages = np.concatenate([[0.0], np.linspace(float(table.axes["vgs"][0]), high + 0.25, 200)])
    gate_cap = np.array([table.at(length, max(voltage, float(table.axes["vgs"][0])), high, 0.0,
                                  width=width * switched_units)["cgg"] for voltage in gate_voltages])
    gate_charge = np.concatenate([[0.0], np.cumsum(0.5 * (gate_cap[1:] + gate_cap[:-1]) * np.diff(gate_voltages))])

    # The M15 drain stays on the node, so its drain capacitance counts while it is off too
    switched_drain = off["cdd"] * switched_units
    fixed = c_cs + rows["tail_cap"] + diode_units * rows["diode_cap"] + switched_drain
    switched_cap = switched_units * rows["diode_cap"] - switched_drain
    return Node(point=table.point, voltages=voltages, diode=diode_units * rows["diode"],
                switched=switched_units * rows["diode"], tail=rows["tail"], fixed_cap=fixed,
                switched_cap=switched_cap, gate_voltages=gate_voltages, gate_charge=gate_charge, iref=iref,
                level=level, c_cs=c_cs, gm_diode=diode_units * rows["gm"], gm_switched=switched_units * rows["gm"])


def phics_closed(time, period, close_delay, open_lead):
    """Return True where phics is closed (M15 joined) at a time from the start of an amplifying phase."""
    phase = np.mod(time, period)
    return (phase >= close_delay) & (phase < period - open_lead)


def _derivative(node, closed):
    def rate(_, state):
        voltage = state[0]
        current = node.iref - node.interpolate(node.diode, voltage)
        capacitance = node.interpolate(node.fixed_cap, voltage)
        if closed:
            current -= node.interpolate(node.switched, voltage)
            capacitance += node.interpolate(node.switched_cap, voltage)
        return [current / capacitance]
    return rate


def share_charge(node, voltage):
    """Return the node voltage after the grounded M15 gate joins it."""
    capacitance = node.interpolate(node.fixed_cap, voltage)

    def balance(after):
        return capacitance * (voltage - after) - np.interp(after, node.gate_voltages, node.gate_charge)
    return brentq(balance, 0.0, voltage, xtol=1e-9)


def dc_level(node, closed):
    current = node.diode + (node.switched if closed else 0.0)
    return brentq(lambda voltage: node.interpolate(current, voltage) - node.iref,
                  node.voltages[0], node.voltages[-1], xtol=1e-9)


def integrate(node, period, close_delay, open_lead, periods=PERIODS, share=True, capacitance_scale=1.0):
    """Integrate the gate node from the high DC state; return time (s), voltage and I13 of every period.

    capacitance_scale multiplies C_G, which the tests use to plant a wrong prediction.
    """
    if not 0 < close_delay < period - open_lead < period:
        raise SourceError(f"phics edges at {close_delay * 1e9:g} ns and {(period - open_lead) * 1e9:g} ns "
                          f"do not lie inside a period of {period * 1e9:g} ns in that order")
    scaled = Node(**{**node.__dict__, "fixed_cap": node.fixed_cap * capacitance_scale,
                     "switched_cap": node.switched_cap * capacitance_scale,
                     "gate_charge": node.gate_charge * capacitance_scale})
    voltage = dc_level(scaled, closed=False)
    steps = int(round(period / TIME_STEP))
    grid = np.arange(steps + 1) * TIME_STEP
    times, voltages = [], []
    segments = [(0.0, close_delay, False), (close_delay, period - open_lead, True), (period - open_lead, period, False)]
    for number in range(periods):
        pieces_time, pieces_voltage = [], []
        for start, stop, closed in segments:
            if closed and share:
                voltage = share_charge(scaled, voltage)
            inside = grid[(grid >= start) & (grid <= stop)]
            evaluate = np.unique(np.concatenate([[start], inside, [stop]]))
            solution = solve_ivp(_derivative(scaled, closed), (start, stop), [voltage], t_eval=evaluate,
                                 max_step=0.2e-9, rtol=1e-9, atol=1e-12)
            if not solution.success:
                raise SourceError(f"the gate node could not be integrated at {node.point}: {solution.message}")
            pieces_time.append(solution.t + number * period)
            pieces_voltage.append(solution.y[0])
            voltage = float(solution.y[0][-1])
        times.append(np.concatenate(pieces_time))
        voltages.append(np.concatenate(pieces_voltage))
    time, voltage = np.concatenate(times), np.concatenate(voltages)
    return time, voltage, scaled.interpolate(scaled.tail, voltage)


def last_period(time, values, period, periods):
    """Resample the last full period on the output grid, keeping both sides of a jump apart."""
    start = (periods - 1) * period
    keep = time >= start - 1e-15
    local = time[keep] - start
    grid = np.arange(int(round(period / TIME_STEP)) + 1) * TIME_STEP
    return grid, np.interp(grid, local, values[keep])


def return_time(grid, current, high, tolerance, period, open_lead):
    """Return the time from the opening of phics until I13 stays within tolerance of its high value."""
    opening = period - open_lead
    after = grid >= opening - 1e-15
    short = np.flatnonzero(current[after] < (1 - tolerance) * high)
    if short.size == 0:
        return 0.0
    last = short[-1]
    if last == after.sum() - 1:
        return math.inf
    return float(grid[after][last + 1] - opening)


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


def edges(time, current, period, close_delay, open_lead, periods):
    """Return the fall (from closing) and rise (from opening) of the last period, each from its edge."""
    base = (periods - 1) * period
    fall = (time > base + close_delay) & (time < base + period - open_lead)
    rise = (time > base - open_lead) & (time < base + close_delay)
    fall_time, rise_time = time[fall] - (base + close_delay), time[rise] - (base - open_lead)
    return (fall_time, current[fall]), (rise_time, current[rise])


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


def predict(node, period, amplify_time, close_delay, open_lead, tolerance, passives, capacitance_scale=1.0,
            swap_edges=False):
    """Predict I13 through one period of the periodic state at one point, with its closed forms.

    swap_edges exchanges the two phics edges, which the tests use to plant a wrong prediction.
    """
    if swap_edges:
        close_delay, open_lead = period - open_lead, period - close_delay
    time, _, current = integrate(node, period, close_delay, open_lead, capacitance_scale=capacitance_scale)
    previous = (time >= (PERIODS - 2) * period) & (time < (PERIODS - 1) * period)
    grid, periodic = last_period(time, current, period, PERIODS)
    _, before = last_period(time[:np.flatnonzero(previous)[-1] + 1], current[:np.flatnonzero(previous)[-1] + 1],
                            period, PERIODS - 1)
    high = float(node.interpolate(node.tail, dc_level(node, closed=False)))
    low = float(node.interpolate(node.tail, dc_level(node, closed=True)))
    if np.max(np.abs(periodic - before)) > SETTLED * high:
        raise SourceError(f"I13 at {node.point} did not reach its periodic state in {PERIODS} periods")

    # Fit both closed forms to both edges
    (fall_time, fall_current), (rise_time, rise_current) = edges(time, current, period, close_delay, open_lead,
                                                                 PERIODS)
    fall_tau, rise_tau, fit_error = {}, {}, {}
    for form in FORMS:
        fall_tau[form], fall_error = fit_edge(fall_time, fall_current, low, form)
        rise_tau[form], rise_error = fit_edge(rise_time, rise_current, high, form)
        fit_error[form] = max(fall_error, rise_error) / high
    form = min(fit_error, key=fit_error.get)

    voltage_low, voltage_high = dc_level(node, closed=True), dc_level(node, closed=False)
    return Prediction(
        point=node.point, passives=passives, level=node.level, c_cs=node.c_cs, high=high, low=low,
        start=float(periodic[0]), end=float(np.interp(amplify_time, grid, periodic)),
        return_time=return_time(grid, periodic, high, tolerance, period, open_lead), open_lead=open_lead,
        tolerance=tolerance, fall_tau=fall_tau, rise_tau=rise_tau, fit_error=fit_error, form=form,
        closed_cap=float(node.interpolate(node.fixed_cap + node.switched_cap, voltage_low) * capacitance_scale),
        open_cap=float(node.interpolate(node.fixed_cap, voltage_high) * capacitance_scale),
        gm_closed=float(node.interpolate(node.gm_diode + node.gm_switched, voltage_low)),
        gm_open=float(node.interpolate(node.gm_diode, voltage_high)),
        time=grid, current=periodic,
    )


def predict_point(point, design, size, levels, folder="build/lut", **planted):
    """Predict the tail at one table point from the sizing file's devices."""
    conditions, source = design["conditions"], design["varsource"]
    passives = CORNERS.get(point, "typ")
    table = lookup.find(point, NMOS, folder)
    try:
        node = tabulate(table, size, levels[point], cmim(size["cap_side"], size["cap_side"], passives), size["iref"])
    except lookup.TableError as error:
        raise SourceError(f"the variable current source cannot be tabulated at {point}: {error}") from None
    return predict(node, conditions["clock_period"], conditions["amplify_time"], size["close_delay"],
                   size["open_lead"], source["return_tolerance"], passives, **planted)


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

# Common-mode loop margins

import argparse
import math
import multiprocessing
import sys
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import spice
from .tables import workers

DECK = Path(__file__).resolve().parent.parent / "sim/cm_loop_ac.spice.j2"
NETLIST = "build/netlist/dynamp_cmbreak.spice"
CELL = "dynamp_cmbreak"
BENCH = "sim/dynamp_cm_bench.spice.j2"
FOLDER = "build/check/cm_loop"
OUTPUT = "loop.txt"
COLUMNS = ["frequency", "sense_re", "sense_im", "gate_re", "gate_im"]
LIMIT = 45.0       # degrees, every loop, corner and bias end
HOLD_LIMIT = 0.050  # V, the outputs' common mode against vcmo at the operating point
VDD = 3.3          # V

# Specification corners: process, temperature (C) and passives
CORNERS = {"tt": ("tt", 27, "typ"), "ss_hot": ("ss", 85, "wcs"), "ff_cold": ("ff", -40, "bcs")}

# Break ports of each loop: the sensing node and the cut gate
LOOPS = {"first": ("cm_sense", "cm_gate"), "output": ("oc", "oc_gate")}

# Bias ends, with phics open for the high tail and closed for the low tail
ENDS = {"high": {"phics": 0.0, "phics_b": VDD}, "low": {"phics": VDD, "phics_b": 0.0}}


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Servo:
    gate: str               # node held through 1 GH
    positive: str           # outputs whose average it holds
    negative: str
    reference: str          # level the average is held at

    @property
    def nodes(self):
        return (self.gate, self.positive, self.negative, self.reference)


# DC servo on the output loop's gate side, as in the static benches, because oc has no DC path
SERVO = Servo("oc_gate", "outp", "outn", "vcmo")


@dataclass(frozen=True)
class Margin:
    degrees: float          # NaN when the loop gain gives no valid figure
    unity: float            # Hz, NaN without a single unity crossing
    reason: str | None      # why the figure fails, None when it passes


@dataclass(frozen=True)
class Result:
    loop: str
    corner: str
    end: str
    margin: Margin
    levels: dict = field(default_factory=dict)     # V at the operating point, by node
    hold: str | None = "no operating point was read"   # why the outputs' DC level fails, None when it passes

    @property
    def reasons(self):
        return [reason for reason in (self.margin.reason, self.hold) if reason is not None]


def _unmeasured(reason):
    return Margin(math.nan, math.nan, reason)


def _hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value:.4g} Hz"


def measure(frequency, loop, limit=LIMIT):
    """Return the phase margin of the loop gain L(f), its unity frequency and the reason it fails, if any.

    The phase is unwrapped from the lowest frequency, as ngspice's cph does. A
    loop gain whose real part is not positive at the lowest frequency, that
    crosses unity other than exactly once downward, or whose margin reads above
    180 degrees gives a NaN margin and a reason.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)

    # Check the arrays
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 2:
        return _unmeasured("the loop gain needs at least two points, with one frequency per point")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        return _unmeasured("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        return _unmeasured("the frequencies are not positive and strictly rising")
    if not loop[0].real > 0:
        return _unmeasured(f"the loop gain at {_hertz(frequency[0])} is {loop[0]:.4g}, whose real part is not "
                           "positive, so the loop is not a negative feedback")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        return _unmeasured("the loop gain is zero at some frequency")

    # Find the unity crossings on log frequency
    gain = np.log10(magnitude)
    position = np.log10(frequency)
    above = gain > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    share = gain[crossings] / (gain[crossings] - gain[crossings + 1])
    unity = 10 ** (position[crossings] + share * (position[crossings + 1] - position[crossings]))
    if crossings.size == 0:
        side = "above" if above[0] else "below"
        return _unmeasured(f"|L| stays {side} 1 from {_hertz(frequency[0])} to {_hertz(frequency[-1])}, "
                           "so there is no unity crossing")
    if crossings.size > 1:
        return _unmeasured(f"|L| crosses 1 {crossings.size} times (at {', '.join(_hertz(f) for f in unity)})")
    if not above[0]:
        return _unmeasured(f"|L| rises through 1 at {_hertz(unity[0])} instead of falling through it")

    # Read the continuous phase at the crossing
    phase = np.degrees(np.unwrap(np.angle(loop)))
    index = crossings[0]
    degrees = float(180.0 + phase[index] + share[0] * (phase[index + 1] - phase[index]))
    if degrees > 180:
        return Margin(math.nan, float(unity[0]), f"the margin reads {degrees:.1f} deg at {_hertz(unity[0])}, "
                                                 "above 180 deg, which no stable loop of this kind gives")
    if not degrees >= limit:
        return Margin(degrees, float(unity[0]), f"the margin is {degrees:.1f} deg at {_hertz(unity[0])}, "
                                               f"under {limit:g} deg")
    return Margin(degrees, float(unity[0]), None)


def worst(results):
    """Return the result with the smallest margin; a figure that could not be measured counts lowest."""
    results = list(results)
    if not results:
        raise CheckError("no loop was measured")
    return min(results, key=lambda result: -math.inf if math.isnan(result.margin.degrees)
               else result.margin.degrees)


def read_loop(path):
    """Read frequency and the loop gain -v(sense)/v(gate) from the deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"the ac run wrote no loop gain {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise CheckError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise CheckError(f"{path}, line {number}: cannot read {line.strip()!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path}, line {number}: expected {len(COLUMNS)} finite numbers, "
                             f"found {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise CheckError(f"{path} holds fewer than two frequencies")
    data = np.array(rows)
    sense = data[:, 1] + 1j * data[:, 2]
    gate = data[:, 3] + 1j * data[:, 4]
    if np.any(gate == 0):
        raise CheckError(f"{path}: v(gate) is zero at some frequency, so the test signal did not reach the gate")
    return data[:, 0], -sense / gate


def read_levels(text, nodes):
    """Read the operating point's level of each node from the lines dc_<node> = value that the deck prints."""
    printed = spice.figures(text)
    levels = {}
    for node in nodes:
        value = printed.get(f"dc_{node}".lower())
        if value is None or not math.isfinite(value):
            raise CheckError(f"the run printed no DC level of {node}, so the outputs' common mode cannot be judged")
        levels[node] = value
    return levels


def judge_hold(levels, servo=SERVO, limit=HOLD_LIMIT):
    """Return why the outputs' common mode at the operating point is too far from the reference, or None."""
    missing = [node for node in (servo.positive, servo.negative, servo.reference)
               if not (node in levels and math.isfinite(levels[node]))]
    if missing:
        return f"no DC level of {', '.join(missing)}, so the outputs' common mode cannot be judged"
    offset = (levels[servo.positive] + levels[servo.negative]) / 2 - levels[servo.reference]
    if not abs(offset) <= limit:
        return (f"the outputs' common mode sits {1e3 * offset:+.1f} mV from {servo.reference}, beyond "
                f"{1e3 * limit:g} mV, so the servo on {servo.gate} did not hold it")
    return None


# Set-up checks

def _joined(text):
    """Return the lines of a SPICE text with continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def subcircuit_ports(netlist, cell):
    """Return the port order of the subcircuit cell in the netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"the netlist {netlist} does not exist; write the break variant of the cell first")
    for line in _joined(netlist.read_text()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise CheckError(f"{netlist} holds no subcircuit {cell}")


def named_nodes(loops, servo):
    """Return the break ports of every loop and the servo's nodes, each once and in order."""
    nodes = [port for pair in loops.values() for port in pair] + list(servo.nodes)
    return list(dict.fromkeys(nodes))


def check_ports(netlist, cell, ports, loops, servo=SERVO):
    """Fail unless the netlist's subcircuit has exactly these ports, every break port and servo node among them."""
    found = subcircuit_ports(netlist, cell)
    if [port.lower() for port in found] != [port.lower() for port in ports]:
        raise CheckError(f"{cell} in {netlist} has the ports {' '.join(found)}, not {' '.join(ports)}")
    missing = [port for pair in loops.values() for port in pair if port not in ports]
    if missing:
        raise CheckError(f"{cell} has no break port {', '.join(missing)}")
    missing = [node for node in servo.nodes if node not in ports]
    if missing:
        raise CheckError(f"{cell} has no port {', '.join(missing)} for the DC servo")


def render_bench(bench, cell, ports, corner, setting):
    """Render the bench part (instance line and sources) for one corner and bias end."""
    process, temp, passives = CORNERS[corner]
    try:
        return jinja2.Template(bench, undefined=jinja2.StrictUndefined).render(
            cell=cell, ports=ports, corner=corner, process=process, temp=temp, passives=passives, vdd=VDD,
            **setting)
    except jinja2.TemplateError as error:
        raise CheckError(f"the bench part does not render: {error}") from None


def check_instance(text, cell, ports, loops, servo=SERVO):
    """Fail unless the bench holds one instance of cell with its break ports and servo nodes on nodes of their name."""
    instances = []
    for line in _joined(text):
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 2 and words[0][0] in "xX" and words[-1].lower() == cell.lower():
            instances.append(words)
    if len(instances) != 1:
        raise CheckError(f"the bench part holds {len(instances)} instances of {cell}, not one")
    nodes = instances[0][1:-1]
    if len(nodes) != len(ports):
        raise CheckError(f"the instance of {cell} has {len(nodes)} nodes, and the cell has {len(ports)} ports")
    for port in named_nodes(loops, servo):
        node = nodes[ports.index(port)]
        if node.lower() != port.lower():
            raise CheckError(f"the instance of {cell} puts the port {port} on node {node}; "
                             "the deck drives the breaks and the servo by the ports' own names")


# ngspice runs

@dataclass(frozen=True)
class Task:
    netlist: str
    cell: str
    bench: str
    loops: tuple
    servo: Servo
    loop: str
    corner: str
    end: str
    folder: str
    deck: str
    kit: str


def render_deck(task):
    """Render the ac deck of one loop at one corner with the other breaks closed."""
    process, temp, passives = CORNERS[task.corner]
    loops = dict(task.loops)
    sense, gate = loops[task.loop]
    closed = [(name, pair[0], pair[1]) for name, pair in loops.items() if name != task.loop]
    return jinja2.Template(Path(task.deck).read_text(), undefined=jinja2.StrictUndefined).render(
        cell=task.cell, loop=task.loop, corner=task.corner, end=task.end, process=process, temp=temp,
        passives=passives, netlist=Path(task.netlist).resolve(), bench=task.bench, sense=sense, gate=gate,
        closed=closed, servo=task.servo, levels=named_nodes(loops, task.servo), output=OUTPUT,
    )


def simulate(task):
    """Run one ac deck, read its operating point and measure its loop; every failure comes back failing."""
    folder = Path(task.folder) / f"{task.loop}_{task.corner}_{task.end}"
    try:
        # Remove the last run's output so that a run that writes none cannot pass on it
        (folder / OUTPUT).unlink(missing_ok=True)
        text = spice.run(render_deck(task), folder, "cm_loop", kit=task.kit)
    except (spice.SpiceError, OSError, jinja2.TemplateError) as error:
        return Result(task.loop, task.corner, task.end, _unmeasured(str(error)),
                      hold="no operating point was read, because the run failed")

    # Judge the operating point
    try:
        levels = read_levels(text, named_nodes(dict(task.loops), task.servo))
        hold = judge_hold(levels, task.servo)
    except CheckError as error:
        levels, hold = {}, str(error)

    # Measure the loop gain
    try:
        margin = measure(*read_loop(folder / OUTPUT))
    except (CheckError, OSError) as error:
        margin = _unmeasured(str(error))
    return Result(task.loop, task.corner, task.end, margin, levels, hold)


def run(netlist, cell, ports, bench, loops=None, selected=None, ends=None, corners=None, folder=FOLDER,
        jobs=None, deck=DECK, kit="ihp-sg13g2", servo=SERVO):
    """Measure the selected loops at every corner and bias end in a process pool; return the results in order.

    bench is the text of a Jinja2 part with the instance line and the sources.
    It is rendered with cell, ports, corner, process, temp, passives, vdd and
    the setting of the bias end (phics and phics_b). loops maps the name of
    every break in the cell to its (sense, gate) ports, and selected names the
    loops to measure. ends maps an end's name to its setting. servo names the
    node that the deck holds at DC and the outputs and reference it holds them
    by; they must be ports of the cell.
    """
    loops = dict(LOOPS if loops is None else loops)
    selected = list(loops if selected is None else selected)
    ends = dict(ENDS if ends is None else ends)
    corners = list(CORNERS if corners is None else corners)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise CheckError(f"unknown corners {', '.join(unknown)}; known corners: {', '.join(CORNERS)}")
    unknown = [loop for loop in selected if loop not in loops]
    if unknown:
        raise CheckError(f"unknown loops {', '.join(unknown)}; the cell's breaks are {', '.join(loops)}")
    if not (selected and ends and corners):
        raise CheckError("no loop, bias end or corner to run")

    # Check the netlist and the bench part before any run
    ports = list(ports)
    check_ports(netlist, cell, ports, loops, servo)
    benches = {}
    for corner in corners:
        for end, setting in ends.items():
            benches[corner, end] = render_bench(bench, cell, ports, corner, setting)
            check_instance(benches[corner, end], cell, ports, loops, servo)

    # Run every loop, corner and end, one ngspice thread each
    tasks = [Task(str(netlist), cell, benches[corner, end], tuple(loops.items()), servo, loop, corner, end,
                  str(folder), str(deck), kit)
             for loop in selected for corner in corners for end in ends]
    count = min(jobs or workers(), len(tasks))
    print(f"cm_loop: {len(tasks)} ac runs of {cell} on {count} workers into {folder}", flush=True)
    with multiprocessing.Pool(count) as pool:
        return pool.map(simulate, tasks)


def _where(result):
    return f"{result.loop} loop at {result.corner}, {result.end} tail"


def line(result):
    """Format the margin of one result for the log."""
    margin = result.margin
    if margin.reason is None:
        return f"cm_loop: {_where(result)}: margin {margin.degrees:.1f} deg at {_hertz(margin.unity)}"
    return f"cm_loop: {_where(result)}: FAIL {margin.reason}"


def level_line(result, servo=SERVO):
    """Format the operating point of one result for the log."""
    if not result.levels:
        return f"cm_loop: {_where(result)}: FAIL {result.hold or 'no operating point was read'}"
    levels = ", ".join(f"{node} {value:.4f} V" for node, value in result.levels.items())
    if result.hold is not None:
        return f"cm_loop: {_where(result)}: DC {levels}, FAIL {result.hold}"
    offset = (result.levels[servo.positive] + result.levels[servo.negative]) / 2 - result.levels[servo.reference]
    return f"cm_loop: {_where(result)}: DC {levels}, common mode {1e3 * offset:+.2f} mV from {servo.reference}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="embsizer check cm-loop",
                                     description="Measure the phase margin of both common-mode loops at the "
                                                 "specification's corners and both bias ends, and check that "
                                                 "the outputs' common mode sits at vcmo in each run.")
    parser.add_argument("--netlist", default=NETLIST, help="netlist of the break variant")
    parser.add_argument("--cell", default=CELL, help="subcircuit name of the break variant")
    parser.add_argument("--ports", nargs="+", help="port order of the subcircuit; read from the netlist if omitted")
    parser.add_argument("--bench", default=BENCH, help="Jinja2 part with the instance line and the sources")
    parser.add_argument("--loops", nargs="+", default=list(LOOPS), choices=list(LOOPS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--ends", nargs="+", default=list(ENDS), choices=list(ENDS))
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args(argv)
    print(f"cm_loop: margin of the {', '.join(arguments.loops)} common-mode loops of {arguments.cell} at "
          f"{', '.join(arguments.corners)}, {' and '.join(arguments.ends)} tail, at least {LIMIT:g} deg, with the "
          f"outputs' common mode within {1e3 * HOLD_LIMIT:g} mV of {SERVO.reference}", flush=True)

    # Run, reporting a set-up failure as a failure
    try:
        bench = Path(arguments.bench)
        if not bench.is_file():
            raise CheckError(f"the bench part {bench} does not exist")
        ports = arguments.ports or subcircuit_ports(arguments.netlist, arguments.cell)
        results = run(arguments.netlist, arguments.cell, ports, bench.read_text(),
                      selected=arguments.loops,
                      ends={name: ENDS[name] for name in arguments.ends},
                      corners=arguments.corners, folder=arguments.folder, jobs=arguments.jobs)
    except CheckError as error:
        print(f"cm_loop: FAIL {error}")
        return 1

    # Report every run, then the worst of each loop
    for result in results:
        print(level_line(result))
        print(line(result))
    for loop in arguments.loops:
        lowest = worst(result for result in results if result.loop == loop)
        figure = "none" if math.isnan(lowest.margin.degrees) else f"{lowest.margin.degrees:.1f} deg"
        print(f"cm_loop: {loop} loop worst margin {figure} at {lowest.corner}, {lowest.end} tail")
    failures = [result for result in results if result.reasons]
    if failures:
        print(f"cm_loop: FAIL {len(failures)} of {len(results)} runs")
        return 1
    print("cm_loop: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Small-signal noise model

import math

import numpy as np
from scipy.constants import Boltzmann
from scipy.integrate import simpson

GROUND = "0"
TOTAL = "total"
BAND = (1e3, 10e9)
POINTS_PER_DECADE = 40

# Simpson's rule on log f is good to about 2e-5 of a white density at 10 points per
# decade and falls off quickly beyond. A coarser grid is refused rather than trusted.
COARSEST_STEP = 0.1

# A node matrix this badly conditioned is taken as singular. A floating node gives an
# exactly singular matrix, but rounding can leave a finite, meaningless solution.
CONDITION_LIMIT = 1e12


class NoiseModelError(ValueError):
    pass


def positive(name, value):
    """Return a value that must be a finite positive number."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseModelError(f"{name} must be a positive number, not {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise NoiseModelError(f"{name} must be a positive number, not {value!r}")
    return number


def frequency_grid(frequencies, allow_zero=False):
    """Return a checked, strictly increasing 1-D frequency array."""
    try:
        grid = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError):
        raise NoiseModelError(f"the frequency grid is not numeric: {frequencies!r}") from None
    if grid.ndim != 1 or grid.size == 0:
        raise NoiseModelError(f"the frequency grid must be a non-empty 1-D array, got shape {grid.shape}")
    if not np.all(np.isfinite(grid)):
        raise NoiseModelError("the frequency grid holds a nan or infinite value")
    if grid[0] < 0 or (grid[0] == 0 and not allow_zero):
        raise NoiseModelError(f"the frequency grid starts at {grid[0]:g} Hz, it must be above zero")
    steps = np.diff(grid)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise NoiseModelError(
            f"the frequency grid is not strictly increasing at {grid[index]:g} Hz -> {grid[index + 1]:g} Hz"
        )
    return grid


def band(start=BAND[0], stop=BAND[1], points_per_decade=POINTS_PER_DECADE):
    """Return a log frequency grid from start to stop, both ends included."""
    start = positive("band start", start)
    stop = positive("band stop", stop)
    if stop <= start:
        raise NoiseModelError(f"band stop {stop:g} Hz must be above band start {start:g} Hz")
    if isinstance(points_per_decade, bool) or not isinstance(points_per_decade, (int, np.integer)) or points_per_decade < 1:
        raise NoiseModelError(f"points per decade must be a positive integer, not {points_per_decade!r}")
    decades = math.log10(stop / start)
    count = max(int(math.ceil(decades * points_per_decade)), 2) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def integrate(frequencies, density):
    """Integrate a one-sided density over frequency with Simpson's rule on log f."""
    grid = frequency_grid(frequencies)
    if grid.size < 3:
        raise NoiseModelError(f"the frequency grid needs at least 3 points to integrate, got {grid.size}")
    steps = np.diff(np.log10(grid))
    if np.any(steps > COARSEST_STEP * (1 + 1e-9)):
        index = int(np.argmax(steps))
        raise NoiseModelError(
            f"the frequency grid is too coarse to integrate, {steps[index]:.3g} decade from {grid[index]:g} Hz "
            f"(at most {COARSEST_STEP:g})"
        )
    try:
        values = np.asarray(density, dtype=float)
    except (TypeError, ValueError):
        raise NoiseModelError("the density is not numeric") from None
    if values.shape != grid.shape:
        raise NoiseModelError(f"the density has shape {values.shape}, the frequency grid {grid.shape}")
    if not np.all(np.isfinite(values)):
        raise NoiseModelError("the density holds a nan or infinite value")
    if np.any(values < 0):
        raise NoiseModelError(f"the density is negative at {grid[int(np.argmax(values < 0))]:g} Hz")

    # Integrate S(f) f over ln f, which is smooth on a log grid
    return float(simpson(values * grid, x=np.log(grid)))


class Network:
    """Linear small-signal network solved by nodal analysis over a frequency array."""

    def __init__(self):
        self.nodes = []
        self.elements = {}

    def _node(self, node):
        if not isinstance(node, str) or not node:
            raise NoiseModelError(f"a node name must be a non-empty string, not {node!r}")
        if node != GROUND and node not in self.nodes:
            self.nodes.append(node)
        return node

    def _add(self, name, kind, nodes, **values):
        if not isinstance(name, str) or not name:
            raise NoiseModelError(f"an element name must be a non-empty string, not {name!r}")
        if name == TOTAL:
            raise NoiseModelError(f"'{TOTAL}' is kept for the summed noise and cannot name an element")
        if name in self.elements:
            raise NoiseModelError(f"element {name} is defined twice")
        for node in nodes:
            self._node(node)
        self.elements[name] = dict(kind=kind, nodes=tuple(nodes), **values)

    @staticmethod
    def _pair(name, a, b, what="terminals"):
        if a == b:
            raise NoiseModelError(f"element {name} has both {what} on node {a}")

    def resistor(self, name, a, b, value, noisy=True):
        value = positive(f"resistor {name}", value)
        self._pair(name, a, b)
        self._add(name, "conductance", (a, b), value=1 / value, noisy=bool(noisy))

    def conductance(self, name, a, b, value, noisy=False):
        value = positive(f"conductance {name}", value)
        self._pair(name, a, b)
        self._add(name, "conductance", (a, b), value=value, noisy=bool(noisy))

    def capacitor(self, name, a, b, value):
        value = positive(f"capacitor {name}", value)
        self._pair(name, a, b)
        self._add(name, "capacitor", (a, b), value=value)

    def vccs(self, name, out_plus, out_minus, control_plus, control_minus, gm, gamma=0.0):
        """Current gm (v(control_plus) - v(control_minus)) flows out of out_plus into out_minus."""
        gm = positive(f"transconductance {name}", gm)
        try:
            gamma = float(gamma)
        except (TypeError, ValueError):
            raise NoiseModelError(f"gamma of {name} must be a number, not {gamma!r}") from None
        if not (math.isfinite(gamma) and gamma >= 0):
            raise NoiseModelError(f"gamma of {name} must be zero or positive, not {gamma!r}")
        self._pair(name, out_plus, out_minus, "outputs")
        self._pair(name, control_plus, control_minus, "controls")
        self._add(name, "vccs", (out_plus, out_minus, control_plus, control_minus), value=gm, gamma=gamma)

    def noise_current(self, name, a, b, density):
        """Independent noise current between a and b, density in A^2/Hz or a function of f."""
        if not callable(density):
            try:
                level = float(density)
            except (TypeError, ValueError):
                raise NoiseModelError(f"density of {name} must be a number or a function of f") from None
            if not (math.isfinite(level) and level >= 0):
                raise NoiseModelError(f"density of {name} must be zero or positive, not {density!r}")
        self._pair(name, a, b)
        self._add(name, "noise", (a, b), density=density)

    def _index(self, node):
        return None if node == GROUND else self.nodes.index(node)

    def _stamp(self, matrix, row, column, value):
        row, column = self._index(row), self._index(column)
        if row is not None and column is not None:
            matrix[row, column] += value

    def matrices(self):
        """Return the conductance and capacitance matrices, ground removed."""
        size = len(self.nodes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for element in self.elements.values():
            kind, nodes, value = element["kind"], element["nodes"], element.get("value")
            if kind in ("conductance", "capacitor"):
                matrix = conductance if kind == "conductance" else capacitance
                a, b = nodes
                self._stamp(matrix, a, a, value)
                self._stamp(matrix, b, b, value)
                self._stamp(matrix, a, b, -value)
                self._stamp(matrix, b, a, -value)
            elif kind == "vccs":
                out_plus, out_minus, control_plus, control_minus = nodes
                self._stamp(conductance, out_plus, control_plus, value)
                self._stamp(conductance, out_plus, control_minus, -value)
                self._stamp(conductance, out_minus, control_plus, -value)
                self._stamp(conductance, out_minus, control_minus, value)
        return conductance, capacitance

    def sources(self, frequencies, temp_kelvin):
        """Return each noise source as its node pair and its density on the grid."""
        thermal = 4 * Boltzmann * temp_kelvin
        found = {}
        for name, element in self.elements.items():
            kind = element["kind"]
            if kind == "conductance" and element["noisy"]:
                found[name] = (element["nodes"], np.full(frequencies.shape, thermal * element["value"]))
            elif kind == "vccs" and element["gamma"] > 0:
                level = thermal * element["gamma"] * element["value"]
                found[name] = (element["nodes"][:2], np.full(frequencies.shape, level))
            elif kind == "noise":
                found[name] = (element["nodes"], self._density(name, element["density"], frequencies))
        return found

    @staticmethod
    def _density(name, density, frequencies):
        if not callable(density):
            return np.full(frequencies.shape, float(density))
        try:
            values = np.broadcast_to(np.asarray(density(frequencies), dtype=float), frequencies.shape)
        except (TypeError, ValueError) as error:
            raise NoiseModelError(f"density of {name} did not give one number per frequency: {error}") from None
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseModelError(f"density of {name} is negative, nan or infinite on the grid")
        return values

    def _check_connected(self):
        touched = set()
        for element in self.elements.values():
            if element["kind"] in ("conductance", "capacitor"):
                touched.update(element["nodes"])
            elif element["kind"] == "vccs":
                touched.update(element["nodes"][:2])
        for node in self.nodes:
            if node not in touched:
                raise NoiseModelError(f"node {node} is floating, no resistor, capacitor or source output reaches it")

    def solve(self, frequencies, injections):
        """Return node voltages for unit current injections, shape (frequency, node, injection)."""
        conductance, capacitance = self.matrices()
        omega = 2 * np.pi * frequencies
        admittance = conductance[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]
        with np.errstate(all="ignore"):
            condition = np.linalg.cond(admittance)
        bad = ~np.isfinite(condition) | (condition > CONDITION_LIMIT)
        if np.any(bad):
            at = frequencies[int(np.argmax(bad))]
            raise NoiseModelError(
                f"the node matrix is singular at {at:g} Hz, a node or a group of nodes has no path to ground"
            )
        try:
            voltages = np.linalg.solve(admittance, np.broadcast_to(injections, (frequencies.size,) + injections.shape))
        except np.linalg.LinAlgError:
            raise NoiseModelError("the node matrix is singular, a node has no path to ground") from None
        if not np.all(np.isfinite(voltages)):
            raise NoiseModelError("the node solution holds a nan or infinite value")
        return voltages

    def noise_spectra(self, frequencies, across, temp_kelvin):
        """Return the one-sided voltage noise density (V^2/Hz) across a node pair, per source and total."""
        grid = frequency_grid(frequencies, allow_zero=True)
        temp_kelvin = positive("temperature", temp_kelvin)
        try:
            plus, minus = across
        except (TypeError, ValueError):
            raise NoiseModelError(f"across must be a pair of node names, not {across!r}") from None
        for node in (plus, minus):
            if node != GROUND and node not in self.nodes:
                raise NoiseModelError(f"node {node!r} in across is not in the network")
        if plus == minus:
            raise NoiseModelError(f"across names node {plus} twice")
        self._check_connected()

        sources = self.sources(grid, temp_kelvin)
        if not sources:
            raise NoiseModelError("the network has no noise source")

        # Inject a unit current into each source's node pair
        names = list(sources)
        injections = np.zeros((len(self.nodes), len(names)))
        for column, name in enumerate(names):
            a, b = sources[name][0]
            if a != GROUND:
                injections[self._index(a), column] += 1
            if b != GROUND:
                injections[self._index(b), column] -= 1
        voltages = self.solve(grid, injections)

        # Scale each transfer by its source density
        transfer = np.zeros((grid.size, len(names)), dtype=complex)
        if plus != GROUND:
            transfer += voltages[:, self._index(plus), :]
        if minus != GROUND:
            transfer -= voltages[:, self._index(minus), :]
        spectra = {}
        for column, name in enumerate(names):
            spectra[name] = sources[name][1] * np.abs(transfer[:, column]) ** 2
        spectra[TOTAL] = np.sum([spectra[name] for name in names], axis=0)
        return spectra


def single_stage_integrator_noise(c1, r, gm, gamma_amp, temp_kelvin, load=None, frequencies=None):
    """Return the differential sampled noise (V^2) of a single-stage integrator.

    Each side samples kT/C1 and then, in the amplifying phase, keeps the noise left
    across C1 with the switch (r) in series and the amplifier holding the summing node
    through 1/gm. The optional load is a capacitance from the summing node to ground,
    and the corner returned leaves it out.
    """
    c1 = positive("C1", c1)
    r = positive("switch resistance", r)
    gm = positive("gm", gm)
    temp_kelvin = positive("temperature", temp_kelvin)
    grid = band() if frequencies is None else frequency_grid(frequencies)

    # Amplifying phase of one side
    network = Network()
    network.resistor("switch", GROUND, "plate", r)
    network.capacitor("c1", "plate", "x", c1)
    network.vccs("amplifier", "x", GROUND, "x", GROUND, gm, gamma=gamma_amp)
    if load is not None:
        network.capacitor("load", "x", GROUND, load)
    spectra = network.noise_spectra(grid, ("plate", "x"), temp_kelvin)

    # Sum both sides and add the sampling phase
    sides = 2
    sources = {
        name: sides * integrate(grid, spectra[name]) if name in spectra else 0.0
        for name in ("switch", "amplifier")
    }
    sampling = sides * Boltzmann * temp_kelvin / c1
    amplifying = sum(sources.values())
    return {
        "sampling": sampling,
        "amplifying": amplifying,
        "total": sampling + amplifying,
        "sources": sources,
        "corner": 1 / (2 * np.pi * c1 * (r + 1 / gm)),
    }

# First stage of the amplifier

import math

from scipy.optimize import brentq

from . import equations, lookup
from .tables import POINTS

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
FINGER_GRID = 0.01  # um
LOAD_VSG_START = 1.0  # V, first guess of the load's VSG

# Regions by inversion coefficient: weak below 0.1, strong above 10
WEAK, STRONG = 0.1, 10.0

# Settings of the cost table
DEEPER_STEPS = (0.05, 0.1)      # V further below vth than the sized pair
LOAD_COEFFICIENTS = (1.0, 3.0)  # inversion coefficients beside the sized load's


class SizingError(ValueError):
    pass


def inversion(gm_id, limit):
    """Return the inversion coefficient from gm/ID and its weak-inversion limit.

    The EKV relation gm/ID = limit (sqrt(1 + 4 IC) - 1) / (2 IC) is inverted,
    which gives IC = (1 - g) / g^2 for g = gm/ID / limit.
    """
    level = min(gm_id / limit, 1.0)
    return (1 - level) / level ** 2


def gm_id_at(coefficient, limit):
    """Return the gm/ID of an inversion coefficient, the inverse of inversion()."""
    return limit * (math.sqrt(1 + 4 * coefficient) - 1) / (2 * coefficient)


def region(coefficient):
    """Name the inversion region from the inversion coefficient."""
    if coefficient < WEAK:
        return "weak"
    if coefficient > STRONG:
        return "strong"
    if WEAK <= coefficient <= STRONG:
        return "moderate"
    return "undefined"


def round_width(width, fingers):
    """Round a width (um) to whole fingers on the 10 nm grid."""
    finger = round(width / fingers / FINGER_GRID) * FINGER_GRID
    if finger < 0.3:
        raise SizingError(f"a finger of {finger:.2f} um is under the 0.3 um that the PCells draw")
    return round(finger * fingers, 4)


def pair_bias(table, stage, conditions, current, width, load_vsg):
    """Bias M1 at a current: the tail follows vcmi less VGS, and the drain sits at the load's VSG below vdd."""
    vsb, vds = 0.3, conditions["vdd"] - load_vsg - 0.3
    for _ in range(6):
        point = table.bias(current, width, stage["pair_length"] * 1e6, vds, vsb)
        vsb = conditions["vcmi"] - point["vgs"]
        if vsb <= 0:
            raise SizingError(f"{table.point}: M1 needs VGS = {point['vgs']:.3f} V, above vcmi = {conditions['vcmi']} V")
        vds = conditions["vdd"] - load_vsg - vsb
    return table.bias(current, width, stage["pair_length"] * 1e6, vds, vsb)


def load_bias(table, stage, current, width, vsd=None):
    """Bias M3 at a current with its drain at a given VSD, or at its own VSG when none is given."""
    length = stage["load_length"] * 1e6
    if vsd is not None:
        return table.bias(current, width, length, vsd, 0.0)
    level = LOAD_VSG_START
    for _ in range(6):
        point = table.bias(current, width, length, level, 0.0)
        level = point["vgs"]
    return point


def load_width(table, stage, current, coefficient, vsd=None):
    """Return the M3 width that puts the load at an inversion coefficient at one table point."""
    length = stage["load_length"] * 1e6
    level = LOAD_VSG_START if vsd is None else vsd
    for _ in range(8):
        limit = table.gm_id_range(length, level, 0.0)[1]
        result = table.size(gm_id_at(coefficient, limit), current, length, level, 0.0)
        if vsd is not None:
            break
        level = result["vgs"]
    return result["width"]


def widest(requests):
    """Return the greatest width of (point, width) pairs and its point."""
    if not requests:
        raise SizingError("no table point gave a width")
    return max(requests, key=lambda request: request[1])


def size_pair(stage, conditions, current, load_vsg, folder):
    """Return the point that needs the widest M1 for gm1 R, and that width rounded to fingers."""
    gm_needed = stage["gm_r_min"] / stage["r_switch"]
    requests = []
    for point, vsg in load_vsg.items():
        table = lookup.find(point, NMOS, folder)
        width = 100.0
        for _ in range(4):
            bias = pair_bias(table, stage, conditions, current, width, vsg)
            try:
                result = table.size(gm_needed / current, current, stage["pair_length"] * 1e6, bias["vds"], bias["vsb"])
            except lookup.TableError as error:
                raise SizingError(f"gm1 R = {stage['gm_r_min']} is out of reach at {point} with "
                                  f"{current * 1e6:.1f} uA per side: {error}") from None
            width = result["width"]
        requests.append((point, width))
    point, width = widest(requests)
    return point, round_width(width, int(stage["pair_units"] * stage["pair_fingers"]))


def size_load(stage, points, folder):
    """Return the point that needs the widest M3 for its greatest inversion coefficient, and that width."""
    coefficient = stage["load_ic_max"]
    requests = []
    for point in points:
        table = lookup.find(point, PMOS, folder)
        for tail in (stage["tail_high"], stage["tail_low"]):
            try:
                requests.append((point, load_width(table, stage, tail / 2, coefficient)))
            except lookup.TableError as error:
                raise SizingError(f"M3 at an inversion coefficient of {coefficient:g} is out of reach at {point} "
                                  f"with {tail / 2 * 1e6:.1f} uA: {error}") from None
    point, width = widest(requests)
    return point, round_width(width, int(stage["load_fingers"]))


def tail_levels(rows):
    """Return the pair's tail level at the high bias, the lowest of the phase, at every table point."""
    return {row["point"]: row["vsb"] for row in rows if row["device"] == "M1" and row["end"] == "high"}


def sized_tail_levels(sizing, design, folder="build/lut"):
    """Return the tail levels that the first stage of a sizing file sets at every table point."""
    return tail_levels(first_stage_report(sizing, design, list(POINTS), folder))


def first_stage_report(sizing, design, points, folder):
    """Return report rows: every first-stage device at both bias ends and every table point."""
    conditions, stage = design["conditions"], design["first_stage"]
    rows = []
    for point in points:
        nmos, pmos = lookup.find(point, NMOS, folder), lookup.find(point, PMOS, folder)
        for end, tail in (("high", stage["tail_high"]), ("low", stage["tail_low"])):
            current = tail / 2
            load = load_bias(pmos, stage, current, sizing["load"]["width"])
            pair = pair_bias(nmos, stage, conditions, current, sizing["inpair"]["width"], load["vgs"])
            pair_limit = nmos.gm_id_range(sizing["inpair"]["length"], pair["vds"], pair["vsb"])[1]
            load_limit = pmos.gm_id_range(sizing["load"]["length"], load["vds"], 0.0)[1]
            gamma_pair = nmos.gamma(sizing["inpair"]["length"], pair["gm_id"], vds=pair["vds"], vsb=pair["vsb"])
            gamma_load = pmos.gamma(sizing["load"]["length"], load["gm_id"], vds=load["vds"], vsb=0.0)
            for device, values, limit in (("M1", pair, pair_limit), ("M3", load, load_limit)):
                rows.append({
                    "point": point, "end": end, "device": device, "current": current, "vgs": values["vgs"],
                    "vth": abs(values["vth"]), "vds": values["vds"], "vsb": values["vsb"],
                    "gm_id": values["gm_id"], "ic": inversion(values["gm_id"], limit), "gm_gds": values["gm_gds"],
                    "ft": values["ft"], "gm": values["gm"], "cgg": values["cgg"],
                    "cgd": values["cgd"], "gamma": gamma_pair if device == "M1" else gamma_load,
                })
            for row in rows[-2:]:
                row["region"] = region(row["ic"])
            rows[-2]["gm_r"] = pair["gm"] * stage["r_switch"]
            rows[-1]["gm_ratio"] = load["gm"] / pair["gm"]
            rows[-2]["gamma_amp"] = float(equations.gamma_amp(gamma_pair, pair["gm"], load["gm"]))
    return rows


def check(rows, stage):
    """Return the failures of the first-stage placement."""
    limit, wiring = stage["summing_node_limit"], stage["summing_node_wiring"]
    failures = []
    for row in rows:
        where = f"{row['device']} at {row['point']}, {row['end']} bias"
        if row["device"] == "M1":
            if row["end"] == "low" and not row["gm_r"] >= stage["gm_r_min"] * (1 - 1e-9):
                failures.append(f"{where}: gm1 R = {row['gm_r']:.3f} is under {stage['gm_r_min']}")
            if row["end"] == "low" and not row["vgs"] < row["vth"]:
                failures.append(f"{where}: VGS = {row['vgs']:.4f} V is not below vth = {row['vth']:.4f} V, "
                                f"so the pair is not in subthreshold")
            total = summing_node(row, wiring)
            if not total <= limit * (1 + 1e-9):
                failures.append(f"{where}: cgg less cgd of {(row['cgg'] - row['cgd']) * 1e12:.4f} pF plus "
                                f"{wiring * 1e15:g} fF of wiring is {total * 1e12:.4f} pF, over {limit * 1e12:g} pF")
        if row["device"] == "M3" and row["region"] != "moderate":
            failures.append(f"{where}: IC = {row['ic']:.3f}, so the load is in {row['region']} inversion, "
                            f"not moderate")
    return failures


def summing_node(row, wiring):
    """Return the summing node's capacitance to ground, Cs = cgg - cgd plus wiring.

    M1's cgd is left out because it ties the summing node to the first-stage
    output, a feedback path that the loop model stamps on its own.
    """
    return row["cgg"] - row["cgd"] + wiring


def worst_summing_node(rows):
    """Return the M1 row with the greatest gate capacitance."""
    pair = [row for row in rows if row["device"] == "M1"]
    if not pair:
        raise SizingError("the report holds no M1 row")
    for row in pair:
        if not math.isfinite(row["cgg"]):
            raise SizingError(f"M1 at {row['point']}, {row['end']} bias: cgg is {row['cgg']!r}, not a number")
    return max(pair, key=lambda row: row["cgg"])


def pair_costs(sizing, design, folder):
    """Return M1 at its sizing point as sized and with VGS further below vth, at the end-of-phase bias."""
    conditions, stage = design["conditions"], design["first_stage"]
    point, width = sizing["sized_at"], sizing["inpair"]["width"]
    nmos, pmos = lookup.find(point, NMOS, folder), lookup.find(point, PMOS, folder)
    current = stage["tail_low"] / 2
    vsg = load_bias(pmos, stage, current, sizing["load"]["width"])["vgs"]

    def bias(value):
        return pair_bias(nmos, stage, conditions, current, value, vsg)

    def margin(value):
        values = bias(value)
        return values["vgs"] - values["vth"]

    # Widen M1 until VGS sits each step further below vth
    sized = margin(width)
    widths = [width]
    for step in DEEPER_STEPS:
        try:
            log_width = brentq(lambda value: margin(math.exp(value)) - (sized - step),
                               math.log(width), math.log(100 * width), xtol=1e-6)
        except (ValueError, lookup.TableError) as error:
            raise SizingError(f"M1 at {point} cannot go {step * 1e3:g} mV further below vth: {error}") from None
        widths.append(math.exp(log_width))

    rows = []
    for value in widths:
        values = bias(value)
        rows.append({"width": value, "margin": values["vgs"] - values["vth"], "gm_id": values["gm_id"],
                     "ic": inversion(values["gm_id"], nmos.gm_id_range(sizing["inpair"]["length"], values["vds"],
                                                                        values["vsb"])[1]),
                     "cgg": values["cgg"], "gm_r": values["gm"] * stage["r_switch"]})
    return point, rows


def load_costs(sizing, design, folder):
    """Return M3 at its sizing point and the high bias, as sized and at lower inversion coefficients."""
    stage = design["first_stage"]
    point = sizing["load_sized_at"]
    pmos = lookup.find(point, PMOS, folder)
    current = stage["tail_high"] / 2
    length = stage["load_length"] * 1e6
    try:
        widths = [load_width(pmos, stage, current, coefficient) for coefficient in LOAD_COEFFICIENTS]
    except lookup.TableError as error:
        raise SizingError(f"M3 at {point} is out of reach for the cost table: {error}") from None
    rows = []
    for value in widths + [sizing["load"]["width"]]:
        values = load_bias(pmos, stage, current, value)
        limit = pmos.gm_id_range(length, values["vds"], 0.0)[1]
        rows.append({"width": value, "ic": inversion(values["gm_id"], limit), "gm_id": values["gm_id"],
                     "cgg": values["cgg"]})
    return point, rows


def format_report(rows):
    rule = (f"Regions: M1 is in subthreshold when VGS is below the table's vth at its bias. By its inversion "
            f"coefficient (IC) a device is in weak inversion under {WEAK:g}, moderate from {WEAK:g} to {STRONG:g} "
            f"and strong above {STRONG:g}. VGS, VDS and vth of M3 are magnitudes.")
    header = (f"{'point':8s} {'bias':4s} {'dev':3s} {'ID uA':>6s} {'VGS':>6s} {'vth':>6s} {'VGS-vth':>7s} "
              f"{'VDS':>6s} {'VSB':>5s} {'gm/ID':>6s} {'IC':>6s} {'region':8s} {'gm/gds':>7s} {'fT GHz':>7s} "
              f"{'gamma':>6s} {'extra':s}")
    lines = [rule, "", header]
    for row in rows:
        extra = ""
        if "gm_r" in row:
            below = "subthreshold" if row["vgs"] < row["vth"] else "above vth"
            extra = f"{below}, gm1 R = {row['gm_r']:.2f}, gamma_amp = {row['gamma_amp']:.3f}"
        if "gm_ratio" in row:
            extra = f"gm3/gm1 = {row['gm_ratio']:.3f}"
        lines.append(f"{row['point']:8s} {row['end']:4s} {row['device']:3s} {row['current'] * 1e6:6.1f} "
                     f"{row['vgs']:6.3f} {row['vth']:6.3f} {(row['vgs'] - row['vth']) * 1e3:+5.0f}mV "
                     f"{row['vds']:6.3f} {row['vsb']:5.3f} {row['gm_id']:6.2f} {row['ic']:6.2f} "
                     f"{row['region']:8s} {row['gm_gds']:7.1f} {row['ft'] / 1e9:7.3f} {row['gamma']:6.3f} {extra}")
    return "\n".join(lines)


def format_summing(rows, stage):
    limit, wiring = stage["summing_node_limit"], stage["summing_node_wiring"]
    lines = [f"summing node per side: Cs = M1 cgg - cgd plus {wiring * 1e15:g} fF of wiring, limit "
             f"{limit * 1e12:g} pF; the whole cgg plus wiring beside it",
             f"{'point':8s} {'Cs high':>8s} {'Cs low':>8s} {'cgg high':>9s} {'cgg low':>8s}"]
    pair = {(row["point"], row["end"]): row for row in rows if row["device"] == "M1"}
    for point in dict.fromkeys(row["point"] for row in rows):
        high, low = pair[point, "high"], pair[point, "low"]
        lines.append(f"{point:8s} {summing_node(high, wiring) * 1e12:8.4f} {summing_node(low, wiring) * 1e12:8.4f} "
                     f"{(high['cgg'] + wiring) * 1e12:9.4f} {(low['cgg'] + wiring) * 1e12:8.4f}")
    worst = worst_summing_node(rows)
    lines.append(f"greatest: Cs {summing_node(worst, wiring) * 1e12:.4f} pF, cgg plus wiring "
                 f"{(worst['cgg'] + wiring) * 1e12:.4f} pF, at {worst['point']}, {worst['end']} bias")
    return "\n".join(lines)


def format_costs(pair, load, design):
    stage = design["first_stage"]
    (pair_point, pair_rows), (load_point, load_rows) = pair, load
    lines = [f"cost of a deeper pair: M1 at {pair_point}, {stage['tail_low'] / 2 * 1e6:g} uA, first row as sized",
             f"{'VGS-vth mV':>10s} {'gm/ID':>6s} {'IC':>6s} {'W um':>8s} {'cgg pF':>7s} {'gm1 R':>6s}"]
    for row in pair_rows:
        lines.append(f"{row['margin'] * 1e3:10.0f} {row['gm_id']:6.2f} {row['ic']:6.3f} {row['width']:8.1f} "
                     f"{row['cgg'] * 1e12:7.3f} {row['gm_r']:6.2f}")
    lines += ["", f"cost of a lower load IC: M3 at {load_point}, {stage['tail_high'] / 2 * 1e6:g} uA, last row as sized",
              f"{'IC':>6s} {'gm/ID':>6s} {'W um':>8s} {'cgg pF':>7s}"]
    for row in load_rows:
        lines.append(f"{row['ic']:6.2f} {row['gm_id']:6.2f} {row['width']:8.2f} {row['cgg'] * 1e12:7.3f}")
    return "\n".join(lines)

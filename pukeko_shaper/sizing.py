"""Analytic first pass of the SCSR DAC: the pulse from the theory, then the devices that make it.

The pulse search runs the ideal-switch model of the pulse over the RC spread of the kit, with the
resistor's temperature coefficient restored, and over the delay line's tracking. The device pass
sizes the capacitor, the tail on the MIM plus an estimate of the top-plate parasitics, and each
switch for its share of its own branch at the source voltage it sees while it conducts.
"""

import math
import tomllib
from pathlib import Path

import numpy as np

from . import equiripple, pulse

GENERATOR = "pukeko-shaper size (analytic first pass)"
SCHEMA = {
    "clock": {"period_ns": float, "alpha": float, "beta": float, "clamp": float},
    "dac": {"capacitance_ff": float, "vref": float, "vcm": float},
    "rows": {"supp_min_db": float, "charge_tol": float, "peak_ratio_max": float, "segment_tolerance": float},
    "search": {"segments": list, "gamma": list, "tau_over_t": list, "supp_margin_db": float, "peak_margin": float},
    "spread": {"tracking": list, "temperatures": list},
    "kit": {"sheet_ohm": dict, "head_scale": dict, "tc1": float, "tc1_per_ohm": float, "tc2": float,
            "head_tc1": float, "head_tc2": float, "tnom": float, "mim_ff_per_um2": dict, "mim_grow_um": dict},
    "timing": {"gap_ps": float, "break_ps": float, "edge_ps": float, "segment_edge_ps": float, "tail_gap_ps": float},
    "capacitor": {"unit_w_um": float, "unit_l_um": float},
    "resistor": {"width_um": float, "min_length_um": float},
    "switch": {"length_um": float, "min_width_um": float, "branch_ratio": float, "plate_ratio": float,
               "settle_error": float, "settle_share": float, "precharge_share": float, "wiring_ohm": float,
               "drive_wiring_ohm": float, "source_v": list,
               "slow_kohm_um": list, "hot_kohm_um": list, "typical_kohm_um": list},
    "parasitics": {"switch_ff_per_um": float, "wiring_ff_per_unit": float, "series_ohm": float},
    "resize": {"tail_scale": float},
    "line": {"mim_um": list, "driver_n_um": list, "driver_ratio": float, "sense_n_um": float, "threshold": float,
             "gate_ff_per_um": float, "wiring_ff": float, "slow_input_ps": float, "offset_ps": float,
             "tt_tracking": float},
    "drivers": {"edge_ps": float, "last_edge_ps": float, "edge_max_ps": float, "full_on_share": float, "gate_ff_per_um": float,
                "saturation": float, "driver_share": float, "segment_p_um": float, "last_taper": float,
                "reset_taper": float, "plate_taper": float, "precharge_p_share": float, "select_taper": float,
                "select_wiring_um": float, "discharge_taper": float,
                "hold_inverters": int, "hold_taper": float, "wiring_um": float, "budget_fc_per_um": float, "budget_vdd": float,
                "budget_ua": float},
    "modulator": {"osr": float, "order": int},
    "logic": {"late_ps": float, "late_fixed_ps": float, "late_mim_um": float, "late_buffer_n_um": float,
              "late_driver_n_um": float, "kick_ps": float, "kick_fixed_ps": float, "kick_mim_um": float},
}
CORNERS = ("low", "typical", "high")
TABLES = ("slow", "hot", "typical")
ROOM = 27.0

# switch tables checked against the resistor at res high and the table's temperature
SWITCH_POINTS = (("slow", -40.0), ("hot", 125.0))

# res_xhigh_po geometry of the kit's model
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
HEAD_OHM_UM = 188.2


class DesignError(ValueError):
    """A design file that can't be read, or targets that the theory can't meet."""


def load_design(path):
    try:
        design = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not TOML: {error}") from None
    check_design(design, path)
    return design


def check_design(design, path="design"):
    for section in design:
        if section not in SCHEMA:
            raise DesignError(f"{path}: unknown section [{section}]")
    for section, keys in SCHEMA.items():
        given = design.get(section)
        if not isinstance(given, dict):
            raise DesignError(f"{path}: no section [{section}]")
        for key in given:
            if key not in keys:
                raise DesignError(f"{path}: unknown key {section}.{key}")
        for key, kind in keys.items():
            if key not in given:
                raise DesignError(f"{path}: {section}.{key} is missing")
            value = given[key]
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                given[key] = value = float(value)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise DesignError(f"{path}: {section}.{key} must be a {kind.__name__}")
            if kind is float and not math.isfinite(value):
                raise DesignError(f"{path}: {section}.{key} is not finite")
    for section in ("sheet_ohm", "head_scale", "mim_ff_per_um2", "mim_grow_um"):
        table = design["kit"][section]
        if sorted(table) != sorted(CORNERS) or not all(_positive(table[corner]) for corner in CORNERS):
            raise DesignError(f"{path}: kit.{section} needs positive low, typical and high")
    switch = design["switch"]
    if len(switch["source_v"]) < 2 or any(len(switch[f"{table}_kohm_um"]) != len(switch["source_v"]) for table in TABLES):
        raise DesignError(f"{path}: the switch tables need equal lengths of two or more")
    if not all(_positive(value) for table in TABLES for value in switch[f"{table}_kohm_um"]):
        raise DesignError(f"{path}: the switch tables need positive resistances")
    for key in ("settle_error", "settle_share", "precharge_share"):
        if not 0 < switch[key] <= 1:
            raise DesignError(f"{path}: switch.{key} must lie between 0 and 1")
    for key in ("wiring_ohm", "drive_wiring_ohm"):
        if switch[key] < 0:
            raise DesignError(f"{path}: switch.{key} must not be negative")
    if any(b <= a for a, b in zip(switch["source_v"], switch["source_v"][1:])):
        raise DesignError(f"{path}: switch.source_v must rise")
    for key in ("gamma", "tau_over_t"):
        grid = design["search"][key]
        if len(grid) != 3 or not all(_positive(value) for value in grid) or grid[1] < grid[0]:
            raise DesignError(f"{path}: search.{key} is [first, last, step] with positive values")
    if not design["search"]["segments"] or not all(isinstance(m, int) and m >= 2 for m in design["search"]["segments"]):
        raise DesignError(f"{path}: search.segments needs whole numbers of 2 or more")
    for key in ("tracking", "temperatures"):
        if not design["spread"][key] or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in design["spread"][key]):
            raise DesignError(f"{path}: spread.{key} needs numbers")
    line = design["line"]
    if len(line["mim_um"]) != len(line["driver_n_um"]) or not line["mim_um"]:
        raise DesignError(f"{path}: line.mim_um and line.driver_n_um need one entry for each pair")
    if not all(_positive(value) for value in line["mim_um"] + line["driver_n_um"]):
        raise DesignError(f"{path}: the line's loads and drives must be positive")
    if not 0 < line["threshold"] < 1:
        raise DesignError(f"{path}: line.threshold must lie between 0 and 1")
    drivers = design["drivers"]
    if not 0 < drivers["driver_share"] < 1 or not 0 < drivers["full_on_share"] <= 1:
        raise DesignError(f"{path}: drivers.driver_share and drivers.full_on_share must lie between 0 and 1")
    if drivers["edge_max_ps"] < drivers["edge_ps"]:
        raise DesignError(f"{path}: drivers.edge_max_ps must not lie under drivers.edge_ps")
    for key in ("last_taper", "reset_taper", "plate_taper", "select_taper", "discharge_taper", "hold_taper",
                "budget_fc_per_um", "budget_vdd", "budget_ua"):
        if not _positive(drivers[key]):
            raise DesignError(f"{path}: drivers.{key} must be positive")
    if not 0 < drivers["precharge_p_share"] <= 1 or drivers["wiring_um"] < 0 or drivers["select_wiring_um"] < 0:
        raise DesignError(f"{path}: drivers.precharge_p_share must lie above 0 and at most 1, and the wiring at 0 or more")
    if drivers["hold_inverters"] < 0 or drivers["hold_inverters"] % 2:
        raise DesignError(f"{path}: drivers.hold_inverters must be an even count, so that the held copies keep their sense")
    logic = design["logic"]
    for key in ("late", "kick"):
        if logic[f"{key}_ps"] <= logic[f"{key}_fixed_ps"] or not _positive(logic[f"{key}_mim_um"]):
            raise DesignError(f"{path}: logic.{key}_ps must exceed logic.{key}_fixed_ps, and logic.{key}_mim_um be positive")
    modulator = design["modulator"]
    if not _positive(modulator["osr"]) or modulator["order"] < 1:
        raise DesignError(f"{path}: modulator.osr must be positive and modulator.order at least 1")
    if not 0 < design["resize"]["tail_scale"] <= 1:
        raise DesignError(f"{path}: resize.tail_scale must lie above 0 and at most 1")
    for section, key in (("dac", "capacitance_ff"), ("dac", "vref"), ("clock", "period_ns"),
                         ("capacitor", "unit_w_um"), ("capacitor", "unit_l_um"), ("resistor", "width_um")):
        if not _positive(design[section][key]):
            raise DesignError(f"{path}: {section}.{key} must be positive")


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def _grid(first, last, step):
    return [round(first + index * step, 6) for index in range(int(round((last - first) / step)) + 1)]


# RC spread

def temperature_factor(kit, temp, sheet):
    """The res_xhigh_po body's factor at temp from the model card, which ngspice 45 drops."""
    delta = temp - kit["tnom"]
    return 1 + (kit["tc1"] + kit["tc1_per_ohm"] * sheet) * delta + kit["tc2"] * delta ** 2


def head_factor(kit, temp):
    delta = temp - kit["tnom"]
    return 1 + kit["head_tc1"] * delta + kit["head_tc2"] * delta ** 2


def unit_capacitance_ff(design, corner="typical"):
    kit, unit = design["kit"], design["capacitor"]
    grow = kit["mim_grow_um"][corner]
    return kit["mim_ff_per_um2"][corner] * (unit["unit_w_um"] + grow) * (unit["unit_l_um"] + grow)


def resistor_scale(design, corner, temp):
    """A res_xhigh_po body at this corner and temperature over its value at typical, 27 C."""
    kit, typical = design["kit"], design["kit"]["sheet_ohm"]["typical"]
    sheet = kit["sheet_ohm"][corner]
    return sheet / typical * temperature_factor(kit, temp, sheet) / temperature_factor(kit, ROOM, typical)


def pulse_start(design):
    """The start of the discharge as a fraction of T: alpha plus the break after the reset."""
    clock = design["clock"]
    return clock["alpha"] + design["timing"]["break_ps"] * 1e-3 / clock["period_ns"]


def least_slow_rc(design):
    """The least RC at res and cap high over the temperatures, over its value at tt, 27 C."""
    kit, typical = design["kit"], design["kit"]["sheet_ohm"]["typical"]
    room = temperature_factor(kit, ROOM, typical)
    sheet = kit["sheet_ohm"]["high"]
    capacitance = unit_capacitance_ff(design, "high") / unit_capacitance_ff(design)
    return min(sheet / typical * temperature_factor(kit, temp, sheet) / room * capacitance
               for temp in design["spread"]["temperatures"])


def rc_points(design):
    """RC at the nine corner points over its value at tt, 27 C: res and cap move together."""
    kit, typical = design["kit"], design["kit"]["sheet_ohm"]["typical"]
    room = temperature_factor(kit, ROOM, typical)
    found = set()
    for corner in CORNERS:
        sheet = kit["sheet_ohm"][corner]
        capacitance = unit_capacitance_ff(design, corner) / unit_capacitance_ff(design)
        for temp in design["spread"]["temperatures"]:
            found.add(round(sheet / typical * temperature_factor(kit, temp, sheet) / room * capacitance, 4))
    return sorted(found)


# pulse

def judge(design, segments, gamma, tau_over_t):
    """The pulse over the spread against the rows: (worst figures, rows missed, margin score)."""
    clock, rows, search = design["clock"], design["rows"], design["search"]
    alpha, beta = pulse_start(design), clock["beta"]
    points = rc_points(design)
    scr = pulse.scr_tau_over_t(rows["supp_min_db"], alpha, beta, max(points))
    instants, constants, ripple = equiripple.instants(alpha, gamma, tau_over_t, segments)
    worst = pulse.worst(pulse.spread(instants, constants, alpha, beta, points, design["spread"]["tracking"],
                                     clock["clamp"], scr))
    supp, charge, peak = (worst[key][0] for key in ("supp_db", "charge", "peak_ratio"))
    missed = [name for name, wrong in (
        ("suppression", supp < rows["supp_min_db"] + search["supp_margin_db"]),
        ("charge", abs(charge - 1) > rows["charge_tol"]),
        ("peak_vs_scr", peak > rows["peak_ratio_max"] - search["peak_margin"])) if wrong]
    score = min((supp - rows["supp_min_db"]) / rows["supp_min_db"], (rows["peak_ratio_max"] - peak) / rows["peak_ratio_max"])
    return dict(segments=segments, gamma=gamma, tau_over_t=tau_over_t, ripple=ripple, instants=list(instants),
                time_constants=list(constants), scr_tau_over_t=scr, rc_points=points, worst=worst,
                missed=missed, score=score)


def choose_pulse(design):
    """The segments, gamma and tau that leave the most margin on the worst point; fewer segments win a tie.

    A segment shorter than the slew-controlled gate edge never turns its switch fully on, so such
    pulses are left out, as are those whose shortest segment at ss, at the fastest line that the
    spread allows, does not leave a switch time to turn fully on with the greatest edge there.
    """
    clock, search = design["clock"], design["search"]
    start = pulse_start(design)
    drivers = design["drivers"]
    shortest = max(design["timing"]["segment_edge_ps"],
                   drivers["full_on_share"] * drivers["edge_max_ps"] / (least_slow_rc(design) * min(design["spread"]["tracking"])))
    shortest *= 1e-3 / clock["period_ns"]
    best = None
    for segments in sorted(search["segments"]):
        for gamma in _grid(*search["gamma"]):
            if gamma >= clock["beta"] - start:
                continue
            for tau_over_t in _grid(*search["tau_over_t"]):
                instants, _, _ = equiripple.instants(start, gamma, tau_over_t, segments)
                if min(np.diff(instants)) < shortest:
                    continue
                found = judge(design, segments, gamma, tau_over_t)
                if not found["missed"] and (best is None or found["score"] > best["score"] + 1e-9):
                    best = found
    if best:
        return best
    raise DesignError("no pulse in the search meets the suppression, charge and peak rows over the spread")


# devices

def _table(design, corner):
    switch = design["switch"]
    return np.array(switch["source_v"]), np.array(switch[f"{corner}_kohm_um"]) * 1e3


def switch_ohm_um(design, corner, volts):
    """On-resistance times width at these source voltages; past the table's ends is an error."""
    sources, values = _table(design, corner)
    volts = np.atleast_1d(volts)
    if volts.min() < sources[0] - 1e-9 or volts.max() > sources[-1] + 1e-9:
        raise DesignError(f"a switch source voltage of {volts.max():.3f} V lies outside the switch table")
    return np.interp(volts, sources, values)


def resistor_ohm(design, length_um, corner="typical"):
    kit, width = design["kit"], design["resistor"]["width_um"]
    effective = width - WIDTH_LOSS_UM
    head = HEAD_OHM_UM / (effective + width) * kit["head_scale"][corner]
    return 2 * head + kit["sheet_ohm"][corner] * (length_um - LENGTH_LOSS_UM) / effective


def resistor_length_um(design, ohms):
    kit, width = design["kit"], design["resistor"]["width_um"]
    effective = width - WIDTH_LOSS_UM
    head = HEAD_OHM_UM / (effective + width)
    length = LENGTH_LOSS_UM + (ohms - 2 * head) * effective / kit["sheet_ohm"]["typical"]
    if length < design["resistor"]["min_length_um"]:
        raise DesignError(f"a branch of {ohms:.0f} ohm needs a resistor under the shortest drawn length")
    return length


def _up(value, grid=0.01):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def _near(value, grid=0.01):
    return round(round(value / grid) * grid, 6)


def top_plate_volts(design, choice, start, stop, count=200):
    """The top plate of the half that steps up, in the ideal pulse at nominal, from start to stop (s)."""
    clock, dac = design["clock"], design["dac"]
    period = clock["period_ns"] * 1e-9
    times = np.linspace(start, stop, count) / period
    current = pulse.scsr_current(times, choice["instants"], choice["time_constants"], clock["beta"])
    constants = np.array(choice["time_constants"])
    segment = np.searchsorted(choice["instants"], times, side="right") - 1
    return dac["vcm"] + dac["vref"] * current * constants[segment]


def _widest(products, scales, resistor, ratio, least, wiring=0.0):
    """The narrowest width that holds a switch and its wiring to ratio of its resistor at every switch point.

    products holds the switch's on-resistance times width from each table, and scales the
    resistor's value at each table's point over its value at tt, 27 C.
    """
    widths = [least]
    for table, scale in scales:
        room = ratio * resistor * scale - wiring
        if room <= 0:
            raise DesignError(f"the wiring alone takes a {ratio} share of a {resistor:.0f} ohm resistor")
        widths.append(products[table] / room)
    return _up(max(widths))


def settle_ohm(design, capacitance_f):
    """The resistance in series with the capacitor that settles the top plate's kick to
    settle_error within settle_share of the reset window."""
    clock, timing, switch = design["clock"], design["timing"], design["switch"]
    window = (clock["alpha"] * clock["period_ns"] * 1e3 - timing["gap_ps"] - timing["edge_ps"]) * 1e-12
    window *= switch["settle_share"]
    if window <= 0:
        raise DesignError("the reset window is closed by its gap and edges")
    return window / (math.log(1 / switch["settle_error"]) * capacitance_f)


def precharge_widths_um(design, capacitance_f):
    """The precharge switches to VREF and to VSS, each taking precharge_share of the settling
    resistance at ss, 1.62 V, 125 C."""
    switch, dac = design["switch"], design["dac"]
    share = settle_ohm(design, capacitance_f) * switch["precharge_share"]
    return [_up(max(switch["min_width_um"], float(switch_ohm_um(design, "hot", level)[0]) / share))
            for level in (dac["vref"], 0.0)]


def reset_width_um(design, capacitance_f, plate_ohm):
    """The reset switch that settles the top plate's kick to settle_error within settle_share of the reset window.

    The kick decays through the reset switch, the capacitor and the precharge switch in series,
    all at ss, 1.62 V, 125 C, where the switches are weakest.
    """
    switch, dac = design["switch"], design["dac"]
    allowed = settle_ohm(design, capacitance_f) - plate_ohm
    if allowed <= 0:
        raise DesignError("the precharge switch alone keeps the top plate from settling in the reset window")
    return _up(max(switch["min_width_um"], float(switch_ohm_um(design, "hot", dac["vcm"])[0]) / allowed))


def size_devices(design, choice):
    clock, dac, switch = design["clock"], design["dac"], design["switch"]
    period = clock["period_ns"] * 1e-9
    segments = choice["segments"]
    unit_ff = unit_capacitance_ff(design)
    units = max(1, round(dac["capacitance_ff"] / unit_ff))
    drawn_ff = units * unit_ff
    high_ff = units * unit_capacitance_ff(design, "high")
    instants = [t * period for t in choice["instants"]]
    windows = [(instant, instants[-1]) for instant in instants[:-1]] + [(instants[-1], clock["beta"] * period)]
    share = 1 / (1 + switch["branch_ratio"])
    sources = [dac["vcm"] + (top_plate_volts(design, choice, *window) - dac["vcm"]) * share for window in windows]
    scales = [(table, resistor_scale(design, "high", temp)) for table, temp in SWITCH_POINTS]
    branch_products = [{table: float(np.mean(switch_ohm_um(design, table, volts))) for table, _ in SWITCH_POINTS}
                       for volts in sources]
    plate_products = [{table: float(switch_ohm_um(design, table, level)[0]) for table, _ in SWITCH_POINTS}
                      for level in (dac["vref"], 0.0)]
    plate_typical = switch_ohm_um(design, "typical", np.array([dac["vref"], 0.0]))
    typical_products = [float(np.mean(switch_ohm_um(design, "typical", volts))) for volts in sources]

    # the tail resized from the extraction's slowest point
    targets = np.array(choice["time_constants"][:-1] + [choice["time_constants"][-1] * design["resize"]["tail_scale"]])

    # first guess: each switch against its whole branch on the MIM alone
    guess = equiripple.branch_resistances(targets, drawn_ff * 1e-15, period)
    widths = [_widest(products, scales, total, switch["branch_ratio"], switch["min_width_um"], switch["wiring_ohm"])
              for products, total in zip(branch_products, guess)]
    plate_widths = [_widest(products, scales, guess[-1], switch["plate_ratio"], switch["min_width_um"],
                            switch["drive_wiring_ohm"]) for products in plate_products]
    reset_w = switch["min_width_um"]
    precharge_w = [switch["min_width_um"]] * 2

    # widths and parasitics settle together within a few passes
    seen = []
    for _ in range(20):
        parasitic_ff = (design["parasitics"]["switch_ff_per_um"] * (sum(widths) + reset_w)
                        + design["parasitics"]["wiring_ff_per_unit"] * units)
        total_f = (drawn_ff + parasitic_ff) * 1e-15
        # the bottom-plate drive and the wiring are in series with every segment's network
        plate_ohm = float(np.mean(plate_typical / np.array(plate_widths)))
        series_ohm = plate_ohm + design["parasitics"]["series_ohm"]
        network = targets - series_ohm * total_f / period
        if network.min() <= 0:
            raise DesignError("the series resistance alone exceeds the tail's time constant")
        branches = equiripple.branch_resistances(network, total_f, period)
        switch_typical = [product / width for product, width in zip(typical_products, widths)]
        resistors = [total - on for total, on in zip(branches, switch_typical)]
        if min(resistors) <= 0:
            raise DesignError("the switches leave no room for a resistor in some branch")
        new = [_widest(products, scales, resistor, switch["branch_ratio"], switch["min_width_um"], switch["wiring_ohm"])
               for products, resistor in zip(branch_products, resistors)]
        new_plate = [_widest(products, scales, resistors[-1], switch["plate_ratio"], switch["min_width_um"],
                             switch["drive_wiring_ohm"]) for products in plate_products]
        settling_f = (high_ff + parasitic_ff) * 1e-15
        new_precharge = precharge_widths_um(design, settling_f)
        precharge_hot = max(float(switch_ohm_um(design, "hot", level)[0]) / width
                            for level, width in zip((dac["vref"], 0.0), new_precharge))
        new_reset = reset_width_um(design, settling_f, precharge_hot)
        if new == widths and new_plate == plate_widths and new_reset == reset_w and new_precharge == precharge_w:
            break
        # The reset and the precharge switches can trade 0.01 um of rounding back and forth, so
        # a state seen before ends the loop with the wider of each switch.
        state = (new, new_plate, new_reset, new_precharge)
        if state in seen:
            widths, plate_widths = [max(pair) for pair in zip(widths, new)], [max(pair) for pair in zip(plate_widths, new_plate)]
            reset_w, precharge_w = max(reset_w, new_reset), [max(pair) for pair in zip(precharge_w, new_precharge)]
            break
        seen.append(state)
        widths, plate_widths, reset_w, precharge_w = new, new_plate, new_reset, new_precharge
    else:
        raise DesignError("the switch widths and the top-plate parasitics do not settle")

    lengths = [_near(resistor_length_um(design, ohms)) for ohms in resistors]
    drawn = [resistor_ohm(design, length) for length in lengths]
    tail_s = (drawn[-1] + switch_typical[-1] + series_ohm) * total_f
    return {
        "capacitor": {"unit_w_um": design["capacitor"]["unit_w_um"], "unit_l_um": design["capacitor"]["unit_l_um"],
                      "units_per_half": units, "unit_ff": round(unit_ff, 3), "drawn_ff": round(drawn_ff, 3),
                      "parasitic_ff": round(parasitic_ff, 3)},
        "reset": {"w_um": reset_w, "l_um": switch["length_um"]},
        "series_ohm": round(series_ohm, 1),
        "plate": {"ref_w_um": plate_widths[0], "vss_w_um": plate_widths[1], "l_um": switch["length_um"],
                  "typical_ohm": round(plate_ohm, 1)},
        "precharge": {"ref_w_um": precharge_w[0], "vss_w_um": precharge_w[1], "l_um": switch["length_um"]},
        "branches": [{"switch_w_um": width, "switch_l_um": switch["length_um"], "resistor_w_um": design["resistor"]["width_um"],
                      "resistor_l_um": length, "branch_ohm": round(float(total), 1), "resistor_ohm": round(ohms, 1),
                      "switch_ohm": round(on, 1), "source_v": round(float(np.mean(volts)), 4)}
                     for width, length, total, ohms, on, volts in zip(widths, lengths, branches, drawn, switch_typical, sources)],
        "tail_ns": round(tail_s * 1e9, 4),
    }


def model_figures(design, choice, devices):
    """The pulse model at tt, 27 C for the drawn tail and the bench's timing: what the core bench is held to.

    Branch M closes a tail gap after the others open, so the model has an open segment there.
    """
    clock = design["clock"]
    period = clock["period_ns"] * 1e-9
    gap = design["timing"]["tail_gap_ps"] * 1e-12 / period
    instants = list(choice["instants"]) + [choice["instants"][-1] + gap]
    constants = list(choice["time_constants"][:-1]) + [math.inf, devices["tail_ns"] * 1e-9 / period]
    figures = pulse.evaluate(instants, constants, pulse_start(design), clock["beta"],
                             scr_tau_over_t=choice["scr_tau_over_t"])
    return {"supp_db": round(figures.supp_db, 3), "charge": round(figures.charge, 5),
            "peak_tq": round(figures.peak / figures.charge, 4), "peak_ratio": round(figures.peak_ratio, 4)}


def fault_figures(design, choice, devices):
    """The pulse model over the spread with the drawn tail, clean and with each planted resistor
    fault: branch M's resistor doubled, and branch M open."""
    clock = design["clock"]
    period_ns = clock["period_ns"]
    last = devices["branches"][-1]
    tail = devices["tail_ns"] / period_ns
    doubled = tail * (1 + last["resistor_ohm"] / (last["resistor_ohm"] + last["switch_ohm"] + devices["series_ohm"]))

    def spread(tail_over_t):
        return pulse.spread(choice["instants"], list(choice["time_constants"][:-1]) + [tail_over_t], pulse_start(design),
                            clock["beta"], choice["rc_points"], design["spread"]["tracking"], clock["clamp"],
                            choice["scr_tau_over_t"])

    def least(points, name):
        value, rc, tracking = pulse.worst(points)[name]
        return {"value": round(float(value), 4), "rc": rc, "tracking": tracking}

    opened = [figures.charge for _, _, figures in spread(math.inf)]
    return {"clean_supp_db": least(spread(tail), "supp_db"), "doubled_tail_ns": round(doubled * period_ns, 4),
            "last_resistor_doubled_supp_db": least(spread(doubled), "supp_db"),
            "branch_m_open_charge": [round(min(opened), 4), round(max(opened), 4)]}


# in-band noise

BOLTZMANN = 1.380649e-23


def ktc_noise_dbfs(capacitance_f, vref, osr, temp=ROOM):
    """In-band kT/C noise of the differential DAC over a full-scale sine, in dBFS.

    Each half's top plate takes kT/C when the reset opens and again when branch M opens, and
    both samples reach the integrator, so the differential charge carries 4kTC a period, white
    over the Nyquist band. Full scale is the DAC's charge, 2 C VREF.
    """
    if capacitance_f <= 0 or vref <= 0 or osr <= 0:
        raise DesignError("the kT/C noise needs a positive capacitance, step and oversampling ratio")
    variance = 4 * BOLTZMANN * (temp + 273.15) * capacitance_f / osr
    full_scale = 2 * capacitance_f * vref
    return 10 * math.log10(variance / (full_scale ** 2 / 2))


def quantization_noise_dbfs(order, osr):
    """In-band quantization noise of a 1-bit modulator with NTF (1 - 1/z)^order, over a full-scale
    sine, in dBFS: the quantizer's error of step 2 full scales, shaped and integrated to f_B."""
    if order < 1 or osr <= 0:
        raise DesignError("the quantization noise needs an order of at least 1 and a positive oversampling ratio")
    shaped = (4 / 12) * math.pi ** (2 * order) / ((2 * order + 1) * osr ** (2 * order + 1))
    return 10 * math.log10(shaped / 0.5)


def noise_figures(design, devices):
    modulator = design["modulator"]
    capacitance = devices["capacitor"]["units_per_half"] * devices["capacitor"]["unit_ff"] * 1e-15
    return {"osr": modulator["osr"], "order": modulator["order"], "ktc_dbfs": round(ktc_noise_dbfs(capacitance, design["dac"]["vref"], modulator["osr"]), 2),
            "quantization_dbfs": round(quantization_noise_dbfs(modulator["order"], modulator["osr"]), 2)}


def size(design, source="design/scsr_dac.toml"):
    choice = choose_pulse(design)
    devices = size_devices(design, choice)
    clock = design["clock"]
    period_ns = clock["period_ns"]
    worst = {key: {"value": round(float(value), 5), "rc": rc, "tracking": tracking}
             for key, (value, rc, tracking) in choice["worst"].items()}
    return {
        "generator": f"{GENERATOR} from {source}; generated, do not edit",
        "pulse": {"segments": choice["segments"], "gamma": choice["gamma"], "tau_over_t": choice["tau_over_t"],
                  "ripple": round(choice["ripple"], 6),
                  "instants_ns": [round(t * period_ns, 4) for t in choice["instants"]],
                  "time_constants_ns": [round(t * period_ns, 4) for t in choice["time_constants"]],
                  "scr_tau_over_t": round(choice["scr_tau_over_t"], 5), "rc_points": choice["rc_points"],
                  "worst": worst},
        "step_v": design["dac"]["vref"],
        **devices,
        "model": model_figures(design, choice, devices),
        "noise": noise_figures(design, devices),
        "faults": fault_figures(design, choice, devices),
        "timing": {"period_ns": period_ns, **design["timing"]},
        "ctrl": size_ctrl(design, choice, devices),
    }


# control cell

def mim_ff(design, side_um, corner="typical"):
    kit = design["kit"]
    grow = kit["mim_grow_um"][corner]
    return kit["mim_ff_per_um2"][corner] * (side_um + grow) ** 2


def line_nodes_ff(design):
    """The load of each stage's node: its MIM unit, its drawn wiring, the next driver's gate and, after a pair,
    the tap's sense inverter."""
    line = design["line"]
    ratio, gate = line["driver_ratio"], line["gate_ff_per_um"]
    pairs = len(line["mim_um"])
    loads = []
    for pair in range(pairs):
        for stage in range(2):
            following = pair + 1 if stage else pair
            load = mim_ff(design, line["mim_um"][pair]) + line["wiring_ff"]
            if following < pairs:
                load += gate * line["driver_n_um"][following] * (1 + ratio)
            if stage:
                load += gate * line["sense_n_um"] * (1 + ratio)
            loads.append(load * 1e-15)
    return loads


def stage_factors(design):
    """ln(VDD/V_M) for a node that falls to the next switching point, ln(VDD/(VDD - V_M)) for one that rises."""
    threshold = design["line"]["threshold"]
    return math.log(1 / threshold), math.log(1 / (1 - threshold))


def tap_delays(design, ohms):
    """The delay of each tap after the line's start, for one resistor a pair (s)."""
    line = design["line"]
    loads = line_nodes_ff(design)
    fall, rise = stage_factors(design)
    slow = line["slow_input_ps"] * 1e-12
    total, taps = line["offset_ps"] * 1e-12 - slow, []
    for pair, resistance in enumerate(ohms):
        total += resistance * (fall * loads[2 * pair] + rise * loads[2 * pair + 1]) + 2 * slow
        taps.append(total)
    return taps


def size_line(design, choice):
    """One resistor a pair of stages, so that tap k lands at the line's typical speed times its nominal delay."""
    line = design["line"]
    period = design["clock"]["period_ns"] * 1e-9
    instants = np.array(choice["instants"]) * period
    targets = (instants[1:] - instants[0]) * line["tt_tracking"]
    if len(targets) != len(line["mim_um"]):
        raise DesignError(f"the line has {len(line['mim_um'])} pairs for {len(targets)} taps")
    loads = line_nodes_ff(design)
    fall, rise = stage_factors(design)
    slow = line["slow_input_ps"] * 1e-12
    ohms, before = [], line["offset_ps"] * 1e-12 - slow
    for pair, target in enumerate(targets):
        room = target - before - 2 * slow
        resistance = room / (fall * loads[2 * pair] + rise * loads[2 * pair + 1])
        if resistance <= 0:
            raise DesignError(f"tap {pair + 2} comes before its pair's fixed delays")
        ohms.append(resistance)
        before = target
    lengths = [_near(resistor_length_um(design, value)) for value in ohms]
    drawn = [resistor_ohm(design, length) for length in lengths]
    expected = tap_delays(design, drawn)
    return {
        "stages": [{"mim_um": line["mim_um"][pair], "driver_n_um": line["driver_n_um"][pair],
                    "driver_p_um": _near(line["driver_n_um"][pair] * line["driver_ratio"]),
                    "resistor_l_um": lengths[pair]} for pair in range(len(targets)) for _ in range(2)],
        "sense_n_um": line["sense_n_um"], "sense_p_um": _near(line["sense_n_um"] * line["driver_ratio"]),
        "taps": [{"target_ns": round(target * 1e9, 4), "expected_ns": round(value * 1e9, 4)}
                 for target, value in zip(targets, expected)],
    }


def size_drivers(design, devices):
    """The slew resistor and the driver of each segment gate, for an edge of edge_ps on the fall at tt.

    A gate carries both halves' switches. The driver's nmos takes driver_share of the fall's
    resistance, at saturation times its table value while it slews. Branch M's gate falls through
    two nfets in series on the clock edge, each as wide as its load over last_taper, which
    take a share of the fall as well.
    """
    drivers, switch = design["drivers"], design["switch"]
    product = float(switch_ohm_um(design, "typical", 0.0)[0]) * drivers["saturation"]
    gates = []
    count = len(devices["branches"])
    for index, branch in enumerate(devices["branches"]):
        load_um = 2 * branch["switch_w_um"]
        load = load_um * drivers["gate_ff_per_um"] * 1e-15
        edge = drivers["last_edge_ps"] if index == count - 1 else drivers["edge_ps"]
        total = edge * 1e-12 / (2.2 * load)
        if index == count - 1:
            width = _up((load_um + drivers["wiring_um"]) / drivers["last_taper"])
            # a pull-up of half the width holds branch M's rise back at the fast points
            length, pull_up = switch["length_um"], _up(width / 2)
            # two nmos in series
            on = 2 * product / width
        else:
            width = switch["min_width_um"]
            length = max(switch["length_um"], _near(drivers["driver_share"] * total * width / product * switch["length_um"]))
            pull_up = drivers["segment_p_um"]
            on = product * length / switch["length_um"] / width
        resistor = total - on
        if resistor <= 0:
            raise DesignError(f"the driver of gate {index + 1} alone is slower than the edge")
        gates.append({"driver_n_um": width, "driver_n_l_um": length, "driver_p_um": pull_up,
                      "resistor_l_um": _near(resistor_length_um(design, resistor))})
    return gates


def size_plates(design, devices):
    """The reset's NOR, the four bottom-plate drives and the four precharge switches' inverters,
    each tapered from the switch gate that it drives.

    A wide drive serves the discharge alone: an inverter of its discharge select, its pfet as wide
    as the switch gate and its wiring over plate_taper, its nfet half that, as the drive lets go
    only after T. A precharge switch's inverter turns it off at T/4 through an nfet of the same
    taper, and its pfet only starts the precharge after T, so it takes a small share. Each
    select's strong devices are the final stage's input and the select's wiring over
    select_taper, but for the discharge select's nfets, which take discharge_taper: they set
    the designed delay of the discharge after the precharge at T/4.
    """
    drivers, least = design["drivers"], design["switch"]["min_width_um"]
    wiring = drivers["wiring_um"]
    reset_n = _up((2 * devices["reset"]["w_um"] + wiring) / drivers["reset_taper"])
    kinds, switches = {}, {}
    for kind in ("ref", "vss"):
        final = _up((devices["plate"][f"{kind}_w_um"] + wiring) / drivers["plate_taper"])
        kinds[kind] = {"n_um": _up(max(least, final / 2)), "p_um": final}
        final = _up(max(least, (devices["precharge"][f"{kind}_w_um"] + wiring) / drivers["plate_taper"]))
        switches[kind] = {"n_um": final, "p_um": _up(max(least, drivers["precharge_p_share"] * final))}
    precharge_load = max(kind["n_um"] + kind["p_um"] for kind in switches.values()) + drivers["select_wiring_um"]
    discharge_load = max(kind["n_um"] + kind["p_um"] for kind in kinds.values()) + drivers["select_wiring_um"]
    taper = drivers["select_taper"]
    return {
        "reset": {"n_um": reset_n, "p_um": _up(3 * reset_n)},
        "plates": {
            **kinds,
            "precharge_switches": switches,
            "precharge": {"n_um": _up(max(least, precharge_load / taper / 2)), "p_um": _up(precharge_load / taper),
                          "hold_p_um": least},
            "discharge": {"n_um": _up(max(least, discharge_load / drivers["discharge_taper"] / 2)),
                          "p_um": _up(discharge_load / taper / 1.5),
                          "hold_n_um": least, "hold_p_um": least},
        },
    }


# gates of the inverter that reads a held-back edge's RC node, nfet and pfet
DELAY_READER_UM = 1.0 + 2.0


def size_delay(design, key):
    """One RC stage that holds a clock edge back by logic.KEY_ps at tt: an inverter into a res_xhigh_po_1p41
    and a MIM unit, read by the next inverter at its switching point. KEY_fixed_ps is the stage's
    gates and the logic after it, fitted to the phases bench."""
    logic, line = design["logic"], design["line"]
    side = logic[f"{key}_mim_um"]
    load = (mim_ff(design, side) + line["wiring_ff"] + line["gate_ff_per_um"] * DELAY_READER_UM) * 1e-15
    fall, _ = stage_factors(design)
    ohms = (logic[f"{key}_ps"] - logic[f"{key}_fixed_ps"]) * 1e-12 / (fall * load)
    return {"resistor_l_um": _near(resistor_length_um(design, ohms)), "mim_um": side}


def driver_budget(design, ctrl, devices):
    """The current that VDD spends at the budget's supply on the core's switch gates and on the
    inputs of the stages that drive them, each charged once a period; the clocks charge the
    selects' clock inputs. Each period the two halves raise one wide drive and one precharge
    switch of each kind between them, whatever the bit (uA)."""
    drivers = design["drivers"]
    plates, gates = ctrl["plates"], ctrl["gates"]
    stages = sum(plates[kind]["n_um"] + plates[kind]["p_um"] for kind in ("ref", "vss"))
    stages += sum(plates["precharge_switches"][kind]["n_um"] + plates["precharge_switches"][kind]["p_um"]
                  for kind in ("ref", "vss"))
    stages += ctrl["reset"]["n_um"] + ctrl["reset"]["p_um"]
    stages += sum(gate["driver_n_um"] + gate["driver_p_um"] for gate in gates[:-1])
    stages += gates[-1]["driver_n_um"] + gates[-1]["driver_p_um"]
    switches = 2 * (devices["reset"]["w_um"] + sum(branch["switch_w_um"] for branch in devices["branches"]))
    switches += sum(devices[group][f"{kind}_w_um"] for group in ("plate", "precharge") for kind in ("ref", "vss"))
    period = design["clock"]["period_ns"] * 1e-9
    return (stages + switches) * drivers["budget_fc_per_um"] * 1e-15 / period * 1e6


def size_hold(design, last):
    """The held-back copies before branch M's pull-up: an even count of inverters, the last of
    each driving its pfet of the stack, tapered from it."""
    drivers = design["drivers"]
    n_um = max(design["switch"]["min_width_um"], _near(last["driver_p_um"] / (3 * drivers["hold_taper"])))
    return {"hold_inverters": drivers["hold_inverters"], "hold_last_n_um": n_um, "hold_last_p_um": _near(2 * n_um)}


def size_ctrl(design, choice, devices):
    """The control cell, and the switches' source voltages at t_M that its bench judges the gap against."""
    drivers, dac, logic = design["drivers"], design["dac"], design["logic"]
    period = design["clock"]["period_ns"] * 1e-9
    last = choice["instants"][-1] * period
    top = float(top_plate_volts(design, choice, last - 1e-12, last, 2)[-1]) - dac["vcm"]
    share = 1 / (1 + design["switch"]["branch_ratio"])
    gates = size_drivers(design, devices)
    ctrl = {
        "source_v_at_t_m": {"rising": round(dac["vcm"] + top * share, 4), "falling": round(dac["vcm"] - top, 4)},
        "line": size_line(design, choice),
        "gates": gates,
        **size_plates(design, devices),
        "late": {**size_delay(design, "late"), "buffer_n_um": logic["late_buffer_n_um"],
                 "driver_n_um": logic["late_driver_n_um"]},
        "kick": size_delay(design, "kick"),
        **size_hold(design, gates[-1]),
        "edge_ps": drivers["edge_ps"], "edge_max_ps": drivers["edge_max_ps"],
    }
    budget = driver_budget(design, ctrl, devices)
    if budget > drivers["budget_ua"]:
        raise DesignError(f"the core's gates and their drivers take {budget:.0f} uA at {drivers['budget_vdd']} V, "
                          f"over the budget's {drivers['budget_ua']:.0f} uA")
    ctrl["driver_budget_ua"] = round(budget, 1)
    return ctrl

"""SPICE netlists of the DAC cells and the stimuli of their benches, from the committed sizes."""

import json
import sys
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

# Each measured period lies between two of the same bit: both plates flip at its reset, and
# its charge is read between two equal states of every gate, so no coupled gate edge is
# counted once only. The run starts as a period of bit PREVIOUS ends, with its discharge
# levels on and the top plates held, so that the first period is one of them.
PREVIOUS = 1
BITS = (1, 1, 0, 0, 0)
MEASURED = {1: 0, 0: 3}
HALVES = ("p", "n")

# The tail's time constant is read over its first nanosecond, well above the current at T.
TAIL_FIT = 1e-9


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), keep_trailing_newline=True,
                              undefined=jinja2.StrictUndefined)


def read_sizes(path):
    try:
        sizes = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    for key in ("pulse", "capacitor", "reset", "plate", "precharge", "branches", "timing", "model", "step_v"):
        if key not in sizes:
            raise ValueError(f"{path}: no '{key}' in the sizes")
    return sizes


def core_netlist(sizes, source):
    return environment().get_template("scsr_core.spice.j2").render(source=source, **sizes)


def ctrl_netlist(sizes, source):
    if "ctrl" not in sizes:
        raise ValueError(f"{source}: no 'ctrl' in the sizes")
    if len(sizes["ctrl"]["gates"]) != len(sizes["branches"]) or len(sizes["ctrl"]["line"]["stages"]) != 2 * (len(sizes["branches"]) - 1):
        raise ValueError(f"{source}: the control cell's gates and line do not match the branches")
    return environment().get_template("scsr_ctrl.spice.j2").render(source=source, ctrl=sizes["ctrl"])


def dac_netlist(sizes, source):
    return environment().get_template("scsr_dac.spice.j2").render(source=source, segments=len(sizes["branches"]))


def _seconds(picoseconds):
    return picoseconds * 1e-12


def _gate(windows, edge, stop):
    """PWL points of a gate whose ramps start at each (rise, fall) pair of a window; a window
    that rises before 0 holds the gate on from the start."""
    points = [(0.0, "0")]
    for index, (rise, fall) in enumerate(windows):
        if fall < rise + edge:
            raise ValueError(f"a gate window from {rise:.4e} s is shorter than its {edge:.1e} s edge")
        if rise < 0:
            if index:
                raise ValueError("only the first window of a gate may start before 0")
            points = [(0.0, "{vdd}"), (fall, "{vdd}"), (fall + edge, "0")]
            continue
        points += [(rise, "0"), (rise + edge, "{vdd}"), (fall, "{vdd}"), (fall + edge, "0")]
    if stop > points[-1][0]:
        points.append((stop, "0"))
    for before, after in zip(points, points[1:]):
        if after[0] < before[0] or after[0] == before[0] and after[1] != before[1]:
            raise ValueError(f"gate windows overlap near {after[0]:.4e} s")
    kept = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
    return " ".join(f"{time:.6e} {level}" for time, level in kept)


def _times(values):
    return [f"{value:.6e}" for value in values]


def core_bench(sizes, source):
    """The core bench's gate sources for the bit pattern BITS, and the measures of its two measured periods.

    A nominal switch instant is where the gate ramp crosses mid-supply, except at T, where the
    gate of branch M starts to fall, as it will when driven from CK180. The reset ends at T/4,
    the precharge half an edge later, and the discharge and branch 1 start a break after T/4.
    """
    timing, instants = sizes["timing"], [t * 1e-9 for t in sizes["pulse"]["instants_ns"]]
    period = timing["period_ns"] * 1e-9
    gap, edge, pause = _seconds(timing["gap_ps"]), _seconds(timing["edge_ps"]), _seconds(timing["break_ps"])
    segment_edge, tail_gap = _seconds(timing["segment_edge_ps"]), _seconds(timing["tail_gap_ps"])
    quarter, last = period / 4, instants[-1]
    if abs(instants[0] - (quarter + pause)) > 1e-13:
        raise ValueError(f"branch 1 starts at {instants[0]:.4e} s, not a break after T/4")
    stop = (max(MEASURED.values()) + 1) * period + period / 8
    starts = [index * period for index in range(len(BITS))]

    def each(rise, fall, bits=None, before=False):
        runs = ([(-period, PREVIOUS)] if before else []) + list(zip(starts, BITS))
        return [(start + rise, start + fall) for start, bit in runs if bits is None or bit in bits]

    # bit 1: P precharges on VREF and steps to VSS, N the other way
    # The top plate opens half an edge before the bottom plate lets go, so that the precharge
    # switch's charge lands on the bottom plate only. The discharge level holds until branch M is off.
    reset = (gap - edge / 2, quarter - edge / 2)
    precharge = (gap - edge / 2, quarter)
    discharge = (quarter + pause - edge / 2, period + segment_edge)
    if precharge[1] + edge > discharge[0]:
        raise ValueError("the break at T/4 is shorter than the fall of the precharge")
    if discharge[1] + edge >= period + precharge[0]:
        raise ValueError("the gap at T is shorter than the fall of branch M and of the discharge level")
    resets = each(*reset)
    resets[0] = (-edge, resets[0][1])
    sources = {
        "RST": _gate(resets, edge, stop),
        "BREFP": _gate(each(*discharge, {0}, True), edge, stop),
        "BSSP": _gate(each(*discharge, {1}, True), edge, stop),
        "BREFN": _gate(each(*discharge, {1}, True), edge, stop),
        "BSSN": _gate(each(*discharge, {0}, True), edge, stop),
        "PREFP": _gate(each(*precharge, {1}), edge, stop),
        "PSSP": _gate(each(*precharge, {0}), edge, stop),
        "PREFN": _gate(each(*precharge, {0}), edge, stop),
        "PSSN": _gate(each(*precharge, {1}), edge, stop),
    }
    half = segment_edge / 2
    segments = [(instant - half, last - half) for instant in instants[:-1]]
    segments.append((last + tail_gap - half, period))
    for index, (rise, fall) in enumerate(segments):
        sources[f"G{index + 1}"] = _gate(each(rise, fall), segment_edge, stop)

    # A switch is fully on from the end of its rise to the start of its fall, and a segment's
    # network is read while no gate moves. Switches, drive and networks are read on the half
    # whose top plate rises: its switches see the higher source voltage, and the other half's
    # current can be mostly common-mode charge late in the pulse.
    closes = [rise + segment_edge for rise, _ in segments]
    opens = [min(fall, after) for (_, fall), after in zip(segments, [rise for rise, _ in segments[1:]] + [period])]
    spans = list(zip(closes, opens))
    for index, (begin, end) in enumerate(spans):
        if end <= begin:
            raise ValueError(f"segment {index + 1} has no time with its gates still")
    measured = []
    for bit, index in MEASURED.items():
        begin = starts[index]
        windows = [(begin + close, begin + fall) for close, (_, fall) in zip(closes, segments)]
        measured.append({
            "bit": bit, "start": f"{begin:.6e}",
            "charge_window": _times([begin + period / 8, begin + period + period / 8]),
            "reset_end": f"{begin + reset[1]:.6e}", "reset_edge": f"{begin + period:.6e}",
            "windows": [_times(window) for window in windows],
            "tail_fit": _times((windows[-1][0], min(windows[-1][0] + TAIL_FIT, windows[-1][1]))),
            "segment_windows": [_times((begin + a, begin + b)) for a, b in spans],
            "rising": "n" if bit else "p",
        })
    return environment().get_template("core_bench.spice.j2").render(
        source=source, period=f"{period:.6e}", stop=f"{stop:.6e}", halves=HALVES, measured=measured,
        step=sizes["step_v"], units=sizes["capacitor"]["units_per_half"], unit_w=sizes["capacitor"]["unit_w_um"],
        unit_l=sizes["capacitor"]["unit_l_um"],
        segments=len(segments), sources=[{"name": name, "points": points} for name, points in sources.items()])


# The phases bench plays these bits, each changing at 3T/4 of the period before its own, and
# measures the periods listed: a 0 whose bit changes at 3T/4, which must keep its drive levels,
# and a 1 followed by a 1, whose bottom plate moves from the discharge level to the precharge
# level at T. The run ends a quarter period after the last measured period.
PHASE_BITS = (1, 0, 0, 1, 1)
PHASE_MEASURED = (2, 3)
# Every period comes this early, so the first is cut to its last 5 ns, in which CK270 rises
# once the RC reference has been read, and the measured periods each follow a whole one.
PHASE_LEAD = 5e-9
CLOCK_EDGE = 50e-12
# conduction levels: the threshold references' sources
THRESHOLDS = ("zero", "mid", "rising", "falling")


# each bottom-plate drive, precharge switch and the reset against the conduction level of its
# switch's source
GATE_LEVEL = {"BREFP": "mid", "BREFN": "mid", "BSSP": "zero", "BSSN": "zero", "PREFP": "mid", "PREFN": "mid",
              "PSSP": "zero", "PSSN": "zero", "RST": "mid"}


def plate_gates(bit, following):
    """The discharge drives of a period of the bit, its precharge switches, and those of the
    following period."""
    discharge = ["BSSP", "BREFN"] if bit else ["BREFP", "BSSN"]
    precharge = ["PREFP", "PSSN"] if bit else ["PSSP", "PREFN"]
    upcoming = ["PREFP", "PSSN"] if following else ["PSSP", "PREFN"]
    return discharge, precharge, upcoming


def levels(gates):
    return [(gate, GATE_LEVEL[gate]) for gate in gates]


def bit_source(bits, period, lead=0.0):
    """PWL points of D: each bit from 3T/4 of the period before its own, the periods lead early.
    A change before the run's start only sets the level that D starts at."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        change = (index - 1) * period + 0.75 * period - lead
        if change < 0:
            points = [(0.0, bits[index])]
            continue
        points += [(change, bits[index - 1]), (change + CLOCK_EDGE, bits[index])]
    return " ".join(f"{time:.6e} {{vdd*{bit}}}" for time, bit in points)


def clock_sources(period, lead=0.0, running=False):
    """The four phases; CK0 rises at multiples of T less lead. Each starts low until its first
    rise, or, if running, at its level of the run's first instant, a phase that is high then
    starting from its first fall."""
    clocks = []
    for index, name in enumerate(("CK0", "CK90", "CK180", "CK270")):
        delay = (index * period / 4 - lead - CLOCK_EDGE / 2) % period
        high = running and delay > period / 2
        clocks.append({"name": name, "delay": f"{delay - period / 2 if high else delay:.6e}",
                       "width": f"{period / 2 - CLOCK_EDGE:.6e}", "high": high})
    return clocks


def phases_bench(sizes, source):
    """The phases bench's stimuli and measures: the clock, the bit and two measured periods.

    The discharge drives of a period are BSSP and BREFN for bit 1 and BREFP and BSSN for bit 0,
    and its precharge switches PREFP and PSSN for bit 1 and PSSP and PREFN for bit 0. Branch 1
    opens with CK90 and is not part of the break at T/4, since it carries no current until the
    bottom plate steps. Where the next bit differs, the period's discharge drives hold to T and
    the other two stay off. Each gate's conduction level is its switch's source plus the kit's
    threshold: 0 V for the VSS drives and switches, VREF or VCM for the VREF ones, the reset and
    branch M at T, and the top plate of either half at t_M.
    """
    ctrl, timing = sizes["ctrl"], sizes["timing"]
    period = timing["period_ns"] * 1e-9
    segments = len(sizes["branches"])
    stop = period_start(max(PHASE_MEASURED) + 1, period, PHASE_LEAD) + period / 4
    clocks = clock_sources(period, PHASE_LEAD)
    bit_points = bit_source(PHASE_BITS, period, PHASE_LEAD)

    periods = []
    for index in PHASE_MEASURED:
        bit, following = PHASE_BITS[index], PHASE_BITS[index + 1]
        start = period_start(index, period, PHASE_LEAD)
        discharge, precharge, upcoming = plate_gates(bit, following)
        others = plate_gates(1 - bit, following)[0]
        periods.append({
            "tag": f"p{index}", "bit": bit, "start": f"{start:.6e}",
            "eighth": f"{start + period / 8:.6e}", "quarter": f"{start + period / 4:.6e}",
            "half": f"{start + period / 2:.6e}", "change": f"{start + 0.75 * period + CLOCK_EDGE:.6e}",
            "late": f"{start + 0.9 * period:.6e}", "end": f"{start + period - CLOCK_EDGE / 2:.6e}",
            "fall_end": f"{start + 1.125 * period:.6e}",
            "off_quarter": levels(["RST"] + precharge), "on_quarter": levels(discharge),
            "off_end": levels(discharge) + [(f"G{segments}", "mid")], "on_end": levels(["RST"] + upcoming),
            "held_on": discharge if following != bit else [], "held_off": others + upcoming if following != bit else [],
        })
    loads = []
    for half in HALVES:
        loads.append({"name": f"rst{half}", "gate": "RST", "level": "VCM", "w": sizes["reset"]["w_um"], "l": sizes["reset"]["l_um"]})
        loads.append({"name": f"bref{half}", "gate": f"BREF{half.upper()}", "level": "VREF", "w": sizes["plate"]["ref_w_um"], "l": sizes["plate"]["l_um"]})
        loads.append({"name": f"bss{half}", "gate": f"BSS{half.upper()}", "level": "VSS", "w": sizes["plate"]["vss_w_um"], "l": sizes["plate"]["l_um"]})
        loads.append({"name": f"pref{half}", "gate": f"PREF{half.upper()}", "level": "VREF", "w": sizes["precharge"]["ref_w_um"], "l": sizes["precharge"]["l_um"]})
        loads.append({"name": f"pss{half}", "gate": f"PSS{half.upper()}", "level": "VSS", "w": sizes["precharge"]["vss_w_um"], "l": sizes["precharge"]["l_um"]})
        for k, branch in enumerate(sizes["branches"], start=1):
            loads.append({"name": f"g{k}{half}", "gate": f"G{k}", "level": "VCM", "w": branch["switch_w_um"], "l": branch["switch_l_um"]})
    reference = sizes["branches"][0]["resistor_l_um"]
    return environment().get_template("phases_bench.spice.j2").render(
        source=source, period=f"{period:.6e}", stop=f"{stop:.6e}", edge=f"{CLOCK_EDGE:.1e}", clocks=clocks,
        bit_points=bit_points, rising=ctrl["source_v_at_t_m"]["rising"], falling=ctrl["source_v_at_t_m"]["falling"],
        vcm=sizes["step_v"], reference_l=reference, unit_w=sizes["capacitor"]["unit_w_um"],
        unit_l=sizes["capacitor"]["unit_l_um"], step=sizes["step_v"], thresholds=THRESHOLDS,
        reference_window=["1.000000e-10", "4.000000e-10"], charge_end="2.000000e-09",
        supply_window=[f"{period_start(min(PHASE_MEASURED), period, PHASE_LEAD):.6e}",
                       f"{period_start(max(PHASE_MEASURED) + 1, period, PHASE_LEAD):.6e}"],
        periods=periods, taps=list(range(2, segments + 1)), gates=list(range(1, segments + 1)), loads=loads)


# The pulse bench plays these bits and measures the periods after each change. The run starts
# inside the reset of the first measured period, 1 ns after its CK0 rise, from an operating
# point with the supply on and every clock at its level there. The bit changes at 3T/4 of the
# period before its own, the latest that the port timing allows.
PULSE_BITS = (1, 1, 0, 1)
PULSE_MEASURED = (2, 3)
PULSE_START = 1e-9
# Two points of the tail, before T, where branch M alone carries the current at every point.
PULSE_TAIL = (1.5e-9, 0.5e-9)
# the core's inner nets as the schematic names them
CORE = "xdut.xcore"


def period_start(index, period, lead):
    return index * period - lead


def pulse_lead(period):
    return min(PULSE_MEASURED) * period + PULSE_START


def pulse_period_start(index, period):
    return period_start(index, period, pulse_lead(period))


def pulse_bench(sizes, source):
    """The pulse bench's stimuli and the measures of each period after a change of the bit.

    A period's charge is read from T/8, once its top plates have settled on VCM, to T/8 of the
    next period. The current at the reset edge is read as CK180 starts to fall. The clock edges
    at T couple into the top plates through the phase cell, and that glitch moves with the edge,
    so it carries no charge error when the edge moves; at the edge's 50% point it read -0.7 uA
    against 3 nA of tail at ff_1v98, 125 C. The gates' conduction
    levels are those of the phases bench, so the gaps read the same in both.
    """
    period = sizes["timing"]["period_ns"] * 1e-9
    segments = len(sizes["branches"])
    stop = pulse_period_start(max(PULSE_MEASURED) + 1, period) + period / 4
    bit_points = bit_source(PULSE_BITS, period, pulse_lead(period))

    periods = []
    for index in PULSE_MEASURED:
        bit = PULSE_BITS[index]
        following = PULSE_BITS[index + 1] if index + 1 < len(PULSE_BITS) else bit
        if PULSE_BITS[index - 1] == bit:
            raise ValueError(f"measured period {index} does not follow a change of the bit")
        start = pulse_period_start(index, period)
        discharge, precharge, upcoming = plate_gates(bit, following)
        rising = "n" if bit else "p"
        periods.append({
            "tag": f"p{index}", "bit": bit, "start": f"{start:.6e}", "rising": rising,
            "extreme": "min" if bit else "max",
            "charge_window": _times([start + period / 8, start + period + period / 8]),
            "reset_edge": f"{start + period - CLOCK_EDGE / 2:.6e}", "eighth": f"{start + period / 8:.6e}",
            "tail": _times([start + period - PULSE_TAIL[0], start + period - PULSE_TAIL[1]]),
            "quarter": f"{start + period / 4:.6e}", "late": f"{start + 0.9 * period:.6e}",
            "end": f"{start + period - CLOCK_EDGE / 2:.6e}",
            "off_quarter": levels(["RST"] + precharge), "on_quarter": levels(discharge),
            "off_end": levels(discharge) + [(f"G{segments}", "mid")], "on_end": levels(["RST"] + upcoming),
            "top": f"{CORE}.top{rising}", "nodes": [f"{CORE}.m{rising}{k}" for k in range(1, segments + 1)],
        })
    return environment().get_template("pulse_bench.spice.j2").render(
        source=source, period=f"{period:.6e}", stop=f"{stop:.6e}", edge=f"{CLOCK_EDGE:.1e}",
        clocks=clock_sources(period, pulse_lead(period), True), bit_points=bit_points, rising=sizes["ctrl"]["source_v_at_t_m"]["rising"],
        falling=sizes["ctrl"]["source_v_at_t_m"]["falling"], vcm=sizes["step_v"], halves=HALVES,
        units=sizes["capacitor"]["units_per_half"], unit_w=sizes["capacitor"]["unit_w_um"],
        unit_l=sizes["capacitor"]["unit_l_um"], thresholds=THRESHOLDS,
        reference_window=["2.000000e-10", "1.500000e-09"], reference_ramp="1.200000e-09",
        supply_window=[f"{pulse_period_start(max(PULSE_MEASURED), period):.6e}",
                       f"{pulse_period_start(max(PULSE_MEASURED) + 1, period):.6e}"],
        integrators=[(half, f"vout{half}") for half in HALVES] + [("ref", "vcref"), ("vdd", "vvdd")],
        periods=periods, gates=list(range(1, segments + 1)), core=CORE)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m pukeko_shaper.netlist SIZES BUILD", file=sys.stderr)
        return 2
    sizes_path, build = Path(argv[0]), Path(argv[1])
    try:
        sizes = read_sizes(sizes_path)
        core = core_netlist(sizes, str(sizes_path))
        bench = core_bench(sizes, str(sizes_path))
        ctrl = ctrl_netlist(sizes, str(sizes_path))
        phases = phases_bench(sizes, str(sizes_path))
        dac = dac_netlist(sizes, str(sizes_path))
        pulse = pulse_bench(sizes, str(sizes_path))
    except (ValueError, KeyError, jinja2.TemplateError) as error:
        print(f"pukeko-shaper: {error}", file=sys.stderr)
        return 1
    for folder, name, text in (("netlist", "scsr_core.spice", core), ("bench", "core_bench.spice", bench),
                               ("netlist", "scsr_ctrl.spice", ctrl), ("bench", "phases_bench.spice", phases),
                               ("netlist", "scsr_dac.spice", dac), ("bench", "pulse_bench.spice", pulse)):
        (build / folder).mkdir(parents=True, exist_ok=True)
        (build / folder / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

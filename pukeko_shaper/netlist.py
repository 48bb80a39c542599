"""SPICE netlists of the DAC cells and the stimuli of their benches, from the committed sizes."""

import json
import sys
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
BITS = (1, 0, 0)
MEASURED = 2


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), keep_trailing_newline=True,
                              undefined=jinja2.StrictUndefined)


def read_sizes(path):
    try:
        sizes = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    for key in ("pulse", "capacitor", "reset", "plate", "branches", "timing", "model", "step_v"):
        if key not in sizes:
            raise ValueError(f"{path}: no '{key}' in the sizes")
    return sizes


def core_netlist(sizes, source):
    return environment().get_template("scsr_core.spice.j2").render(source=source, **sizes)


def _seconds(picoseconds):
    return picoseconds * 1e-12


def _gate(windows, edge, stop):
    """PWL points of a gate whose ramps start at each (rise, fall) pair of a window."""
    points = [(0.0, "0")]
    for rise, fall in windows:
        if fall < rise + edge:
            raise ValueError(f"a gate window from {rise:.4e} s is shorter than its {edge:.1e} s edge")
        points += [(rise, "0"), (rise + edge, "{vdd}"), (fall, "{vdd}"), (fall + edge, "0")]
    points.append((stop, "0"))
    for before, after in zip(points, points[1:]):
        if after[0] < before[0] or after[0] == before[0] and after[1] != before[1]:
            raise ValueError(f"gate windows overlap near {after[0]:.4e} s")
    kept = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
    return " ".join(f"{time:.6e} {level}" for time, level in kept)


def core_stimuli(sizes, source, supp_model_db):
    """The bench's gate sources for the bit pattern BITS, and the windows that its measures read.

    A nominal switch instant is where the gate ramp crosses mid-supply, except at T, where the
    gate of branch M starts to fall, as it will when driven from CK180.
    """
    timing, instants = sizes["timing"], [t * 1e-9 for t in sizes["pulse"]["instants_ns"]]
    period = timing["period_ns"] * 1e-9
    gap, edge = _seconds(timing["gap_ps"]), _seconds(timing["edge_ps"])
    segment_edge, tail_gap = _seconds(timing["segment_edge_ps"]), _seconds(timing["tail_gap_ps"])
    quarter, last = period / 4, instants[-1]
    stop = len(BITS) * period + period / 8
    starts = [index * period for index in range(len(BITS))]

    def each(rise, fall, bits=None):
        return [(start + rise, start + fall) for start, bit in zip(starts, BITS) if bits is None or bit in bits]

    # bit 1: P precharges on VREF and steps to VSS, N the other way
    # The top plate opens one edge before the bottom plate lets go, so that the precharge switch's
    # charge lands on the bottom plate only. The discharge level holds until branch M is off.
    precharge = (gap - edge / 2, quarter - gap - edge / 2)
    reset = (precharge[0], precharge[1] - edge)
    discharge = (quarter - edge / 2, period + segment_edge)
    if discharge[1] + edge >= period + precharge[0]:
        raise ValueError("the gap at T is shorter than the fall of branch M and of the discharge level")
    sources = {
        "RST": _gate(each(*reset), edge, stop),
        "BREFP": _gate(sorted(each(*precharge, {1}) + each(*discharge, {0})), edge, stop),
        "BSSP": _gate(sorted(each(*precharge, {0}) + each(*discharge, {1})), edge, stop),
        "BREFN": _gate(sorted(each(*precharge, {0}) + each(*discharge, {1})), edge, stop),
        "BSSN": _gate(sorted(each(*precharge, {1}) + each(*discharge, {0})), edge, stop),
    }
    half = segment_edge / 2
    segments = [(instant - half, last - half) for instant in instants[:-1]]
    segments.append((last + tail_gap - half, period))
    for index, (rise, fall) in enumerate(segments):
        sources[f"G{index + 1}"] = _gate(each(rise, fall), segment_edge, stop)

    # fully on: from the end of the rise to the start of the fall
    begin = starts[MEASURED]
    windows = [(begin + rise + segment_edge, begin + fall) for rise, fall in segments]
    return environment().get_template("core_stimuli.spice.j2").render(
        source=source, period=f"{period:.6e}", step=sizes["step_v"],
        units=sizes["capacitor"]["units_per_half"], unit_w=sizes["capacitor"]["unit_w_um"],
        unit_l=sizes["capacitor"]["unit_l_um"],
        measured_from=f"{begin + period / 8:.6e}", measured_to=f"{begin + period + period / 8:.6e}",
        period_start=f"{begin:.6e}", reset_at=f"{begin + period:.6e}", stop=f"{stop:.6e}",
        supp_model_db=f"{supp_model_db:.3f}",
        windows=[(f"{a:.6e}", f"{b:.6e}") for a, b in windows], plate_window=(f"{windows[-1][0]:.6e}", f"{windows[-1][1]:.6e}"),
        sources=[{"name": name, "points": points} for name, points in sources.items()])


def main(argv):
    if len(argv) != 2:
        print("usage: python -m pukeko_shaper.netlist SIZES BUILD", file=sys.stderr)
        return 2
    sizes_path, build = Path(argv[0]), Path(argv[1])
    try:
        sizes = read_sizes(sizes_path)
        core = core_netlist(sizes, str(sizes_path))
        stimuli = core_stimuli(sizes, str(sizes_path), sizes["model"]["supp_db"])
    except (ValueError, KeyError, jinja2.TemplateError) as error:
        print(f"pukeko-shaper: {error}", file=sys.stderr)
        return 1
    for folder, name, text in (("netlist", "scsr_core.spice", core), ("bench", "core_stimuli.spice", stimuli)):
        (build / folder).mkdir(parents=True, exist_ok=True)
        (build / folder / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

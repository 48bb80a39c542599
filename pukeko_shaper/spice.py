"""ngspice runs of the tool: one run folder a run, one thread, the resistor's temperature coefficient restored.

ngspice 45 drops the temperature coefficient of a resistor whose value is an expression, which is how
the kit writes the res_xhigh_po body and heads. Our decks therefore scale each res_xhigh_po's length
so that its body and heads take the model card's coefficients at the run's temperature.
"""

import os
import re
import sys
import tempfile
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import sizing

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
RESISTOR = re.compile(r"(?im)^(x\S*\s.*\bsky130_fd_pr__res_xhigh_po_1p41\b.*?\bl\s*=\s*)([0-9.eE+-]+)(u?)")
VALUE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
SWEEP = re.compile(r"(?m)^\s*\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed less than it was asked for."""


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / KIT_LIBRARY
    if not path.exists():
        raise SimulationError(f"no kit library at {path}")
    return path


def restored_length(design, length_um, temp, corner="typical"):
    """The drawn length that gives a res_xhigh_po its model card's value at temp under ngspice 45."""
    kit, width = design["kit"], design["resistor"]["width_um"]
    effective = width - sizing.WIDTH_LOSS_UM
    sheet = kit["sheet_ohm"][corner]
    body = sizing.temperature_factor(kit, temp, sheet) - 1
    head_ohm = 2 * sizing.HEAD_OHM_UM / (effective + width) * kit["head_scale"][corner]
    head = sizing.head_factor(kit, temp) - 1
    ohms = sheet * (length_um - sizing.LENGTH_LOSS_UM) / effective
    return length_um + (ohms * body + head_ohm * head) * effective / sheet


def restore_temperature(text, design, temp, corner="typical"):
    """Every res_xhigh_po_1p41 in a netlist, lengthened or shortened for temp."""
    found = []

    def scale(match):
        found.append(match[2])
        return f"{match[1]}{restored_length(design, float(match[2]), temp, corner):.5f}{match[3]}"

    changed = RESISTOR.sub(scale, text)
    return changed, len(found)


def header(process, temp, vdd, options="reltol=1e-4"):
    return (f"* pukeko-shaper run at {process}, {temp} C, {vdd} V\n.lib {kit_library()} {process}\n"
            f".temp {temp}\n.option {options}\n.param vdd={vdd}\n")


def run(deck, folder=None):
    """Run a whole deck (title to .end) in a folder of its own; returns the log text."""
    with tempfile.TemporaryDirectory(prefix="pukeko-") as scratch:
        place = Path(folder or scratch)
        place.mkdir(parents=True, exist_ok=True)
        path = place / "run.spice"
        path.write_text(deck)
        # spicelib asks for LTspice compatibility by default, which breaks the kit's .lib sections
        NGspiceSimulator.set_compatibility_mode(None)
        with open(place / "run.out", "w") as out:
            code = NGspiceSimulator.run(path, stdout=out, stderr=out, cwd=place)
        log = place / "run.log"
        text = log.read_text(errors="replace") if log.exists() else (place / "run.out").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"(?i)\s*error", line)]
    if code != 0 or errors:
        raise SimulationError(f"ngspice failed (exit {code}): {errors[0] if errors else text[-400:]}")
    return text


def values(text, names):
    found = {name.lower(): float(value) for name, value in VALUE.findall(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def resistor_ohm(design, length_um, temp, process="tt"):
    """One res_xhigh_po_1p41 through our deck writer, 0.1 V across it."""
    body = (f"vr a 0 0.1\nxr a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={length_um}\n"
            ".control\nset num_threads=1\nop\nlet ohm = -0.1/i(vr)\nprint ohm\n.endc\n.end\n")
    deck, count = restore_temperature(header(process, temp, 1.8) + body, design, temp)
    if count != 1:
        raise SimulationError("the deck writer found no resistor to restore")
    return values(run(deck), ["ohm"])["ohm"]


def switch_table(process, temp, vdd, sources, width_um=1.0, length_um=0.15):
    """On-resistance times width (kohm um) of an nfet_01v8 with its gate at vdd, at each source voltage."""
    body = (f"vg g 0 {vdd}\nvs s 0 0\nvd d s 0.01\n"
            f"xm d g s 0 sky130_fd_pr__nfet_01v8 w={width_um} l={length_um}\n"
            f".control\nset num_threads=1\ndc vs {sources[0]} {sources[-1]} {sources[1] - sources[0]}\n"
            "let kohm = 0.01/abs(i(vd))\nprint kohm\n.endc\n.end\n")
    text = run(header(process, temp, vdd) + body)
    rows = [(float(volts), float(kohm) * width_um / 1e3) for volts, kohm in SWEEP.findall(text)]
    if len(rows) != len(sources):
        raise SimulationError(f"the switch sweep printed {len(rows)} of {len(sources)} points")
    return [round(kohm, 4) for _, kohm in rows]


def main(argv):
    if argv != ["switch"]:
        print("usage: python -m pukeko_shaper.spice switch", file=sys.stderr)
        return 2
    design = sizing.load_design("design/scsr_dac.toml")
    sources = design["switch"]["source_v"]
    print(f"slow_kohm_um = {switch_table('ss', -40, 1.62, sources)}")
    print(f"hot_kohm_um = {switch_table('ss', 125, 1.62, sources)}")
    print(f"typical_kohm_um = {switch_table('tt', 27, 1.8, sources)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
